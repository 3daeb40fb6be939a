# CI budget

From one timed run of `bash .ci/run` (CI=true, no stdin, empty HOME) on a clean clone of main at
commit 6041d14, pinned to 2 cores with `taskset -c 0,1` on this 8-core machine, 2026-12-20.
Seconds are the step lines that `.ci/run` and `make check` print. The whole run may take
60 minutes on 2 cores, and the architecture's budget is 50 minutes.

| step | what runs | seconds |
|---|---|---|
| install-apt | `command -v` for make, magic, netgen, ngspice, klayout: all present, nothing installed | 0 |
| install-pip | `pip install -e .[test]` (ortools 9.15.6755, numpy, pytest already present) | 11 |
| test | `pytest`: 253 passed, no listed miss. The two flip-flop cases built at their committed placements, searched and accepted, then searched again with one round less, the three placement orders of ff_dffr, oxf_buf_x2's CP-SAT route, the refusal of both flip-flop grid models and the ngspice benches take most of it | 378 |
| views | schematics, placement and routing, .mag, Magic GDS/LEF/extraction, site LEF, 4 cells, 2 jobs; oxf_buf_x2's route and oxf_dffr_x1's search are most of it | 47 |
| reproducible | schematics against their generator, a second build of .mag and LEF, byte-compared | 47 |
| signoff | `signoff run signoff/oxflo.toml` whole | 138 |
| signoff: faults | no_diffusion_break: the patch, a new climb of oxf_dffr_x1 on 2 workers, its Magic views, and drc in the copy | 120 |
| signoff: logic, abutment, drc | the Verilog models against the extracted cells at tt and ss; every pair and flip of the four cells; KLayout deck and Magic full rules, each cell between taps | 17, 13, 8 |
| signoff: lvs, pex, lef, original | Magic extraction and netgen, LEF against layout, kit comparison | 3, 3, 3, 3 |
| signoff: lock, rebuilt, liberty, arcs, spec, goals | no Liberty or benches yet (pending rows) | 0 |
| whole `.ci/run` | | 621 |

signoff runs its checks in parallel, so its check lines add up to more than its 138 s.
The routing study (`python benches/studies/run_routing_probe.py`, about 10 minutes on 8 cores at
9f3655b), the width climbs of `make report` (about 8 minutes, 3 workers a climb),
`make bench-route` and `make clock-wiring` are not in the run; the tests of the study and of
`oxflo wirecap` are. Not yet in the run: oxf_dffsr_x1, characterisation, the routed block, the
other three faults and the sizing loop. Each adds its line here when it lands (finding DR12).
