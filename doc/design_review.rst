Design review table
===================

The table below holds every finding of the design reviews of Oxflo, with the case in which it
fails, its severity, the fix or the reason for none, and the test, signoff check or run that covers
it. DR ids are those of "Design review of the Oxflo architecture" (DR1-DR12 from its first round,
DR13-DR16 from "Review of the flip-flop step", DR17-DR21 from "Review of the routing change",
DR22-DR32 from "Review of the routing search", DR33-DR38 from "Review of measurement,
characterisation and the block"), N1 the finding of that review's reading of the code, C ids C1-C3
are the cases of the second reading of the plan and the specification, C4-C5 are what the routing
probes of the flip-flop cases found, C6-C8 what the router on the grid at the rules' pitch found,
C9-C10 what the first listed flip-flop, oxf_dffr_x1, found, C11-C12 what the second, oxf_dffsr_x1,
found, C13-C14 what the characterisation of oxf_inv_x1, oxf_buf_x2 and oxf_tap found, C15-C16 what
the flip-flops' characterisation found, C17-C19 what the routed workload block found, C20 what the
seed model's fits found, C21-C22 what second runs of the flip-flops' asynchronous arcs and
constraints found, and R1-R3 the findings of one reviewer's reading of that
router (the change, the issue and the plan, with scratch layouts through Magic, KLayout and
signoff). An entry marked open names the
build-order step of "Oxflo architecture", Sect. 10, and the row of ``signoff/pending`` or
``tests/misses.txt`` that holds it until then.

The review gave DR1-DR12 categories only, so the project rated them and the cases C1-C8 itself:
high where the failure stops the build, fails sign-off, leaves a figure unmeasurable or lets a
cell that misses the specification be signed off, and medium otherwise.

.. list-table::
   :header-rows: 1
   :widths: 5 15 25 7 25 23

   * - id
     - finding
     - failing case
     - severity
     - fix or reason for none
     - test or run that covers it
   * - DR1
     - nfets under 0.42 um have no model
     - An ``nfet_01v8`` of 0.36 um stops ngspice, and Magic extracts it as ``special_nfet_01v8``,
       so LVS fails too.
     - high
     - The schematic names every nfet under 0.42 um ``sky130_fd_pr__special_nfet_01v8``.
     - ``tests/test_circuits.py::test_model_name_dr1`` (0.36 and 0.42 um),
       ``tests/test_sim.py::test_dr1_nfet_runs`` (a DC run of each at tt and ss), and signoff
       lvs and logic on oxf_dffr_x1, whose 14 nfets are 0.36 um special nfets
   * - DR2
     - The loop and the re-measure bench measure different things
     - AC and charge-based Cpin differ by 8 to 30 %, and so do the energy windows and the
       extractors, so the 5 % rows fail on a correct cell.
     - high
     - One definition per figure (charge-based Cpin, one energy window and set of terms), and the
       loop scores a netlist within 1 % per net of ``signoff extract``.
     - open: step 6, the loop against the re-measure bench on the first flip-flop at tt and ss and
       the per-net extraction agreement test (the ``*_err_pct`` rows,
       ``brief:fault:pre_layout_scoring``)
   * - DR3
     - The tuned/seed capacitance ratio cannot be measured
     - A seed also named oxf_dffsr_x1 is dropped by signoff in favour of the tuned cell (ratio
       1.00).
     - high
     - The seed is its own cell, oxf_dffsr_x1_seed, extracted by ``signoff extract``.
     - open: step 6, the bench that prints both capacitances and a test that the two netlists
       differ in widths (``oxflo:spec:dffsr_x1_clk_cap_vs_seed``,
       ``brief:cell:oxf_dffsr_x1_seed``)
   * - DR4
     - The block does not use every row cell
     - The cells of step 8 are drawn but never placed, so ``routed`` fails for the finished
       library.
     - high
     - The block instantiates every drawn row cell: ``oxflo block`` reads the cells of
       ``[library]`` in ``signoff/oxflo.toml`` and their topologies, and the flow places the tap.
     - signoff ``routed`` (every row cell used as now drawn) in ``make check``;
       ``tests/test_block.py::test_workload_instantiates_every_drawn_row_cell``. Each cell of
       step 8 joins the block in the landing that draws it
   * - DR5
     - A dropped diffusion break is no DRC error
     - On a column grid, non-sharing islands end 0 columns apart, which merges two nets in one
       contact (LVS only) or makes the route infeasible.
     - high
     - Separate islands end in their own contact columns, and the break only adds spacing.
     - ``tests/test_place.py::test_dropped_break_islands_apart_but_too_close``, and the [[fault]]
       no_diffusion_break of ``signoff/oxflo.toml`` (``tests/faults/no_diffusion_break.patch``):
       ``signoff run`` reports it caught by drc on oxf_dffr_x1, KLayout difftap.3 (10) and Magic
       diff/tap.3 (32), while a scratch ``--only drc,lvs`` run of the patched copy passed lvs
   * - DR6
     - Setup searches stop on the first probe that does not capture
     - A late D edge gives no Q crossing, and the missing clk-to-Q measure ends every search.
     - high
     - Capture is decided by a measure that is always present, clk-to-Q is taken only on captured
       probes, a bracket that does not straddle is a named error, and benches use ``may_fail``.
     - The budget benches ``benches/budget_dffr_x1.sp`` and ``budget_dffsr_x1.sp`` decide
       capture by Q's level, time clk-to-Q only on a captured probe and refuse a bracket that
       does not straddle: ``tests/test_benches.py::test_budget_bench_bisects_both_edges`` (the
       low ends never capture), ``test_budget_bracket_that_does_not_straddle_fails`` and
       ``test_budget_setup_agrees_with_a_sweep_of_five_offsets`` (a plain transient of five
       offsets around the bisected setup fails below it and passes above it). Open:
       the characteriser's constraint bisections (step 3, second part, the ``oxflo:liberty`` rows
       of the flip-flops) and the re-measure benches (step 6, the ``*_setup_err_pct`` rows)
   * - DR7
     - The router's optimum cannot be proven, and INFEASIBLE stopped the build before the fallback
     - A toy flow model was FEASIBLE with a gap at 8 columns and 5 nets after 300 s, and UNKNOWN at
       25 and 12.
     - high
     - Routing within committed count limits, and a proven INFEASIBLE rejects the placement by
       a no-good cut modulo symmetry. The grid model now proves the least cost instead of meeting a
       length cap (C7), and refuses a model over its stated size (DR29).
     - ``tests/test_route.py::test_count_limit_fails`` and ``tests/test_cli.py``
       (``test_infeasible_route_rejects_placement``, ``test_solver_stop_writes_no_layout``).
       The flip-flop-sized placement proves its optimum
       (``tests/test_place.py::test_flipflop_sized_placement_proves_its_optimum``). The
       flip-flop-sized routing cases are open, listed misses in ``tests/misses.txt``
       (``tests/test_flipflop_layout.py``): their grid model is refused by its size
   * - DR8
     - The routed block cannot pass DRC before fill cells exist
     - A one-site gap between two flip-flops leaves nwells 0.48 um apart (nwell.2a is 1.27 um).
     - high
     - FILL_CELLS is oxf_tap (one site) until oxf_fill_1 and oxf_fill_2 pass.
     - signoff ``routed``: the block's GDS has no error in the kit's KLayout deck nor in
       Magic's full rules, with 538 oxf_tap as taps and fill and the taps staggered between
       rows (``make block`` in ``make check``)
   * - DR9
     - The tune stops at the width floor or on a finger split
     - The seed's 0.36 um nfets get 0.35 um neighbours, and 0.91 um over two fingers is
       2 x 0.455 um, off grid.
     - high
     - Neighbours are taken only inside the legal domain, and finger splits lie on the grid and
       differ by at most 0.01 um.
     - open: step 6, a tune test from a seed at the floor and a split test at 0.91 um
       (``oxflo:spec:dffsr_x1_clk_cap_vs_seed``)
   * - DR10
     - Constraint tables overrun characterisation
     - 28 constraints x 25 points x 10 steps x 2 corners is 14,000 transients, about 58 minutes on
       2 cores.
     - high
     - Scalar constraints at the middle slew at first. C1 brought back 3 x 3 tables (about 5,000
       transients, 21 minutes), which batching and a shorter search must bring within budget.
     - One ngspice run per (cell, corner, arc group) bisects every point of its tables to 1 ps
       (5 ps before C22) with time steps of at most 10 ps; ``docs/ci-budget.md`` gives the ``lib`` step of a timed
       2-core run, and ``signoff run`` passes liberty and arcs for both flip-flops at tt and
       ss
   * - DR11
     - The sign-flip fault costs too much or proves nothing
     - A pattern-search poll is about 24 evaluations (14 CPU-minutes), and a bounded run misses
       0.95 whatever the sign.
     - high
     - A command fault, ``oxflo tune --replay`` with the patched objective, on the committed case
       that DR16 sets.
     - open: step 6, the [[fault]] clock_cap_sign (``brief:fault:clock_cap_sign``)
   * - DR12
     - The CI budget leaves out the faults
     - 45 - 20 - 10 leaves 15 minutes for layouts, signoff's checks and four fault copies that each
       rebuild and re-run.
     - medium
     - 50 minutes, with a line per step and per fault from a timed 2-core run, and each fault
       rebuilds only its cell.
     - ``docs/ci-budget.md`` from a timed 2-core run of step 1, renewed as each step and fault is
       added
   * - DR13
     - 0.43 um gates need pads on rows 3 and 5
     - Pads of neighbours at 0.43 um on rows 3 and 4 are 0.165 um apart (poly.2 is 0.21 um), so a
       split column's neighbour has no legal row and the placement is unroutable.
     - high
     - 0.43 um only between single-pad columns on different pad rows, and at least 0.48 um at a
       split column. Every column stays at 0.48 um until the flip-flops pass (DR21), so the case cannot
       arise yet.
     - open: step 2, placer cases for a 0.43 um pair on rows 3 and 5 and a split column's
       neighbours, and the flip-flops' drc (``brief:cell:oxf_dffr_x1``,
       ``brief:cell:oxf_dffsr_x1``)
   * - DR14
     - Islands across an empty slot can be too close
     - A lone P finger between columns at 0.43 um leaves the N islands on either side 0.18 um apart,
       under diff/tap.3 (0.27 um).
     - high
     - An arc into or out of an empty slot costs at least half a break, or the islands merge where
       their facing nets agree. At 0.48 um the gap is 0.28 um, so the case waits for a 0.43 um
       pitch.
     - open: step 2, a three-column placer case with a lone finger checked against diff/tap.3
       (``brief:cell:oxf_dffr_x1``)
   * - DR15
     - A joint release of RESET_B and SET_B races
     - With both low, a NAND-based dffsr released in one step may end at Q = 1, and differently at
       tt and ss.
     - medium
     - RESET_B also forces the gate that SET_B drives, so a joint release leaves Q = 0 with no
       race, and the cell's Verilog model says the same.
     - ``tests/test_flipflops.py::test_function_tt[ff_dffsr]`` samples Q after a joint release
       in each clock phase on the dffsr case netlist. A NAND2 gate fed by SET_B cannot also be
       forced by RESET_B, so the netlist drives an inverted RESET_B into AOI21 gates (34
       transistors); with plain NAND2 gates the same bench ended at Q = 1.8 V after a release
       with CLK low. For the drawn cell: signoff logic of oxf_dffsr_x1 at tt and ss against
       ``verilog/oxf_dffsr_x1.v``, and the bench ``joint_release_dffsr_x1`` with its four spec
       rows on the extracted cell at both corners (Q set first, then at most 10 % of VDD after the
       release with CLK low and with CLK high; 0.22 % at ss in ``signoff sim``);
       ``tests/test_benches.py`` runs that bench on the schematic and on two stand-ins, one whose
       Q falls only after the release and one never set, and each is seen
   * - DR16
     - The sign fault's replay can pick the same vector
     - With wC flipped, J of the seed, tuned and wide vectors is 1.00, 0.95 and 0.98, so the
       replay still picks the tuned vector and the fault is missed.
     - medium
     - The fault replays a committed case of two feasible vectors with equal E and A and unequal
       Cpin, in both orders.
     - open: step 6, the [[fault]] clock_cap_sign on that case (``brief:fault:clock_cap_sign``)
   * - DR17
     - An li1 branch cannot pass a poly pad on the next gate column
     - The pad's li1 leaves 0.07 um to a branch (li.3 is 0.17 um), so Y of oxf_inv_x1, X of
       oxf_buf_x2 and four flip-flop nets have no crossing under the channel assignment.
     - high
     - A routing grid with li1 spacing per node, pads moved by poly stubs to a neighbouring lane,
       and transmission gates paired crosswise in same-net columns.
     - ``tests/test_route.py::test_inverter_routes_with_a_stub`` (A's pad on a stub at the source
       lane), signoff drc and lvs of oxf_inv_x1 and oxf_buf_x2. Open for the flip-flops
       (``tests/misses.txt``, ``brief:cell:oxf_dffr_x1``)
   * - DR18
     - The channel moves with the widths while the loop reuses the routing
     - A step of the tallest nfet from 0.61 to 0.62 um leaves one li1 row, so a reused trunk has no
       track.
     - high
     - Height caps per cell in its toml, the channel drawn from the caps, and a width past a cap
       placed and routed afresh as another finger count.
     - ``tests/test_route.py::test_channel_is_drawn_from_the_caps`` (widths inside the caps keep
       the rows; one grid step more on a flip-flop cap leaves three rows and fails) and the cap
       tests of ``tests/test_circuits.py``. Open: step 6 for a tune case with a neighbour just
       across a cap (``oxflo:spec:dffsr_x1_clk_cap_vs_seed``)
   * - DR19
     - A split column's two pads collide at 0.47 um
     - Pads 0.33 um tall with centres 0.47 um apart leave 0.14 um (poly.2 is 0.21 um), and an x2
       flip-flop with one pad row cannot draw any split column.
     - medium
     - Pad rows at least 0.54 um apart in flip-flops of every drive.
     - A flip-flop's channel holds four li1 rows (``template.FLIPFLOP_CHANNEL_ROWS``, checked by
       ``test_channel_is_drawn_from_the_caps``), so pads can stand on rows 0.68 um apart. The
       router's spacing rows keep poly.2 between pads of different nets
       (``tests/test_route.py::test_split_column_pads_keep_poly_spacing`` routes a split column
       in a four-row channel; its two pads end on different lanes, so two pads on one lane are
       not yet exercised). Open: the flip-flops' drc (``brief:cell:oxf_dffr_x1``,
       ``brief:cell:oxf_dffsr_x2``)
   * - DR20
     - The fixed row edges have unstated bounds
     - A 0.36 um nfet from an N edge at 0.235 um puts its contact's li1 on the li1 rail, and
       mirrored HVTP ends 0.36 um apart (hvtp.2 is 0.38 um).
     - medium
     - The N edge is at least 0.36 um and the P edge at most 2.96 um from VGND.
     - ``template.N_EDGE`` = 0.36 and ``template.P_EDGE`` = 2.96;
       ``tests/test_route.py::test_rows_hang_from_the_rails``; signoff drc and abutment of
       oxf_inv_x1, oxf_buf_x2 and oxf_tap on the rows at the rails. Open: the hvt pfets of the
       flip-flops (``brief:cell:oxf_dffr_x1``)
   * - DR21
     - Unequal neighbours sharing diffusion need more than 0.43 um
     - 0.42 and 0.68 um nfets sharing a contact at 0.43 um break poly.4 or poly.7 in Magic, and are
       clean at 0.48 um.
     - medium
     - Every column at 0.48 um for now. A later 0.43 um pitch must make the arc depend on both
       widths.
     - open: step 2, signoff drc of every cell with unequal shared neighbours
       (``brief:cell:oxf_dffr_x1``, ``brief:cell:oxf_dffsr_x1``)
   * - DR22
     - Pins land off the li1 x-tracks
     - In the probe's three flip-flop routes 8 of 13 pins stood on half lanes or contact lanes
       (CLK at 0.60, D at 7.32, Q at 1.44 um in the 25-site ``ff_dffr``).
     - high
     - A pin is li1 on an li1 x-track (x = 0.24 + 0.48 k) at a met1 track's y inside the channel,
       in the router and in the routing study's search alike, with its mcon and met1 pad clear of
       every net.
     - ``tests/test_grid.py::test_pin_positions_are_on_the_tracks`` (every pin position of both
       cells and both flip-flop cases), and the routed pins of oxf_inv_x1
       (``tests/test_route.py::test_inverter_routes_with_a_stub``), oxf_buf_x2
       (``tests/test_cli.py::test_buffer_routes_at_its_placers_four_sites``) and the study's
       routes of both (``tests/test_routing_probe.py``)
   * - DR23
     - Widened breaks hide the diffusion-break fault
     - One empty site at each of the five breaks of the 25-site ``ff_dffr`` puts the islands
       0.75 um apart with the constraint and 0.71 um without it, both over diff/tap.3.
     - high
     - The climb adds one site at a time where conflicts remain, never at every break by rule. At the
       committed placements both cases keep breaks at their least width: without the break
       constraint their closest islands stand 0.23 um apart, with it 0.27 um (diff/tap.3).
     - ``tests/test_flipflop_layout.py::test_dropping_the_break_constraint_moves_islands_under_the_rule``
       (both cases), and the fault no_diffusion_break caught by drc on oxf_dffr_x1 (DR5)
   * - DR24
     - The climb's gap rule cannot choose
     - An empty site changes no gap's net count for a fixed order, and the least-gap order did not
       route at 25 sites where the placer's order did.
     - high
     - One site at a time at the gap where the search's last round left the most conflict elements
       strictly between the two gates, ties to the left (``oxflo.layout.climb.worst_gap``).
     - ``tests/test_search.py`` (``test_worst_gap_takes_the_most_conflicts_in_either_order``,
       ``test_worst_gap_ties_go_left_and_gate_lanes_count_nowhere``,
       ``test_worst_gap_of_one_column_fails``); the climbs of ``make report``
       (``docs/layout.md``). ff_dffsr's climb routed at 26 sites after sites at gaps 2 and 11;
       since every pin keeps room for a stacked via (DR34) it routes at 28 (gaps 3, 11, 3 and
       0), and the committed 26-site placement still routes and is accepted, so it stays
   * - DR25
     - A stated width does not fix the layout
     - Four ``ff_dffr`` placements are OPTIMAL at 20 sites, and an unpinned OR-Tools may return
       another tied optimum.
     - high
     - The placement that routes is committed as a source input (``tests/cases/circuits/*.place.toml``,
       named by ``[layout] placement``); a build solves the placement model with its order and flips
       fixed and adds its empty sites, and OR-Tools is pinned to 9.15.6755 in ``pyproject.toml``.
       ``make report`` repeats the climb and says whether it ends at the committed placement.
     - ``tests/test_committed.py`` (round trip, each garbled file refused by name, a committed order
       the model rejects), ``tests/test_flipflop_layout.py::test_flipflop_places_optimal_and_routes``;
       the climbs of ``make report`` (``docs/layout.md``)
   * - DR26
     - CP-SAT chooses nothing when handed the route
     - The 25-site ``ff_dffr`` route as a complete hint came back with 0 of 19,813 literals
       changed.
     - medium
     - Corridors only, no hint; then the run-level assignment.
     - open: the track-assignment issue (``brief:cell:oxf_dffr_x1``). The grid model of the
       first cells is given no hint
   * - DR27
     - The 0.24 um lane grid over-restricts li1
     - The 4-site oxf_buf_x2 was INFEASIBLE, and OPTIMAL once li1 lanes at 0.90 and 1.24 um and a
       row at 2.005 um were added.
     - high
     - li1 lanes every 0.12 um and through every contact strip, li1 rows every 0.12 um with the
       frame's rows and every met1 track's y (C6 gives the step); straight gate poly where a
       column's gates are one net, other gates ended poly.8 past their diffusion.
     - ``tests/test_grid.py`` (``test_step_divides_the_site_and_gives_the_pitch``,
       ``test_lanes_and_rows``), ``tests/test_cli.py::test_buffer_routes_at_its_placers_four_sites``,
       ``tests/test_routing_probe.py::test_probe_routes_the_buffer``, and signoff drc, abutment,
       lvs, pex, lef, original, rebuilt and logic of oxf_buf_x2 at 4 sites
   * - DR28
     - Shapes outside the model reach the layout
     - A notch fill drawn after the solve stood 0.147 um from X (two li.3 errors in Magic), and
       wires were held to fixed shapes only at their end nodes.
     - high
     - Nothing is drawn after the solve: every used element is drawn as the model placed it, wires
       are held to fixed shapes along their length, and acceptance evaluates the width, notch and
       area rules on each net's own shapes; a route that breaks one is solved again with the broken
       rule added as a clause.
     - ``tests/test_grid.py::test_wire_beside_a_fixed_shape_is_closed`` (case
       ``tests/cases/routing/segment_middle.toml``), ``tests/test_accept.py::test_notch_needs_its_fill``
       (case ``tests/cases/routing/notch_fill.toml``) and the width, notch and corner cases of
       ``tests/test_accept.py``; signoff drc of oxf_inv_x1 and oxf_buf_x2
   * - DR29
     - CP-SAT cannot route a flip-flop corridor on the rules' pitch
     - The 23-site ``ff_dffr`` corridor model ended UNKNOWN at 60 work units after 1,042 s; the
       whole-cell model is 232,801 variables and 2.33 M constraints.
     - high
     - The search fixes the topology and CP-SAT assigns run tracks; the grid model refuses a model
       over 40,000 variables or 200,000 constraints by name before it is built.
     - ``tests/test_grid.py::test_model_at_the_limit_is_built_and_one_over_is_refused``,
       ``tests/test_grid.py::test_model_size_counts_the_built_model``,
       ``tests/test_flipflop_layout.py::test_flipflop_grid_model_is_refused_by_name``. Open: the
       search and the assignment (``brief:cell:oxf_dffr_x1``)
   * - DR30
     - A route found at one width breaks at another inside the caps
     - On the 23-site ``ff_dffr``, m.tg.p from 0.42 to 0.50 um put m1's li1 0.135 um from the dn
       strip.
     - high
     - Contacts packed from the rail side; each strip's li1 and each ended gate drawn at its extent
       at the cap, so only diffusion and contacts change with the widths.
     - ``tests/test_route.py::test_route_at_the_caps_holds_at_every_width`` (a route at the caps
       accepted on the frames at the least widths and in between)
   * - DR31
     - Accepting a route in the CP-SAT grid model costs more than the budget
     - Building the ``ff_dffr`` model took 49 s and 1.0 GB and accepting a fixed route 30 s.
     - high
     - Acceptance evaluates the model's rows on the route directly (``oxflo.layout.accept``); the
       search's routes and the routing study's go through it.
     - ``tests/test_accept.py`` (an element of two nets, a crowded pin, a terminal left out, each
       refused), ``tests/test_search.py::test_acceptance_refuses_a_planted_spacing_conflict``;
       ``make bench-route`` (``docs/bench-route.md``: acceptance of either flip-flop case takes
       under a second)
   * - DR32
     - An nfet of 0.36 or 0.37 um cannot carry a signal contact
     - The strip's li1 had to stay on a diffusion that ends at 0.72 um, and start 0.41 um above
       VGND.
     - high
     - A signal contact's li1 may run past the diffusion edge toward the midline; the contact stays
       licon.5c inside it.
     - ``tests/test_route.py::test_narrow_nfet_carries_a_signal_contact`` (0.36 and 0.37 um, built
       and routed). Open: the flip-flops' drc and lvs at 0.36 um (``brief:cell:oxf_dffr_x1``)
   * - DR33
     - A poly contact was sized by the mcon's rule
     - ``build_grid`` cut the poly contact from ct.1 while ``pad_rows`` and the frame used
       licon.1. Both are 0.17 um in the kit, but with ct.1 at 0.16 um in a copy of the table the
       router refused oxf_inv_x1 (notch rows still broken after 16 solves) and oxf_dffr_x1 (4
       conflicts on RESET_B), and oxf_buf_x2 took about 13 minutes.
     - high
     - Each cut by its own rule: licon.1 for the poly contact, its poly pad and li1 pad, ct.1 for
       the mcon and its met1 pad and for the rails' mcon.
     - ``tests/test_grid.py::test_each_cut_is_sized_by_its_own_rule`` (ct.1 at 0.16 um moves
       only the mcon and its met1 pad, by one unit a side; licon.1 at 0.18 um moves only the poly
       contacts), ``tests/test_grid.py::test_inverter_routes_with_a_smaller_mcon``; both fail on
       the grid before the fix. The .mag of every cell and flip-flop case was byte-equal before
       and after at the kit's values.
   * - DR34
     - The CLK pin took no stacked via
     - In a block routed by OpenROAD, the via1 pad over oxf_dffr_x1's CLK access point at
       (1.68, 1.665) stood 0.125 um from the cell's own mcon pad on the track below, under m1.2
       (0.14 um); the router jogged met1 to every instance. Read from the committed LEF, Q had
       no such point either.
     - medium
     - The pin keep-out of the routing model is the met1 of an mcon with a via1 stacked on it
       (the larger of the two pads, 0.32 x 0.26 um, from via.1a, via.4a and via.5a), so every
       pin keeps one access point where both stack. oxf_dffr_x1 and the ``ff_dffr`` case no
       longer routed at their 20-site placement (6 conflicts after 200 rounds); the climb
       committed 22 sites (order gaps, empty sites at gaps 1 and 9), and ``ff_dffsr`` still
       routes at its 26.
     - ``tests/test_access.py`` (every signal pin of every listed cell has an access point, read
       from its committed LEF; met1 at m1.2 from the pad and one unit nearer, on two sides;
       li1 that holds the mcon; the pin's own met1; garbled LEFs); the pin table of
       ``docs/layout.md``; the pin table of the routed block in ``docs/block.md``, where 3 of
       the 8 oxf_dffr_x1 CLK pins take a stacked via1, 4 a 0.48 um met1 jog and 1 a met1 route,
       and every oxf_dffsr_x1 CLK pin a stacked via1 (``tests/test_block_pins.py``)
   * - DR35
     - The tuned/seed capacitance bar is out of reach from a seed at the floor
     - With the settled window the CLK pin charge is ck1's gate charge plus the wire; a seed with
       ck1 at 0.36/0.42 um leaves the loop only the 0.61 fF wire.
     - high
     - The seed is the model's least widths at the fitted P/N ratio; the route search weighs the
       CLK net's length and nearness to clkn.
     - The CLK pin charge runs from edge to next edge:
       ``tests/test_sequential.py::test_clock_charge_runs_from_edge_to_next_edge`` (5 fF more
       on clkn moves it by under 0.1 %, a ck1 pfet of 0.84 um by 49 %). The seed model gives ck1's
       pfet 0.84 um at the fitted P/N ratio (``make fit``,
       ``tests/test_seed.py::test_committed_seed_fits_the_cell_and_widens_the_clock_pfet``).
       Open: the sizing loop (step 6), ``brief:cell:oxf_dffsr_x1_seed`` and
       ``oxflo:spec:dffsr_x1_clk_cap_vs_seed``
   * - DR36
     - ORFS stops at floorplan without a tie cell
     - Floorplan runs repair_tie_fanout and looks up oxf_tiehl in the Liberty (STA-2200).
     - high
     - The platform sets SKIP_REPAIR_TIE_FANOUT and leaves TIEHI_CELL_AND_PORT and
       TIELO_CELL_AND_PORT empty until oxf_tiehl is listed, and the workload has no constant net.
     - ``make block`` in ``make check``; ``tests/test_block.py``
       (``test_workload_has_no_constant_net_and_every_input_is_driven``,
       ``test_platform_cell_lists_hold_only_library_cells``, ``test_foreign_cell_in_a_list_is_found``)
   * - DR37
     - ORFS synthesis deletes the FO4 loads
     - One stage through ORFS's synthesis kept 2 of 5 inverters, so every chain was fan-out 1.
     - high
     - The mapped netlist goes in through SYNTH_NETLIST_FILES, without Yosys; the floorplan's
       own removal of the loads is C17.
     - ``make block`` compares the routed DEF's instances with the netlist's
       (``python3 -m oxflo.block.routed counts``); ``tests/test_block.py``
       (``test_routed_block_without_a_load_fails`` and the cases beside it); the fault
       ``loads_not_kept``
   * - DR38
     - Constraint tables overrun the CI budget
     - About 3,900 transients at 1 ps and 5 ns windows, 36 minutes on 2 cores.
     - medium
     - Tables bisected to 5 ps with 2 ns windows, the budget benches to 1 ps. C22 took the
       tables to 1 ps from settled starts, which about doubled the ``lib`` step; the pool now
       starts the longest ready run first.
     - The flip-flops' constraint tables in ``make lib``, whose line in ``docs/ci-budget.md`` is
       from a timed 2-core run
   * - N1
     - The layout package named its main objects fr, pb, rt and g
     - Most functions of ``oxflo/layout`` and the CLI used the abbreviations for the frame, the
       problem, the routing and the grid, against the team's style.
     - medium
     - Whole words: frame, problem, routing, grid, gate, route_model, solver, placement.
     - A byte-equal run before and after: the .mag of every cell and both flip-flop cases equal,
       and the test suite passing unchanged (256 tests)
   * - C1
     - Constraints at one slew let timing analysis pass failing paths
     - A scalar setup, hold, recovery or removal at the middle slew is off by tens of ps at a 1 ns
       CLK slew, and the budget rows at 50 ps ramps do not see it.
     - high
     - Setup, hold, recovery and removal as tables over data (or set/reset) slew and CLK slew,
       both end slews included, as the kit's Liberty has them.
     - ``signoff run``: liberty and arcs pass for oxf_dffr_x1 and oxf_dffsr_x1 at tt and ss,
       each constraint simulated at one grid point (works at it, disturbed 30 % short of it).
       The case was shown on oxf_inv_x1 by ``python benches/studies/run_clock_slew.py``
       (``docs/studies/clock_slew.md``)
   * - C2
     - oxf_dffr_x1 cannot beat the kit cell's area on the column grid
     - 14 transistor pairs and two island ends need 16 contact columns (7.68 um) where dfrtp_1's
       area allows 15 sites (7.20 um), and no row bounded area.
     - medium
     - A [[goal]] on each cell's ``area_um2``, the LEF outline that lvs records, at the kit LEF
       size: oxf_inv_x1 3.7536, oxf_buf_x2 5.0048, oxf_dffr_x1 25.024, oxf_dffsr_x1 32.5312 and
       oxf_dffs_x1 26.2752 um\ :sup:`2`.
     - signoff goals (oxf_inv_x1's outline is 3.1968 um\ :sup:`2`), and open: oxf_buf_x2 not met
       (``oxflo:goals:oxf_buf_x2.area_um2``), the flip-flops at steps 2 and 8
       (``oxflo:goals:oxf_dffr_x1.area_um2`` and its two siblings)
   * - C3
     - The oxf_dffs_x1 budgets have no sign-off row
     - The locked limits hold budget rows for oxf_dffr_x1 and oxf_dffsr_x1 only, so an oxf_dffs_x1
       that misses its setup would be signed off.
     - high
     - Four budget rows and four re-measure difference rows (at most 5 %) for oxf_dffs_x1 in the
       project's own configuration.
     - open: step 8 for the cell and its budget bench, step 6 for the re-measure bench (the
       ``oxflo:spec:dffs_x1_*`` rows)
   * - C4
     - A gate beside a cell-edge contact that joins N to P has its pad shut in
     - The first 20-site placement of ``ff_dffr`` puts clkn (in both rows) on the edge lane at
       0.24 um, beside CLK's gate at 0.48 um and with s2's gate at 0.96 um; a placement that
       minimises the nets over each gap puts Q there beside s2's gate. The pad's li1 needs
       0.34 um from the branch that joins clkn's two strips, and that branch can stand neither
       left of the edge lane (abutment) nor 0.12 um right of it, so it passes right of the pad and
       shuts it in. The gate's net then leaves only on met1, or by poly under the branch, which the
       next gate's poly blocks unless that column joins its gates on li1.
     - medium
     - None in the placer, which does not see it. The climb's orders route around it: both cases
       route at their committed placements (``ff_dffr`` in the order with the fewest nets over its
       worst gap at the placer's 20 sites).
     - ``tests/test_flipflop_layout.py::test_flipflop_places_optimal_and_routes``. Found by reading
       the placements; the placer does not model it (no row: it no longer stops a build)
   * - C5
     - The column template's channel cannot carry a flip-flop within the kit's met1 budget
     - A negotiated-congestion probe on the CP-SAT router's grid (the same elements, spacing
       pairs, windows and pin rules, li1 also on half lanes in the channel) found no route of
       ``ff_dffr`` with 2, 3 or 4 met1 tracks at 18 to 51 sites, on the placer's placement, on
       placements with the fewest nets over a gap (5 where the placer's has 8), with the rails at
       the cell edges, and with each transmission gate one split column. With all 7 tracks it
       routed ``ff_dffr`` at 25 and 27 sites and ``ff_dffsr`` at 32, using every track;
       ``ff_dffsr`` routed with 4 tracks at 39 sites. The kit's sky130_fd_sc_hd dfrtp_1 uses 3
       met1 straps and dfbbp_1 4, and of the 12 poly shapes of dfrtp_1 that cross both rows, 8
       have their N and P gates at different x, joined by poly that jogs in the channel (read from
       the kit's GDS). The CP-SAT router ended UNKNOWN after 250 work units on the 27-site
       ``ff_dffr`` placement with 3, 4 and 7 met1 tracks alike (on its own grid, without the half
       lanes), so at this size its search finds no route within any limit that CI could afford,
       even where one exists; fixed to each of the probe's five routes, the same model accepts it
       (OPTIMAL). On the grid at the rules' pitch (li1 every 0.12 um, pins on the x-tracks), the
       same search routed ``ff_dffr`` at 21 sites and ``ff_dffsr`` at 32, each with every met1
       track, and acceptance found 1 and 5 rows broken in those routes (notches of a net's own
       shapes, which the search does not see); with 2 to 5 tracks neither routed, ``ff_dffr``
       keeping 4 conflicts at 51 sites and ``ff_dffsr`` 3 at 39.
     - high
     - The search on the grid at 0.12 um routes both cases with every met1 track: ``ff_dffr`` at
       20 sites and ``ff_dffsr`` at 26, under the kit's hs dfrtp_1 (23) and dfbbp_1 (27). A
       conflict-free round whose route breaks a notch or area row of acceptance gets a free wire
       of the net that closes it, or a cost on the elements that formed it, and the rounds go on.
       The met1 budget of the kit's hd cells (3 and 4 straps) is not met.
     - ``tests/test_flipflop_layout.py::test_flipflop_places_optimal_and_routes``, the climbs of
       ``make report`` (``docs/layout.md``), and ``python benches/studies/run_routing_probe.py``
       (``docs/studies/routing_probe.md``, run at 9f3655b: no route of either case with 2 to 5
       met1 tracks). Open: the met1 budget (``brief:route:met1_budget``) and the track assignment
       (``brief:route:track_assignment``)
   * - C6
     - The CP-SAT grid model at a 0.06 um step costs sixteen times the work of 0.12 um
     - With li1 lanes and rows every 0.06 um the least-cost model of the 4-site oxf_buf_x2
       (27,498 variables, 160,197 constraints) took 183.0 work units over 2 solves (1,186 s),
       three times the routing limit of 60 a solve, and oxf_inv_x1's 2.27 (10 s); every 0.12 um,
       11.6 work units over 3 solves (45 s) and 0.20 (1.2 s). Both steps give two nets 0.36 um
       apart.
     - medium
     - ``LI_STEP`` = 0.12 um, the coarsest step that divides the site and gives 0.36 um; the
       lanes also run through every contact strip, whose edge contacts stand 0.02 um off the
       lattice.
     - ``tests/test_grid.py::test_step_divides_the_site_and_gives_the_pitch``. The figures come
       from one scratch run at 35597ae outside CI, on this machine's 8 cores with other jobs, that
       set ``LI_STEP`` and raised the limits (script not committed)
   * - C7
     - A satisfaction model with a length cap draws loose pieces and notches
     - On a grid at 0.06 um, the satisfaction model's solution for oxf_inv_x1 gave Y 537
       elements, with loops joined to no terminal and notches between its own wires (a scratch
       run outside CI); trimming them after the solve would draw what the model had not checked.
     - high
     - The grid model minimises the route's cost and must prove it OPTIMAL, with each net a tree of
       directed arcs; nodes are used only with a wire or via on them.
     - ``tests/test_accept.py::test_accepted_route_passes``,
       ``tests/test_route.py::test_accepted_route_breaks_no_row``
   * - C8
     - Pairwise notch rules refuse shapes that a third shape joins
     - An S-shaped jog between rows 0.145 um apart is clean in the union but was cut pairwise,
       and the buffer's solves ran on past 12 rounds.
     - medium
     - The width and notch rules are evaluated on the union of each net's shapes, as facing
       edges; a fault's clause names the route's elements in its box and the elements that could
       fill it.
     - ``tests/test_accept.py`` (a staircase at 0.06 and 0.12 um fails width as the kit's deck
       reports li.1 on both; an L turn passes; a notch and a corner gap at the rule pass and one
       unit under fail)
   * - C9
     - The committed placement does not route once the break constraint is dropped
     - With the patch of the fault no_diffusion_break, the end contacts of each break stand at
       their usual offset, and the search at oxf_dffr_x1's committed placement ends with 16
       elements in conflict after 200 rounds and 7 after 1,000, so the fault's build stopped
       before DRC could see it.
     - medium
     - The fault's build climbs again, as a developer does after any placer change, and rebuilds
       oxf_dffr_x1 alone at the placement that routes, where the least-width breaks keep the
       islands under diff/tap.3. The design and its round count are unchanged. That climb
       routed at 22 sites (order gaps, empty sites at gaps 10 and 0); since the pin keep-out is
       the stacked via's pad (DR34), a scratch climb on a patched copy at a941735 routes at 20
       sites (order gaps, no empty site), and signoff's fault run found 10 difftap.3 marks.
     - The [[fault]] no_diffusion_break in ``signoff run`` (caught by drc)
   * - C10
     - The climb stopped on an order that the cell cannot take
     - The first climb of a one-column inverter raised the placement model's INFEASIBLE for
       the order with rails at both edges, and no placement was written.
     - medium
     - An order whose placement model is proven INFEASIBLE is reported as such and left out of
       the climb. Every other status of that solve still stops it.
     - ``tests/test_cli.py::test_first_climb_writes_the_placement_its_source_names`` and
       ``test_climb_stops_on_a_placement_that_is_not_proven``
   * - C11
     - The committed oxf_dffsr_x1 placement does not route once RESET_B and SET_B are swapped
     - With the patch of the fault reset_set_swap, the search at the committed 26-site placement
       ended with 4 elements in conflict, on RESET_B and clkp, after 200 rounds (a scratch run
       on a patched copy of the working tree before 605034f), so the fault's build would stop
       before logic could see it.
     - medium
     - The fault's build climbs again, as for C9, and rebuilds oxf_dffsr_x1 alone. The climb on
       the patched copy routed at 28 sites (order gaps, empty sites at gaps 3, 3, 9 and 9) in
       6 min 51 s on two cores.
     - The [[fault]] reset_set_swap in ``signoff run`` (caught by logic at tt: 138 of 192 steps
       differ)
   * - C12
     - oxf_dffsr_x1's own climb no longer ends at the placement it uses
     - Since every pin keeps room for a stacked via (DR34), the climb of oxf_dffsr_x1 and of its
       case ff_dffsr from the placer's 24 sites ends at 28 (gaps 3, 11, 3 and 0), while the
       26-site placement that the case's climb wrote before still routes (39 rounds) and is
       accepted.
     - medium
     - oxf_dffsr_x1 takes the case's committed 26-site placement. The two have the same devices,
       nets and caps, so the same frame and route, and only their widths differ, inside the caps.
       ``make report`` says where each climb ends.
     - ``tests/test_flipflops.py::test_dffsr_cell_is_its_case_at_the_least_widths``;
       ``docs/layout.md`` (``make report`` at 857b97f)
   * - C13
     - oxf_inv_x1 and oxf_buf_x2 leak about 30 times as much as inv_1 and buf_2
     - At tt_025C_1v80 the mean leakage of oxf_inv_x1 is 149 pW against 4.7 pW of the extracted
       inv_1 under the same bench, and oxf_buf_x2's 447 pW against 14 pW of buf_2, because our
       pfets are sky130_fd_pr__pfet_01v8 and the kit's are pfet_01v8_hvt.
     - medium
     - None in this step: the specification's figures are area, delay and clock energy, and a
       move to hvt pfets changes every delay and needs the hvtp layer in the layout. The seed
       model (step 5) fits pfet_01v8_hvt beside pfet_01v8, which gives the figures to choose by.
     - ``docs/characterisation.md`` (``make characterisation``)
   * - C14
     - The Liberty reader let a cut text through as a Python error
     - A Liberty cut after ``cell (`` or ``values(``, or an empty one, raised ValueError or
       IndexError instead of LibertyError, so ``oxflo.charz.checks`` did not name the cell and
       corner.
     - medium
     - The reader refuses an empty text, a group without its arguments and a parenthesis that
       is never closed, each as LibertyError.
     - ``tests/test_charz.py::test_truncated_liberty_fails`` and
       ``test_check_cell_refuses_a_garbled_liberty``
   * - C15
     - Flip-flop probes that start too soon measure the set-up, not the arc
     - In the first build a probe's CLK edge came 0.4 ns after RESET_B's release or D's edge. At
       ss oxf_dffsr_x1's CLK to Q fall table was 35 % over ngspice at one bend and its CLK high
       pulse 571 ps where the cell works at 400 ps, and oxf_dffr_x1's RESET_B low pulse was
       taken with CLK low only, where ``signoff run`` found it fails with CLK high.
     - high
     - No measured CLK edge comes before 1.2 ns or within 0.8 ns of the set-up's last CLK edge,
       each D edge of the set-up is 1 ns ahead of the CLK edge that takes it, and each pulse
       width is the wider of two side states.
     - ``signoff run``: arcs pass for both flip-flops at tt and ss;
       ``tests/test_sequential.py::test_every_probe_keeps_its_pwl_in_order``
   * - C16
     - The kit's dfrtp_1 draws nA for microseconds after a clocked state
     - Held 5 ns after the clock sets Q high, the extracted dfrtp_1 draws 2.3 nA from VPWR, and
       33 pA after 1 us, against the 7.3 pW of its Liberty; our flip-flops settle within 5 ns,
       where ``signoff run``'s operating point gives the same leakage to four digits.
     - medium
     - ``make characterisation`` holds each clocked state 10 us before it reads leakage, for our
       cells and the kit's alike.
     - ``docs/characterisation.md``
   * - C17
     - ORFS removes the FO4 loads without Yosys too
     - With the netlist through SYNTH_NETLIST_FILES, floorplan's eliminate_dead_logic removed
       192 unused instances (every load, whose output is open), and global placement's
       remove_buffers removed the clock-root buffer: 64 inverters of 256 reached the routed DEF.
     - high
     - ``blocks/keep.tcl`` (PRE_FLOORPLAN_TCL) marks the loads and the clock-root buffer
       dont_touch.
     - ``make block`` (the instance count); the fault ``loads_not_kept`` drops the mark and the
       count must fail
   * - C18
     - The block's supply pins were open where the flow kept instances
     - global_connect passes over dont_touch instances, so the loads and the clock-root buffer
       had no VPWR, VGND, VPB or VNB connection in the ODB; signoff ``routed`` lvs gave 499 nets
       in the layout against 1,271 in the schematic.
     - high
     - ``blocks/keep.tcl`` connects the supply pins of every instance before it marks them.
     - signoff ``routed`` lvs (1,062 devices match) in ``make check``
   * - C19
     - sky130hs's KLayout technology leaves the routing on unmapped layers
     - KLayout 0.30.8 does not read the older LEF/DEF element names of ``sky130hs.lyt``
       (routing-suffix and others), so the merged GDS held the routing on layers 1/0 to 12/0;
       Magic refused them and lvs failed on every port.
     - high
     - The platform takes its KLayout technology and layer properties from sky130hd, whose
       file uses the names that KLayout reads; the technology LEF, tracks and power grid stay
       sky130hs's.
     - signoff ``routed`` drc and lvs in ``make check``
   * - C20
     - Eq. (4.2) does not hold SKY130's devices to the chapter's accuracy
     - Fitted on the log of the current from 0.2 to 1.8 V, no fit of the four models at tt or ss
       is within 10 % mean and 20 % worst error, over the sweep or near threshold (mean 11 to
       35 %, worst 22 to 111 %), and the simulated slope from 1.6 to 1.8 V is 1.43 to 2.00 times
       eq. (4.3)'s I0/(n kT/q), outside the check's 0.67 to 1.5 for 6 of 8 fits.
     - medium
     - None in the model: the errors are reported beside the chapter's claim, the slope check
       stays as it is, and ``make fit`` fails on it after writing its report and the seeds. The
       seed's eq. (4.6) estimate is set beside ngspice on its schematic (1.14 to 1.35 times).
     - ``tests/test_fit.py`` (parameters recovered within 1 %, the slope check one step past each
       limit); ``make fit`` at b42b596 (``docs/studies/seed_model.md``);
       ``brief:fit:slope_check``
   * - C21
     - Clear and preset tables held for CLK low only
     - With CLK high, oxf_dffsr_x1's SET_B rise_transition at tt was 10 to 13 % over its table.
     - high
     - Each arc runs in both CLK phases and takes the slower.
     - ``make lib-check`` (phases rows)
   * - C22
     - Constraint probes started unsettled, bisected to 5 ps
     - At ss, oxf_dffsr_x1's rising-D setup read 528.9 ps, settled 559.1 ps.
     - high
     - Settled starts, a 2 ns reference lead, 1 ps bisection.
     - ``make lib-check`` (settled and settling rows)
   * - R1
     - A poly contact on the flip-flops' top channel row breaks Magic's rule to P diffusion
     - Magic's full rules keep a poly contact 0.235 um from P diffusion (licon.9 + psdm.5a, the
       tech file's line 4343), where the channel kept licon.14 (0.19 um) on both sides. With the
       flip-flops' caps (0.42/0.61 um) the top row's contact stood 0.19 um from a pfet at its
       cap: signoff drc of oxf_inv_x1 at those caps failed with 3 marks at y = 2.372 um. The
       DR30 test missed it, because the first cells' caps leave 0.055 um of slack.
     - high
     - licon.9 and psdm.5a in the rule table; poly contacts only on channel rows whose cut keeps
       licon.14 from the N cap and licon.9 + psdm.5a from the P cap, which leaves a flip-flop's top
       row to li1 and poly.
     - ``tests/test_grid.py`` (``test_pad_rows_keep_the_contact_rules``, each limit and one unit
       past it; ``test_flipflop_caps_keep_pads_off_the_top_row``),
       ``tests/test_route.py::test_route_at_the_caps_holds_at_every_width`` at the flip-flops'
       caps; a scratch run of signoff drc, lvs and abutment with oxf_inv_x1 and oxf_buf_x2 set
       to those caps (widths at the caps and at the least widths) passed
   * - R2
     - The flip-flops' model sizes in the listed misses and pending rows were stale
     - They gave 97,417 variables for ``ff_dffr``, from a grid before its rows were fixed; the
       refused model has 183,029.
     - high
     - The sizes restated from the refusal, and the refusal test reads the listed miss.
     - ``tests/test_flipflop_layout.py::test_flipflop_grid_model_is_refused_by_name`` (both
       cases)
   * - R3
     - The reports were not renewed
     - ``docs/layout.md`` still showed the 5-site buffer and ``docs/ci-budget.md`` the run of
       d534023; C6 gave figures of an earlier router.
     - medium
     - ``make report`` at a clean commit, a timed 2-core run, C6 from one run of the committed
       router.
     - ``docs/layout.md``, ``docs/ci-budget.md``
