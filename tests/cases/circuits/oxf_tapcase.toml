cell = "oxf_tapcase"
topology = "tap"
[widths]
