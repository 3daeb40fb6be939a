# CI budget

From one timed run of `bash .ci/run` (CI=true, no stdin, empty HOME) on a clean clone of main at
commit a083179, pinned to 2 cores with `taskset -c 0,1` on this 8-core machine, 2026-12-21, while
other work ran on the other 6 cores. Seconds are the step lines that `.ci/run` and `make check`
print, and for each fault the times of its log files. The whole run may take 60 minutes on 2 cores,
and the architecture's budget is 50 minutes.

| step | what runs | seconds |
|---|---|---|
| install-apt | `command -v` for make, magic, netgen, ngspice, klayout: all present, nothing installed | 0 |
| install-pip | `pip install -e .[test]` (ortools 9.15.6755, numpy, pytest already present) | 10 |
| test | `pytest`: 366 passed, no listed miss. The two flip-flop cases built at their committed placements, searched and accepted, then searched again with one round less, the three placement orders of ff_dffr, oxf_buf_x2's CP-SAT route, the refusal of both flip-flop grid models, the budget bench and its setup sweep on oxf_dffr_x1's schematic and the other ngspice benches take most of it | 624 |
| views | schematics, placement and routing, .mag, Magic GDS/LEF/extraction, site LEF, 5 cells, 2 jobs; the searches of oxf_dffr_x1 and oxf_dffsr_x1 and oxf_buf_x2's route are most of it | 46 |
| reproducible | schematics against their generator, a second build of .mag and LEF, byte-compared | 44 |
| lib | `signoff extract` of oxf_inv_x1, oxf_buf_x2 and oxf_tap, and `python3 -m oxflo.charz` on 2 workers: max_capacitance and one 49-point arc run of each cell at both corners, 8 ngspice runs | 57 |
| lib-check | `python3 -m oxflo.charz.checks` on 2 workers: one second deck of each of the two cells at each corner | 20 |
| signoff | `signoff run signoff/oxflo.toml` whole | 912 |
| signoff: faults | the three faults at once on the 2 cores: no_diffusion_break (a new climb of oxf_dffr_x1 on 2 workers, its Magic views, drc in the copy) 193; reset_set_swap (a new climb of oxf_dffsr_x1 on 2 workers, to 28 sites, its views, logic in the copy) 777; energy_keeps_load (the own check on a clean copy 39, then the Liberty written again and the check in the patched copy) 189 | 782 |
| signoff: spec, arcs, logic, abutment, drc | the joint-release bench and the two budget benches at tt and ss; the Liberty tables of oxf_inv_x1 and oxf_buf_x2 against ngspice; the Verilog models against the extracted cells at tt and ss; every pair and flip of the five cells; KLayout deck and Magic full rules, each cell between taps | 128, 99, 93, 21, 14 |
| signoff: lvs, pex, lef, original, liberty, rebuilt, lock | Magic extraction and netgen, LEF against layout, kit comparison, OpenSTA and Yosys on both Liberty files, committed against built views | 7, 7, 7, 5, 2, 1, 0 |
| whole `.ci/run` | | 1713 |

The run before it, at 7fca05a (before the budget benches and their tests), took 1418 s with
nothing else on the machine: test 510, lib 60, lib-check 22, signoff 714 of which faults 659
(energy_keeps_load 141 and its clean check 45).

signoff runs its checks in parallel, so its check lines add up to more than its 912 s.
The routing study (`python benches/studies/run_routing_probe.py`, about 10 minutes on 8 cores at
9f3655b), the width climbs of `make report` (about 10 minutes on 8 cores, 3 workers a climb),
`make bench-route`, `make clock-wiring` and `make characterisation` are not in the run; the tests
of the study, of `oxflo wirecap`, of the characteriser and of the benches are. Not yet in the run:
the flip-flops' characterisation, the routed block, the two faults of the sizing loop and the
sizing loop itself. Each adds its line here when it lands (finding DR12).
