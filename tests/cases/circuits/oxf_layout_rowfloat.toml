cell = "oxf_layout_rowfloat"
topology = "inverter"
[layout]
cap_n = 0.52
cap_p = 0.74
channel_rows = 2.5
[widths]
"inv.n" = 0.52
"inv.p" = 0.74
