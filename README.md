# Oxflo

Oxflo is a Python package and a Makefile flow that generates SKY130 standard cells, and later
low-clock-load master-slave flip-flops with asynchronous set and reset, on its own 3.33 um template.
Each cell's schematic is written from a width vector, placed and routed by CP-SAT and turned by
Magic into GDS, a LEF abstract and an extracted netlist. The first cells are oxf_inv_x1, oxf_buf_x2 and oxf_tap.
oxf_inv_x1 and oxf_buf_x2 have Verilog functional models, `verilog/<cell>.v`, written as the kit's
behavioural models are, without delays until the Liberty exists.

Every cell carries nsdm along its VGND edge and psdm along its VPWR edge, 0.19 um past the edge as
the nwell is, so that the implants of two rows that share a rail overlap. The tap's own implants
sit between these strips and the midline.

## Cell sources and layout

A cell source, `cells/<cell>.toml`, names its topology, the width of every device and, for a
cell with devices, its height caps:

    [layout]
    cap_n = 0.52          # tallest nfet finger, um
    cap_p = 0.74          # tallest pfet finger, um
    channel_rows = 2      # least li1 rows the routing channel must hold (4 for a flip-flop)

The diffusion rows hang from the rails: every nfet starts 0.36 um above VGND and every pfet ends
2.96 um above it, and each device grows toward the midline. A width past its cap is split into
more fingers. The routing channel lies between the two caps, so a width change inside the caps
leaves the channel and its li1 rows (0.34 um pitch) where they are.

Gates stand on the site edges (x = 0.48 k) and shared contacts midway, on the li1 x-tracks. The
placer first pairs a P and an N finger on one gate net into a column (transmission gates
crosswise), then orders and flips the columns with one CP-SAT circuit and minimises, in turn, the
width in sites and the diffusion breaks. A diffusion break costs one
site. The router is a CP-SAT satisfaction model on a grid of li1, poly and met1 with a cap on wire
length and on the met1 tracks used (2). A gate's pad may move to the next lane by a poly stub.
When the router proves a placement unroutable, that placement is excluded and the cell is placed
again, at most 4 times. `docs/layout.md` lists every solve.

## Set-up on a fresh machine

Build every view of every built cell:

    pip install -e .[test] && make

Test (the command that `.ci/run` calls):

    make check

`make check` runs the unit tests, builds the views, then runs `signoff run signoff/oxflo.toml`
whole, and fails when any of them fails. `make` runs as many jobs as `nproc` gives unless you
pass `-j`, and `make -n check` prints the steps without running them.

## Tools the project needs

| tool | used for |
|---|---|
| Python >= 3.11 with `ortools` and `numpy` (pytest for the tests) | the `oxflo` package: circuits, CP-SAT placer and router, .mag writer |
| GNU make | the flow |
| Magic, with the kit's `sky130A.magicrc` | GDS, LEF and extraction from the .mag |
| ngspice | simulation (`oxflo.sim`) |
| Netgen, KLayout | used by `signoff` for LVS and DRC |
| Icarus Verilog (`iverilog`) | used by `signoff`'s logic check to run the Verilog models |
| the SKY130 kit `sky130A` under `$PDK_ROOT` | models, Magic tech file, rules |
| the machine's `signoff` command | sign-off: `signoff run signoff/oxflo.toml` |

## Sign-off

Only a last line `SIGNOFF PASS` of `signoff run signoff/oxflo.toml` is signed off. `SIGNOFF OPEN`
means that every failure is on `signoff/pending`, the list of what is not built or not met yet,
each with its reason; `.ci/run` prints it, and `tests/misses.txt`, at the end of every run.
The specification's limits are `signoff/oxflo.limits.toml`, a locked copy that is never edited.

## Views and targets

| target | view | made from |
|---|---|---|
| `schematics` | `cells/<cell>.spice` (committed) | `cells/<cell>.toml` |
| `mag` | `build/mag/<cell>.mag` | the toml and the schematic, by the placer and router |
| `gds` `lef` `ext` | `build/gds/<cell>.gds`, `build/lef/<cell>.lef`, `build/ext/<cell>.spice` | one Magic run per cell on the .mag |
| `site` | `build/lef/oxf_site.lef` | the template |
| | `verilog/<cell>.v` (committed source) | the cell's function |
| `views` (default) | all of the above, every cell | |
| `update-views` | `lef/*.lef` (committed) | `build/lef/*.lef` |
| `test` | | the unit tests |
| `check` | | `test`, `views`, then `signoff run signoff/oxflo.toml` |
| `clean` | | removes `build/` |

## Reports

| file | what it holds | made by |
|---|---|---|
| `docs/layout.md` | status and deterministic work of every CP-SAT solve, and each cell's size | `make report` |
| `docs/ci-budget.md` | seconds per step of a timed 2-core CI run | a timed `bash .ci/run` |
| `doc/design_review.rst` | every design-review finding: its case, severity, fix and the test or run that covers it | updated with each issue |
| `docs/studies/clock_slew.md` | oxf_inv_x1's delay against input slew (design-review case C1) | `python benches/studies/run_clock_slew.py` |
| `docs/studies/routing_probe.md` | whether the flip-flop cases route on the router's grid within a met1 budget, by a negotiated-congestion probe (design-review cases C4 and C5); about 10 minutes on 8 cores | `python benches/studies/run_routing_probe.py` |
