# Oxflo

Oxflo is a Python package and a Makefile flow that generates SKY130 standard cells, and later
low-clock-load master-slave flip-flops with asynchronous set and reset, on its own 3.33 um template.
Each cell's schematic is written from a width vector, placed and routed by CP-SAT and turned by
Magic into GDS, a LEF abstract and an extracted netlist. Every cell is characterised into Liberty
at tt_025C_1v80 and ss_100C_1v60 (`lib/oxflo_<corner>.lib`), and at no other corner. At ss and
1.6 V most delays grow below 100 C, oxf_dffr_x1's clk-to-Q and setup among them, so the
ss_100C_1v60 Liberty does not bound a chip that runs colder. Each cell with logic has a Verilog
functional model, `verilog/<cell>.v`, written as the kit's behavioural models are, with a
`specify` block from the tt Liberty.

| cell | function | sites (0.48 um) | area, um2 | kit hd cell, area um2 |
|---|---|---|---|---|
| oxf_inv_x1 | Y = !A | 2 | 3.1968 | inv_1, 3.7536 |
| oxf_buf_x2 | X = A | 4 | 6.3936 | buf_2, 5.0048 |
| oxf_tap | well and substrate ties | 1 | 1.5984 | tapvpwrvgnd_1, 1.2512 |
| oxf_dffr_x1 | rising-edge D flip-flop, active-low RESET_B, Q | 22 | 35.1648 | dfrtp_1, 25.024 |
| oxf_dffsr_x1 | rising-edge D flip-flop, active-low RESET_B and SET_B, RESET_B dominant, Q | 26 | 41.5584 | dfbbp_1, 32.5312 |

The areas are the LEF outlines as `signoff run` records them. oxf_dffr_x1 is the minimum-width
seed of the sizing loop (nfets 0.36 um, pfets 0.42 um): CLK loads one inverter alone, each latch
closes its loop through a clocked transmission gate, RESET_B enters the master's feedback NAND and
the slave's forward NAND, and Q has its own inverter. oxf_dffsr_x1 is its set and reset
counterpart at the same widths: SET_B and rst (RESET_B inverted) enter an AOI21 in the master's
forward path and another in the slave's feedback path. rst forces both gates whatever SET_B does,
so with both inputs low each loop already holds the reset value, and releasing both together
leaves Q low in either clock phase (the bench `benches/joint_release_dffsr_x1.sp`).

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
more fingers. The routing channel lies between the two caps. Contacts are packed from the rail
side, and each contact strip's li1 and each gate that ends in the channel are drawn as the cap
would have them, so a layout changes with the widths only in its diffusion and contacts, and a
route found once holds for every width inside the caps. A signal contact's li1 may run past
its diffusion toward the midline, which lets a 0.36 um nfet carry a signal contact.

Gates stand on the site edges (x = 0.48 k) and shared contacts midway, on the li1 x-tracks. A
column whose N and P gates are one net has its poly straight through the channel; any other gate
ends poly.8 past its diffusion. The placer first pairs a P and an N finger on one gate net into
a column (transmission gates crosswise), then orders and flips the columns with one CP-SAT
circuit and minimises, in turn, the width in sites and the diffusion breaks. A diffusion break
costs one site.

The router works on one grid: li1 lanes every 0.12 um and through every contact strip, li1 rows
every 0.12 um with the channel's rows and every met1 track's y, met1 on its seven signal tracks,
and poly on the channel rows. Two nets' li1 can then stand 0.36 um apart, li.1 + li.3 rounded up
to the step. A pin is li1 on an li1 x-track (x = 0.24 + 0.48 k) at a met1 track's y inside the
channel, with room for an mcon and a via1 stacked on it: no met1 or mcon of the cell, of its
own net or another, stands within m1.2 of the met1 pad that the two need (0.32 x 0.26 um, the
via1's via.5a along the track and via.4a across it), so a block router can drop from met2 straight
onto the pin. A poly pad stands on its gate, or beside it as a
stub whose poly reaches the gate. Every element keeps its spacing to the fixed shapes along its
whole length, wires included.

A small cell is routed by a CP-SAT model of that grid that finds the least-cost route (wire
length by layer, vias, and li1 beside a net's own strip) and must prove it OPTIMAL, with at most
2 met1 tracks. Each net is a tree from its first terminal, as directed arcs that carry one flow a
sink. A model over 40,000 variables or 200,000 constraints is refused by name before it is built.
When the model proves a placement unroutable, that placement is excluded and the cell is placed
again, at most 4 times.

A flip-flop's model is far over that size, so a flip-flop is routed by a negotiated search on
the same grid (`oxflo.layout.search`). Every net is ripped up and routed again each round, in
the problem's net order, with a cost on each element that grows with its present use by other
nets, with its history of conflicts, and with the use of its conflict set: the elements within
its layer's spacing, the cuts within the cut spacing and the keep-out of each pin. met1 may take
all seven tracks, at ten times the grid cost. The search stops at the first round without a
conflict, or after 200 rounds, and a search that ends with conflicts is reported as
"no route found", which proves nothing about the placement. Ties go by element name, so the
search draws no random number.

Every route, searched or solved, is accepted by evaluating every row of the grid model on it
directly: ownership, spacing and cut pairs, pins, connection, and the width, notch and area rules
on each net's own shapes. Nothing is drawn that acceptance has not passed. The CP-SAT router adds
a broken notch or area rule as a clause and solves again, at most 16 times. The search closes
such a notch with a free wire of the same net where one fits, and otherwise makes the elements
that formed it dearer for that net and goes on with its rounds. `docs/layout.md` lists every
solve and search.

### Committed placements

A flip-flop's placement is an input of its build. The cell source names it:

    [layout]
    placement = "oxf_dffr_x1.place.toml"

The file gives the columns left to right by their fingers ("N finger, P finger"), each with its
flips and the empty sites added before it. A build solves the placement model with that order and
those flips fixed, so that the model's diffusion-break constraint acts on every build, adds the
empty sites, and then searches and accepts the route. Tied optima and solver versions therefore
cannot change a built layout, and OR-Tools is pinned in `pyproject.toml` to the version that the
placements were found with.

The file is written by the width climb:

    python -m oxflo.cli climb cells/oxf_dffr_x1.toml --workers 3 \
        --report build/climb/oxf_dffr_x1.txt --write cells/oxf_dffr_x1.place.toml

The climb also writes the first placement of a new cell, whose source already names the file.
oxf_dffsr_x1 has the devices, nets and caps of its case ff_dffsr, so it takes the placement
that the case's climb wrote (26 sites). Its own climb from the placer's width now ends at 28 sites,
and `make report` says so.

The climb places the cell in three orders: the placer's own, the one with the fewest signal
nets over its worst gap between neighbouring columns, and the same with VPWR or VGND at both cell
edges. It then searches, from the narrowest width up, every order placed at that width. Where none
routes, each of those orders gets one empty site at the gap where its search left the most
conflicts (ties to the left), at most 8 sites an order. The first order that routes, in the order
above, is written. An order that the cell cannot take, such as rails at both edges of a
one-column cell, is proven INFEASIBLE by the placement model and reported as such. `make report`
repeats the climb and says whether it still ends at the committed placement.

## Budget benches

`benches/budget_dffr_x1.sp` and `benches/budget_dffsr_x1.sp` print the figures of the
specification's budget rows, and `signoff run` runs them on each flip-flop's extracted netlist
at both corners. CLK and D have 50 ps ramps (20-80 %) and Q carries 5 fF. clk-to-Q runs from CLK
at 50 % to Q at 50 % from a settled cell, D high from the start for the rising Q and falling 2 ns
ahead of the clock for the falling Q, and the worse of the rising and falling Q is taken. Setup is the D-to-CLK offset (50 % to 50 %) at which clk-to-Q has grown by 10 %, for the
worse D edge, bisected to 1 ps between D 300 ps after CLK and D 1 ns before it. Each probe
decides capture by Q's level 1.9 ns after the clock edge, a measure that always exists, and
times clk-to-Q only when Q was captured. The two ends are probed first, and a bracket whose ends
do not straddle capture stops the search with an error that names the cell, VDD and edge, so no
setup figure is printed and the row fails.

Every device is at the width floor, and the sizing loop has not run, so five of the eight rows
are not met and stand in `signoff/pending` with their figures. The figures below are from
`signoff sim signoff/oxflo.toml budget_dffr_x1 budget_dffsr_x1` at 121a88e.

| cell | corner | clk-to-Q rise / fall, ps | clk-to-Q, ps (budget) | setup rising / falling D, ps | setup, ps (budget) |
|---|---|---|---|---|---|
| oxf_dffr_x1 | tt_025C_1v80 | 371.6 / 359.6 | 371.6 (370) | 113.9 / 139.3 | 139.3 (120) |
| oxf_dffr_x1 | ss_100C_1v60 | 660.1 / 640.0 | 660.1 (750) | 209.1 / 270.7 | 270.7 (280) |
| oxf_dffsr_x1 | tt_025C_1v80 | 350.7 / 373.0 | 373.0 (370) | 351.3 / 179.9 | 351.3 (180) |
| oxf_dffsr_x1 | ss_100C_1v60 | 616.3 / 675.1 | 675.1 (750) | 530.9 / 375.4 | 530.9 (400) |

## Characterisation and Liberty

`make lib` characterises the netlist that `signoff extract` writes for each cell,
the same netlist that signoff simulates, and writes `build/lib/oxflo_<corner>.lib` for every
corner of `signoff/oxflo.limits.toml`. `make update-lib` copies the libraries to `lib/` and the
timed Verilog models to `verilog/`, and the `[[rebuilt]]` entries of `signoff/oxflo.toml` hold the
committed and built files equal. The corners name the committed libraries by `lib`.

The characteriser (`python3 -m oxflo.charz`) follows the kit's sky130_fd_sc_hd Liberty:

| item | value |
|---|---|
| units | ns, pF, V, mA, nW; energy in pJ |
| thresholds | delay at 50 % of VDD, transition 20-80 % |
| input waveform | a straight ramp (`driver_waveform "ramp"`), 0 to 100 % in slew / 0.6 |
| input slew index | 0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5 ns |
| load index | 7 loads in equal ratios from 0.0005 pF to the pin's max_capacitance |
| max_capacitance | the load at which the slower output edge's transition at the smallest slew reaches 1.5 ns, found at each corner from two loads (0.05 and 0.2 pF) |
| leakage | VDD times the VPWR and VPB currents at an operating point, each input state |
| input capacitance | the input source's charge over VDD for each edge, at 0.0531 ns and 0.0005 pF |
| internal energy | VDD times the VPWR and VPB charge of each edge, less leakage over the window and, on an output-rising edge, the load's CV2 |

For the inverter and the buffer, each job is one cell at one corner in its own run folder under
`build/charz/<corner>/<cell>/`: one ngspice run finds max_capacitance, then one ngspice run for
each input pin holds the models for every operating point and every table point. Each edge of a point gets its ramp and then 1 ns
plus 30 ns per pF to settle, and the run fails when the output has not reached its rail by then.
Jobs run in a pool of `nproc` workers, one ngspice thread each. A missing result, a garbled
netlist, an index that does not increase or a corner that the limits file does not name fails
with the cell and the corner in the message.

### Flip-flops

A flip-flop is characterised in arc groups, each one ngspice run in its own folder under
`build/charz/<corner>/<cell>/`: max_capacitance, setup and hold of D, recovery and removal of
RESET_B (and of SET_B), the minimum pulse widths, and the pins (the charge and supply energy of
each input's edges at each slew, with Q unchanged, and leakage in each state). The delay tables
from CLK, RESET_B and SET_B follow once max_capacitance is known. The pool starts max_capacitance
first and then the ready group that runs longest (setup and hold, then recovery and the delay
tables), so that it does not end on one long run. Leakage is the supply current
averaged over the last ns of each state, held 5 ns, under Gear integration.

Every run starts from a settled cell. The transient starts at the operating point of its set-up
levels, with RESET_B (or the pin under test) low and D at the level it keeps through the reset.
RESET_B is released at 0.2 ns, and each release or set-up CLK edge is held 1.5 ns before the next
edge of the run. Where Q must start high, a CLK edge at 1.7 ns clocks in a 1 and CLK falls 1 ns
later. A delay edge that moves Q back waits 1.5 ns plus 120 ns per pF of load after the edge that
moved Q, so that Q starts from its rail. Holding every level twice as long moves no clk-to-Q by 0.5 ps or more (the settling rows
of `make lib-check`, on the extracted cells at both corners).

The RESET_B to Q and SET_B to Q tables have no `when`, so they hold for either CLK level. Each is
run once with CLK held low and once with CLK held high, and every point takes the slower delay,
the slower transition and the larger internal energy of the two.

Setup, hold, recovery and removal are 3 x 3 tables over the CLK slew and the other pin's slew
(0.01, 0.5 and 1.5 ns, both end slews of the kit's index), and the minimum pulse widths are
tables over the pin's own slew.

| constraint | probe | passes when |
|---|---|---|
| setup, rising and falling D | D's edge the offset ahead of CLK (50 % to 50 %) | Q takes the new value, with clk-to-Q at most 110 % of the reference |
| hold, rising and falling D | D's edge the offset after CLK | Q keeps the old value, with clk-to-Q at most 110 % of the reference |
| recovery of RESET_B or SET_B | the pin released the offset ahead of CLK | CLK clocks D in, with clk-to-Q at most 110 % of the reference |
| removal of RESET_B or SET_B | the pin released the offset after CLK | Q stays as the pin set it |
| CLK high and low, RESET_B and SET_B low | a pulse of the offset, 50 % to 50 % | Q changes, in both side states, and the wider pulse is taken |

Each point is bisected to 1 ps between the near end, the pin's edge 0.3 ns plus half of both
ramps on the failing side of CLK, and the far end, 0.8 ns plus half of both ramps on the other,
and the passing end is written. The reference clk-to-Q of setup and recovery comes from a probe of
its own with D, or the released pin, 2 ns ahead of CLK, and that of hold from the far end. The far
end must pass and the near end must fail, or the run stops with an error that names the cell,
corner, constraint, edge and slews. A pulse no wider than its own ramp cannot be drawn, so a
pulse that works at its ramp is given as the ramp, as the kit's tables do. Probes take time steps
of at most 10 ps.

### Verilog

The Verilog `specify` delays are the tt Liberty's cell_rise and cell_fall at the third slew
(0.0531 ns) and the third load of the cell's index, and each flip-flop's `$setuphold`, `$recrem`
and `$width` are the table entries at the first slew (0.01 ns) of both pins, the larger of the
two D edges (`python3 -m oxflo.charz.verilog`).

`make lib-check` compares, for oxf_inv_x1 and oxf_buf_x2 at both corners, what signoff does not
simulate exactly with a second computation (`python3 -m oxflo.charz.checks`):

| figure | second computation | bound |
|---|---|---|
| leakage in one state | supply current times VDD at a DC operating point of a second deck | within 1 % |
| rise_power at 0.0531 ns and the fourth load | supply charge of one output-rising edge in a second deck, times VDD, less the load's CV2 computed outside ngspice | within 5 % |
| rise and fall capacitance of A | gate area of the devices on A times the kit's Cox (tox 4.148 nm) | 1 to 1.8 times |
| max_capacitance | the slower transition at the smallest slew in the last column of the table | within 5 % of 1.5 ns |
| a flip-flop's clk-to-Q and setup at 50 ps and 5 fF, at tt | the budget bench on the extracted cell | within 2 ps or 5 % |
| a flip-flop's CLK capacitance by charge, at tt | the AC admittance of CLK at 1 MHz, the mean of CLK held low and high | within 35 % |
| a flip-flop's RESET_B and SET_B to Q delay and transition at the first and last slew and load, at each corner | a second deck (`oxflo.charz.asyncarcs`) that clocks the cell to the other level and holds CLK low, then high, 8 ns before the edge, and takes the slower | within 2 ps or 5 % |
| the set-ups that the flip-flops' probes hold, at each corner | clk-to-Q after each set-up held twice as long | within 0.5 ps |
| oxf_dffsr_x1's setup of the rising D and RESET_B recovery at the smallest slews, and its recovery at a 1.5 ns CLK slew, at ss | the settled bench (`benches/settled_dffsr_x1.sp`), references 3 ns ahead, bisected to 0.5 ps | within 2 ps or 5 % |

The flip-flops' rows of `make lib-check` compare two implementations of one definition, the
budget bench's bisection and the characteriser's, each to 1 ps. The admittance leaves out the
Miller charge of the ck1 inverter's switching, which the charge over a full swing counts.

The gate-area estimate leaves out overlap, fringe and wiring capacitance, which only add, so it
bounds the pin from below. Rise and fall capacitance differ by under 0.3 % in these cells, so the
estimate cannot tell them apart.

`make characterisation` writes `docs/characterisation.md`: our inverter and buffer beside the
kit's inv_1 and buf_2, and our flip-flops beside dfrtp_1 and dfbbp_1, at 50 ps and 5 fF, with the
kit's figures from the same benches on its extracted cells and, for reference, from the kit's
Liberty.

## Workload block and ORFS platform

`make platform` writes an OpenROAD-flow-scripts platform of the library to
`build/platform/oxflo`. It takes sky130hs's technology LEF (with `oxf_site` added), tracks,
power grid and routing layers, and the library's committed LEF, the tt Liberty and the built
GDS. Every cell list of `platform/config.mk` names oxf_ cells only: oxf_tap is the tap and the
fill, and oxf_buf_x2 the clock-tree buffer. Until the library has a tie cell the platform sets
SKIP_REPAIR_TIE_FANOUT, so a design you run on it must have no constant net. The KLayout
technology comes from sky130hd, because KLayout does not read the LEF/DEF options of
sky130hs's file and would leave the routing on unmapped layers.

To run your own design on it, build the platform and point your ORFS design configuration at it:

    export PLATFORM     = oxflo
    export PLATFORM_DIR = /path/to/oxflo/build/platform/oxflo

`oxflo block blocks/workload.toml` writes the structural Verilog of the workload block, the
reference circuit of Near-Threshold Circuits, Fig. 4.30, in small. The parameter file sets:

| key | meaning | value |
|---|---|---|
| slices | parallel inverter chains (S) | 4 |
| depth | stages in each chain (LD_TOT) | 16 |
| register_every | stages between registers (LD_eff), which must divide depth | 4 |
| loads | load inverters on each stage besides the next one | 3 (FO4) |
| clock_period_ns | the SDC's clock period | 1.5 |
| io_fraction | input and output delays as a fraction of the period | 0.2 |

The registers cycle through the flip-flops of `[library]` in `signoff/oxflo.toml`, and the
clock enters through one oxf_buf_x2. A parameter set that gives no register is refused.
`make block` runs ORFS on it from floorplan to the final GDS (`blocks/config.mk`), taking the
netlist through SYNTH_NETLIST_FILES without Yosys. `blocks/keep.tcl` marks the loads, whose
outputs are open, and the clock-root buffer dont_touch, because ORFS's floorplan and global
placement remove them otherwise. `make block` then checks that every netlist instance reached
the routed DEF as its own cell, and signoff's `routed` check judges the block's DRC and LVS.
`make block-hd` runs the same netlist in sky130_fd_sc_hd cells on the stock sky130hd platform,
outside CI, and `make block-report` writes both side by side in `docs/block.md`.

## Seed model

`make fit` sweeps the four kit models that the cells use (sky130_fd_pr__nfet_01v8 and
pfet_01v8 at W = 1 um, special_nfet_01v8 at 0.36 um and pfet_01v8_hvt at 0.42 um, L = 0.15 um)
with VGS = VDS = VDD from 0.2 to 1.8 V at tt 25 C and ss 100 C, one ngspice run each, and fits
eq. (4.2) of Near-Threshold Circuits, Sect. 4.1.1, for I0, VTH and n by least squares on the log
of the current. It then writes the seed of each flip-flop, `cells/<cell>.seed.toml`: every nfet
at the floor and every pfet at the width that matches its stage's pull-down at the fitted ss
strengths, rounded up to legal fingers under the cell's P cap, grown until the eq. (4.6) delay
sum along the clk-to-Q path meets the ss budget. The seed's schematic is run in ngspice at ss as
the second computation of that delay. `make study` measures the on-stacking factor of two and
three series devices at the flip-flops' stack widths and the P/N ratio at equal width, against
VDD from 0.4 to 1.8 V. Both name the commit they run at, so run them on a clean tree.

| figure (run) | value |
|---|---|
| fits within the chapter's 10 % mean and 20 % worst error, over the sweep and near threshold (`make fit` at b42b596) | 0 of 8, 0 of 8 |
| simulated slope from 1.6 to 1.8 V over eq. (4.3)'s I0/(n kT/q) (`make fit` at b42b596) | 1.43 to 2.00; 6 of 8 fail the check of 0.67 to 1.5 |
| fitted P/N ratio at equal width, ss, 1.6 V (`make fit` at b42b596) | 1.771 |
| seed pfets (`make fit` at b42b596) | 0.84 um, two fingers under the 0.61 um cap; nfets 0.36 um |
| seed clk-to-Q at ss, eq. (4.6) against ngspice on the schematic (`make fit` at b42b596) | oxf_dffr_x1 427.3 / 374.8 ps, oxf_dffsr_x1 459.0 / 353.0 ps (worse edge) |
| peak X_on of three nfets, tt and ss (`make study` at 4bc3a2c) | 5.67 at 0.5 V, 4.32 at 0.6 V |
| peak X_on of three pfets, tt and ss (`make study` at 4bc3a2c) | 4.18 at 0.9 V, 3.90 at 0.9 V |
| pfet_01v8 / nfet_01v8 at 0.5 V and 1.8 V, tt (`make study` at 4bc3a2c) | 2.084 and 0.384 |

`make fit` fails after it has written its report and the seeds, because 6 of the 8 fits fail the
slope check (`signoff/pending`, `brief:fit:slope_check`). The reports are
`docs/studies/seed_model.md` and `docs/studies/stacks.md`, each with one PNG.

## Set-up on a fresh machine

Build every view of every built cell:

    pip install -e .[test] && make

Test (the command that `.ci/run` calls):

    make check

`make check` runs the unit tests, builds the views, checks that two builds are byte-equal,
characterises the cells (`make lib`), checks the Liberty (`make lib-check`), places and routes
the workload block (`make block`), then runs
`signoff run signoff/oxflo.toml` whole, and fails when any of them fails. `make` runs as many jobs as `nproc` gives unless you
pass `-j`, and `make -n check` prints the steps without running them.

## Tools the project needs

| tool | used for |
|---|---|
| Python >= 3.11 with `ortools`, `numpy`, `scipy` and `matplotlib` (pytest for the tests) | the `oxflo` package: circuits, CP-SAT placer and router, .mag writer |
| GNU make | the flow |
| Magic, with the kit's `sky130A.magicrc` | GDS, LEF and extraction from the .mag |
| ngspice | simulation (`oxflo.sim`) and characterisation (`oxflo.charz`) |
| Netgen, KLayout | used by `signoff` for LVS and DRC |
| Icarus Verilog (`iverilog`) | used by `signoff`'s logic check to run the Verilog models |
| OpenROAD-flow-scripts in `$FLOW_HOME`, with OpenROAD and KLayout | the platform and the workload block |
| the SKY130 kit `sky130A` under `$PDK_ROOT` | models, Magic tech file, rules |
| the machine's `signoff` command | sign-off: `signoff run signoff/oxflo.toml` |

## Sign-off

Only a last line `SIGNOFF PASS` of `signoff run signoff/oxflo.toml` is signed off. `SIGNOFF OPEN`
means that every failure is on `signoff/pending`, the list of what is not built or not met yet,
each with its reason; `.ci/run` prints it, and `tests/misses.txt`, at the end of every run.
The specification's limits are `signoff/oxflo.limits.toml`, a locked copy that is never edited.

## Planted faults

`signoff run` plants each `[[fault]]` of `signoff/oxflo.toml` in a copy of the project, rebuilds
what it touches and requires a check that passes here to fail there.

| fault | patch | rebuilds | must fail |
|---|---|---|---|
| no_diffusion_break | `tests/faults/no_diffusion_break.patch` drops the placer's diffusion-break constraint | oxf_dffr_x1, after a new climb | drc |
| reset_set_swap | `tests/faults/reset_set_swap.patch` swaps RESET_B and SET_B inside the dffsr topology, so schematic and layout still agree | oxf_dffsr_x1, after a new climb | logic |
| energy_keeps_load | `tests/faults/energy_keeps_load.patch` leaves the load's CV2 in the energy of each output-rising edge | both Liberty files, by `python3 -m oxflo.charz` | the own check of one arc's internal energy (`python3 -m oxflo.charz.checks`) |
| loads_not_kept | `tests/faults/loads_not_kept.patch` drops the dont_touch mark of the block's loads and clock-root buffer | the routed block, by ORFS | the routed block's instance count (`python3 -m oxflo.block.routed counts`) |

Without the constraint the two islands of a least-width break stand 0.23 um apart, under
diff/tap.3 (0.27 um). The committed placement no longer routes on that frame, so the fault's build
climbs again, as you would after any change to the placer, and builds oxf_dffr_x1 at the
placement that routes. The swapped inputs change the nets of the committed oxf_dffsr_x1 placement,
which then no longer routes either, so that fault's build climbs again in the same way.

## Views and targets

| target | view | made from |
|---|---|---|
| `schematics` | `cells/<cell>.spice` (committed) | `cells/<cell>.toml` |
| `mag` | `build/mag/<cell>.mag` | the toml and the schematic, by the placer and router |
| `gds` `lef` `ext` | `build/gds/<cell>.gds`, `build/lef/<cell>.lef`, `build/ext/<cell>.spice` | one Magic run per cell on the .mag |
| `site` | `build/lef/oxf_site.lef` | the template |
| | `verilog/<cell>.v` (committed source) | the cell's function |
| `lib` | `build/lib/oxflo_<corner>.lib`, `build/verilog/<cell>.v` of every cell with logic | `signoff extract` of every cell, and `python3 -m oxflo.charz` |
| `update-lib` | `lib/*.lib` and the four timed `verilog/<cell>.v` (committed) | `lib` |
| `lib-check` | `build/charz-checks/report.txt`, `flops.txt`, `flop-corners.txt`, `settled.txt` | the Liberty against second computations |
| `views` (default) | all of the above, every cell | |
| `update-views` | `lef/*.lef` (committed) | `build/lef/*.lef` |
| `test` | | the unit tests |
| `platform` | `build/platform/oxflo` | sky130hs's technology, the committed LEF and tt Liberty, the built GDS and `platform/` |
| `block` | `build/block/results/oxflo/oxflo_workload/base/6_final.{odb,gds,def}` | `oxflo block` and ORFS on the platform, then the instance count |
| `block-hd` | `build/block-hd/results/sky130hd/oxflo_workload/base/6_final.odb` | the same workload in sky130_fd_sc_hd cells on sky130hd |
| `block-report` | `docs/block.md` (committed) | `block`, `block-hd` and `python3 -m oxflo.block.routed report` |
| `fit` | `docs/studies/seed_model.md` and its PNG, `cells/<cell>.seed.toml` (committed) | the device sweeps, the eq. (4.2) fits and the seed widths |
| `study` | `docs/studies/stacks.md` and its PNG (committed) | the stacking factor and P/N ratio sweeps |
| `check` | | `test`, `views`, `reproducible`, `lib`, `lib-check`, `block`, then `signoff run signoff/oxflo.toml` |
| `report` | `docs/layout.md` (committed) | every solve of the cells and the flip-flop cases, the width climb of each flip-flop cell and case, and the pin access of each cell's LEF |
| `bench-route` | `docs/bench-route.md` (committed) | search and acceptance of each flip-flop case at its committed placement, on one core |
| `clock-wiring` | `docs/clock-wiring.md` (committed) | `signoff extract` of oxf_dffr_x1, oxf_dffsr_x1 and the kit's dfrtp_1 and dfbbp_1, and `oxflo wirecap` on their CLK nets |
| `characterisation` | `docs/characterisation.md` (committed) | `lib`, `signoff extract` of the kit's inv_1, buf_2, dfrtp_1 and dfbbp_1, and `python3 -m oxflo.charz.compare` |
| `clean` | | removes `build/` |

## Reports

| file | what it holds | made by |
|---|---|---|
| `docs/layout.md` | status and deterministic work of every CP-SAT solve, the searches and the width climbs, each cell's size, and the access points of every signal pin that take a stacked mcon and via1, read from the cell's LEF | `make report` |
| `docs/bench-route.md` | seconds of search and acceptance of each flip-flop case on one core | `make bench-route` |
| `docs/clock-wiring.md` | the CLK net's extracted wiring capacitance of oxf_dffr_x1 and oxf_dffsr_x1 beside dfrtp_1's and dfbbp_1's, summed from the C lines and measured by charge in ngspice | `make clock-wiring` |
| `docs/characterisation.md` | oxf_inv_x1, oxf_buf_x2, oxf_dffr_x1 and oxf_dffsr_x1 beside the kit's inv_1, buf_2, dfrtp_1 and dfbbp_1 at 50 ps and 5 fF, at both corners | `make characterisation` |
| `docs/block.md` | the workload block's instances, its area, wire length, clock tree and slack beside the same block in sky130_fd_sc_hd cells, and how the router reached every pin | `make block-report` |
| `docs/studies/seed_model.md` | the eq. (4.2) fit of each device and corner with its errors, and the seed widths with their clk-to-Q estimate beside ngspice | `make fit` |
| `docs/studies/stacks.md` | the on-stacking factor of 2 and 3 series devices and the P/N ratio against VDD at tt and ss | `make study` |
| `docs/ci-budget.md` | seconds per step of a timed 2-core CI run | a timed `bash .ci/run` |
| `doc/design_review.rst` | every design-review finding: its case, severity, fix and the test or run that covers it | updated with each issue |
| `docs/studies/clock_slew.md` | oxf_inv_x1's delay against input slew (design-review case C1) | `python benches/studies/run_clock_slew.py` |
| `docs/studies/routing_probe.md` | whether the flip-flop cases route on the router's grid within a met1 budget, by the layout package's search, whose routes go to acceptance (design-review cases C4 and C5) | `python benches/studies/run_routing_probe.py` |
