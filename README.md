# snowdrift-derate

snowdrift-derate turns device variation on IHP SG13G2 into distance-aware timing
derates. Standard cells of the kit are simulated in ngspice with a threshold
offset and a length scale applied to every transistor instance, and the results
are written as Liberty with LVF sigma, sensitivity tables, AOCV
depth-by-distance tables and OpenSTA `set_timing_derate` scripts for a placed
netlist. Every delay, slew and sensitivity comes from the project's own ngspice
runs of the kit's transistor netlists. These are the kit's pre-layout netlists
of sg13g2_stdcell (`libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice`, written
from the schematic view), so the tables hold none of the layout parasitics of
the cells. Against the cells extracted from the kit's layouts, many arcs miss
the specification's 5 % or 2 ps, in both directions; snowdrift-derate
characterises no extracted cell and gives no figure of its own for that miss.
The kit's shipped Liberty is read only for cell functions, index ranges and as
the reference that signoff compares against.

## 1 Design

The kit works in stages, each of which reads the files of the stage above it.
The stages built so far are listed in the table below.

| No. | Stage | Module | Writes |
|---|---|---|---|
| 1 | corner spread | `derate/cells/spread.py` | `spread.json` with threshold and length spans |
| 2 | sweep engine | `derate/cells/sweep.py`, `derate/decks/` | cached measurement rows (not committed) |
| 3 | NLDM, sensitivity fit and held-out check | `derate/cells/nldm.py`, `derate/cells/sensitivity.py`, `derate/cells/fit.py`, `derate/cells/heldout.py`, `derate/cells/direct.py` | LUT and slope CSV files, held-out, slope and gate-source report |
| 4 | Liberty writer | `derate/cells/liberty.py` | `lib/sg13g2_derate_tt.lib`, `lib/sg13g2_derate_sample_tt.lib` |
| 5 | field fit | `derate/field/`, `derate/plots.py` | field card (TOML), fit report, variogram plot |
| 6 | synthesis and repair | `derate/field/synthesis.py`, `derate/field/check.py`, `derate/field/repair.py`, `derate/field/split.py`, `derate/field/accuracy.py` | synthetic die maps, synthesis check, repaired matrices, variance split |
| 7 | derates | `derate/derates/` | AOCV tables, `set_timing_derate` scripts |
| 8 | path check | `derate/pathcheck/`, `derate/decks/path.sp` | mapped netlists, path decks, path report |

Stages 1 to 4, with the windows, the mismatch slopes, the random part, the
LVF and the driver waveform, form the package `derate/cells/`. The deck
templates stay in `derate/decks/`, because the chain and path decks use them
too.

The flow of a run is in `derate/flow.py`, its report text in `derate/report.py`,
and `derate/cli.py` parses the command line and dispatches. The transient step
rule of the decks is kept by a study of its own, `derate/cells/stepstudy.py`, whose
report is `reports/step_study_tt.md`.

The threshold span is the largest threshold shift from tt over the ss, ff, sf
and fs sections of `cornerMOSlv.lib`, found on reference devices (NMOS W 0.74 um,
PMOS W 1.12 um, L 0.13 um) at |VDS| = 50 mV and 100 nA W/L. The length span is
the largest root in (0, 0.3] of the length scale at which a tt device, given its
own ss threshold shift, carries the ss saturation current. The length axis runs
from L = 0.12 um to 1 + span, and every point below the model's 0.13 um is
flagged as extrapolated.

A deck measures one arc of one cell at one corner. The input is driven by the
library's driver waveform, scaled in time so that its 20 % to 80 % time equals
the transition index, the output carries a capacitor, and the side inputs sit
at the side state's levels. Offsets are swept inside one ngspice session by
`alter` of `delvto` and `l` on every transistor instance, and a deck of the
nominal point alone runs the kit's netlist without any `alter`.

The driver waveform is the shape of every input edge, committed as
`cards/driver_waveform.csv`, a model input like a field card. The table gives
the time of each level from the first point, in units of the 20 % to 80 % time,
against levels spaced evenly from 0 to 1. The architecture (Section 4) makes it
the rising output edge of the kit's sg13g2_inv_1 at tt, driven by a second
sg13g2_inv_1 from a ramp and loaded by four more. `derate waveform`
(`make waveform`) simulates that edge with a 0.1 ps step (`derate/cells/driver.py`,
`derate/decks/driver.sp`), from a 0.1 ns ramp (20 % to 80 %), with each of the
four loads driving four sg13g2_inv_1 of its own, and levels 0 and 1 standing
for the crossings of 0.2 % and 99.8 % of the supply. With the four loads left
open they switched in a few ps, and their Miller kick stalled the edge at 0.66
of the swing, where its slope fell to 0.15 of its peak (waveform run
run-20261222T040442Z-tt-waveform-fc08f7); under that notch the slope check
missed on five of the six sample tables, by up to 35 % with 11 points. With the
loads loaded, the edge (run run-20261222T044638Z-tt-waveform-fc08f7) has a
20 % to 80 % time of 58.171 ps and lasts 4.614 times that, because it slows as
it nears the rail.

That edge is not the committed one. Under it, in sample run
run-20261222T055408Z-tt-f067f1, the chained-slew check of the eight-stage
sg13g2_nand2_1 chain predicted a change of 27.709 ps from the tables against
20.503 ps simulated (1.351 times, against a bound of 5 %), where the straight
ramp had given 19.252 ps against 19.575 ps (0.984, sample run
run-20261222T022112Z-tt-f067f1); the tables' own change without the slew
handed on was already 22.415 ps. The inverter's edge is fast below its middle
and slow above it: from 20 % to 50 % of the swing it takes 0.39 of its 20 % to
80 % time and from 50 % to 80 % 0.61, where a ramp takes 0.5 each, and it needs
4.6 of that time to reach the rail; the chain's lightly loaded stages do not
see such edges. The straight ramp fails
the other way: in sample run run-20261222T062928Z-tt-f067f1 under it, the check
between entries missed on all three sample arcs, by 2.40 to 3.22 times its bound
with four parameters at every entry and by 1.28 to 3.02 on points of their own,
where the output's crossing meets the ramp's end, so no sample arc kept its LVF.
So the committed table is drawn, not simulated: a straight ramp whose two ends
are rounded over 20 % of the swing each, its speed a raised cosine there
(`derate waveform --rounded-ramp 0.2 --points 81`). Its 20 % to 80 % part is the
straight ramp, and neither its speed nor its acceleration steps. It lasts 7/3
of its 20 % to 80 % time. The edge of sg13g2_inv_1 stands open in
`signoff/pending` with these figures.

Every source that drives a cell input takes the shape, scaled so that its
20 % to 80 % time equals the transition: the arc, pin-capacitance, slope,
direct, kit Monte Carlo, chain and path decks. A falling input takes the
mirror of the rising edge. A table that is missing, lacks its header or its
`# run:` line, holds a garbled row or fewer than three points, is not monotonic
in time and level, does not run from (0, 0) to a level of 1, or whose 20 % to
80 % time is not 1, is refused, and the error names the file and the line where
there is one.

Every written Liberty carries the shape as its library-level
`normalized_driver_waveform`, on an
`lu_table_template (normalized_driver_waveform_template)` indexed by every
transition index of the library's cells and by the levels, each entry the time
of a level at that transition in ns. The Liberty header names the digest and
the run of the table. OpenSTA 3.1 and Yosys 0.69 read it without warning,
and OpenSTA reads the group rather than passing over it, because a template of
another axis draws its warning
(`test_opensta_and_yosys_read_the_driver_waveform_without_warning`). The same
table gives `signoff/derate.waveform.toml` (Section 9).

The runs of cells named in this document, unless they are said to run under
a driver table, came before the driver tables and drove their decks with a
straight rail-to-rail ramp whose 20 % to 80 % time was the transition. So did
the runs that wrote the committed six-cell library, its AOCV tables, the window
comparison and the path reports, and their figures are the ramp's. The sample,
the step studies and the driver probe ran under the tables they name.

The largest transient step of a deck is a hundredth of the slower of the
input's whole driver edge (the shape's duration times the transition) and a
rough output edge (1.5 ns times the load over the cell's largest load), held at
least 0.2 ps and at most a hundredth of that output edge held between 2 ps and
10 ps (`step_rule(input_ps, output_ps)` in `derate/cells/nldm.py`). Heavy
loads get 10 ps, and slow inputs into light loads 2 ps, because their output
edges are fast. Step study run-20261222T073535Z-tt-step-3a7d9b
(`reports/step_study_tt.md`), under the committed driver table (digest
7fd7d8c2e849), compares the rule with a 0.1 ps
step at every arc's four index corners, middle and slow, light edge
midpoints. No delay or slew may move by more than 0.1 ps or 0.1 %,
whichever is larger, and none did in its 1,092 entries. The worst delay moved
0.398 ps against a bound of 0.943 ps (sg13g2_mux2_1 S, side A0&!A1, cell_rise
at 18.6 ps and 0.3 pF), and the worst slew 0.072 ps against 0.1 ps (the same
arc, rise_transition at 1.87593 ns and 1 fF). With four decks at a time, the
0.1 ps step took 28.1 times as long as the rule (3,971.9 s against 141.3 s,
summed over the decks). The former study under the straight ramp,
run-20261220T164132Z-tt-step-3a7d9b, had its worst delay at 0.570 ps against
0.676 ps.
Every row of a study carries the digest of the driver table that it ran under,
and its report names that table. The test
`test_committed_study_holds_the_bound_at_the_rule_of_today` reads the committed
rows, holds them to the bound, checks that each row's step is the step that
the rule gives today, and fails on a row whose digest is not that of today's
table (`check_driver` in `derate/cells/stepstudy.py`).

A deck's window holds a rising driver edge and, half a period later, its
mirror. Each half holds the whole driver edge (`Window.edge_ps`) and the
settling time, and the output must have settled within 2 % of the supply
before each edge and at the end. The NLDM decks keep the load rule: the output
settles in 0.5 ns plus 16 ns times the load's share of the cell's largest
load, a time set by the weak series pull-up of sg13g2_a221oi_1. Every later
deck (sweep, held-out, gate-source, length, slopes and the kit's Monte Carlo)
takes its window from its arc's own nominal NLDM at the deck's point: the
larger delay of the two edges plus four times the larger output transition,
read bilinearly from the tables that the NLDM stage measured, and never less
than 0.5 ns. An arc without its transition tables, or a point outside them,
is an error (`derate.cells.nldm.own_settle_ps`). After the NLDM stage, every arc is
run with both windows at the four corners and the middle of its NLDM grid, and
no delay or slew may move by more than 0.1 ps or 0.1 %, whichever is larger.
An arc with an entry past that keeps the load rule in every later stage, and
the run report names it. In release run run-20261221T114827Z-tt-3a7d9b, under
the ramp, 23 of the 780 entries missed, so 19 of the 39 arcs keep the load
rule: the A inputs of sg13g2_a21oi_1, twelve of the A and B arcs of
sg13g2_a221oi_1, four arcs of sg13g2_mux2_1 and three of sg13g2_xor2_1. The
entry furthest past its bound moved 0.288 ps against 0.1 ps (sg13g2_a221oi_1 A2,
side A1&!B1&B2&!C1, cell_rise at 18.6 ps and 1 fF, with 0.50 ns of settling
against 0.55 ns). The comparison is committed as `reports/windows_tt.csv`, and
`test_committed_comparison_is_of_the_windows_of_today_and_lists_its_misses`
works each row's own window again from the committed library and lists the 19
arcs as misses. The misses are not noise. On sg13g2_a221oi_1 from B1
(side !A1&!A2&B2&!C1), a probe of issue 25 ran the same nominal deck with
settling times from 0.2 ns to 30 ns (it has no run identifier and its folder
was not kept; the closing note of that issue gives the same figures): at 1 fF the second edge's delay (cell_rise) grew from
60.92 ps to 64.07 ps, about 0.44 ps for each doubling, and at 0.3 pF it was
still growing between 10 ns and 60 ns, while the first edge did not move. We
read this as a floating internal node of the pull-up stack that leaks between
the edges, so that no window length is the settled one for such an arc.

The direct decks of the held-out and gate-source checks take the same driver
edge, step rule and window as their arc. Step study
run-20261222T073535Z-tt-direct-step-3a7d9b (`reports/direct_step_study_tt.md`),
under the same driver table, compares them with a 0.1 ps step at the places of
the arc decks' study under the same bound, on the nominal direct deck of every
arc, and no entry of its 1,092 misses: the worst delay moved 0.323 ps against
0.811 ps (sg13g2_mux2_1 S, side A0&!A1, cell_fall at 18.6 ps and 0.3 pF) and
the worst slew 0.070 ps against 0.1 ps, at the same places as on the arc decks.
With four decks at a time the 0.1 ps step took 21.8 times as long as the rule
(3,693.0 s against 169.5 s).
`test_committed_direct_study_holds_the_bound_at_the_rule_of_today`
reads its rows as the arc decks' test reads theirs.

Every deck sets a current tolerance (`abstol`) of
0.1 nA, because the default 1 pA stalled the supply branch of sg13g2_mux2_1 and
sg13g2_xor2_1 at the end of the slowest input edge, then a straight ramp, into
the largest load. A deck that lacks a measurement because its transient stopped
with 'Timestep too small' is run again whole, every point of it, with Gear
integration (`method=gear` on its `.option` line); a deck that still lacks one
is an error. A stall after the last measurement point loses nothing, so those
rows stand. The run report names every deck that ran with Gear.
In run run-20261220T083353Z-tt-3a7d9b, under the ramp and the earlier 2 ps
step, one sweep deck of sg13g2_mux2_1 (A0 at 2.5074 ns and 0.3 pF) needed it:
under the trapezoidal rule it stops at +75.53 mV. The step rule gives that deck
10 ps, under which it finishes, and no deck of release run
run-20261220T150344Z-tt-3a7d9b needed Gear. The test
`test_stalled_deck_runs_again_with_gear` puts the straight ramp and the 2 ps
step back on that deck and holds its Gear values within 0.1 % of a trapezoidal
run 2.8 uV lower.
Results are cached under the SHA-256 of the deck text,
the ngspice version, the kit's `versions.txt` and the model and netlist files
the deck reads. The deck text holds the driver edge, so a row cached under one
driver table is never served under another. A failed run, a missing measurement
or an output that has not settled raises an error naming the deck, and nothing
is cached for it.

Arcs come from each cell's Liberty function. Every side state that sensitises
an input is simulated, so sg13g2_a221oi_1 has 21 arcs and the six cells 39.
The timing group without `when` holds the slowest side state of each table
entry, and a group with `when` and `sdf_cond` is written for every side state
with that state's own sense. An input whose side states give both senses (the
inputs of sg13g2_xor2_1 and the select of sg13g2_mux2_1) is `non_unate`.

The NLDM grid starts with 8 geometric points over each cell's kit index range
in transition and load. Each grid cell is then simulated at its linear middle
and compared with bilinear interpolation, and intervals are split where the
error exceeds 2.5 % or 1 ps, for at most three rounds.

At each sensitivity point, the model of delay and transition passes through
the 15 swept values. In v, the threshold offset in volts, it is a monotone
piecewise cubic (scipy's PCHIP) through the five offsets at each swept length,
and in l, the length scale minus 1, it is the quadratic through the three
lengths. It is never carried past the swept offsets or lengths. It replaces a
least-squares cubic, d = d0 + a1 v + a2 v^2 + a3 v^3 + b1 l + b2 l^2 + c v l,
which held at tt but not at ff. There sg13g2_a221oi_1 (C1, side
A1&!A2&B1&!B2) at 2.5074 ns and 1 fF trips far below half supply, and its
cell_fall has a knee between 0 and +0.5 span. At the point -56.65 mV and
length scale 1.0134, in a probe without a run folder on the decks of
`test_a221oi_c1_slow_light_point`, the cubic gave 44.066 ps against 38.758 ps
simulated, 2.65 times the 2 ps bound, and the piecewise model 0.23 of it
(0.67 and 0.37 at tt, 0.05 and 0.01 at ss). The test holds the piecewise
model within the bound at tt and ff and the cubic past twice it at ff.
Before the change, `derate fit-probe` (`make fit-probe`) took each cell's three
worst places of the cubic's held-out check at tt, ran the sweep at each place
itself at tt, ss and ff, and compared both models with direct runs at offsets
of +/-0.25 and +/-0.6 span and length scales 0.94 and 1.02, which the held-out
check never uses. In probe run run-20261221T183852Z-tt-ss-ff-probe-231a25
(`reports/fit_probe.md`, with the worst value of each model at every place,
corner and table in `reports/fit_probe_worst.csv`) the cubic missed at 1 of
1,728 values, 2.21 times its bound at ff, and the piecewise model at none,
worst 0.19 of its bound. The probe decks took 1,404 transients and 128 s on 8
cores. The tt stages of the six cells came from the cache of a `derate
heldout` run, which gave the worst points of release run
run-20261221T114827Z-tt-3a7d9b to the digit.

The derates take the slopes at v = 0 (a1) and at l = 0 (b1). PCHIP's own slope
at a node is the harmonic mean of the secants on either side and zero wherever
they differ in sign, so at a local extreme of the data it gives zero whatever
the data say; `test_slope_at_a_local_extreme_comes_from_the_data` shows it.
The slope a1 is therefore that of the quartic through the five offsets at
l = 0, and b1 that of the quadratic through the three lengths. The probe chose
the quartic: against central differences of direct runs at +/-0.1 span at every
place and corner, 9 of 216 slopes were beyond 2 % with the quartic, 50 with
the parabola through the three middle offsets and 64 with PCHIP's node slope,
and 17 with the old cubic's a1. The quartic still missed 2 % at 9 of them,
by up to 5.7 % (fall_transition of sg13g2_a21oi_1 from B1 at 0.758 ns and
75 fF, tt), seven of them on output transitions and two on cell_fall of the
sg13g2_a221oi_1 arc above (2.7 % at tt, 3.3 % at ff). Five offsets do not
resolve the slope any closer where it bends this fast. The slope check
compares a1 at the middle sensitivity point of every arc with such a central
difference, within 2 %, and `derate run` exits with 1 when a slope misses it.
The slope decks run with a largest step of 0.5 ps, or the step rule's where
that is smaller. A probe of the slope decks of sg13g2_a21oi_1 B1, whose run
folder was not kept, found that under the step rule a fall_transition's error
against a ten times finer step scatters by 2.8 fs from one offset to the next,
where 2 % of a slope of 5 to 12 ps/V over the +/-7.55 mV of the difference is
only 1.5 to 3.6 fs. A largest step of 0.5 ps left 0.2 fs of scatter
(`test_slope_decks_hold_a_coarse_rule_step_to_half_a_picosecond` holds the
step). In sample
run run-20261222T022112Z-tt-f067f1 the slope check's worst was -0.64 %
(cell_fall of sg13g2_nand2_1 A at 0.229 ns and 18.8 fF), where sample run
run-20261221T210602Z-tt-f067f1, under the step rule, gave -1.99 %
(fall_transition of sg13g2_inv_8 at 0.229 ns and 85 fF). An arc that misses
a slope is left out of the written sensitivity tables, as one that misses a
held-out point is.

`derate heldout` runs the held-out and slope checks alone and writes their
rows. Its run of the six cells at tt, run-20261221T185148Z-tt-heldout-3a7d9b,
put every held-out point within its bound under the piecewise model, the
nearest being cell_fall of sg13g2_a221oi_1 from C1 at 2.5074 ns and 1 fF,
2.12 ps against 5.70 ps (3.85 ps under the cubic). The slope check held on
153 of 156 slopes and missed on fall_transition of the three sg13g2_a21oi_1
arcs from B1 at 0.229 ns and 18.8 fF, where the transition hardly moves with
v: 11.80 ps/V against 9.66 ps/V (+22 %), 6.76 against 5.34 (+27 %) and 7.19
against 6.24 (+15 %), against delay slopes of 300 to 430 ps/V on the same
arcs. They stand in `signoff/pending`, and `test_small_transition_slope_of_a21oi_b1_within_two_percent`
is a listed miss. In a probe without a run folder, the direct central
difference on the side !A1&A2 itself moved from 5.34 to 6.57 ps/V with a
0.05 ps step and half the offset, so the 2 % bound lies below what a +/-0.1
span difference resolves on such a slope. With the slope decks at a largest
step of 0.5 ps, run run-20261222T023943Z-tt-heldout-9018d5 of sg13g2_a21oi_1
still misses on the same three slopes, by +19.6 % (9.87 ps/V direct), +20.5 %
(5.61 ps/V) and +12.9 % (6.37 ps/V), and its 2,080 held-out points hold. There
the output's 20 % crossing passes the end of the input ramp. The driver probe
of Section 6 runs these slopes again under the driver table.
The values and slopes
are absolute, never divided by d0, and they are interpolated
bilinearly on linear transition and load axes. The sensitivity points are every
other point of the refined NLDM grid in each axis, and its last. The
architecture's 3 x 3 points (low, middle and high) are too coarse: the
threshold slope is concave in input transition and bends with load on
sg13g2_inv_8, whose loads span 0.001 pF to 2.4 pF, and the held-out check
missed its bound on both sample cells with 3 x 3 and with 5 x 3 points, in
probes of issue 9 whose run folders were not kept (their counts stand in that
issue's closing note). The LUT holds the swept values that the model passes
through, and its header names the model.

The held-out check compares the model's shift with direct ngspice runs at
threshold offsets of +/-0.75 of the span and length scales of 0.96 and
1 + span/2, which the fit never saw. They lie at two kinds of place. The first
kind is the low, middle and high points of each NLDM axis and the geometric
centres of the four quadrants that these points span (13 places). The second
kind is the linear centre of every sensitivity cell in the last transition
interval and in the last load interval, where the shifts are largest and
bilinear interpolation between sensitivity points errs most. Each place has four
points (two offsets at two lengths) and four tables. The direct decks
come from `derate/cells/direct.py`, which shares nothing with the `alter` path: every
transistor's L is scaled in a copy of the cell netlist, and the kit's device
wrapper is copied with its fixed `delvto=0` made a parameter. The prediction is
the direct nominal run at the same place plus the model's shift, so the error is
the sensitivity model's alone and the NLDM interpolation, which signoff judges,
adds nothing. Every error must lie within 5 % or 2 ps, whichever is larger.
This is an accuracy gate, and `derate run` and `derate heldout` exit with 1
when a point misses it.

The gate-source mechanism (a DC source in series with each gate, minus v for
NMOS and plus v for PMOS) is a different physical model of a threshold shift.
It is run at +/-0.5 of the span at the low, middle and high sensitivity points
of each axis of every arc and compared with the `delvto` sweep, and its worst
difference is reported but gates nothing.

The length check compares the length axis with a second mechanism. At the
middle sensitivity point of every arc, the sweep row at zero offset and
L = 0.12 um (length scale 0.923, from `alter` of `l`) is compared with a run
of the same deck in which the kit's cell is replaced by a copy whose L values
are rewritten in the netlist text, with no `alter` at all. The stimulus, time
step and measurements are the sweep's own, so the two must agree within
0.1 % on every table. `derate run` exits with 1 when a value misses it.

The random part of a cell's variation comes from the kit itself. The files
that the `mos_tt_mismatch` section of `cornerMOSlv.lib` includes give every
transistor Gaussian deviations of threshold (`delvto`), mobility factor
(`factuo`), width and length, each as an `agauss` expression. `derate/cells/mismatch.py`
reads those expressions and the parameters that they name, and evaluates
each transistor's sigma for its own W, L and multiplier, so nothing is
retyped. A parameter or file that is missing, or an expression that it
cannot read, is an error that names the file. For sg13g2_nand2_1 the
threshold sigmas are 12.57 mV (NMOS, 0.74 um) and 5.77 mV (PMOS, 1.12 um), as
`test_nand2_transistor_sigmas_by_hand` reads them from the kit.

sigma_r is simulated at every NLDM point and written as simulated, so the
LVF holds no reading between points. At each arc's middle point one deck steps
each parameter of each transistor in turn by plus one kit sigma inside one
`alter` session, and sigma_r is the root sum of squares of the changes of
delay and slew. A transistor whose steps leave every table exactly unchanged
there is left out at the arc's other points. Four steps a transistor at every
point would make sigma_r most of a corner's cost, so the other points take
reduced steps (`derate/cells/randompart.py`). A transistor's changes of the
four tables at its four steps, in units of its kit sigmas, form a 4 x 4 slope
matrix at the middle point, and its two leading right singular vectors are the
transistor's directions. At every other point the transistor is stepped once
along each direction, every parameter moving by its weight times its kit
sigma, so that the step is one kit sigma of the combination. The second
direction is kept only where its singular value at the middle point is at
least max(5 %, 0.1 ps) of the smallest sigma_r of that point's four tables.
sigma_r is the root sum of squares of every step's change. One direction a
transistor is not enough, because a transition's slope vector is led by
length where the delay's is led by threshold.

Four parameters also run at the nine points of the first, middle and last
index of each NLDM axis, and the reduced steps there are compared with them
on all four tables within 5 % or 0.1 ps, whichever is larger. The library
holds four-parameter sigma_r at those points and at the middle point, and
reduced-step sigma_r elsewhere. An arc that misses at any check point is
simulated with four parameters at every point, which is the exact method and
not a default, and the report names it with its worst error. The sigma_r file
(`random/` beside the LUT, in ns) names the method of every entry, each kept
transistor's singular values and directions, the check's worst entry and the
grid. A file whose entries are missing, repeated or garbled, whose method is
missing or unknown, or whose rows do not fill its grid, is refused.

A timer reads the LVF bilinearly between entries, so every run checks that
reading against four parameters (`random_grids`). For each arc and each of its
four tables, the bilinear error at the linear centre of every NLDM cell is
predicted from the written entries (`predicted_errors` in
`derate/cells/randompart.py`). On each axis the largest second divided
difference at the cell's corners, times the square of the cell's width over
eight, gives that axis's share, and the two shares are added. The three cells
whose predicted error is largest in units of its bound, and the cell in the
last interval of both axes, are chosen (`between_cells`). Each is simulated with
four parameters at its linear centre and compared with the bilinear reading of
the written table within max(5 %, 0.1 ps) (`between_rows`). An arc that misses
is simulated with four parameters at every entry and checked again at the cells
that its new tables choose. An arc that still misses, or that missed with four
parameters at every entry already, gains sigma points of its own: the transition
and the load of each missed centre join its sigma_r axes, every new point is
simulated with four parameters, and the reading is checked once more on the
finer grid. Its `ocv_sigma_*` tables then carry their own `index_1` and
`index_2`, which OpenSTA honours, and the project's readers (the hand check,
the derate script, the POCV reading check) read every sigma table on its own
index; where its pin has several side states, the group without `when` holds
the arc's values at the NLDM points. An arc that misses on its own points too
keeps its NLDM tables and loses its LVF, and so does the group without `when`
of its pin wherever that group holds the arc's values. The run's failure names
the arc, and `derate run` exits with 1. The
header of the sigma_r file gives each round with its misses and worst entry, and
an `lvf:` line that says whether the arc's LVF was written.

Sample run run-20261222T022112Z-tt-f067f1 ran before the check between
entries. From an empty cache on two cores, no arc fell back. The table below
gives each sample arc's transients by method against four parameters at every
point, and its worst check entry by error over its bound. Six of the ten
arc-transistor pairs kept a second direction, and the 600 NLDM points took 4,180
slope transients in 199.8 s, against 8,536 with four parameters everywhere.

| Arc | Points | Four parameters | Reduced steps | Four parameters everywhere | Worst check entry | Error over bound |
|---|---|---|---|---|---|---|
| sg13g2_inv_8 A | 208 | 90 | 1,040 | 1,872 | fall_transition at 2.5074 ns, 0.001 pF: 0.9154 ps reduced, 0.9363 ps four parameters | 0.210 |
| sg13g2_nand2_1 A | 196 | 153 | 1,372 | 3,332 | rise_transition at 2.5074 ns, 0.001 pF: 1.5606 against 1.6344 ps | 0.738 |
| sg13g2_nand2_1 B | 196 | 153 | 1,372 | 3,332 | fall_transition at 2.5074 ns, 0.001 pF: 2.3195 against 2.3946 ps | 0.627 |

At sg13g2_inv_8 0.0186 ns and 0.0186696 pF, a reduced entry, the deck was run
again outside the cache and each of its four direction steps read from the
printed delays and slews. The root sum of squares of the printed changes gave
0.34822 ps (cell_rise), 0.15763 ps (cell_fall), 0.27130 ps (rise_transition)
and 0.08595 ps (fall_transition), the file's values to 0.00001 ps.

The reduced steps are compared with four parameters only at the nine check
points, so a transistor whose slopes turn between them passes there. The check
between entries catches it, as
`test_a_turn_between_the_check_points_is_caught_between_entries` shows, where
such an arc falls back, still misses and keeps no LVF. The row of
`signoff/pending` on the reading between entries still stands.

`derate reduced-probe` runs both methods at every NLDM entry of named arcs.
Its run on one sg13g2_a221oi_1 and one sg13g2_xor2_1 arc,
run-20261222T022112Z-tt-reduced-probe-a9e0f9, is committed as
`reports/reduced_probe_tt.md` and gave the figures below. Every entry holds.
A characterisation run would take four parameters at the check points and
reduced steps at every point, the last column. The release cache on this
machine could not serve the probe, because the point markers changed every
deck's text, so the run started from an empty cache (27,239 transients,
2,239 s with four workers).

| Arc | Points | Worst entry | Error over bound | Entries past 0.5 | Past 1.0 | Four parameters everywhere | Reduced steps everywhere | Characterisation run |
|---|---|---|---|---|---|---|---|---|
| sg13g2_a221oi_1 C1 (A1&!A2&B1&!B2) | 182 | fall_transition at 0.931 ns, 95.8 fF: 3.390 ps reduced, 3.272 ps four parameters | 0.722 | 5 of 728 | 0 | 7,462 | 2,366 | 2,776 |
| sg13g2_xor2_1 A (!B) | 156 | cell_fall at 1.876 ns, 1 fF: 16.540 against 17.036 ps | 0.582 | 25 of 624 | 0 | 6,396 | 2,184 | 2,594 |

Before this change sigma_r was simulated at every sensitivity point and read
bilinearly between them, and a check at every NLDM point off that grid
refined it in rounds. The check found 79 of the 402 sample entries off their
bound in its first round (sample run run-20261221T210602Z-tt-f067f1, worst
6.20 times the bound on sg13g2_inv_8 rise_transition at 2.5074 ns and
1.59472 pF), and in release run run-20261221T221700Z-tt-3a7d9b every one of
the 4,370 entries off the grid was simulated anyway, about 141,700 transients.
The reading saved nothing, so it is gone. A check at the linear centres of
the sigma_r grid cells, which the architecture first gave, left all three
sample arcs missing after three rounds (run run-20261221T201050Z-tt-f067f1,
1.77, 1.68 and 1.38 times the bound, at 38,705 transients), along the line
where the output's 80 % crossing passes the end of the input ramp. The driver
probe of Section 6 simulates these three points again.

Each deck prints one block a point, `echo @@point`, a `print` of the point's
values and `echo @@end`, and a point's values are read only between its own
two markers (`derate/cells/sweep.py`). A `meas ... find ... at=` line prints a
bare `name = value` as it runs, before the next point's marker, so the former
reading, which took every such line up to the next marker, gave point k the
settled levels of point k + 1 and checked only a deck's last point against its
own. The markers changed every deck's text, so no row cached under the former
reading is used. `test_an_unsettled_arc_point_fails_before_a_settled_one` and
`test_an_unsettled_direct_point_fails_before_a_settled_one` give outputs in
which point 0 has not settled and point 1 has.

The Liberty carries `ocv_sigma_cell_rise`, `ocv_sigma_cell_fall`,
`ocv_sigma_rise_transition` and `ocv_sigma_fall_transition` with
`sigma_type : early_and_late` in every timing group. Each value is sigma_r
alone, the card's random part, interpolated bilinearly on linear axes: the
kit's mismatch by default, or, where a card sets `used = "nugget"` in its
`[random]` section, the per-cell threshold sigma converted from a fitted
nugget times the arc's threshold slope |a1|. LVF means variation that is
independent from cell to cell, and OpenSTA's POCV mode adds the stage sigmas
of a path in quadrature, so the spatial field, which is correlated between
neighbouring cells, is never put into LVF. With the spatial part in LVF (the
sample library of run run-20261221T010959Z-tt-f067f1, before this change),
OpenSTA 3.1 gives the eight-stage sg13g2_nand2_1 chain of Section 3, under the
chain check's constraints and a rising launch, a path sigma of 6.18 ps
(409.939 ps plain, 428.477 ps at three sigma), where the chain Monte Carlo of
sample run run-20261221T092908Z-tt-f067f1 measures 19.8 ps at D = 0, 3.2 times
more.
The spatial part reaches POCV through the POCV derate script of Section 3, and
the library header says so. The group without `when` takes, at each entry,
the sigma of the side state whose value it holds. Every run works the sigma of
its first arc with LVF again from the written sigma_r file and the card (and the
slope file for a nugget card), with a bilinear interpolation of its own,
at an ordinary table point and at the point of smallest delay, and fails when
the library differs by more than 2e-5. OpenSTA 3.1 uses the tables after
`sta::set_pocv_mode normal`. `test_two_stage_path_carries_the_lvf_sigma` times
sg13g2_inv_8 into sg13g2_nand2_1 from the committed sample library, and the
path's arrival grows by three times the two stage sigmas added in quadrature.

Every run also checks that OpenSTA reads the LVF between entries as the
project does (`sta_check` in `derate/cells/lvf.py`, `flow.lvf_sta_check`). At
the worst centre between entries of the first arc with LVF whose pin has one
timing group, OpenSTA times the cell alone in POCV mode, and
`report_dcalc -digits 6` prints the late sigma of delay and slew on both
output edges. The project's bilinear reading of the written tables must agree
with each within 0.001 ps, or `derate run` exits with 1. Section 3 says which
derate tables and script go with LVF and which without.

sigma_r is checked against the kit's own Monte Carlo, a second simulation in
the full sense. The cell runs in the `mos_tt_mismatch` section, whose `agauss`
draws `mc_source` makes afresh for each sample, in ten decks of 100 samples
with seeds 4099 to 4108, at the middle sensitivity point of the cell's first
arc. sigma_r must lie within 10 % of the Monte Carlo sigma on both delay edges,
an accuracy gate on which `derate run` exits with 1. The transitions are
reported beside them. In sample run run-20261221T010959Z-tt-f067f1, at
sg13g2_nand2_1 (A, side B) with 0.2293 ns and 18.78 fF, sigma_r is 2.761 ps
against 2.834 ps on the rise delay (0.974) and 4.194 ps against 4.114 ps on
the fall delay (1.019), with transitions at 1.006 and 1.025. Its slopes took
2,806 transients and 323 s with two workers, and the Monte Carlo 1,000
transients and 89 s. No transistor of the two sample cells was skipped, because
each one's width step moves a table, if only through its capacitance. Sample
runs run-20261221T183159Z-tt-f067f1 and run-20261221T210602Z-tt-f067f1, the
second of which is committed, give the same ratios from an empty cache.

The six-cell release run run-20261220T233746Z-tt-3a7d9b ran the kit's Monte
Carlo on every cell, at the middle sensitivity point of each cell's first arc,
and `reports/release_tt.md` gives all 24 ratios. On the delays sigma_r lies
between 0.950 (sg13g2_inv_8, cell_rise) and 1.049 (sg13g2_a221oi_1, cell_fall)
times the Monte Carlo sigma, and on the transitions between 0.947 and 1.071.
The Monte Carlo of the six cells took 6,000 transients and 438 s. The slopes of
the six cells take 2,026 decks and 68,130 transients at tt. Of the 362 pairs of
an arc and a transistor, 32 were silent at the arc's middle point and skipped
at its other points, all in sg13g2_a21oi_1, sg13g2_xor2_1, sg13g2_mux2_1 and
sg13g2_a221oi_1, where the side state leaves a transistor in an idle branch.
The run simulated 51,402 of the transients in 3,831 s with seven workers on
seven cores (0.52 core-seconds a transient). The rest, the middle points and
633 decks of the other points, came from the cache of the stopped release run
run-20261220T201438Z-tt-3a7d9b. The architecture put the slopes at about
26,000 transients a corner, and sg13g2_a221oi_1 alone takes 43,816 of them
here, over 56 sensitivity points an arc (7 by 8 on its refined grid), so the
budget stands in `signoff/pending`. Release run
run-20261221T065959Z-tt-3a7d9b, from an empty cache, gave the same 24 ratios,
and so did release run run-20261221T114827Z-tt-3a7d9b, whose slopes on the
coarse grid and then, where its check missed, on every point took 76,476
transients in 4,309 s (Section 9).
Its slopes took 65,450 transients in 3,535 s with eight workers on eight cores,
beside the 198 slope decks of the two sample cells that the sample run had put
in the shared cache.

## 2 Within-die field

The within-die field of a die is Gaussian with mean mu, spatial sigma, a
correlation rho(h) over the distance h in um and a nugget tau, so two sites
have a covariance of sigma^2 rho(h), plus tau^2 where they coincide (Within-die
Process Variations, Section IV, with the random part of Robust Extraction of
Spatial Correlation as the nugget). The exponential model is
rho = exp(-h / lambda) with lambda a length, and the Matern model is the
paper's, with range theta1 and smoothness theta2 held to [0.005, 5]. Each
model is evaluated once for each distinct site distance, never for each pair.

A die map is a CSV file with the columns `die`, `x`, `y` and `value`, where x
and y are site indices. Its header must give four items, and a map without
one is refused, as is a duplicate site, a value that is not a finite number or
a row without a die name. Every error names the file and line.

| Header line | Meaning |
|---|---|
| `# unit: MHz` | unit of the values |
| `# pitch_um: 100` | site pitch in um |
| `# averaging_factor: 11` | equal cells whose random parts the tile averages (1 for a single cell) |
| `# threshold_sensitivity_per_v: -2350` | value units per volt of threshold |

A field card is a TOML file with a threshold field (V) and a length field
(length scale), each with its mean, sigma, nugget and correlation, and a grid.
Every length key ends in its unit (`pitch_um`, `correlation_length_um`,
`range_um`, and `_nm` or `_mm` where wanted), and a length without one is
refused. `cards/field_default_tt.toml` is the default card, written by
`derate field default` from the corner spread of run
run-20261220T191000Z-tt-card-04220a. Its spatial threshold sigma is a third of
the threshold span over sqrt(2) (17.80 mV), its length sigma a third of the
shorter side of the length axis over sqrt(2) (0.00633), its correlation
exponential with a length of three pitches (300 um) on the 18 x 11 grid at
100 um, and its random part is the kit's own mismatch, drawn for each
transistor. Every output that uses it says so.

`derate field fit MAPS.csv` fits every die jointly, each with its own mean and
all sharing sigma, nugget and correlation, by the profile log-likelihood of the
within-die paper (Section V). The closed-form mean and total variance are
taken for each trial of the correlation and of the nugget share
eta = tau^2 / (sigma^2 + tau^2), and Nelder-Mead (scipy) searches the
logarithms of the correlation parameters and the logit of eta. A trial whose
matrix is not positive definite scores minus infinity. Both models are fitted
with a nugget and without one (the paper's own model), each by ML and by REML,
and every die is also fitted alone, as in the paper's Table II. A fit that ends
on a bound or runs out of its iteration count says so in the report. Each ML
fit is verified in two ways (Section VI). The first is the SSE of the Matheron
sample variogram, in bins of one pitch, against sigma^2 (1 - rho(h)) + tau^2
over the same pairs. The second is the Kolmogorov-Smirnov test of the
residuals, whitened with the inverse of the lower Cholesky factor, at a 1 %
significance level. The closed-form sigma makes the mean square of the
whitened residuals exactly 1, so the test judges only their shape, and its
p-value is conservative because the parameters came from the same data. The
command writes a card with the model of smaller AIC, a report, its JSON and a
variogram plot into `build/field/RUN/`. The card's threshold field is the fit
over the map's sensitivity, and one cell's random sigma, the nugget times the
square root of the averaging factor, is recorded beside the kit's mismatch,
which its tables use. With `--cell` naming the tile's cell, the report sets the
kit's threshold sigma of each of that cell's transistors, from the kit's
mismatch library, beside the sigma from the nugget.

Two fits of synthetic dies with known parameters are committed, each of 20
dies drawn with seed 401 and fitted with both models. In run
run-20261220T213652Z-field-fit-761c1c (`reports/field_fit_exponential.md`,
drawn from `tests/cases/field_card_nugget.toml`, exponential, 300 um), the
exponential ML fit with a nugget found sigma, tau and effective range at 0.954,
0.896 and 0.834 of the drawn values, and REML found a length of 300.3 um. In
run run-20261220T213712Z-field-fit-42cbdb (`reports/field_fit_matern.md`,
drawn from `tests/cases/field_card_matern.toml`, Matern, range 600 um and
smoothness 0.3), the Matern ML fit with a nugget found 0.762, 1.856 and 0.487,
because a smooth field with a large nugget fits these dies better than the
drawn parameters do (log-likelihood 15,206.5 against 15,195.3 at the drawn
values). AIC chose the Matern model in both runs. No KS test was rejected.
The recovery study of step 7 sets the aims for such errors.

`derate field synth CARD --dies N --seed S` draws mu + sigma L W + tau E with
L L' = Omega, W and E from `numpy.random.default_rng(S)`, and writes a die map
whose header records the card and the seed. `derate field check CARD ...`
draws 2,000 dies of the card's grid with seed 20061 (20062 for the length
field) and judges each field by three figures against the card, read from the
card's text by code of its own. The mean of the site variances must lie within
5 % of sigma^2 + tau^2, every site's variance within 20 %, and the variogram
at one pitch within 5 % of sigma^2 (1 - rho(pitch)) + tau^2. `make
field-check` runs it on the default card and on the card with a nugget, and
all four fields pass, the worst site at 1.112 of the card's variance.

Every correlation or covariance matrix that the kit forms for synthesis or
writes is checked to have no eigenvalue below -1e-12 times its largest, and
a failure names the matrix and its smallest eigenvalue. A measured
correlation matrix is repaired to the nearest correlation matrix by the
alternating projections of Robust Extraction of Spatial Correlation, with the
correction term (R = Y - dS, X = P_S(R), dS = X - R, Y = P_U(X)). The search
stops when an iteration changes the matrix by less than 1e-12 of its norm,
and a repair that has not stopped within 1,000 iterations is an error. The
last projection leaves eigenvalues at zero, which Cholesky refuses, so they
are floored at 1e-10 of the largest before the matrix is scaled to a unit
diagonal. The talk's three-point example is recomputed by the test
`test_talk_example_figures_to_the_talks_digits` to the talk's four digits, as
given in the table below, and 2,000 draws from the repaired matrix give a
sample covariance within 5 % of it in spectral norm.

| Figure | Talk | Recomputed |
|---|---|---|
| smallest eigenvalue of the measured matrix | -0.0303 | -0.030344 |
| repaired entries | 0.0734, 0.7326 | 0.073400, 0.732598 |
| spectral distance, and over the measured matrix's norm | 0.0313, 0.0149 | 0.031255, 0.014941 |

`derate field split MAPS.csv` splits a map of several dies on the same sites
into global, spatial and random variance by the talk's estimators, fits the
spatial variance and correlation by the talk's constrained least squares over
its Bessel family (the within-die paper's Matern with smoothness s - 1), with
the spatial variance held at most to the within-die variance, and repairs the
measured site correlation. A map with one die, or with a site missing on one
die, is refused. The talk's within-chip variance carries a die index without
saying which die, so the code takes the mean over the dies of each die's own
variance, and the site covariance divides by the die count less one.

`derate field accuracy` repeats the talk's extraction-accuracy experiment on
the project's own synthesis, with sites spread evenly over the 18 x 11 grid,
sigmas of 1, 1 and 0.5 for the global, spatial and random parts, an
exponential correlation of 300 um, white measurement noise of the noise level
times the total sigma of one site, and 20 repeats with seeds 7100 to 7119.
Run run-20261220T193718Z-field-accuracy-9ace6c (`reports/split_accuracy.md`)
finds the spatial sigma 18 % to 20 % low and the global sigma 5 % to 6 % high
in every row, where the talk's spatial errors lie within 4.1 % and its global
ones between 0.3 % and 8.9 %. The cause is the estimator of
the within-die variance. A die's own variance leaves out the part of the
spatial field that its sites share (the mean correlation over the site pairs
is 0.115 to 0.132, as the study report gives it), so the global variance
takes that part and the spatial variance loses it. All 240 fits end on the
upper bound of the shape s. Each
row whose figure is more than twice the talk's stands in `signoff/pending` as
a study row. These figures are scores, not gates.

## 3 Derates

The AOCV tables give an early and a late cell derate for each cell, indexed by
logic depth N (1, 2, 3, 4, 6, 8, 12, 16, 24 and 32) and distance D (0, 100,
200, 400, 800 and 1600 um and the diagonal of the card's grid, 1972.3 um on the
default 18 x 11 grid at 100 um). `derate run` writes them beside the Liberty
in the common AOCV table text format, one file per corner
(`sg13g2_derate_sample_tt.aocv` for the sample), with rows of distance and
columns of depth. A plot of each cell's derates against depth, one line for
each distance, is written beside them and is not committed. These are the full
tables, for plain timing without LVF. A second file of POCV tables
(`sg13g2_derate_sample_tt_pocv.aocv`) serves OpenSTA's POCV mode with the
library's LVF, as the last part of this section describes. Each file names
its kind and k in its header.

Each cell's reference path is a chain of N copies of the cell. Every stage is
loaded by the next stage's input capacitance (the Liberty `capacitance` of the
chain's pin) and by the card's wire load (`wire_load_pf` in the card's
`[chain]` section, 0.002 pF when the card does not give it). The first stage is
driven at the chain's steady state, found by iterating the NLDM transition
tables at the stage load, at most 200 times. A buffering arc takes the fixed
point of each transition table. An inverting arc alternates cell_fall and
cell_rise along the chain, so its steady state is the fixed point of
rise_transition applied to fall_transition, and the falling transition follows
from it. Where a steady state lies below the kit's smallest transition index,
the tables carried on straight only place the point. The point is simulated
and joins the cell's NLDM axis and its sensitivity axis, and the steady state
is read again inside simulated tables alone, so no chain is built from an
extrapolated or clamped value. The Liberty template of such a cell carries a
comment that names the added points. sg13g2_inv_8 at 26.54 fF gains 0.0130532 ns
and 0.0172338 ns below its 0.0186 ns index, and its chain hands on 17.97 ps on
rising and 13.24 ps on falling outputs, both between simulated points.

For each arc and launch edge, the change of chain delay per unit of a field is
worked stage by stage. A stage's own change is its LUT slope at its input
transition and load, and the NLDM slope against input transition carries the
change of transition that the stage before hands on. Divided by the nominal
chain delay this is s_p. The random part is the sum of the stages' sigma_r
squared over the chain delay squared, which is sigma_r,rel^2 / N for equal
stages. So

    sigma_rel^2 = sum_p s_p^2 sigma_p^2 (1/N^2) sum_i sum_j rho_p(|i - j| D / (N - 1)) + sum_i sigma_r,i^2 / D_chain^2

with the mean correlation 1 at N = 1. Every correlation matrix is checked to
have no eigenvalue below -1e-12 times its largest. The late derate is
1 + k sigma_rel and the early derate max(0, 1 - k sigma_rel), with k = 3. Both
launch edges are worked and the larger sigma_rel is kept at every entry, and
the arc whose largest entry is largest is the cell's chain. The file names it
with its side state, the stage load and the steady transitions. At each
distance the magnitude is raised to the largest at that depth or any deeper
one, and the run report gives the values before and after at N = 1, 8 and 32.
At D = 0 the rule raises the shallow depths, because a stage's change grows
along the chain with the transition change handed on to it, while the first
stage is driven by an unshifted input edge.

`derate/derates/aocvcheck.py` reads a written file with a parser of its own,
which shares nothing with the writer, and fails on an early derate above 1 or
below 0, a late derate below 1, a magnitude that grows with depth by any
amount, and on any line that it cannot parse. `derate run` checks the file
that it writes and exits with 1 on a failure, and `derate aocv-check FILE...`
runs the check alone.

Two checks compare the tables with ngspice. The chain check runs eight stages
of sg13g2_nand2_1 through 200 samples at D = 0 and at the grid diagonal, 25
samples a deck in one ngspice session, `alter` setting every parameter of every
transistor before each transient. The first stage is driven by the driver
waveform, and each half of the window holds the whole driver edge and the
chain's settling. Sample run run-20261221T210602Z-tt-f067f1
gave the same mean, sigma and margin to their printed digits as sample run
run-20261221T183159Z-tt-f067f1 with one deck a sample, and its 400 transients
took 249 s on two cores against 372 s for the former decks in the CI run of
bd446a5 (run-20261221T193127Z-tt-f067f1).
Each sample draws the card's two fields at its stages' positions
and every transistor's own kit mismatch of threshold, mobility factor, width
and length with seeds 5099 (D = 0) and 5100 (the diagonal), and `alter`
applies them. The Monte Carlo
margin k s / m, from the sample sigma s and mean m of the chain delay on the
launch edge that the table keeps, must lie within 20 % of the written late
derate less 1. This is an accuracy gate on which `derate run` exits with 1.
The chained-slew check predicts the change of the eight-stage chain's delay
under a uniform +1 sigma threshold shift from the LUT and NLDM slopes and
compares it with a direct ngspice run of the same chain, within 5 % on both
launch edges, on sg13g2_nand2_1 and sg13g2_a221oi_1. CI runs both checks on
sg13g2_nand2_1, and the release run adds sg13g2_a221oi_1.

The committed tables `lib/sg13g2_derate_tt.aocv` and
`lib/sg13g2_derate_tt_pocv.aocv` come from release run
run-20261221T221700Z-tt-3a7d9b, whose chain figures are given in Section 9. The
figures below are those of the former release run
run-20261221T114827Z-tt-3a7d9b, which simulated its chain decks itself (408
transients in 135 s on eight workers). The chain check found a Monte Carlo margin of
0.1453 against the written 0.1392 at D = 0 (1.044) and 0.0792 against 0.0725 at
the diagonal (1.092). The 97.5 % quantiles lie 0.1016 and 0.0522 above the
mean, against 0.0910 and 0.0474 from the tables at k = 1.96. The chained-slew
predictions are 0.984 and 0.978 of the direct runs on sg13g2_nand2_1 (rising
and falling launch) and 1.037 and 1.046 on sg13g2_a221oi_1, whose chain runs
through C1 with side state A1&!A2&B1&!B2 and hands on 141.3 ps on rising and
60.7 ps on falling outputs at 5.75 fF. Without the transition handed on, the
sg13g2_nand2_1 chain would be predicted to move 15.15 ps where it moves
19.57 ps. The written late derates at N = 1 and D = 0 lie between 1.130
(sg13g2_inv_8) and 1.154 (sg13g2_a221oi_1), and at N = 32 and the diagonal
between 1.066 and 1.073. The table below gives each cell's chain.

| Cell | Arc | Stage load (fF) | Rising (ps) | Falling (ps) | Late at N = 1, D = 0 | Late at N = 32, diagonal |
|---|---|---|---|---|---|---|
| sg13g2_inv_8 | A, none | 26.54 | 17.97 | 13.24 | 1.12973 | 1.06556 |
| sg13g2_nand2_1 | A, side B | 5.75 | 34.35 | 45.21 | 1.13921 | 1.07066 |
| sg13g2_a21oi_1 | B1, side !A1&A2 | 5.75 | 67.52 | 29.41 | 1.14019 | 1.07061 |
| sg13g2_xor2_1 | A, side B | 7.79 | 94.26 | 67.95 | 1.14377 | 1.07285 |
| sg13g2_mux2_1 | A0, side !A1&!S (buffering) | 5.52 | 35.95 | 41.48 | 1.14277 | 1.07162 |
| sg13g2_a221oi_1 | C1, side A1&!A2&B1&!B2 | 5.75 | 141.30 | 60.67 | 1.15362 | 1.07142 |

The derate script applies the tables to a placed netlist. The command

    derate derates --netlist FILE.v --placement FILE.csv --sdc FILE.sdc [--card FILE]

reads a gate-level netlist of the six-cell library through Yosys `write_json`
and a placement CSV (`instance,x_um,y_um`), and writes one
`set_timing_derate -early -cell_delay` and one `-late` line for every instance
into `build/derates/RUN/derates_full.tcl`. An instance without a position, a
position off the card's die, a cell that the library lacks, an undriven input
or a loop is an error that names it. The tables and the library are
`lib/sg13g2_derate_tt.aocv` and `lib/sg13g2_derate_tt.lib` unless `--tables`
and `--liberty` name others, and the card is `cards/field_default_tt.toml`
unless `--card` gives one.

Each instance takes the smallest depth and the smallest path distance among
the paths through it, because both give the largest magnitude. The depth comes
from one linear pass over the timing graph (the shortest input-to-instance
plus instance-to-output stage count), which also counts the paths through each
instance. A path's distance is the largest table distance at which the even
chain's mean correlation, at the path's own depth, is at least the path's own
(1/N^2) sum_i sum_j rho(|x_i - x_j|), taken for both fields with the smaller
kept. Paths are listed depth first up to 2,000, and an instance with more paths
through it than were listed takes D = 0. The table depth is the deepest one not
deeper than the instance's. OpenSTA `report_dcalc` on the library and the
constraints gives each instance's input transition and load on its chain arc,
and the table's k sigma_rel is multiplied by the ratio of the arc's whole
single-stage sigma over delay there to the same at the chain's point, the
larger of the two output edges, floored at 1. That sigma,
sqrt((a1 sigma_v)^2 + (b1 sigma_l)^2 + sigma_r^2) on the cell's NLDM grid,
is written for each cell's chain arc into the notes of the table file, because
the LVF holds sigma_r alone; the delay is the library's. An input transition below the library's index
is read at its first row, where the relative sigma is larger, and a point
beyond the index is an error. The table values that the script used are
compared entry by entry with the text read again by the independent reader.

`derate/derates/scriptcheck.py` reads the written script with a parser of its
own and fails on an early derate above 1 or below 0, a late derate below 1, a
ratio below 1, an instance whose magnitude is below its table entry at its
depth and distance, and on any line that it cannot parse. `derate derates`
runs it, and `derate script-check SCRIPT TABLES` runs it alone. Where
constraints are given, the command then sources the script in OpenSTA with the
netlist and constraints, at the
instance of largest late derate, and requires its incremental delay in
`report_checks -path_delay max` to be its delay without the script times the
late derate within 0.1 %, and the same with `-path_delay min` and the early
derate. The `early_late_swapped` fault swaps early and late in the writer, and
`make derates-check` must then fail on the script check.

The committed test netlist `tests/cases/derates_test.v` places seven cells of
the six kinds, three of them near one corner and four spread over the die
(`derates_test.csv`, constraints in `derates_test.sdc`). Run
run-20261221T091813Z-tt-derates-844541 of `make derates-check` wrote these
lines for three of them:

    # u1 sg13g2_nand2_1: depth 2, distance 0 um, ratio 1.117960, table late 1.1392144548 early 0.8607855452
    set_timing_derate -early -cell_delay 0.8443638081 [get_cells {u1}]
    set_timing_derate -late -cell_delay 1.1556361919 [get_cells {u1}]
    # u2 sg13g2_inv_8: depth 3, distance 0 um, ratio 1.918899, table late 1.1297276099 early 0.8702723901
    set_timing_derate -early -cell_delay 0.7510658191 [get_cells {u2}]
    set_timing_derate -late -cell_delay 1.2489341809 [get_cells {u2}]
    # u3 sg13g2_a21oi_1: depth 4, distance 800 um, ratio 1.000000, table late 1.0969763306 early 0.9030236694
    set_timing_derate -early -cell_delay 0.9030236694 [get_cells {u3}]
    set_timing_derate -late -cell_delay 1.0969763306 [get_cells {u3}]

u2 takes its input from u1, which drives 28 fF, so its input edges (128 ps and
167 ps) are far slower than its chain's 13 ps and 18 ps, and its ratio is 1.92.
OpenSTA's reading was taken at u2. With the script its delay is 57.216 ps in
the max report against 45.812 ps times 1.248934 without it, and 30.698 ps in
the min report against 40.872 ps times 0.751066. The ratio comes from the
stage sigma in the table file's notes; when it came from the LVF tables, which
held the same sigma to six digits, u2 took 1.918898.

In use the full script is sourced after the design is linked and its
constraints are read, and LVF with POCV is left off for the paths that it
covers:

    read_liberty lib/sg13g2_derate_tt.lib
    read_verilog tests/cases/derates_test.v
    link_design derates_test
    read_sdc tests/cases/derates_test.sdc
    source build/derates/RUN/derates_full.tcl
    report_checks -path_delay max

### Two timing modes

The full tables and script carry the whole variation, spatial and random, as a
margin on each cell. OpenSTA's POCV mode instead adds the LVF sigmas of a
path's stages in quadrature, which is right for the random part alone, and it
multiplies a derated stage's mean and sigma alike. So the POCV tables divide
each raw full entry by what the LVF alone gives the reference chain,

    POCV late = full late / (1 + k sigma_r,rel / sqrt(N))
    POCV early = full early / (1 - k sigma_r,rel / sqrt(N))

where sigma_r,rel / sqrt(N) is the chain's own sum of stage random variances
over its delay, on the launch edge whose sigma the full table kept, and then
take the depth rule and the invariants of their own. LVF with the POCV script
thus gives the chain the full margin, with the spatial and random parts added
as variances. At D = 0 the full raw magnitude changes little with depth while
the LVF's share falls as 1 / sqrt(N), so the raw POCV entries rise with depth,
the depth rule lifts the shallow ones to the deep ones', and the chain then
takes more than the full margin, most at depth 1. In the committed tables and
library of release run run-20261221T221700Z-tt-3a7d9b, sg13g2_a221oi_1 at N = 1
and D = 0 has a late POCV entry of 1.12817, and its LVF sigma at the chain's
point (C1 with side A1&!A2&B1&!B2, 0.141299 ns rising input, 0.00574901 pF,
falling output) is 0.03153 of its delay, so POCV timing gives the one-stage path
1.12817 x (1 + 3 x 0.03153) = 1.2349, a late margin of 23.5 % against the full
table's 15.4 %. On the larger of their two output edges the other five cells
take 18.6 % to 21.2 % in POCV mode at depth 1, against 13.0 % to 14.4 % in their
full tables. A one-stage path at D = 0 in POCV mode fails the specification's
10 % against its Monte Carlo quantile, on the pessimistic side; the path Monte
Carlo that would give the project's own figure is not built
(`open:check:path-monte-carlo` in `signoff/pending`). The command

    derate derates --mode pocv --netlist FILE.v --placement FILE.csv --sdc FILE.sdc

writes the POCV script (`derates_pocv.tcl`). Run
run-20261221T091815Z-tt-derates-86df5f gave u2 of the test netlist

    # u2 sg13g2_inv_8: depth 3, distance 0 um, ratio 1.918899, table late 1.1208551039 early 0.8772162910, full late 1.1297276099 early 0.8702723901, lvf late 1.0328457148 early 0.9671542852
    set_timing_derate -early -cell_delay 0.7765729115 [get_cells {u2}]
    set_timing_derate -late -cell_delay 1.2092165974 [get_cells {u2}]

where 1.2092166 is 1 + 1.918899 x 0.1297276 over 1.0328457, above the POCV
table's 1.1208551. It takes the same depth, distance
and ratio as the full script, scales the full table's margin by the ratio, and
divides by 1 + k sigma_r,rel / sqrt(depth) (late) and 1 - k sigma_r,rel /
sqrt(depth) (early), where sigma_r,rel is the instance's own LVF sigma over
delay at its point, the smaller of the two edges, so that its LVF with the
script gives it the full margin there. It is floored at the POCV table, as the
ratio is at 1. The tables default to `lib/sg13g2_derate_tt_pocv.aocv` beside
the full ones (`--pocv-tables` names others). The script check refuses a
script whose kind or k differs from that of the tables that it is checked
against.

The files that go together are:

| Timing | Liberty | Tables | Script |
|---|---|---|---|
| plain graph-based, without LVF | `lib/sg13g2_derate_tt.lib`, its NLDM alone | `lib/sg13g2_derate_tt.aocv` | `derate derates` (`--mode full`) |
| OpenSTA POCV (`sta::set_pocv_mode normal` before `read_liberty`) | `lib/sg13g2_derate_tt.lib` with its LVF | `lib/sg13g2_derate_tt_pocv.aocv` | `derate derates --mode pocv` |

The scripts are never combined, and LVF is never used with the full script,
because the random part would then be counted twice.

Every characterisation that runs the chain Monte Carlo also times the same
eight-stage chain in OpenSTA. The chain is written as a netlist
(`tests/cases/sg13g2_nand2_1_chain.v` is the committed copy) with constraints
that drive it at the steady transitions and load every net with the wire and
the end with the next input, placed on one site and evenly along the grid's
diagonal, and both scripts are written for each placement by the script
writer itself. Plain timing with the full script and POCV timing with the LVF
and the POCV script must each give a margin over the plain arrival within 20 %
of the Monte Carlo margin k s / m, an accuracy gate on which `derate run`
exits with 1. Sample run run-20261222T022112Z-tt-f067f1, from an empty cache,
gave the figures below. Its Monte Carlo columns equal those of sample runs
run-20261221T183159Z-tt-f067f1 and run-20261221T210602Z-tt-f067f1 in every
printed digit. The written margins moved because sigma_r at the chain's point
is now simulated there with reduced steps; sample run
run-20261221T210602Z-tt-f067f1, with sigma_r from the former rounds, gave full
script ratios of 1.0421 and 1.0923, POCV ratios of 0.9549 and 0.9572 and an
LVF path sigma of 3.088 ps. Under the cubic fit, sample run
run-20261221T161446Z-tt-f067f1 gave full script ratios of 1.0435 and 1.0923
and POCV ratios of 0.9550 and 0.9562, the same as release run
run-20261221T114827Z-tt-3a7d9b.

| Distance (um) | Monte Carlo mean (ps) | Monte Carlo sigma (ps) | Monte Carlo margin | Full script margin | Ratio | LVF path sigma (ps) | POCV script with LVF margin | Ratio |
|---|---|---|---|---|---|---|---|---|
| 0 | 409.364 | 19.823 | 0.14527 | 0.13941 | 1.0421 | 3.103 | 0.15220 | 0.9545 |
| 1972.3 | 409.780 | 10.813 | 0.07916 | 0.07251 | 1.0917 | 3.103 | 0.08277 | 0.9564 |

The ratio is the Monte Carlo margin over OpenSTA's. The plain arrival is
409.939 ps. OpenSTA's path sigma from the LVF alone, 3.103 ps, is the random
part of the chain, against Monte Carlo sigmas of 19.8 ps and 10.8 ps that hold
the spatial part too. `test_pocv_mode_multiplies_the_mean_and_the_sigma_of_a_derated_stage_alike`
holds OpenSTA's rule to hand figures on the two-stage case, with unequal late
and early derates on the two stages.

The design review rows that the tables and the script answer are given in the
table below with their tests.

| Row | Rule | Test |
|---|---|---|
| 3 | smallest depth and smallest path distance over the paths through an instance | `test_instance_on_a_local_and_a_spread_path_takes_the_local_one` |
| 13 | path distance no less correlated than the path's own positions | `test_clustered_path_gets_a_distance_no_less_correlated_than_itself` |
| 22 | mean correlation 1 at depth 1 | `test_depth_one_has_mean_correlation_one_at_every_distance` |
| 23 | the instance's relative sigma at its own point, floored at 1 | `test_slow_edge_instance_gets_more_than_its_table` |
| 24 | two-stage fixed point for an inverting chain | `test_inverting_chain_takes_the_two_stage_fixed_point_not_either_table_alone` |
| 25 | steady state below the index added and simulated | `test_steady_state_below_the_axis_adds_a_point_and_never_clamps` |
| 26 | one linear pass for depth and path counts, D = 0 past the limit | `test_paths_past_the_limit_set_d_zero_and_the_local_instance_keeps_its_derate` |

## 4 Path check

The path check maps a small design onto each library that the kit writes and
holds whole timed paths to ngspice runs of the kit's transistor netlists. The
design `designs/adder_multiplier.v` is an 8-bit adder with carry in beside a
4-bit multiplier, timed against a virtual clock with 50 ps input transitions and
5 fF output loads (`designs/adder_multiplier.sdc`). The libraries and the fixed
paths are named in `designs/path_check.toml`, and `make path-check` runs them.

Yosys maps the design with the ABC script `+strash;dch,-f;map,-M,1;topo`,
because the default `abc -liberty` of Yosys 0.69 stops with a segmentation fault
in ABC's `&nf` mapper on a library without a buffer cell. ABC's `read_lib` also
refuses a Liberty of fewer than three cell classes, which the two-cell sample
is. For such a library the kit writes the cells' functions and areas as a genlib
with unit pin delays, and ABC runs the same script on it. A cell that the
library does not define, an internal cell left unmapped or a Yosys error stops
the run and names the library. Path check run
run-20261221T053831Z-tt-path-23ea8c, of a clean clone in CI, mapped the design
as given in the table below.

| Library | ABC reads | Cells | Kinds |
|---|---|---|---|
| `build/lib/sg13g2_derate_sample_tt.lib`, built by the same CI run | genlib | 246 | 70 sg13g2_inv_8, 176 sg13g2_nand2_1 |
| `lib/sg13g2_derate_sample_tt.lib` | genlib | 246 | 70 sg13g2_inv_8, 176 sg13g2_nand2_1 |
| `lib/sg13g2_derate_tt.lib` | liberty | 144 | 12 sg13g2_a21oi_1, 1 sg13g2_a221oi_1, 33 sg13g2_inv_8, 62 sg13g2_nand2_1, 36 sg13g2_xor2_1 |

OpenSTA reads the same Liberty and the mapped netlist and reports the worst path
to every endpoint with `report_checks -format json -fields {slew cap
input_pins}`. OpenSTA 3.1's JSON report gives no edges, and gives its numbers to
four significant digits, so the same paths are also reported in the full format
and each pin's edge is read there. The two reports must name the same pins, and
a missing field, an unknown cell or an unparsed report fails. The path decks are
the kit's own, because OpenSTA's `write_path_spice` stops with error 1605 on the
kit's cell netlist: it takes the last token of every transistor line (`m=1`) for
a subcircuit name. The test `test_opensta_writes_path_spice_of_the_kits_cells`
keeps that call as a strict expected failure, so a fixed OpenSTA will be
noticed.

A path deck (`derate/decks/path.sp`) includes the kit's cells unchanged and
instantiates every stage. Each side input is tied to its level in a side state
that gives the stage's reported edges. Where several states do, the one whose
delay in the library is largest at the stage's input slew and load is taken,
because OpenSTA times the slowest arc. Each output net carries the next stage's
input and a capacitor for the rest of the net, which is OpenSTA's net
capacitance less the library's capacitance of the next pin for its edge. A net
smaller than that pin by more than the report's rounding is an error. The last
stage carries its whole net. The first stage is driven by the driver waveform
at the reported input slew. The step is the smallest that the step rule gives
any stage for the whole driver edge at its input slew and its rough output
edge, and the window holds twice OpenSTA's path delay and three whole driver
edges at the slowest output's slew.

The path delay from ngspice must lie within 10 % of OpenSTA's arrival from the
same library. This is an accuracy gate, and `derate path-check` exits with 1
when a path misses it. Each stage's delay is reported beside OpenSTA's
`report_dcalc` delay for the stage's edges and is not gated. The largest delay
that `report_dcalc` lists for those edges must equal the stage's increment in
the path report within the report's rounding, so an edge that was misread stops
the run.

CI runs one fixed path of each of two libraries: the path to sum[1] on the
sample that it has just built and the path to sum[3] on the committed six-cell
library, each the deepest endpoint whose worst path has at most eight stages.
The six-cell path is also run again as the characterisation's arc decks, one a
stage, each loaded by its whole net and driven by the driver waveform at the
transition that the arc deck before it gave. Their summed delay must lie within
2 % of the path deck's. In run run-20261221T053831Z-tt-path-23ea8c, whose decks
were driven by the straight ramp, it gave 0.6686 ns against 0.6669 ns. Single
stages differed by up to 17 % between the two, because a real waveform and a
gate load are not a ramp and a capacitor, and the differences cancel along the
path. The release run `derate path-check --worst 3 --library
lib/sg13g2_derate_tt.lib` runs the three worst paths of the six-cell library,
three transients in 14 s with eight workers on eight cores, and its report is
`reports/path_nominal_tt.md`. The figures of both runs are given in the table
below.

| Run | Library | Endpoint | Stages | OpenSTA (ns) | ngspice (ns) | Error | Arc decks (ns) |
|---|---|---|---|---|---|---|---|
| run-20261221T053831Z-tt-path-23ea8c (CI) | sample built in CI | sum[1] | 7 | 0.6225 | 0.6057 | -2.69 % | |
| run-20261221T053831Z-tt-path-23ea8c (CI) | `lib/sg13g2_derate_tt.lib` | sum[3] | 8 | 0.7121 | 0.6669 | -6.35 % | 0.6686 (+0.26 %) |
| run-20261221T054427Z-tt-path-f13150 (release) | `lib/sg13g2_derate_tt.lib` | product[6] | 14 | 1.6020 | 1.5866 | -0.96 % | |
| run-20261221T054427Z-tt-path-f13150 (release) | `lib/sg13g2_derate_tt.lib` | product[7] | 16 | 1.6010 | 1.5506 | -3.15 % | |
| run-20261221T054427Z-tt-path-f13150 (release) | `lib/sg13g2_derate_tt.lib` | product[5] | 13 | 1.5150 | 1.4665 | -3.20 % | |

OpenSTA's delay of a non-unate stage comes from the table without `when`, which
holds the slower of the two side states at each entry, while the deck takes the
state of the reported senses. In run run-20261221T053831Z-tt-path-23ea8c, on the
last stage of sum[3] (sg13g2_xor2_1, B falling and X rising, side state A),
OpenSTA gave 113.29 ps and the deck 94.69 ps, while the library's table of that
side state holds 85.35 ps at the same point.

## 5 Tools

The kit needs the tools below on the PATH. Python packages come from PyPI,
and Dask's distributed scheduler is an optional group (`pip install -e ".[dask]"`),
which `make setup` installs for its test.

| Tool | Version used | Use |
|---|---|---|
| ngspice | 45 | every simulation, one thread for each run |
| OpenSTA (`sta`) | 3.1 | reads the written Liberty, times the path-check design and the derate scripts, reads the LVF in the POCV reading check |
| Yosys | 0.69 | reads the written Liberty, maps the path-check design through ABC |
| ihp-sg13g2 | 0.3.0, under `$PDK_ROOT` | models, cell netlists, the reference Liberty |
| signoff | 1.6 | the project's sign-off; only a last line of SIGNOFF PASS is signed off |
| Python | 3.11, with numpy, scipy, tqdm and matplotlib | the kit itself, progress on standard error, plots |
| distributed (optional) | 2026.11 | decks on a Dask scheduler (`--scheduler`) |

## 6 Use

Two commands do all the set-up on a fresh machine. The first characterises the
two sample cells (sg13g2_inv_8 and sg13g2_nand2_1) at tt and writes the spread,
the LUT and slope files, a report with the held-out check,
`build/lib/sg13g2_derate_sample_tt.lib` with its LVF tables and the full and
POCV AOCV tables `build/lib/sg13g2_derate_sample_tt.aocv` and
`build/lib/sg13g2_derate_sample_tt_pocv.aocv`, from the run's own default field card
unless `derate run --card FILE` gives one. The second runs the tests.

    make run
    make test

`derate spread` runs stage 1 alone, `derate run --cells ... --corner tt` takes
other cells, and `derate heldout --cells ...` runs the held-out check alone
(`make heldout` on the sample). `derate step-study` compares the step rule with
a 0.1 ps step on every arc of the six cells and exits with 1 when an entry
misses its bound. Run run-20261220T164132Z-tt-step-3a7d9b took 5,493 s on one
core, and run-20261220T144645Z-tt-step-3a7d9b, with the same rows, 876 s with
six workers, most of it in the 0.1 ps decks of the heaviest loads.
`derate step-study --decks direct` runs the same study on the direct decks;
it first runs the NLDM stage and the window comparison (from `--cache` where
given), because each direct deck takes its arc's window. Run
run-20261221T111926Z-tt-direct-step-3a7d9b took 1,428 s with four workers.
`derate reduced-probe --arcs KEY ...` runs sigma_r by both methods at every
NLDM entry of the named arcs (by default one arc of sg13g2_a221oi_1 and one of
sg13g2_xor2_1) and writes its report. `--workers N` sets the number of ngspice
processes (by default the cores that the process may run on). The six-cell
library is written by

    derate run --cells sg13g2_inv_8 sg13g2_nand2_1 sg13g2_a21oi_1 sg13g2_xor2_1 sg13g2_mux2_1 sg13g2_a221oi_1

`make path-check` maps the path-check design onto the sample that `make run`
has built and onto every committed library, and runs the fixed paths of
`designs/path_check.toml`. `derate path-check --worst N --library LIB` runs
the N worst paths of one library in their place.

`make waveform` (`derate waveform`) simulates the driver edge and writes
`cards/driver_waveform.csv` and, from it, `signoff/derate.waveform.toml`. Its
deck and `waveform.json` go to `build/waveform/RUN/`. `--points N` sets the
number of levels (21 by default), and the count less one must be a multiple of
10 so that 0.2 and 0.8 are levels. `--ramp` sets the 20 % to 80 % time of the
ramp into the first inverter (0.1 ns by default), and `--signoff-only` writes
the signoff file alone from the table at `--out`. Every command that runs
decks takes `--driver TABLE`, before or after the command's name, and drives
its decks with that table, which is read and checked first.

`derate driver-probe` (`flow.driver_probe_run`) chooses the number of levels
on the checks themselves, because every corner of a piecewise-linear edge
bends an output crossing that meets it, as the end of the ramp did. Under the
table in use it runs the sample characterisation with its check between
entries, the held-out and slope checks of sg13g2_a21oi_1, and sigma_r with four
parameters at the three points where the ramp's end bent a transition. Those
points are read against the sigma_r files of the probe's own characterisation
and are given in the table below.

| Arc | Table | Transition (ns) | Load (pF) |
|---|---|---|---|
| sg13g2_inv_8 A | rise_transition | 0.500978 | 0.3259 |
| sg13g2_nand2_1 A (side B) | fall_transition | 1.16611 | 0.0680513 |
| sg13g2_nand2_1 B (side A) | rise_transition | 1.40233 | 0.105059 |

`--grids-from RUN` runs only the bend points, read against the sigma_r files of
a former run folder. The ramp's figures are taken this way, with
`--driver tests/cases/driver_ramp.csv` (the straight ramp written as a driver
table) against a former sample run. Each probe writes `probe.json` into its
run folder under `build/derate/`.
`derate driver-probe-report PROBE.json ... --ramp RAMP.json` writes
`reports/driver_probe_tt.md` from the probes of each count and the ramp's. It keeps the smallest count at which the first round of
the check between entries on every sample arc and the slope check on every
sg13g2_a21oi_1 arc hold within half their bounds, and exits with 1 when no
count does, unless `--chosen N --why TEXT` names the count committed and its
grounds, which the report then gives as a choice and not the rule's. At 21 and
41 points (probe runs run-20261222T051429Z-tt-driver-probe-12b701 and
run-20261222T044750Z-tt-driver-probe-7b556d) neither count held within half:
at 21 a sweep deck of sg13g2_a21oi_1 B1 stalled under both integration rules
at its step and at half of it, and at 41 the worst first reading between
entries was 1.074 of its bound, in the NLDM cell where it was 0.954 at 21
(sg13g2_nand2_1 A fall_transition at 2.191665 ns and 0.2164075 pF, a bend of
sigma_r between the entries of the last transition interval that four
parameters at every entry leave at 1.133). The 41-point table is committed,
because every deck of its probe ran. At the three former bend points the
reading held 0.281, 0.153 and 0.194 of the bound at 41 points, against 2.988,
3.651 and 2.470 under the ramp (ramp run
run-20261222T042355Z-tt-driver-probe-9bea7d), and the three sg13g2_a21oi_1 B1
slopes that missed under the ramp differ by -0.435 %, -0.376 % and -0.186 %.

Every stage that runs decks shows its progress on standard error: decks done
of the total, decks served from the cache and transients simulated. On a
terminal this is a tqdm bar. Elsewhere one line is printed as each stage ends,
as in this excerpt from the log of sample run run-20261220T162240Z-tt-f067f1
(eight cores):

    derate: corner spread: 6 of 6 decks done, 0 from the cache, 126 transients, 0.6 s
    derate: NLDM grid and tables of sg13g2_inv_8: 634 of 634 decks done, 278 from the cache, 356 transients, 14.2 s

A stage can count decks from the cache in a fresh run, because the grid
refinement asks again for decks that it has run, and the cache serves them.

## 7 Scale-out

A user who outgrows one machine sends the decks to a Dask scheduler with
`--scheduler ADDRESS`, before or after the command's name. The scheduler and
the workers are started with Dask's own commands, one thread each, on any
machines that reach each other:

    dask scheduler                                        # prints tcp://HOST:8786
    dask worker tcp://HOST:8786 --nthreads 1 --nworkers 8 # on every machine
    derate run --scheduler tcp://HOST:8786 --cells ...

Each worker machine needs ngspice on the PATH, the kit at the same `PDK_ROOT`
path as the submitting machine (the decks name the kit's files by their full
paths) and this package with its `dask` group installed. The submitting
process reads the cache, sends only the decks it lacks and writes their
entries from the returned rows, so the workers need no shared disk. Each
worker runs ngspice in its own folder under its temporary directory. Any other
`concurrent.futures` executor can be handed to `derate.cells.sweep.Runner` as well.

## 8 Outputs

A run writes the files below under `build/derate/RUN/`, where RUN is the run
identifier that also stands in the Liberty header.

| File | Contents |
|---|---|
| `spread.json` | thresholds, shifts, saturation currents, spans and axes |
| `lut/CELL_PIN_SIDE_CORNER.csv` | swept delay and transition at every sensitivity point over 5 offsets and 3 lengths, which the model passes through |
| `fit/CELL_PIN_SIDE_CORNER.csv` | d0 and the slopes a1 (threshold, at v = 0) and b1 (length, at l = 0) at every sensitivity point |
| `random/CELL_PIN_SIDE_CORNER.csv` | sigma_r of every table at every NLDM point, each with its method (four parameters or reduced steps), the directions and their check, each round of the check between entries and the `lvf:` line |
| `card.toml` | the field card that the LVF sigma and the derates used |
| `chain_sta/` | the reference chain's netlist, constraints, placements and both scripts at each distance, as OpenSTA timed them |
| `pocv_reading/` | the netlist and the `report_dcalc` listing of the POCV reading check |
| `report.json`, `report.md` | grids, held-out check, slope check, gate-source cross-check, length check, random part, check between entries, POCV reading and Monte Carlo, derates and chain checks in ngspice and in OpenSTA, transient count and wall time |

The Liberty (`LIBRARY.lib`, with the driver waveform as its
`normalized_driver_waveform`), the full and POCV AOCV tables (`LIBRARY.aocv`,
`LIBRARY_pocv.aocv`) and a derate
plot for each cell (`LIBRARY_CELL_aocv.png`) go to the library folder
(`build/lib` unless `--library-dir` is given). The committed libraries and
tables in `lib/` and the short reports in `reports/` come from
the runs named in their headers. `reports/sample_tt.md` belongs to the sample
library and `reports/release_tt.md` to the six-cell library, and
`reports/reduced_probe_tt.md` is the reduced-step probe's. The driver table
`cards/driver_waveform.csv` and `signoff/derate.waveform.toml` name the
waveform run that made them, and `reports/driver_probe_tt.md` is the driver
probe's report. Files written
before the characterisation modules moved into `derate/cells/` name their
generator by its former module, such as `derate.liberty` for
`derate.cells.liberty` in the six-cell library.

A path check writes `report.json` and `report.md` under `build/pathcheck/RUN/`,
beside a folder for each library that holds the mapped netlist in Verilog and
in Yosys JSON, and the genlib where ABC read one.

## 9 Sign-off

signoff is the tool that signs the project off, and only a last line of
SIGNOFF PASS is signed off. `signoff run signoff/derate.toml` judges the
six-cell tt library: OpenSTA and Yosys reading it, arcs on and between grid
points against fresh ngspice runs, and the median against the kit's tables.

`signoff/derate.toml` includes `signoff/derate.waveform.toml` beside the
locked limits file. Its `[models] waveform` holds the points of
`cards/driver_waveform.csv`, so signoff's own decks take the same driver shape
as the project's. `derate waveform` writes the file from the table, and
`test_committed_signoff_file_is_the_generator_output_of_the_committed_table`
holds the two together.

The committed sample library is compared alone with the one that CI builds
afresh by the `rebuilt` check, because one corner may not hold a cell twice.
The `nmos_only` fault applies `tests/faults/nmos_only.patch` (threshold offset
on NMOS only in the sweep engine) to a copy and must make `make heldout` fail.
Three faults are planted in the field code, each a patch applied to a copy
that must make `make field-check` fail, as given in the table below. The last
column is what `make field-check` printed on a patched copy of commit 418c50c
(seeds 20061 and 20062).

| Fault | Patch | Caught by | Seen on the default card |
|---|---|---|---|
| `sigma_as_variance` | synthesis takes the card's sigma for a variance | mean site variance | 56.3 times the card's |
| `length_in_nm` | the card converts correlation distances as nm | variogram at one pitch | 3.54 times the card's |
| `transposed_cholesky` | synthesis draws with the upper factor L' | single site variance | 5.24 times at (0, 0) um |

The `early_late_swapped` fault swaps early and late in the derate script writer
and must make `make derates-check` fail on the script check. On a patched copy
(run run-20261221T091838Z-tt-derates-844541) the check found the early derate
of u1 at 1.1556 and 27 more failures.

The committed six-cell library, with its LVF tables of sigma_r alone, and its
full and POCV AOCV tables and `reports/release_tt.md` come from release run
run-20261221T221700Z-tt-3a7d9b. The run took the code of commit 862ac5d: the
piecewise sensitivity fit and the LVF check at the entries off the sigma_r grid.
The window comparison `reports/windows_tt.csv` is still that of release run
run-20261221T114827Z-tt-3a7d9b, whose NLDM decks the new runs repeat. These
files hold sigma_r of the former rounds, read bilinearly where the reading
held, and their decks read each point's settled levels under the former
reading. They were characterised under the straight ramp and carry no
`normalized_driver_waveform`. They stay until a tt release run under the driver
table writes them again with the reduced steps, the check between entries and
the new reading, and `signoff/pending` says so.

The release ran as three runs on this machine, each taken on from the cache
of the one before:
- run-20261221T200902Z-tt-3a7d9b, of commit bd446a5, with six workers on six of
  the eight cores. It started from an empty cache, ran to the mismatch slopes
  and was stopped in the coarse sigma_r stage that the new code no longer has.
- run-20261221T212719Z-tt-3a7d9b, of 862ac5d, also with six workers. It was
  stopped early in the LVF check.
- run-20261221T221700Z-tt-3a7d9b, of 862ac5d, with eight workers. It finished
  in 4,728.5 s and simulated 131,452 transients.

Together they took about 12,420 s of wall time and about 84,000 core-seconds,
2.9 hours on eight cores, against 7,574.7 s (about 60,600 core-seconds) for
run-20261221T114827Z-tt-3a7d9b. Two of the runs left two cores to other work
on the machine. The aim of one hour for a corner is missed, and the miss
stands in `signoff/pending` with these figures. The stages took:

| Stage | Run | Transients | Wall time (s) | Workers | Core-seconds a transient |
|---|---|---|---|---|---|
| corner spread and NLDM of the six cells (load rule) | first | 12,513 | 1,301 | 6 | 0.62 |
| sensitivity sweep | first | 30,600 | 1,588 | 6 | 0.31 |
| held-out check and gate-source cross-check | first | 5,452 | 360 | 6 | 0.40 |
| mismatch slopes, middle points | first | 1,487 | 57 | 6 | 0.23 |
| coarse sigma_r stage, stopped at 768 of 957 decks | first | 24,733 or more | 1,338 | 6 | |
| mismatch slopes, sensitivity points (605 of 2,040 decks from the first run) | second | 48,495 | 2,430 | 6 | 0.30 |
| LVF check, 874 of 4,370 entries | second | 16,698 or more | about 440 | 6 | |
| LVF check, the other entries | third | 125,044 | 4,407 | 8 | 0.28 |
| kit Monte Carlo (six cells, ten decks each) | third | 6,000 | 209 | 8 | 0.28 |
| chain Monte Carlo, OpenSTA timing and chained slew | third | 408 | 66 | 8 | |

The LVF check took about 37,900 core-seconds, 45 % of the release. Its 4,370
entries found misses in the first round on all 39 arcs. The worst was 9.49
times the bound, on sg13g2_a21oi_1 B1 (side !A1&!A2) fall_transition at
0.617639 ns and 58.8 fF: 2.657 ps read against 1.708 ps simulated. Every arc
held in the second round, where its grid kept any entry off it, so every arc
has LVF, the worst second-round entry 0.97 of the bound (sg13g2_nand2_1 A).
On 19 arcs the refinement took in every NLDM point, so their LVF
entries are all simulated values. Section 6 of `reports/release_tt.md` gives
each arc's rounds.

All 15,200 held-out points hold. The point nearest its bound is sg13g2_inv_8
rise_transition at 0.75832 ns, 0.369 pF and +56.65 mV, 7.41 ps (2.29 %)
against 16.15 ps, 0.46 of the bound. sg13g2_a221oi_1 C1 cell_fall at
2.5074 ns, 0.001 pF and -56.65 mV was the nearest under the cubic fit of the
former release, 3.85 ps against 5.70 ps. It is now 2.117 ps off, as in run
run-20261221T185148Z-tt-heldout-3a7d9b. The same three sg13g2_a21oi_1 B1 slopes miss,
so the run exits with 1, and those arcs are left out of the sensitivity
tables. They stand in `signoff/pending`.

The kit's Monte Carlo ratios are the former release's on every cell. On the
delays they run from 0.9498 (sg13g2_inv_8 cell_rise) to 1.0494
(sg13g2_a221oi_1 cell_fall), and on the transitions from 0.9465 to 1.0705.
The chain table of both modes is that of sample run
run-20261221T210602Z-tt-f067f1, which had the same code:
- full script ratios 1.0421 and 1.0923;
- POCV 0.9549 and 0.9572;
- LVF path sigma 3.088 ps.

The former release gave 1.0435 and 1.0923, 0.9550 and 0.9562, and 3.130 ps.
The chained slew of sg13g2_a221oi_1 is 1.0388 of the direct run on the rising
launch, against 1.0368.

The core-seconds are wall time times the workers over the transients. In
run-20261221T114827Z-tt-3a7d9b the coarse grid's check missed on all 39 arcs.
It was off by up to 19 times its bound, and the worst point of every cell was
on a transition's sigma_r. So every arc took every sensitivity point, and the
220 check points came on top (76,476 slope transients against 68,130). The
windows saved less than the architecture's arithmetic assumed. A deck's time
follows its window over its step, the step rule holds light loads to a
fraction of a picosecond over the whole window, and 19 of the 39 arcs keep the
load rule.

signoff 1.6c judged the library of release run run-20261221T221700Z-tt-3a7d9b
as given in the table below, in a run in this work tree before the commit and
before `signoff/derate.toml` included the driver waveform. It
does not simulate the `ocv_sigma` tables, which the project's own Monte Carlo
comparison, hand check, check of the reduced steps against four parameters,
check between entries, POCV reading check and chain timing in both modes
cover. Its `rebuilt` check found no entry of the
committed sample library that differs from the one that sample run
run-20261221T210602Z-tt-f067f1 wrote, and its faults check caught all five
faults in 99 s. The NLDM decks are those of the former library, so the arcs
and the median are the same. The CI run of a clean clone of
862ac5d on two cores, beside a release run on the other six, passed in
1,346 s. Its sample run, run-20261221T212926Z-tt-f067f1, took 1,006.5 s, of
which the LVF check took 260.8 s and the chain Monte Carlo 213.9 s. signoff's
`rebuilt` check found its library the same as the committed one of sample run
run-20261221T210602Z-tt-f067f1. The figures of the table held, and the faults
check caught all five faults in 178 s. With the reduced steps, the CI run of
a clean clone of c4689ac on two cores passed in 1,177 s.
Its sample run, run-20261222T030526Z-tt-f067f1, took 857.4 s (73 % of the CI
run), of which sigma_r took 240.4 s and the chain Monte Carlo 276.8 s, and
signoff's `rebuilt` check found its library the same as the committed one of
sample run run-20261222T022112Z-tt-f067f1. The figures of the table held again,
and the faults check caught all five faults in 167 s.

| Check | Result |
|---|---|
| logic | 6 of 6 cells |
| liberty | 22 of 24 items; the two open items are the ss and ff corners |
| arcs | 416 of 416 items, on and between grid points |
| reference | median error 3.53 % of 31,976 entries against the kit's typ_1p20V_25C tables |

In release run run-20261221T221700Z-tt-3a7d9b all 15,200 held-out points lie
within their bounds, 7,600 of them below L = 0.13 um. The point nearest its
bound is sg13g2_inv_8 rise_transition at 0.75832 ns, 0.369 pF and +56.65 mV,
7.41 ps against 16.15 ps. At the last-interval centres the nearest is
sg13g2_inv_8 fall_transition at 2.19166 ns and 1.595 pF, 25.55 ps against
45.66 ps. The three sg13g2_a21oi_1 B1 arcs whose slopes miss are left out of
the written sensitivity tables. The worst gate-source
difference is -1.31 % (sg13g2_inv_8 cell_rise at 2.5074 ns and 0.001 pF), and
all 156 length check entries equal the sweep rows in every printed digit. The
kit's Monte Carlo puts sigma_r between 0.950 and 1.049 of its sigma on the
delays of the six cells. `reports/sample_tt.md` gives the figures of sample
run run-20261222T022112Z-tt-f067f1, whose library is committed as
`lib/sg13g2_derate_sample_tt.lib` with its AOCV tables. That run started from
an empty cache with two workers on two cores, beside a probe on four of the
machine's other six cores, and simulated 10,291 transients in 2,283 decks in
767.9 s. sigma_r took 628 of the decks, 4,180 transients and 199.8 s. Sample
run run-20261221T210602Z-tt-f067f1, with sigma_r from the former rounds,
simulated 14,647 transients in 2,255 decks in 1,144.4 s, and its sigma_r
stages 402 decks and 5,730 transients for the check alone.
Everything that is not met or not built yet stands in `signoff/pending`, and
`.ci/run` fails when a row there names an accuracy check.
