cell = "oxf_caps"
topology = "inverter"
[layout]
cap_n = 0.8
cap_p = 0.74
channel_rows = 2
[widths]
"inv.n" = 0.81
"inv.p" = 0.74
