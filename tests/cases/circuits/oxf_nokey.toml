cell = "oxf_nokey"
[widths]
