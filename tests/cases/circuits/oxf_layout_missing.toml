cell = "oxf_layout_missing"
topology = "inverter"
[layout]
cap_n = 0.52
cap_p = 0.74
[widths]
"inv.n" = 0.52
"inv.p" = 0.74
