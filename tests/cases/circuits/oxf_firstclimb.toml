# oxf_firstclimb: an inverter whose committed placement the first climb writes
cell = "oxf_firstclimb"
topology = "inverter"

[layout]
cap_n = 0.52
cap_p = 0.74
channel_rows = 2
placement = "oxf_firstclimb.place.toml"   # not committed: the test's climb writes it

[widths]
"inv.n" = 0.52
"inv.p" = 0.74
