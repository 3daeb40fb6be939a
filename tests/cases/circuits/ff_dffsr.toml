# ff_dffsr: D flip-flop with SET_B and RESET_B, a placement and routing case
cell = "ff_dffsr"
topology = "dffsr"

[layout]
cap_n = 0.42
cap_p = 0.61
channel_rows = 4
placement = "ff_dffsr.place.toml"   # committed by `oxflo climb`

[widths]
"ck1.n" = 0.42
"ck1.p" = 0.42
"ck2.n" = 0.42
"ck2.p" = 0.42
"din.n" = 0.42
"din.p" = 0.42
"rst.n" = 0.42
"rst.p" = 0.42
"m.tg.n" = 0.42
"m.tg.p" = 0.42
"m.aoi.a.n" = 0.42
"m.aoi.sb.n" = 0.42
"m.aoi.rst.n" = 0.42
"m.aoi.a.p" = 0.42
"m.aoi.sb.p" = 0.42
"m.aoi.rst.p" = 0.42
"m.inv.n" = 0.42
"m.inv.p" = 0.42
"m.fb.tg.n" = 0.42
"m.fb.tg.p" = 0.42
"s.tg.n" = 0.42
"s.tg.p" = 0.42
"s.inv.n" = 0.42
"s.inv.p" = 0.42
"s.aoi.a.n" = 0.42
"s.aoi.sb.n" = 0.42
"s.aoi.rst.n" = 0.42
"s.aoi.a.p" = 0.42
"s.aoi.sb.p" = 0.42
"s.aoi.rst.p" = 0.42
"s.fb.tg.n" = 0.42
"s.fb.tg.p" = 0.42
"q.n" = 0.42
"q.p" = 0.61
