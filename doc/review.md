# wirereduce: review table

Each finding of the plan's reviews and what closes it: a test or run that exists, or the build step
(the plan's section 12) that will close it. A finding closes only on the test or run named; until then
its part stands on `signoff/pending`.

## First review (wirereduce: design review, held on the plan before any work was filed)

| id | finding, in short | closed by | status |
|---|---|---|---|
| O1 | sink pin capacitance counted twice in a played-back PRIMA model | S3: `mna.py` stamps the net's own parasitics only; `tests/test_mna.py` checks 1^T Y_1 1 of the pencil against the total capacitance. S4: `reduce/build.py` refuses to write a model whose 1^T Y~_1 1 differs from the SPEF `*D_NET` total by more than 1e-6 relative (`tests/test_reduce_build.py`: 0.5e-6 written, 2e-6 not); `tests/test_prima.py` on every RC case at q = 1..3 (measured at most 2e-15); `reduce/realize.py` checks the realised matrices' total against the model's | closed (S3, S4) |
| O2 | cache keyed on the deck template, so a changed model or a planted fault reads old figures | `tests/test_cache.py`: one changed byte in an included file (and in a nested include, an extra file) changes the key; the same deck under another root keeps it; a corrupt entry is reported and recomputed | closed (S1) |
| O3 | Elmore and AWE models blind to the bench point's `cload`; T_D sign | S3: `tests/test_elmore.py`, T_D = -m1 on the loaded pencil (pin capacitance plus `cload`) equals a hand 3-segment ladder to 1e-12 and OpenSTA's `sta::find_elmore` on ht1 and br1 within 0.1 %. S6: the clock bench builds the Elmore and AWE models per bench point from the loaded pencil (the sinks' mean rise/fall pin capacitance plus that point's `cload`), one model a load (`bench.build_macromodels`, labels `elmore_c1`, `awe_q2_c4`), each checked in ngspice against its Python transfer functions (`tests/test_macromodel.py`); a sink pin is driven by a VCVS, so the sink's gate capacitance is counted once, in the loaded pencil | closed (S3, S6) |
| O4 | IEKS moments from the integral form; catcher on a figure the fault barely moves | S8: `reduce/ieks.py` takes the moments in the ramp form of eqs. (5)-(6) for n >= -2 (one routine for u~_-2 .. u~_M); `tests/test_ieks.py`: u~_-2, u~_-1 zero within the round-off of the terms summed on unequal intervals, true jumps, a one-sample spike and T5's steep segment, u~_-1 non-zero (the last value) on a PWL that ends high; u~_0 .. u~_5 against adaptive quadrature within 1e-9; the planted `ieks_slope_reversed` is caught by the quadrature test in the sign-off's fault run | closed (S8) |
| O5 | bench step rule off the measured budget | S5: `decks/clock_bench.sp` runs gear with tmax = min(2 ps, slew/5) for flat, model and lumped runs alike (`tests/test_bench.py`: the deck's step at slews 5, 10, 20 ps); held-out slews >= 20 ps (`wirereduce/split.py` refuses 19.999 ps). The characteriser's own step rule (tmax a twentieth of the cell's output-slew estimate, 0.25-2 ps) was run against finer ones: ICG at `ss`, largest table difference 0.12 ps (0.4 %); DFFHQNx1 at `ss`, 2 ps against 0.344 ps moved no figure by more than 0.2 ps. The noise rerun (tolerances ten times tighter) moved no figure by more than 0.0024 ps (`sim_noise_ratio` 0.0012 at `ss_hot`, row `clock_sim_noise`); with tmax setting the step it shows tolerance noise, not step noise | closed (S5) |
| L1 | 2 ps floor makes the bench vacuous on short nets | S5: rows `clock_wire_delay` (largest flat wire delay 168 ps at `ss` and `ss_hot`, min 10) and `clock_control` (the net lumped into one capacitor at GCLK: ratio 8.3-8.4, min 2), `floor_share` printed (0: every flat value is above 40 ps), in `signoff run`. S9: rows `rail_peak_droop` (grid6's own droop 26.1 mV at ss and ss_hot, min 20) and `rail_control` (20, min 2) in `signoff run`; the report prints the rail's floor shares (0 of 83 ports on the deciding bound at both corners). The control's ratio of 20 follows from the own droop alone (its ports merge into one node, so its own droop is zero), so `control_ratio_vdd` is printed beside it: 6.63 at ss_hot (`wirereduce rail tests/cases/grid6 --out build/rail_hot`), so the control misses on vdd - v alone too | closed (S5, S9) |
| L2 | "no crossing" in a model run was a crash, so `*_unmeasured` could never count | S5: `bench.measure_bench` counts a completed model run with no crossing in `METHOD_unmeasured` and gives every other figure (`tests/test_bench.py`); a failed flat run raises `BenchError` and the command exits 1; `b_column_negated` flips `clock_prima_unmeasured` (96) in the sign-off's fault run, not a crash | closed (S5) |
| L3 | a block with no flops gives NaN Norton currents; NaN order-dependent in `max` | S1 part: `tests/test_measure.py` (NaN first and last, empty vectors fail). S4: PRIMA's absolute deflation test (`tests/test_prima.py`); `moment_mismatch`, `playback.worst` and the pool's figure check fail on NaN first and last. S8: `reduce/norton.py`: a block with no sink, zero PWLs or cancelling sinks has an empty V and i_N = 0 exactly, no NaN; NaN in a PWL fails; the Norton bound at 5 % of the peak port current, worst and peak port picked in both orders (`tests/test_norton.py`). S9: the rail with three of four blocks holding no flop gives those blocks' Norton ratios exactly 0 and every port a finite ratio (`tests/test_rail.py::test_whole_run_with_three_blocks_that_hold_no_flop`) | closed (S1, S4, S8, S9) |
| L4 | the same as O2, seen from the fault copies | O2's tests; S5: the bench runs `reduce` itself (`bench.run_bench` calls `build_model`), model files name their case, not its path, so a fault copy elsewhere keys the same unchanged decks; the cache keys on the deck with includes expanded (`tests/test_bench.py`: a model byte changes the key, another root keeps it) | closed (S5) |
| L5 | the same as O4 | S8, as O4 | closed (S8) |
| B1 | clock bench past the sign-off's bench limit | S5: orders chosen by linear playback on the tuning set and committed (`tests/cases/orders.toml`, PRIMA q = 1, derived again by `tests/test_orders.py`); 2 held-out nets, 2 points each; measured: 13 runs a corner, about 6 min of CPU a corner with a fresh cache (signoff `--only spec`, 8 cores: 124 s wall, 11.7 min CPU for both corners) | closed (S5) |
| B2 | benches run twice; stage budgets not added up | S1: `.ci/check` prints each stage's time; S5: the clock bench runs once, inside `signoff run` | closed (S5) |
| B3 | rail blocks not reduced at all on a 48 x 48 grid | S9: `rail.py` checks the port budget q p <= n_x/4 per block and refuses an `unreduced` block before any run (`tests/test_rail.py`); grid6's four blocks (n_x 1,520-1,599, 40-41 ports, q = 5) reduce to k = 194-201, and an unreduced block would leave its ports without a ratio, counted by row `rail_droop_unmeasured` (0 at ss and ss_hot, `signoff sim signoff/wirereduce.toml rail`) | closed (S9) |
| B4 | the 64-sink net does not fit any bench limit | S5: the bench prints the run count and the measured cost of one before the rest (the pool); the 64-sink net ht3 is a study net run outside CI (`doc/results/clock-bench.md`) | closed (S5) |
| B5 | dense realisation squares the state count | S4: `reduce/realize.py` real modal form (k + 2kp elements; dense only above an eigenvector condition of 1e8, and says so); `tests/test_realize.py` (modal count below the dense count for k >= 3; the ill-conditioned case keeps the dense form); `doc/results/prima-scaling.md` (a 30,404-state RLC mesh at q = 4: 20 states, 245 elements against 50,613 flat) | closed (S4) |

## Second review (cases filed on the plan and the specification; nothing was simulated by the filer)

| case | what was run here | finding | rule adopted (for the part when it is built) | status |
|---|---|---|---|---|
| 1. `clock_prima`/`clock_hprima` pass while a held-out net has no valid reduced model | S5: `bench.unmeasured_count` over `split.expected_heldout` | holds for the plan as written: section 7.1 counts only completed model runs, so an `unreduced`, non-passive or unrealised model leaves no ratio and no count | every expected held-out sink and edge (the count taken from `split.toml`) without a ratio from a passive, realised, reduced (k <= n/4) model counts in `METHOD_unmeasured` | built (S5, S7): `bench.unmeasured_count` over `split.expected_heldout` for PRIMA and hierarchical PRIMA (rows `clock_prima_unmeasured`, `clock_hprima_unmeasured`): a model not written, `unreduced`, or a run with no crossing counts (`tests/test_bench.py`; the study net ht3 at q = 1, unreduced, counts all 256 of its sink-edges) |
| 2. AWE's driving-point fit has a positive pole on every RC net | `tools/review2_probes.py` on five RC nets (2-, 3-, 4-branch, a 3-section ladder), exact rational moments; report `doc/results/review2-probes.md`, case 2 | holds. q = 1: the Hankel system is 0 x b1 = -2, no [0/1] fit. q = 2 on the filer's net: 2s/(1 + 2s - s^2), pole +2.414 1/s; b2 equals minus the capacitance-weighted variance of the time constants on all five nets, and a pole with Re > 0 appears at every q from 2 to the net's order. The fit of Y(s)/s: real negative poles at every q; the filer's net recovered exactly at q = 2 (poles -1, -1/3 1/s; R = 1, 3 ohm; C = 1, 1 F); its Hankel condition reaches 1.8e8 (ladder, q = 3) | Pade [q-1/q] of Y(s)/s from m1..m2q, times s; each term a series RC branch; test that a two-branch RC net is recovered exactly; the Hankel condition number printed per order (R4) | built (S6): `reduce/awe.py` fits Y(s)/s from y_1 .. y_2q, times s, as series RC branches; `tests/test_awe.py` recovers the two-branch net exactly (R = 1, 3; C = 1, 1) and shows the direct fit's +2.414 pole; Hankel conditioning per order in `doc/results/awe-sweep.md` |
| 3. the trapezoidal rule rings on the rail's R-L segments at any practical step | `tools/review2_probes.py`: one segment and a 4-segment chain of the paper's values (R 0.2 ohm, L 1 pH, C 0.024 fF), a 0-100 mA load ramp in 20 ps, Python trapezoidal and backward Euler at h = 0.5 and 0.25 ps, ngspice gear and trap; report case 3 | holds in part. During the ramp the trapezoidal error is 5.00 mV (h = 0.5 ps) and 4.99 mV (0.25 ps), against a bound near 1.25 mV; after the ramp the ringing does change with h (9.95 mV p-p at 0.5 ps, 0.159 mV at 0.25 ps on one segment), so "h/2 gives the same amplitude" holds during the ramp only. Backward Euler at 0.5 ps: 0.0006 mV on the linear ramp (its first-order error L (h/2) I'' is zero there), 0.31 mV per segment and 1.23 mV on the chain on a curved (raised-cosine) ramp. The lumped net itself rings (9.1 mV p-p, segment), which no run at 0.005 ps or more follows | top level and flat Python solve by backward Euler at a fixed step, one factorisation; flop currents stay piecewise linear (their compaction, section 6.6), where the method's first-order error vanishes; the h/2 run must move the droop by under a tenth of the bound, so a curved current that needs a smaller step shows; no bound eased | built (S8, S9): the Norton system (`reduce/norton.py`), the rail's top level and the flat Python solve (`wirereduce/rail.py`) by backward Euler at a fixed step with one factorisation, judged in `signoff run` by the rail rows; on grid6 the h/2 run moves the droop by 0.067 (ss) and 0.071 (ss_hot) of the bound, flat Python against ngspice 0.053 and 0.049 |

## Third review (one reviewer, on the orders for the rail, IEKS and run control before they were filed)

| id | finding, in short | closed by | status |
|---|---|---|---|
| T1 | a rail load of a few 0.2 mA flops droops ~0.05 mV: every port judged by the 1 mV floor, `rail_control` can never pass | S9 part: `rail.load_sizing` prints the grid's own droop per mA at each port (one DC solve; `tests/test_rail.py` against a nodal solve); `tests/cases/grid6/README.md` states 0.0303 mV/mA at worst, 1,000 flops a load node (64,000 in all, 2.9 % of the grid's area), the transient own droop 26.1 mV at ss and ss_hot (`signoff sim signoff/wirereduce.toml rail`), judged by row `rail_peak_droop` (min 20) in `signoff run` | closed (S9) |
| T2 | the bump drop shared by flat and model widens a 5 % bound past the grid's whole own droop | S9 part: `rail.py` takes each port's ratio the tighter of the bounds on vdd - v and on v_bump - v_port, both printed; `tests/test_rail.py` with each bound deciding, just inside and just past; the planted `rail_own_bound_dropped` (the ratio on vdd - v alone) is caught by that test in `signoff run`. On grid6 the own bound decides the worst port at both corners (ratio 0.686 at ss and 0.666 at ss_hot; 0.061 on vdd - v at that port at both corners) | closed (S9) |
| T3 | backward Euler damps the bump-L tank at h and h/2 alike, so the h/2 check passes ~40 % low | S9 part: `rail.py` derives the step from the glued model's oscillatory poles and the bump tanks (h and tmax <= T/40 for a residue over a tenth of the bound, else the run stops); `tests/test_rail.py` at T/40 and 1.001 T/40; grid6 without decoupling stopped at that rule (84 poles at a 0.017 ps period), so by the rule the bump model changed: on-die decoupling 5 ohm + 250 fF a node (`net --kind grid --decap-ff 250 --decap-r 5`, `tests/cases/grid6/README.md`); the committed case passes the rule at h = 0.05 ps, tmax 0.2 ps (least period that matters 9.8 ps). Seen in the scaling benchmark (`doc/results/rail-scaling.md`): the rule passed on the RLC 8 x 8 and 16 x 16 grids at h = 0.05 ps, tmax 0.2 ps, yet ngspice at tmax 0.2 ps was off by 3.03 mV on the own droop at rail:x7y2 of the 16 x 16 grid against ngspice at 0.01 ps (bound 1.77 mV), and backward Euler at 0.05 ps by 1.22 mV; run_rail's check of flat Python against ngspice (a tenth of the bound) stopped both runs, so no figure came of them. The rule sees oscillatory poles and bump tanks only; the agreement check is what stands behind it | closed (S9); the rule's blind spot is named here and in the closing note |
| T4 | a worker ending itself at the point limit broke `ProcessPoolExecutor` whole; a count summed over a session killed a good deck | R1: `sim/ngspice.py` counts accepted time points per `tran` in the SendData callback; `sim/pool.py` is a pool of its own that replaces only a dead worker. `tests/test_pool.py`: three runs of ~2,000 points under a limit of 3,000 in one session all pass (count per `tran`); a runaway point fails with "point limit: 3001 time points" while a good point on the other worker passes at its first attempt in the same process; the points after a runaway in its chunk run on a fresh worker; a killed worker's points run once more on a fresh worker, and a point that kills every worker fails after the second death; SIGTERM and SIGINT end every worker (exit 143, 130, one line) | closed (R1) |
| T5 | a true jump entered as a steep segment gives u~_-1 far above a fixed tolerance | S8: `ieks.check_pwl` takes two equal times as a true jump; `ieks.zero_tolerances` scales the zero tests by the terms summed (1e-12 x sum(\|da_k\| + \|dgamma_k\| tau_k) and 1e-12 x sum \|dgamma_k\|); `tests/test_ieks.py` runs T5's case (0.2 mA over 1e-3 ps at 300 ps: tolerance above 1e-8, the old rule's 4e-13 would fail it) | closed (S8) |
