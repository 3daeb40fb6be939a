cell = "oxf_cli"
topology = "inverter"
[widths]
"inv.n" = 0.36
"inv.p" = 0.42
