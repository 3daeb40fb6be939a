Cases from the second review of the plan
========================================

Three cases were raised by a second reading of the plan ("Oxflo architecture") and the
specification. The flip-flops, the characteriser and the budget benches are not built yet; case 1
was simulated on the cell that would be the local clock inverter, the others were read. Each entry gives the case, whether it held for the plan as read, and what the
project did. Keys are those of ``signoff/pending``; rows are those of ``signoff/oxflo.toml``.

1. Constraints at one slew let timing analysis pass failing paths
-----------------------------------------------------------------

**Case.** The plan characterises setup, hold, recovery and removal as scalars at the middle slew
("Oxflo architecture", Sect. 5.9), while the delay tables span five slews. With a slow CLK edge,
a local clock inverter whose threshold is off VDD/2 moves the instant the master closes by an
amount that grows with the slew, so a scalar taken at one slew is wrong at the others, and the
budget rows, all at 50 ps ramps, do not see it.

**Held for the plan as read.** The arithmetic holds: a 1 ns CLK slew (20-80 %) is a 1.67 ns full
ramp at 1.8 V, on which a 0.1 V threshold offset is about 93 ps; at a 100 ps slew it is about
9 ps. The shortest run that shows it, oxf_inv_x1 (schematic, 5 fF) driven at 50 ps and 1 ns
slews at tt and ss (docs/studies/clock_slew.md, from ``python benches/studies/run_clock_slew.py``),
moves the inverter's output 50 % point against its input's by 91 to 201 ps between the two
slews: the case's conclusion holds, and more strongly than stated. The cause is mostly the output's
lag behind a slow input, common to both edges (133 ps at tt, 199 ps at ss); this inverter switches
only 39 mV below VDD/2 at tt and 14 mV above it at ss, so the threshold term is the smaller part.
The latch closing itself is not simulated: no flip-flop and no characteriser exist yet.

**What the project did.** The rule is written into the pending row
``brief:charz:constraint_tables``, which stands for the characteriser until it is built: setup,
hold, recovery and removal are characterised as tables over data (or set/reset) slew and CLK
slew, both end slews included, as the kit's Liberty does. This goes against the scalar choice
that design review finding DR10 made for the CI budget, so the characterisation time needs a new
timed run with tables.

2. oxf_dffr_x1 cannot beat the kit cell's area on the column grid
------------------------------------------------------------------

**Case.** sky130_fd_sc_hd__dfrtp_1 is 9.20 x 2.72 um = 25.024 um\ :sup:`2`, so on the 3.33 um
template oxf_dffr_x1 may have at most 15 sites (7.20 um). Its 14 transistor pairs and the two
island ends that the clock inverter outputs and Q force in each row need 16 contact columns: at
0.48 um that is 7.68 um, or 25.6 um\ :sup:`2`, before any break spacing. No row of the
specification bounded area.

**Held for the plan as read.** It holds for the present placer, which keeps contacted gates
0.48 um apart (read in the placer; the flip-flop has not been placed).

**What the project did.** Area rows against the kit's cells of the same function, each bound the
exact product of the kit LEF's SIZE: ``dffr_x1_area`` (25.024), ``dffsr_x1_area`` (32.5312,
dfbbp_1), ``dffs_x1_area`` (26.2752, dfstp_1), ``inv_x1_area`` (3.7536, inv_1) and
``buf_x2_area`` (5.0048, buf_2). The three flip-flop rows are pending as
``oxflo:spec:dffr_x1_area``, ``oxflo:spec:dffsr_x1_area`` and ``oxflo:spec:dffs_x1_area`` until
their layouts exist; the 15-site bound stands as ``brief:layout:dffr_x1_15_sites`` for build-order
step 2. A trial run of ``signoff run`` on the present oxf_inv_x1 and oxf_buf_x2 showed that a
``[[spec]]`` row reads ``CELL.area_um2`` as the layout's bounding box (the nwell past the sides
and the top, the rails' outer halves), where the lvs check records the LEF outline, the measure
of the kit's SIZE. ``[[goal]]`` rows on the outline figure stand in for the two drawn cells
(``oxflo:spec:inv_x1_area`` is a ``tool:`` row); oxf_buf_x2 is 4 sites, 6.3936 um\ :sup:`2`, over
its bound on both measures (``oxflo:spec:buf_x2_area``, ``oxflo:goals:oxf_buf_x2.area_um2``).
The flip-flop rows will need the same stand-in when their layouts exist.

3. The oxf_dffs_x1 budgets have no sign-off row
-----------------------------------------------

**Case.** The specification gives oxf_dffs_x1 a clk-to-Q of 510 / 1080 ps and a setup of
80 / 150 ps (tt / ss), and asks every loop figure to be within 5 % of the re-measure, but the
locked limits hold rows for oxf_dffr_x1 and oxf_dffsr_x1 only. A drawn oxf_dffs_x1 that misses
its setup budget would fail no item and could be signed off.

**Held for the plan as read.** It holds: the locked limits have no oxf_dffs_x1 rows.

**What the project did.** The project's own configuration now has the four budget rows
``dffs_x1_clkq_tt``, ``dffs_x1_clkq_ss``, ``dffs_x1_setup_tt``, ``dffs_x1_setup_ss`` (figures
``budget_dffs_x1.clkq_ps`` and ``budget_dffs_x1.setup_ps``) and the four re-measure difference
rows ``dffs_x1_clk_cap_err_pct``, ``dffs_x1_clk_energy_err_pct``, ``dffs_x1_clkq_err_pct``,
``dffs_x1_setup_err_pct`` (max 5 %). Their benches do not exist yet, so each row is pending as
``oxflo:spec:ROW``, beside ``brief:cell:oxf_dffs_x1``.
