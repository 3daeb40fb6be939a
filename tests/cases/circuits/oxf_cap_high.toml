cell = "oxf_cap_high"
topology = "inverter"
[layout]
cap_n = 0.52
cap_p = 1.12
channel_rows = 2
[widths]
"inv.n" = 0.52
"inv.p" = 0.74
