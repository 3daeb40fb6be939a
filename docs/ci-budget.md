# CI budget

From one timed run of `bash .ci/run` (CI=true, no stdin, empty HOME) on a clean clone of main at
commit f87755f, pinned to 2 cores with `taskset -c 0,1` on this 8-core machine, 2026-12-20.
Seconds are the step lines that `.ci/run` and `make check` print. The whole run may take
60 minutes on 2 cores, and the architecture's budget is 50 minutes.

| step | what runs | seconds |
|---|---|---|
| install-apt | `command -v` for make, magic, netgen, ngspice, klayout: all present, nothing installed | 0 |
| install-pip | `pip install -e .[test]` (ortools 9.15.6755, numpy, pytest already present) | 10 |
| test | `pytest`: 211 passed, no listed miss. The two flip-flop cases built at their committed placements, searched and accepted, then searched again with one round less, the three placement orders of ff_dffr, oxf_buf_x2's CP-SAT route, the refusal of both flip-flop grid models and the ngspice benches take most of it | 333 |
| views | schematics, placement and routing, .mag, Magic GDS/LEF/extraction, site LEF, 3 cells, 2 jobs; oxf_buf_x2's route is most of it | 58 |
| reproducible | schematics against their generator, a second build of .mag and LEF, byte-compared | 67 |
| signoff | `signoff run signoff/oxflo.toml` whole | 13 |
| signoff: logic, drc, abutment | the Verilog models against the extracted cells at tt and ss; KLayout deck and Magic full rules, each cell between taps; every pair and flip of the three cells | 12, 11, 11 |
| signoff: lef, lvs, pex, original | LEF against layout, Magic extraction and netgen, kit comparison | 5, 5, 5, 4 |
| signoff: lock, rebuilt, liberty, arcs, spec, goals | no Liberty or benches yet (pending rows) | 0 |
| faults | no [[fault]] yet (the four faults are pending rows) | 0 |
| whole `.ci/run` | | 481 |

signoff runs its checks in parallel, so its check lines add up to more than its 13 s.
The routing study (`python benches/studies/run_routing_probe.py`, about 10 minutes on 8 cores at
9f3655b), the width climbs of `make report` (about 8 minutes, 3 workers a case) and
`make bench-route` are not in the run; the study's tests are, in a few seconds. Not yet in the
run: the flip-flop cells, characterisation, the routed block, the faults and the sizing loop. Each
adds its line here when it lands (finding DR12).
