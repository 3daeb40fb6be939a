# CI budget

From one timed run of `bash .ci/run` (CI=true, no stdin, empty HOME) on a clean clone of main at
commit 121a88e, pinned to 2 cores with `taskset -c 0,1` on this 8-core machine, 2026-12-21.
`make characterisation` and scratch runs used the other cores during its first half hour, and a
second run of the tree at 8d17250 ran on cores 2 and 3 during its last 40 minutes. Seconds are the step lines that `.ci/run`, `make check` and `signoff run` print, and
for the lib step the times of each group's run folder. The whole run may take 60 minutes on 2
cores, the architecture's budget is 50 minutes, and the team's aim is 30: this run took 67
minutes on this machine, of which the flip-flops' characterisation is about 27. The machine that
lands the work is faster: the tree of a493aa6 took 1757 s there and 2890 s here.

| step | what runs | seconds |
|---|---|---|
| install-apt | `command -v` for make, magic, netgen, ngspice, klayout: all present, nothing installed | 0 |
| install-pip | `pip install -e .[test]` (ortools 9.15.6755, numpy, pytest already present) | 18 |
| test | `pytest`: 666 passed, no listed miss. The two flip-flop cases built at their committed placements, searched and accepted, then searched again with one round less, the three placement orders of ff_dffr, oxf_buf_x2's CP-SAT route, the refusal of both flip-flop grid models, the budget bench and its setup sweep on oxf_dffr_x1's schematic, the CLK charge test and the other ngspice benches take most of it | 774 |
| views | schematics, placement and routing, .mag, Magic GDS/LEF/extraction, site LEF, 5 cells, 2 jobs | 45 |
| reproducible | schematics against their generator, a second build of .mag and LEF, byte-compared | 48 |
| lib | `signoff extract` of the five cells and `python3 -m oxflo.charz` on 2 workers: 8 ngspice runs of the inverter and buffer (about 90 s of run time), and 12 (oxf_dffr_x1) and 16 (oxf_dffsr_x1) arc groups of each flip-flop at each corner. Of 3,263 s of run time, setup and hold take 1,074, the delay tables 1,040 (half of it the asynchronous arcs' two CLK phases), recovery and removal 477, the pulse widths 259, the pins 183 and max_capacitance 103 | 1651 |
| lib-check | `python3 -m oxflo.charz.checks` on 2 workers, four parts one after another at this commit (side by side from the next): the inverter's and buffer's second decks at both corners; each flip-flop's budget bench, characteriser point and CLK admittance at tt; both CLK phases of the asynchronous arcs and the probes' set-ups held twice as long, at both corners; the settled bench of oxf_dffsr_x1 at ss | 374 |
| block | `make block`: the platform, the workload netlist, ORFS from floorplan to the final GDS on 2 threads, then the instance count | 153 |
| signoff | `signoff run signoff/oxflo.toml` whole | 979 |
| signoff: faults | the four faults at once on the 2 cores: no_diffusion_break, reset_set_swap (a new climb of oxf_dffsr_x1 and logic in the copy, the longest), energy_keeps_load and loads_not_kept; each fault's own time was not read in this run | 827 |
| signoff: arcs, logic, spec, routed, abutment, drc | the Liberty tables, constraints, capacitance, leakage and energy of all five cells against ngspice; the Verilog models against the extracted cells at tt and ss; the joint-release bench and the two budget benches at tt and ss; the block's DRC (KLayout deck and Magic full rules), LVS and cells; every pair and flip of the five cells; each cell between taps | 150, 119, 117, 59, 41, 18 |
| signoff: lvs, pex, lef, liberty, original, rebuilt, lock | Magic extraction and netgen, LEF against layout, OpenSTA and Yosys on both Liberty files, kit comparison, committed against built views | 9, 9, 9, 7, 6, 2, 0 |
| whole `.ci/run` | | 4043 |

Earlier runs, for comparison: at b125e04 (before the settled probes and both CLK phases) 2754 s
with lib 992 s and lib-check 60 s, at 1d993bc (before the block) 2702 s with lib 1201 s while
`make characterisation` ran beside it, at a083179 1713 s with lib 57 s, and at 7fca05a 1418 s.

signoff runs its checks in parallel, so its check lines add up to more than its 979 s.
The seed model's sweeps are not in the run: `make fit` took 70 s and `make study` 15 s on 2 cores
at 4d5235b, and `make fit` fails on its slope check (`brief:fit:slope_check`); the tests of the
fitter, the seed widths and the study are in the test step of later runs, about 25 s on 2 cores,
two real ngspice runs among them. The routing study (`python benches/studies/run_routing_probe.py`,
about 10 minutes on 8 cores at 9f3655b), the width climbs of `make report` (about 10 minutes on 8
cores, 3 workers a climb), `make bench-route`, `make clock-wiring`, `make characterisation` and
`make block-hd` are not in the run either. Not yet in the run: the two faults of the sizing loop
and the sizing loop itself. Each adds its line here when it lands (finding DR12).
