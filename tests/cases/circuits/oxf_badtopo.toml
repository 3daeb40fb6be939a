cell = "oxf_badtopo"
topology = "ring"
[widths]
