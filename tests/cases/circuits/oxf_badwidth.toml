cell = "oxf_badwidth"
topology = "inverter"
[layout]
cap_n = 0.52
cap_p = 0.74
channel_rows = 2
[widths]
"inv.n" = 0.35
"inv.p" = 0.42
