cell = "oxf_x"
topology = "tap"
[widths]
