# CI budget

From one timed run of `bash .ci/run` (CI=true, no stdin, empty HOME) on a clean clone of main at
commit be0554e, pinned to 2 cores with `taskset -c 0,1` on this 8-core machine, 2026-12-20.
Seconds are the step lines that `.ci/run` and `make check` print. The whole run may take
60 minutes on 2 cores, and the architecture's budget is 50 minutes.

| step | what runs | seconds |
|---|---|---|
| install-apt | `command -v` for make, magic, netgen, ngspice, klayout: all present, nothing installed | 0 |
| install-pip | `pip install -e .[test]` (ortools, numpy, pytest already present) | 7 |
| test | `pytest`: 149 passed, 2 listed misses. oxf_buf_x2's route (about 45 s), the two flip-flop cases placed and refused by the router's size limit (listed misses), the refusal test of both, the flip-flops' pin positions and ngspice benches take most of it | 247 |
| views | schematics, placement and routing, .mag, Magic GDS/LEF/extraction, site LEF, 3 cells, 2 jobs; oxf_buf_x2's route is most of it | 47 |
| reproducible | schematics against their generator, a second build of .mag and LEF, byte-compared | 46 |
| signoff | `signoff run signoff/oxflo.toml` whole | 13 |
| signoff: abutment, logic, drc | every pair and flip of the three cells; the Verilog models against the extracted cells at tt and ss; KLayout deck and Magic full rules, each cell between taps | 12, 9, 8 |
| signoff: lef, lvs, pex, original | LEF against layout, Magic extraction and netgen, kit comparison | 3, 3, 3, 2 |
| signoff: lock, rebuilt, liberty, arcs, spec, goals | no Liberty or benches yet (pending rows) | 0 |
| faults | no [[fault]] yet (the four faults are pending rows) | 0 |
| whole `.ci/run` | | 360 |

signoff runs its checks in parallel, so its check lines add up to more than its 13 s.
The routing study (`python benches/studies/run_routing_probe.py`, about 30 minutes on 8 cores) is
not in the run; its tests are, in a few seconds. Not yet in the run: the flip-flop cells,
characterisation, the routed block, the faults and the sizing loop. Each adds its line here when it
lands (finding DR12).
