cell = "oxf_badwidth"
topology = "inverter"
[widths]
"inv.n" = 0.35
"inv.p" = 0.42
