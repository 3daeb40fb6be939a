cell = "oxf_layout_garbled"
topology = "inverter"
layout = 0.52
[widths]
"inv.n" = 0.52
"inv.p" = 0.74
