# ff_dffr: D flip-flop with RESET_B, a placement and routing case
cell = "ff_dffr"
topology = "dffr"

[layout]
cap_n = 0.42
cap_p = 0.61
channel_rows = 4
placement = "ff_dffr.place.toml"   # committed by `oxflo climb`

[widths]
"ck1.n" = 0.42
"ck1.p" = 0.42
"ck2.n" = 0.42
"ck2.p" = 0.42
"din.n" = 0.42
"din.p" = 0.42
"m.tg.n" = 0.42
"m.tg.p" = 0.42
"m.inv.n" = 0.42
"m.inv.p" = 0.42
"m.nand.a.n" = 0.42
"m.nand.rb.n" = 0.42
"m.nand.a.p" = 0.42
"m.nand.rb.p" = 0.42
"m.fb.tg.n" = 0.42
"m.fb.tg.p" = 0.42
"s.tg.n" = 0.42
"s.tg.p" = 0.42
"s.nand.a.n" = 0.42
"s.nand.rb.n" = 0.42
"s.nand.a.p" = 0.42
"s.nand.rb.p" = 0.42
"s.inv.n" = 0.42
"s.inv.p" = 0.42
"s.fb.tg.n" = 0.42
"s.fb.tg.p" = 0.42
"q.n" = 0.42
"q.p" = 0.61
