cell = "oxf_cap_grid"
topology = "inverter"
[layout]
cap_n = 0.525
cap_p = 0.74
channel_rows = 2
[widths]
"inv.n" = 0.52
"inv.p" = 0.74
