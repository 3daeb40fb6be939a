cell = "oxf_nocaps"
topology = "inverter"
[widths]
"inv.n" = 0.52
"inv.p" = 0.74
