Written from one run of `python benches/studies/run_routing_probe.py` at commit fdf5e46, 2026-12-20 07:36 UTC.

# Routing probe: room in the channel of the column template

This study is for design-review cases C4 and C5. It asks whether the flip-flop cases can be
routed at all within a met1 budget like the kit's, which the CP-SAT router cannot answer at
this size within its limits. A negotiated-congestion router (rip-up and reroute, costs that
grow where nets collide) runs on the CP-SAT router's own grid, with its windows, spacing pairs,
cut pairs and pin rules, and with li1 also on the half lanes inside the channel. It runs
120 rounds at most; met1 wires and mcon cost 10 times the router's cost.
No conflict left means a route that keeps the model's occupancy, spacing, cut and pin rules on
that grid. Each such route is then fixed in the router's CP-SAT model on the same grid, with
its met1 cap at the tracks allowed, and the model must accept it within 30 work units:
the last column gives CP-SAT's status and work. Conflicts left prove nothing: the probe is a
heuristic, not a proof.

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

| case | placement | empty sites added per break | sites | met1 tracks allowed | conflicts left | nets in them | met1 tracks used | rounds | CP-SAT fixed to the route |
|---|---|---|---|---|---|---|---|---|---|
| oxf_inv_x1 | width | 0 | 2 | all | 0 | none | none | 2 | OPTIMAL, 0.00 work units |
| oxf_buf_x2 | width | 0 | 4 | all | 7 | A, n1 | none | 120 | not run |
| oxf_buf_x2 | second | 0 | 5 | all | 0 | none | none | 2 | OPTIMAL, 0.00 work units |
| ff_dffr | width | 0 | 20 | 3,4 | 179 | CLK, D, clkn, clkp, dn, m1, m2, m3, s1, s2, s3 | 3, 4 | 120 | not run |
| ff_dffr | width | 0 | 20 | all | 30 | CLK, D, Q, clkn, clkp, dn, m1, m3, s2, s3 | 1, 2, 3, 4, 5, 6, 7 | 120 | not run |
| ff_dffr | width | 1 | 25 | all | 0 | none | 1, 2, 3, 4, 5, 6, 7 | 93 | OPTIMAL, 0.00 work units |
| ff_dffr | gaps | 0 | 20 | 2,4,6 | 189 | CLK, Q, RESET_B, clkn, clkp, dn, m1, m2, m3, s1, s2, s3 | 2, 4, 6 | 120 | not run |
| ff_dffr | gaps | 0 | 20 | all | 22 | D, Q, clkn, clkp, dn, m2, s1, s2 | 1, 2, 3, 4, 5, 6, 7 | 120 | not run |
| ff_dffr | gaps | 1 | 25 | all | 7 | Q, s2 | 1, 2, 3, 4, 5, 6, 7 | 120 | not run |
| ff_dffr | edges | 0 | 21 | 2,3,4,5 | 111 | CLK, D, RESET_B, clkn, clkp, dn, m1, m2, m3, s1, s2, s3 | 2, 3, 4, 5 | 120 | not run |
| ff_dffr | edges | 0 | 21 | all | 13 | CLK, D, clkn, s1 | 1, 2, 3, 4, 5, 6, 7 | 120 | not run |
| ff_dffr | edges | 1 | 27 | 3,4,5 | 97 | CLK, Q, RESET_B, clkn, clkp, dn, m1, m2, m3, s1, s2, s3 | 3, 4, 5 | 120 | not run |
| ff_dffr | edges | 1 | 27 | 2,3,4,5 | 64 | CLK, clkn, clkp, dn, m1, m2, m3, s1, s2, s3 | 2, 3, 4, 5 | 120 | not run |
| ff_dffr | edges | 1 | 27 | all | 0 | none | 1, 2, 3, 4, 5, 6, 7 | 18 | OPTIMAL, 0.00 work units |
| ff_dffr | edges | 2 | 33 | 2,3,4,5 | 47 | CLK, Q, clkn, dn, m2, s1 | 2, 3, 4, 5 | 120 | not run |
| ff_dffr | edges | 5 | 51 | 3,4,5 | 9 | m2, s1 | 3, 4, 5 | 120 | not run |
| ff_dffr | tg-split | 0 | 18 | 2,3,4,5 | 115 | clkn, clkp, dn, m1, m2, m3, s1, s2, s3 | 2, 3, 4, 5 | 120 | not run |
| ff_dffr | tg-split | 0 | 18 | all | 71 | CLK, D, clkn, clkp, dn, m1, m2, m3, s1, s2, s3 | 1, 2, 3, 4, 5, 7 | 120 | not run |
| ff_dffr | tg-split | 1 | 21 | 2,3,4,5 | 131 | CLK, D, clkn, clkp, dn, m1, m2, m3, s1, s2, s3 | 2, 3, 4, 5 | 120 | not run |
| ff_dffr | rows-apart | 0 | 16 | 2,3,4,5 | 331 | CLK, D, Q, RESET_B, clkn, clkp, dn, m1, m2, m3, s1, s2, s3 | 2, 3, 4, 5 | 120 | not run |
| ff_dffr | rows-apart | 0 | 16 | all | 321 | CLK, D, Q, RESET_B, clkn, clkp, dn, m1, m2, m3, s1, s2, s3 | 1, 2, 3, 4, 5, 7 | 120 | not run |
| ff_dffsr | edges | 0 | 25 | 2,3,4,5 | 125 | D, SET_B, clkn, clkp, dn, m1, m2, m2_p, m3, rst, s1, s2, s3, s3_p | 2, 3, 4, 5 | 120 | not run |
| ff_dffsr | edges | 0 | 25 | all | 30 | clkp, dn, m1, m2, m2_p, s1, s2 | 1, 2, 3, 4, 5, 6, 7 | 120 | not run |
| ff_dffsr | edges | 1 | 32 | 2,3,4,5 | 30 | clkn, clkp, dn, m1, m2, s1, s3 | 2, 3, 4, 5 | 120 | not run |
| ff_dffsr | edges | 1 | 32 | all | 0 | none | 1, 2, 3, 4, 5, 6, 7 | 33 | OPTIMAL, 0.00 work units |
| ff_dffsr | edges | 2 | 39 | 2,3,4,5 | 0 | none | 2, 3, 4, 5 | 43 | OPTIMAL, 0.00 work units |
