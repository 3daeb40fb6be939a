# CI budget

From one timed run of `bash .ci/run` (CI=true, no stdin, empty HOME) on a clean clone of main at
commit 62a34f8, pinned to 2 cores with `taskset -c 0,1` on this 8-core machine, 2026-12-20.
Seconds are the step lines that `.ci/run` and `make check` print, and for each fault the times of
its log files. The whole run may take 60 minutes on 2 cores, and the architecture's budget is
50 minutes.

| step | what runs | seconds |
|---|---|---|
| install-apt | `command -v` for make, magic, netgen, ngspice, klayout: all present, nothing installed | 0 |
| install-pip | `pip install -e .[test]` (ortools 9.15.6755, numpy, pytest already present) | 10 |
| test | `pytest`: 291 passed, no listed miss. The two flip-flop cases built at their committed placements, searched and accepted, then searched again with one round less, the three placement orders of ff_dffr, oxf_buf_x2's CP-SAT route, the refusal of both flip-flop grid models and the ngspice benches take most of it | 417 |
| views | schematics, placement and routing, .mag, Magic GDS/LEF/extraction, site LEF, 5 cells, 2 jobs; the searches of oxf_dffr_x1 and oxf_dffsr_x1 and oxf_buf_x2's route are most of it | 41 |
| reproducible | schematics against their generator, a second build of .mag and LEF, byte-compared | 48 |
| signoff | `signoff run signoff/oxflo.toml` whole | 583 |
| signoff: faults | both faults at once on the 2 cores: no_diffusion_break (a new climb of oxf_dffr_x1 on 2 workers, its Magic views, drc in the copy) 208; reset_set_swap (a new climb of oxf_dffsr_x1 on 2 workers, to 28 sites, its views, logic in the copy) 541 | 542 |
| signoff: logic, abutment, spec, drc | the Verilog models against the extracted cells at tt and ss; every pair and flip of the five cells; the joint-release bench at tt and ss; KLayout deck and Magic full rules, each cell between taps | 39, 22, 11, 12 |
| signoff: lvs, pex, lef, original | Magic extraction and netgen, LEF against layout, kit comparison | 6, 6, 6, 5 |
| signoff: lock, rebuilt, liberty, arcs, goals | no Liberty yet (pending rows) | 0 |
| whole `.ci/run` | | 1099 |

signoff runs its checks in parallel, so its check lines add up to more than its 583 s.
The routing study (`python benches/studies/run_routing_probe.py`, about 10 minutes on 8 cores at
9f3655b), the width climbs of `make report` (about 10 minutes on 8 cores, 3 workers a climb),
`make bench-route` and `make clock-wiring` are not in the run; the tests of the study, of
`oxflo wirecap` and of the joint-release bench are. Not yet in the run: characterisation, the
routed block, the two faults of the sizing loop and the sizing loop itself. Each adds its line
here when it lands (finding DR12).
