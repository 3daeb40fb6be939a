Written from one run of `python benches/studies/run_routing_probe.py` at commit 60638ff, 2026-12-20 14:48 UTC.

# Routing probe: room in the channel of the column template

This study is for design-review cases C4 and C5. It asks whether the flip-flop cases can be
routed at all within a met1 budget like the kit's, which the CP-SAT router does not take at
this size (it refuses a model over its stated size). A negotiated-congestion router (rip-up
and reroute, costs that grow where nets collide) runs on the router's own grid (li1 lanes and
rows every 0.12 um), with its windows, spacing pairs, cut pairs and pin positions (li1 on an
li1 x-track at a met1 track's y in the channel). It runs 120 rounds at most; met1
wires and mcon cost 10 times the router's cost. No conflict left means a route that
keeps the model's occupancy, spacing, cut and pin rules. Each such route is then put to the
router's acceptance, which evaluates every row of the grid model on it, the notch, width and
area of each net's own shapes included; the last column gives its verdict. Conflicts left
prove nothing: the probe is a heuristic, not a proof.

Placements: width is the placer's (width, then breaks); second is its next one after a no-good
cut; gaps adds a third solve for the fewest nets over the worst gap between neighbouring
columns; edges does the same with VPWR and VGND at both cell edges; tg-split also makes each
transmission gate one split column; rows-apart orders the N and P rows each on its own and
sets them side by side. The nets over each gap are counted again from the slots, and the run
stops where that count differs from the solve's. The met1 tracks are numbered from VGND (1 at
y = 0.555 um to 7 at y = 2.775 um); 3 to 5 lie in the channel of a flip-flop.

| case | placement | sites | most nets over a gap | gap solve |
|---|---|---|---|---|
| ff_dffr | edges | 21 | 5 | OPTIMAL, 5.26 work units |
| ff_dffr | gaps | 20 | 5 | OPTIMAL, 5.09 work units |
| ff_dffr | rows-apart | 16 | 9 | none |
| ff_dffr | tg-split | 18 | 5 | OPTIMAL, 5.35 work units |
| ff_dffr | width | 20 | 8 | none |
| ff_dffsr | edges | 25 | 5 | OPTIMAL, 35.64 work units |
| oxf_buf_x2 | second | 5 | 2 | none |
| oxf_buf_x2 | width | 4 | 2 | none |
| oxf_inv_x1 | width | 2 | 0 | none |

| case | placement | empty sites added per break | sites | met1 tracks allowed | conflicts left | nets in them | met1 tracks used | rounds | acceptance |
|---|---|---|---|---|---|---|---|---|---|
| oxf_inv_x1 | width | 0 | 2 | all | 0 | none | none | 2 | 1 rows broken, first li notch of Y at Rect(x1=123, y1=148, x2=127, y2=168) |
| oxf_buf_x2 | width | 0 | 4 | all | 0 | none | none | 3 | accepted |
| oxf_buf_x2 | second | 0 | 5 | all | 0 | none | none | 2 | accepted |
| ff_dffr | width | 0 | 20 | 3,4 | 286 | D, Q, RESET_B, clkn, clkp, dn, m1, m2, m3, s1, s2, s3 | 3, 4 | 120 | not run |
| ff_dffr | width | 0 | 20 | all | 28 | clkn, dn, m2, s1, s2 | 1, 2, 3, 4, 5, 6, 7 | 120 | not run |
| ff_dffr | width | 1 | 25 | all | 3 | clkp | 1, 2, 3, 4, 5, 6, 7 | 120 | not run |
| ff_dffr | gaps | 0 | 20 | 2,4,6 | 224 | CLK, D, RESET_B, clkn, clkp, dn, m1, m2, m3, s1, s2, s3 | 2, 4, 6 | 120 | not run |
| ff_dffr | gaps | 0 | 20 | all | 35 | CLK, D, clkp, dn, m1, m2, m3, s1, s2 | 1, 2, 3, 4, 5, 6, 7 | 120 | not run |
| ff_dffr | gaps | 1 | 25 | all | 29 | D, clkn, clkp, dn, m2, s2 | 1, 2, 3, 4, 5, 6, 7 | 120 | not run |
| ff_dffr | edges | 0 | 21 | 2,3,4,5 | 107 | CLK, RESET_B, clkn, clkp, dn, m1, m2, m3, s1, s3 | 2, 3, 4, 5 | 120 | not run |
| ff_dffr | edges | 0 | 21 | all | 0 | none | 1, 2, 3, 4, 5, 6, 7 | 66 | 1 rows broken, first li notch of m3 at Rect(x1=1601, y1=498, x2=1605, y2=518) |
| ff_dffr | edges | 1 | 27 | 3,4,5 | 134 | CLK, D, Q, clkn, clkp, dn, m1, m2, m3, s1, s3 | 3, 4, 5 | 120 | not run |
| ff_dffr | edges | 1 | 27 | 2,3,4,5 | 84 | CLK, clkn, clkp, dn, m1, m2, m3, s1, s3 | 2, 3, 4, 5 | 120 | not run |
| ff_dffr | edges | 1 | 27 | all | 0 | none | 1, 2, 3, 4, 5, 6, 7 | 55 | 3 rows broken, first li notch of m3 at Rect(x1=2081, y1=498, x2=2085, y2=518) |
| ff_dffr | edges | 2 | 33 | 2,3,4,5 | 15 | clkn, s1, s3 | 2, 3, 4, 5 | 120 | not run |
| ff_dffr | edges | 5 | 51 | 3,4,5 | 4 | clkp, dn, m1 | 3, 4, 5 | 120 | not run |
| ff_dffr | tg-split | 0 | 18 | 2,3,4,5 | 110 | CLK, D, clkn, clkp, dn, m1, m2, m3, s1, s2 | 2, 3, 4, 5 | 120 | not run |
| ff_dffr | tg-split | 0 | 18 | all | 101 | CLK, D, clkn, clkp, dn, m1, m2, m3, s1, s2, s3 | 1, 2, 3, 4, 5, 7 | 120 | not run |
| ff_dffr | tg-split | 1 | 21 | 2,3,4,5 | 82 | D, clkn, clkp, dn, m1, m2, m3, s1, s2, s3 | 2, 3, 4, 5 | 120 | not run |
| ff_dffr | rows-apart | 0 | 16 | 2,3,4,5 | 366 | CLK, D, Q, RESET_B, clkn, clkp, dn, m1, m2, m3, s1, s2, s3 | 2, 3, 4, 5 | 120 | not run |
| ff_dffr | rows-apart | 0 | 16 | all | 289 | CLK, D, Q, RESET_B, clkn, clkp, m1, m2, m3, s1, s2, s3 | 1, 2, 3, 4, 5, 7 | 120 | not run |
| ff_dffsr | edges | 0 | 25 | 2,3,4,5 | 156 | CLK, D, clkn, clkp, dn, m1, m2, m2_p, m3, rst, s1, s2, s3 | 2, 3, 4, 5 | 120 | not run |
| ff_dffsr | edges | 0 | 25 | all | 35 | D, clkn, dn, m1, m2, m2_p, s1, s2 | 1, 2, 3, 4, 5, 6, 7 | 120 | not run |
| ff_dffsr | edges | 1 | 32 | 2,3,4,5 | 28 | CLK, clkn, clkp, m1, m2, s1, s3 | 2, 3, 4, 5 | 120 | not run |
| ff_dffsr | edges | 1 | 32 | all | 0 | none | 1, 2, 3, 4, 5, 6, 7 | 79 | 5 rows broken, first li notch of CLK at Rect(x1=1495, y1=260, x2=1519, y2=262) |
| ff_dffsr | edges | 2 | 39 | 2,3,4,5 | 3 | m2 | 2, 3, 4, 5 | 120 | not run |
