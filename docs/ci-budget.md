# CI budget

From one timed run of `bash .ci/run` (CI=true, no stdin) on a clean clone of main at commit
6cde51a, pinned to 2 cores with `taskset -c 0,1` on this 8-core machine, 2026-12-20. Seconds are
the step lines that `.ci/run` and `make check` print. The whole run may take 60 minutes on
2 cores, and the architecture's budget is 50 minutes.

| step | what runs | seconds |
|---|---|---|
| install-apt | `command -v` for make, magic, netgen, ngspice, klayout: all present, nothing installed | 0 |
| install-pip | `pip install -e .[test]` (ortools, numpy, pytest already present) | 12 |
| test | `pytest`: 69 passed, 1 listed miss; the ngspice runs (DR1, the runner) and the flip-flop-sized placement case (20 work units, a listed miss) take most of it | 222 |
| views | schematics, placement and routing, .mag, Magic GDS/LEF/extraction, site LEF, 3 cells, 2 jobs | 6 |
| reproducible | schematics against their generator, a second build of .mag and LEF, byte-compared | 6 |
| signoff | `signoff run signoff/oxflo.toml` whole | 18 |
| signoff: abutment, logic | every pair and flip of the three cells; the Verilog models against the extracted cells at tt and ss | 15 each |
| signoff: drc | KLayout deck and Magic full rules, each cell between taps | 13 |
| signoff: lvs, pex, lef, original | Magic extraction and netgen, LEF against layout, kit comparison | 4 to 5 each |
| signoff: lock, rebuilt, liberty, arcs, spec, goals | no Liberty or benches yet (pending rows) | 0 |
| faults | no [[fault]] yet (the four faults are pending rows) | 0 |
| whole `.ci/run` | | 264 |

signoff runs its checks in parallel, so its check lines add up to more than its 18 s.
Not yet in the run: characterisation, the routed block, the faults and the sizing loop. Each adds
its line here when it lands (finding DR12).
