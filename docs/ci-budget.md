# CI budget

From one timed run of `bash .ci/run` (CI=true, no stdin, empty HOME) on a clean clone of main at
commit d534023, pinned to 2 cores with `taskset -c 0,1` on this 8-core machine, 2026-12-20.
Seconds are the step lines that `.ci/run` and `make check` print. The whole run may take
60 minutes on 2 cores, and the architecture's budget is 50 minutes.

| step | what runs | seconds |
|---|---|---|
| install-apt | `command -v` for make, magic, netgen, ngspice, klayout: all present, nothing installed | 0 |
| install-pip | `pip install -e .[test]` (ortools, numpy, pytest already present) | 9 |
| test | `pytest`: 117 passed, 2 listed misses. The two flip-flop layout cases (4 placements each, every route proven INFEASIBLE, both listed misses) take most of it, then the two flip-flop ngspice benches and the flip-flop-sized placement case | 622 |
| views | schematics, placement and routing, .mag, Magic GDS/LEF/extraction, site LEF, 3 cells, 2 jobs | 6 |
| reproducible | schematics against their generator, a second build of .mag and LEF, byte-compared | 7 |
| signoff | `signoff run signoff/oxflo.toml` whole | 15 |
| signoff: logic, abutment, drc | the Verilog models against the extracted cells at tt and ss; every pair and flip of the three cells; KLayout deck and Magic full rules, each cell between taps | 13, 13, 10 |
| signoff: lvs, pex, lef, original | Magic extraction and netgen, LEF against layout, kit comparison | 4 each |
| signoff: lock, rebuilt, liberty, arcs, spec, goals | no Liberty or benches yet (pending rows) | 0 |
| faults | no [[fault]] yet (the four faults are pending rows) | 0 |
| whole `.ci/run` | | 659 |

signoff runs its checks in parallel, so its check lines add up to more than its 15 s.
The routing probe study (`python benches/studies/run_routing_probe.py`, about 10 minutes on 8
cores) is not in the run; its tests are, in a few seconds. Not yet in the run: the flip-flop cells,
characterisation, the routed block, the faults and the sizing loop. Each adds its line here when it
lands (finding DR12).
