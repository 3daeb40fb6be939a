cell = "oxf_cap_low"
topology = "inverter"
[layout]
cap_n = 0.35
cap_p = 0.74
channel_rows = 2
[widths]
"inv.n" = 0.52
"inv.p" = 0.74
