Written from one run of `python benches/studies/run_routing_probe.py` at commit 9f3655b, 2026-12-20 16:45 UTC.

# Routing probe: room in the channel of the column template

This study is for design-review cases C4 and C5. It asks whether the flip-flop cases can be
routed at all within a met1 budget like the kit's, which the CP-SAT router does not take at
this size (it refuses a model over its stated size). The layout package's negotiated search
(`oxflo.layout.search`: rip-up and reroute, costs that grow where nets collide) runs on the
router's own grid (li1 lanes and rows every 0.12 um), with its windows, spacing pairs, cut
pairs and pin positions (li1 on an li1 x-track at a met1 track's y in the channel), for
200 rounds at most, with met1 wires and mcon at 10 times the grid cost.
A route without conflicts then goes to the router's acceptance, which evaluates every row of
the grid model on it, the notch, width and area of each net's own shapes included; the last
column gives its verdict. Conflicts left prove nothing: the search is a heuristic, not a
proof.

Placements: width is the placer's (width, then breaks); second is its next one after a no-good
cut; gaps adds a third solve for the fewest nets over the worst gap between neighbouring
columns; edges does the same with VPWR and VGND at both cell edges; tg-split also makes each
transmission gate one split column; rows-apart orders the N and P rows each on its own and
sets them side by side. The nets over each gap are counted again from the slots, and the run
stops where that count differs from the solve's. The met1 tracks are numbered from VGND (1 at
y = 0.555 um to 7 at y = 2.775 um); 3 to 5 lie in the channel of a flip-flop.

| case | placement | sites | most nets over a gap | gap solve |
|---|---|---|---|---|
| ff_dffr | edges | 21 | 5 | OPTIMAL, 5.15 work units |
| ff_dffr | gaps | 20 | 5 | OPTIMAL, 4.44 work units |
| ff_dffr | rows-apart | 16 | 9 | none |
| ff_dffr | tg-split | 18 | 5 | OPTIMAL, 8.43 work units |
| ff_dffr | width | 20 | 8 | none |
| ff_dffsr | edges | 25 | 5 | OPTIMAL, 14.27 work units |
| oxf_buf_x2 | second | 5 | 2 | none |
| oxf_buf_x2 | width | 4 | 2 | none |
| oxf_inv_x1 | width | 2 | 0 | none |

| case | placement | empty sites added per break | sites | met1 tracks allowed | conflicts left | nets in them | met1 tracks used | rounds | acceptance |
|---|---|---|---|---|---|---|---|---|---|
| oxf_inv_x1 | width | 0 | 2 | all | 0 | none | none | 3 | accepted |
| oxf_buf_x2 | width | 0 | 4 | all | 0 | none | none | 3 | accepted |
| oxf_buf_x2 | second | 0 | 5 | all | 0 | none | none | 2 | accepted |
| ff_dffr | width | 0 | 20 | 3,4 | 302 | D, RESET_B, clkn, clkp, dn, m1, m2, m3, s1, s2, s3 | 3, 4 | 200 | not run |
| ff_dffr | width | 0 | 20 | all | 20 | D, clkn, dn, m1, m2 | 1, 2, 3, 4, 5, 6, 7 | 200 | not run |
| ff_dffr | width | 1 | 25 | all | 3 | m2 | 1, 2, 3, 4, 5, 6, 7 | 200 | not run |
| ff_dffr | gaps | 0 | 20 | 2,4,6 | 169 | CLK, Q, RESET_B, clkn, clkp, dn, m1, m2, m3, s1, s2, s3 | 2, 4, 6 | 200 | not run |
| ff_dffr | gaps | 0 | 20 | all | 0 | none | 1, 2, 3, 4, 5, 6, 7 | 82 | accepted |
| ff_dffr | gaps | 1 | 25 | all | 0 | none | 1, 2, 3, 4, 5, 6 | 19 | accepted |
| ff_dffr | edges | 0 | 21 | 2,3,4,5 | 161 | CLK, D, Q, clkn, clkp, dn, m1, m2, m3, s1, s2, s3 | 2, 3, 4, 5 | 200 | not run |
| ff_dffr | edges | 0 | 21 | all | 0 | none | 1, 2, 3, 4, 5, 6, 7 | 128 | accepted |
| ff_dffr | edges | 1 | 27 | 3,4,5 | 152 | CLK, D, Q, RESET_B, clkn, clkp, dn, m1, m2, m3, s1, s2, s3 | 3, 4, 5 | 200 | not run |
| ff_dffr | edges | 1 | 27 | 2,3,4,5 | 47 | D, RESET_B, clkn, clkp, dn, m1, m2, m3, s1, s2, s3 | 2, 3, 4, 5 | 200 | not run |
| ff_dffr | edges | 1 | 27 | all | 2 | RESET_B | 1, 2, 3, 4, 5, 6, 7 | 200 | not run |
| ff_dffr | edges | 2 | 33 | 2,3,4,5 | 24 | Q, clkp, m1, m2, s1 | 2, 3, 4, 5 | 200 | not run |
| ff_dffr | edges | 5 | 51 | 3,4,5 | 3 | s3 | 3, 4, 5 | 200 | not run |
| ff_dffr | tg-split | 0 | 18 | 2,3,4,5 | 67 | clkn, clkp, m1, m2, m3 | 2, 3, 4, 5 | 200 | not run |
| ff_dffr | tg-split | 0 | 18 | all | 54 | D, clkn, clkp, dn, m1, m2, m3 | 1, 2, 3, 4, 5, 6 | 200 | not run |
| ff_dffr | tg-split | 1 | 21 | 2,3,4,5 | 78 | Q, clkn, clkp, m1, m2, s1, s2, s3 | 2, 3, 4, 5 | 200 | not run |
| ff_dffr | rows-apart | 0 | 16 | 2,3,4,5 | 330 | CLK, D, Q, RESET_B, clkn, clkp, dn, m1, m2, m3, s1, s2, s3 | 2, 3, 4, 5 | 200 | not run |
| ff_dffr | rows-apart | 0 | 16 | all | 269 | CLK, D, Q, RESET_B, clkn, clkp, m1, m2, m3, s1, s2, s3 | 1, 2, 3, 4, 5, 7 | 200 | not run |
| ff_dffsr | edges | 0 | 25 | 2,3,4,5 | 186 | CLK, D, RESET_B, SET_B, clkn, clkp, dn, m1, m2, m2_p, m3, rst, s1, s2, s3, s3_p | 2, 3, 4, 5 | 200 | not run |
| ff_dffsr | edges | 0 | 25 | all | 10 | SET_B, clkp, m2, m3 | 1, 2, 3, 4, 5, 6, 7 | 200 | not run |
| ff_dffsr | edges | 1 | 32 | 2,3,4,5 | 100 | CLK, D, RESET_B, SET_B, clkn, clkp, dn, m1, m2, m3, rst, s1, s2, s3 | 2, 3, 4, 5 | 200 | not run |
| ff_dffsr | edges | 1 | 32 | all | 2 | SET_B | 1, 2, 3, 4, 5, 6, 7 | 200 | not run |
| ff_dffsr | edges | 2 | 39 | 2,3,4,5 | 23 | CLK, D, Q, clkp, m1, m3, s2, s3 | 2, 3, 4, 5 | 200 | not run |
