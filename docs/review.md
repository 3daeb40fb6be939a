# Review table

The findings DR1-DR12 of "Design review of the Oxflo architecture", each with the test or run of
this project that covers it and its state. Steps are those of "Oxflo architecture", Sect. 10
(build order); step 1 is the template, the generator and oxf_inv_x1, oxf_buf_x2, oxf_tap.

| id | finding (short) | test or run that covers it | state |
|---|---|---|---|
| DR1 | nfets under 0.42 um have no `nfet_01v8` model; Magic extracts them as `special_nfet_01v8` | tests/test_circuits.py::test_model_name_dr1 (the schematic writer's model name at 0.36 and 0.42 um); tests/test_sim.py::test_dr1_nfet_runs (one DC run of each at tt and ss) | covered by unit tests (step 1) |
| DR2 | the loop and the re-measure bench measure different things (Cpin, energy window, extractor) | loop against re-measure on the first flip-flop at tt and ss; the per-net extraction agreement test (1 % of `signoff extract`) | open: step 6 (sizing loop, re-measure bench) |
| DR3 | the tuned/seed capacitance ratio can't be measured when the seed shares the tuned cell's name | the seed as its own cell oxf_dffsr_x1_seed in signoff/seed.toml; the bench prints both capacitances; a test that the two netlists differ in widths | open: step 6 |
| DR4 | the block does not use every row cell | `routed` in each landing that adds a cell | open: step 4 (routed block), then each cell of step 8 |
| DR5 | dropping the diffusion break gives a short or a stopped build, not a DRC error | tests/test_place.py::test_dropped_break_islands_apart_but_too_close (with the break constraint removed, two non-sharing islands end above 0 and below diff/tap.3 apart); the [[fault]] no_diffusion_break with fails = drc | unit test: step 1; the planted patch and its [[fault]]: open, step 2 (with the flip-flops) |
| DR6 | setup searches stop on the first non-capturing probe | bisection tests: a probe without capture, swapped bracket ends (a named error); `may_fail` in the benches | open: step 3 (characterisation) and step 6 (loop's measure, re-measure bench) |
| DR7 | the router's optimum can't be proven; INFEASIBLE stopped the build before the fallback | tests/test_route.py: a routable case (test_inverter_routes), an unroutable case proven INFEASIBLE (test_no_pin_track_is_proven_infeasible), a case that hits its count limit and must fail (test_count_limit_fails); tests/test_cli.py::test_infeasible_route_rejects_placement (a proven-infeasible route rejects the placement by a no-good cut, its mirror image excluded) and test_solver_stop_writes_no_layout; tests/test_place.py::test_flipflop_sized_placement_proves_its_optimum (a 28-finger flip-flop netlist) | unit tests: step 1; the flip-flop-sized placement case is a listed miss (tests/misses.txt: the placer ends FEASIBLE within its limit); the flip-flop-sized routing case: open, step 2 |
| DR8 | the routed block can't pass DRC before fill cells exist | block DRC with FILL_CELLS = oxf_tap | open: step 4 |
| DR9 | the tune stops at the width floor or on a finger split | a tune test from a seed at the floor; a finger split test at 0.91 um | open: step 6 |
| DR10 | constraint tables overrun characterisation | a timed 2-core characterisation run, recorded in docs/ci-budget.md | open: step 3; the second review's case 1 asks for constraint tables over slews, which this finding traded for scalars, so the budget must be measured with tables (pending row brief:charz:constraint_tables) |
| DR11 | the clock-capacitance sign fault is too costly or proves nothing | the [[fault]] clock_cap_sign: `oxflo tune --replay` of the committed log | open: step 6 |
| DR12 | the CI budget leaves out the faults | docs/ci-budget.md: a line per step from a timed 2-core run, renewed when a step is added | covered by docs/ci-budget.md, written after a timed run (step 1); each later step adds its lines |

## Second review (issue 4)

Three cases from a second reading of the plan and the specification. Each case, whether it held
for the plan as read, and what the project did are in doc/design_review.rst ("Cases from the
second review of the plan").
