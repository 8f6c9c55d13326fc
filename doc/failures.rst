Design failures
===============

Runs are named by their folders under ILLORC_RUN_DIR, which are scratch and are not kept in the repository. The nominal plant is illorc.plant.nominal_params(), built from the documented tt bench figures with an ideal Wien bridge on the kit's res_high_po TC1 and TC2. A failure met inside one block while it was designed is kept in that block's notes.

Ring and fine DAC
-----------------

Every run here is a schematic simulation at the named corner.

Coarse range and band step
~~~~~~~~~~~~~~~~~~~~~~~~~~

Ring top end with the floorplan wire loads
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

What failed: with 7.5 fF on every stage node and the open band groups' met3 bottom plates
(0.23 to 1.69 fF a group, on the switch nodes), the old sizing (18 base units, 4x mirror)
gave band 0 at code 1023 16.15 MHz at slow and 15.26 MHz at ss, 1.71 V, -40 C, against
19.03 and 18.17 MHz. Band 31 at code 0 was 13.14 MHz at fast and 13.38 MHz at ff, 1.71 V,
85 C.
Cause: the fixed wiring lowered the top end and narrowed the coarse range (the band-0
step fell to about 3.2%).
Fix: base load cut from 18 to 13 units, which brings the band-0 step back to 4.15% at
the slow corner and widens the range, and the stage mirror set to 3.85x (was 4x) to
centre the range.
Runs: scratch probes ex_base_{slow,sscold,fast,ffhot,tt} (4 points each,
schematic, development header with temp and vdd edited).

Band step over 4.5% with a smaller base
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

What failed: 10 base units gave a band-0 step of 4.79% at slow (4.43% at tt); 12 units
with a 3.75x mirror gave 4.42% at slow and 4.38% at ss, 1.71 V, -40 C, too close to the
4.5% budget.
Cause: the capacitor corner scales the MIM units but not the wire estimate, so the step
grows at cap high.
Fix: 13 units (4.15% at slow in the probes).
Runs: st_10_slow, st_12_slow, st_12r_slow, st_12r_sscold (bands 0 and 1 at
code 512).

Band step of 4.53% at ss, 1.71 V, -40 C with 13 base units
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

What failed: with the bottom plates started at their running levels, 13 base units and a
3.85x mirror gave a band-0 step of 4.53% at ss, 1.71 V, -40 C (over the 4.5% budget).
The earlier probes of 4.15% had been made with the plates clamped, which slows band 0.
Cause: the unclamped band 0 is faster, so the step to band 1 is larger.
Fix: 14 base units and a 4x mirror: 4.03% at ss, 1.71 V, -40 C and 4.26% at slow.
Single points at ss and -40 C scatter by up to 0.2% in the 5.5-period measurement (band 0
alternates its period by about 0.1%); the ring bench now measures an even number of periods.
Runs: c_cross_sscold (bands 0, 1, 30, 31 at codes 0, 512, 1023), acc6
(30-period reference at ss, -40 C: step 4.14% with 14 units and 3.95x).

Ring low end above 14.7 MHz at tt, res and cap low
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

What failed: benches/ring.sp (bands 0 and 31 at codes 0 and 1023) at the tt_rc_low crossing
(tt, 1.8 V, 27 C, res and cap low, schematic) gave band 31 at code 0 at 14.959 MHz against
14.7 MHz. The ff crossing at 1.71 V and 85 C gave 14.493 MHz and the fast corner 14.17 MHz.
Cause: cap low shrinks every MIM unit of the band and base load, and res low raises the
constant-gm current, while the tt devices are not slowed by heat or low supply as at the
hot ff crossing.
Fix: none. The mend tried below costs the top end at cold_slow, so the case stands in
signoff/pending (crossing_ring_low_end).
Run: python3 -m illorc.crossings (14.1 s CPU).

Ring mend trial: starving devices 2.5% narrower
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

Not a failure but the trial behind the proposed ring mend: nmos starving devices 4.0 to 3.9 um
and pmos 8.0 to 7.8 um gave band 31 at code 0 14.638 MHz at tt_rc_low, band 0 at code 1023
18.081 MHz at cold_slow and 35.81 / 14.17 MHz at hot_fast_low (schematic, 12.7, 14.4 and
8.8 s CPU). Both specification ends are met at the three crossings, with 0.4% to spare at the
low end, and the top end at cold_slow falls below the ring's own 18.17 MHz aim.
Run: a scratch copy of the block at tt_rc_low, cold_slow and hot_fast_low.

Temperature and supply drift
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Ring drift over the budget at the slow corner
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

What failed: benches/ring_drift.sp at slow (ss, 1.71 V, res and cap high), band 13, code 512:
10.96, 11.45 and 11.62 MHz at -40, 27 and 85 C, so 4.28% below 27 C at -40 C (budget +-4%).
tt gives 2.19% (1.8 V), 2.96% (1.71 V), 1.55% (1.89 V), and fast 1.64%.
Cause: the cold slowdown at ss and low supply; the starving current's PTAT and CTAT mix is set
in the bias, which is not part of this block.
Fix: none yet (``signoff/pending``, ring_drift_slow). The whole swing (6.1%) is inside the slow corner's 20.3% fine span with a band
step and the spread.
Runs: python3 -m illorc.dco drift --corner slow (drift_slow), --corner fast.

Ring drift near the R5 limit
^^^^^^^^^^^^^^^^^^^^^^^^^^^^

At the slow corner the lock band at its lock code runs 4.1% slower at -40 C than at 27 C
at 1.71 V, against the plan's +-4% at a fixed band and code, and at tt a 5% lower supply
costs 2.1% (``plant_slow.json`` and ``plant_tt.json`` of 14:25, drift grid). The drift
grid goes to the model as measured. This is recorded in the oscillator's notes.

Fine DAC
~~~~~~~~

Three-bit segmentation tried to save devices
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

What failed: seven segments of 128 units over seven binary bits (93 MOSFETs instead of 148),
units W = 4 um, L = 20 um at the same 20 nA, gave DNL -0.21 LSB at tt and down to -0.65 LSB
at ILLORC_SEED=2 (-0.34, -0.50, -0.19, -0.43 at seeds 1, 3, 4, 5). All were monotonic.
Cause: the larger unit does not lower the unit sigma enough for a 128-unit boundary, and the
segment edges carry a systematic -0.2 LSB.
Fix: kept the four-bit thermometer (fifteen segments of 64 units, W = 2 um), whose worst DNL
is -0.34 LSB over seeds 1 to 5.
Runs: d3_None, d3_1 ... d3_5 (benches/fine_dac.sp with the trial netlist).

Dither bench read 1.24 LSB error
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

What failed: the first dither deck stepped the code 0 -> 1023 -> 511 in one transient and
measured the static and dithered windows 2 to 56 us later. It read a dither unit of 0.37 LSB
and an error of 1.24 LSB at 511.
Cause: the code step moved half the cells' drains between the dummy (near 1.6 V at code
1023) and sum, which kicked the unit gate line through the overlap capacitance. The gate line
(1,080 units of 2 x 20 um) settles slowly, so the windows saw a drift of about 0.2 LSB a
microsecond.
Fix: each boundary code gets its own operating point (alterparam, reset, tran), and the LSB
comes from two operating points at codes 0 and 1023. Errors are now 0.002 to 0.007 LSB at tt.
Runs: dith_tt (first version overwritten, figures from its log as quoted).

Ring bench
~~~~~~~~~~

Ring bench read 0.1% to 1.4% low at band 0 after start
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

What failed: started from .ic on n1 and n2 only, band 0 ran 1,000 to 1,300 ppm long in
periods 2 to 6 and still crept by 500 ppm over 150 periods (8 us).
Cause: an open band group's bottom plate is a floating node that swings about 1.5 V with
its stage node. Started at 0 V it dips below -0.28 V, where the band switch's junction and
channel clamp it, and it is pumped up over microseconds. While clamped, the group loads the
stage, so the period at band 0 falls from 46.67 to 46.04 ns (1.4%) as the plates rise.
With the plates started at 1.65 V or 0.15 V (stage node high or low), no clamping happens
and the period is steady from the second cycle.
Fix: .ic on all seven stage nodes (a running pattern) and on all 35 bottom-plate nodes in
benches/ring.sp and benches/ring_drift.sp. In the loop the same creep follows a start or a
band change (hazard, not fixed in the circuit).
Runs: acc3, acc3b, acc3c, acc3d, acc4, acc5 (tt, band 0 and 31, code 0).

Ring bench points scattered by up to 0.8% (crossings on ck16)
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

What failed: the same tuning point read differently in two sweeps of the same design (up to
0.6% at code 1023, tt), single periods on ck16 varied by +-0.5% (band 19, code 1023, tt,
maximum step 1/60 of a period), and K_DCO and the band-0 step at ss, -40 C looked noisy.
Cause: ck16's edges (about 0.2 ns) are far shorter than the maximum step (about 1 ns), so the
interpolated crossing moves by up to half a step. The earlier "period alternation at band 0"
was this artefact, and so was part of the 4.53% step at ss, -40 C.
Fix: crossings are taken on the stage node n1, whose edges span several steps. Single periods
there vary by +-0.03% and the first period is already settled. With that, a point runs 5
guessed periods at 55 steps each (64 edge points at tt: 118 s CPU).
Runs: acc7 (ck16) and acc8 (n1), same point; c_edge_tt before and after.
The figures of campaign2 (campaign2_ck16.out) were made with ck16 crossings
and are superseded by campaign3.

K_DCO scattered by 10% with 5-period points
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

What failed: K_DCO from codes 448 and 576 at ss, 1.71 V, -40 C read 212 and then 164 ppm per
LSB in two runs of the same design.
Cause: a 5-period point scatters by 0.1% to 0.2%, about 10% of the 2.7% between the codes.
Fix: the two K_DCO points run 20 periods: 215 (tt), 202 (slow), 220 (fast), 207 (ss, 1.71 V,
-40 C) and 205 ppm per LSB (ff, 1.71 V, 85 C).
Runs: c_cross_sscold (both), kdco_tt, kdco_slow, kdco_fast, kdco_sscold,
kdco_ffhot.

Frequency bias of the maximum step
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

Not a failure of the design, a limit of the bench: at band 13, code 512, tt, the frequency over
14 periods is 16.113 MHz at 50 steps a period, 16.134 at 60, 16.164 at 100 and 16.174 at 200.
The ring bench (60 steps) therefore reads about 0.25% low in absolute frequency.
Run: steps.

bypass option
^^^^^^^^^^^^^

What failed: .options bypass=1 cut the ring bench CPU by 23% but moved frequencies by up to
0.18% (band 31, code 1023).
Fix: not used. .options klu cut 12% with identical results and is used.
Runs: byp_plain, byp_bypass, rb1o.

The check was made with crossings on ck16, whose scatter (up to
0.8% a period) is larger than the 0.18% it showed, so it neither shows nor rules out an error
from bypass. bypass stays off.

Ring bench division by zero
^^^^^^^^^^^^^^^^^^^^^^^^^^^

What failed: the ring bench at slow stopped with "argument out of range for divide".
Cause: a point with four rises gave an even period count of zero before the rerun test.
Fix: a point is measured only with five rises or more, and a short guess is scaled by the
rises it gave.
Run: c_ring_slow (first attempt).

ngspice control language
^^^^^^^^^^^^^^^^^^^^^^^^

What failed: the ring bench lost the band nearest 16 MHz (b16) before its K_DCO points.
Cause: a vector made while a transient plot is current disappears with the next analysis.
Fix: kept in a shell variable (set bandmid).

Tuning deck
~~~~~~~~~~~

Tuning deck read wrong temperatures
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

The first tuning deck passed its point list through ngspice's ``compose``, which reads
``27 27 -40`` as ``27`` and ``27 - 40``. The check in ``fits.parse_points`` caught it: the
point printed as -13 C where -40 C was asked for (run ``exp5``, tt, schematic). Negative
numbers are now written in parentheses, and every printed point is compared with the one
asked for.

Failed measurements when the period guess was short
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

A point guessed from a band 2.8 times faster gave a transient with a single ck16 rise after
the settling time, so ``meas ... rise=2`` failed and the next lines used stale values (run
``exp4``, tt, band 31 code 0 after band 0 code 1023). The deck now counts the rises with
vector operations before any ``meas`` and lengthens the run when there are too few.

Tuning accuracy and cost
^^^^^^^^^^^^^^^^^^^^^^^^

With the default ``reltol`` of 1e-3 and 50 to 64 steps a period, the ring read 0.3% to 0.5%
low against a 200-step reference of 34 periods, and repeated points scattered by about
0.15%, which made a settling check on the last periods fail and repeat points (runs ``g``,
``d1``, tt on a frozen copy of the blocks: band 0 code 1023 26.69 to 26.75 MHz against
26.846 MHz). With ``reltol=1e-4`` the same point reads 26.793 MHz (-0.20%) and repeats to
0.01%, and band 31 code 0 reads 9.632 MHz against 9.642 MHz (-0.10%). Start-up from the
preset operating point leaves the first period 0.1% off, decaying over about four
periods, so 4.5 periods with the last three measured suffice. Resetting the circuit for
every point cost about 0.5 s of parsing a point, so the deck alters its sources instead.

The thermometer-coded DAC (148 MOSFETs) doubled the cost of a point, to 2.3 to 3.2 s on
the loaded machine, so the 64 range points cost 150 to 200 s at tt.

Tuning accuracy at the slow corner
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

Against a 200-step reference with ``reltol=1e-4`` the tuning deck reads band 0 code 1023
at 19.529 MHz against 19.574 MHz (-0.23%) and band 31 code 0 at 6.909 MHz against 6.919
MHz (-0.14%) at the slow corner (runs ``acc_slow``, ``ref_slow0``, ``ref_slow31``). The
range rows therefore read up to 0.25% low: conservative for the top end and for the
overlap's sign, optimistic by that much for the low end.

Tuning points too noisy for a per-code fit
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

The tuning deck (benches/fit_tuning.sp through illorc.fits.tuning) scatters by about
0.1% between neighbouring codes, against a fine step of 0.022%: at tt, band 13, codes 486
to 489 read 15.9955, 15.9928, 15.9830 and 16.0103 MHz. The settling run's oscillator, which
takes a point at every code near lock, therefore carries that scatter rather than the
DAC's steps. The loop servoes the frequency to the target density, so the scatter moves
the loop's dynamics and not the lock figure, but the DAC's own steps cannot be seen
until the tuning points are about ten times more accurate.

Fix: none yet (``signoff/pending``, tuning_scatter).

Jitter estimate
~~~~~~~~~~~~~~~

Every run in this group is a scratch run folder. Figures are estimates from the schematic.

Kick phases clustered
^^^^^^^^^^^^^^^^^^^^^

The first kicked run (isf_tt_try2, tt) placed the 35 kicks from a period measured with
a 2 ns step (16.00 MHz), while the run at 200 steps a cycle ran at 16.12 MHz. The kick
spacing of three estimated cycles then slipped by 0.75% a window, and the own phases
of the kicks fell into seven clusters with gaps of up to 0.09 of a cycle. The deck now
measures the period at the kicked run's own step before the run, and spaces the kicks
by 17/7 cycles, so each node's kicks land 6/7 of a cycle from the previous node's and
the 35 phases tile the cycle in steps of about 1/35 (isf_tt_ref2).

Period drift after start
^^^^^^^^^^^^^^^^^^^^^^^^

The bias settles for several microseconds after the ring starts from its metastable
dc point. The period still changed by 30 ps a cycle at 0.4 us and by 2 ps a cycle at
5 us (isf_tt_try2, tt), against kick shifts of 20 to 110 ps, so a fixed reference
period gave wrong shifts. The unkicked period is now interpolated from the periods
before the first kick and from the last period of every window. Against an unkicked
twin of the same run (isf_tt_ref2, tt), the ISF rms agrees within 0.1% (19.40 against
19.41 ps/fC) and the mean within 0.11 ps/fC.

A joint least-squares fit of a degree-5 drift polynomial per node and one step per
kick was tried instead, to allow shorter windows. It gave an ISF rms of 52.6 ps/fC
against 19.1 ps/fC (isf_tt_ref, tt), because the early drift is close to exponential
and the polynomial leaks it into the steps. It was dropped.

Kit buffers per bit
^^^^^^^^^^^^^^^^^^^

With a kit buffer on each of the 16 static band, code and dither bits, as
benches/ring.sp has them, a step of the ring bench cost 2.3 ms of CPU against 1.3 ms
without them (isf_tt_try1 against scratch/out3, tt), so the kicked run cost 55 s. The
noise benches now drive every bit from one of two kit buffers (one a level), through
1 ohm to its level and 1 Tohm to the other. The bits stay static in both benches.

ngspice control details
^^^^^^^^^^^^^^^^^^^^^^^

``compose x values -1 -2`` is read as one subtraction, so x became a scalar and the
frozen deck failed with "indexing a scalar" (noise_frozen, tt). Every value is now
written in parentheses. ``noise`` gives per-device contributions only with a
pts_per_summary argument, and a second ``noise`` in one ngspice run names its plots
noise3 and noise4 unless the plots are destroyed.

Jitter row missed at tt and fast
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

With the ring of 14:17, the fine DAC of 15:07 and the bias of 13:18, the estimate is
108.8 ps at tt, 99.7 ps at slow and 108.4 ps at fast against the specification's
100 ps (``python3 -m illorc.noise`` at each corner, report_tt_6, report_slow_6,
report_fast_6, and the same figures again on the ring of 15:40 in report_*_7). The earlier blocks of 13:39 to 13:57 gave 103 to 110 ps. The starving
mirror gives 74 to 86 ps and the bias 63 to 68 ps. The largest single source is the
flicker noise of the ring's diode xdiode (1 um by 1 um), 55 to 70 ps, then the
flicker noise of xcopy (33 to 38 ps) and the white noise of the bias's xm4 and of
xdiode (28 to 32 ps each). The istarve gate carries the bias's white noise to every
stage with no filter. The dc sensitivity behind these figures was checked on the ring
of 13:39: 50 nA into istarve moved the ring from 16.107 to 16.217 MHz (0.684%,
scratch/dcinj.sp, tt), which is 1.37e5 s/C, and the frozen points give 1.39e5 s/C for
a current into istarve. The fix lies in the ring and bias, not in the estimate. Applied to the estimate at fast (not simulated as circuits), a first-order
low-pass on the shared sources' noise at 1 MHz gives 78 ps, at 100 kHz 56 ps, and a
quarter of the mirror's flicker noise (four times the area of xdiode and xcopy) 84 ps
(scratch/whatif.py).

Fix: low-pass filters on the starving gate lines (Gate line filters slowed the ring at tt).

Band search at the fast corner
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

With the ring of 14:17, band 31 at code 512 runs at 16.01 MHz at the fast corner, so
16 MHz is no longer bracketed by the bands at mid code, and the deck stopped with
"band 31 at mid code is above 16 MHz" (report_fast_5, fast). The search now keeps an
end band that misses 16 MHz at mid code and lets the fine code reach for it (band 31,
code 509, 16.08 MHz), and fails only if the period at the chosen code is more than 3%
from 16 MHz. Note for the oscillator that band 31 at code 512 is this close to 16 MHz
at the fast corner.

Starving-gate filters
~~~~~~~~~~~~~~~~~~~~~

Every run in this group is a scratch run folder on a scratch copy of the tree. Frequencies are from the schematic, jitter figures are estimates from the schematic.

Gate line filters slowed the ring at tt
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

The first candidate low-passed both starving gate lines (230 kOhm res_high_po and 4 pF
MIM on each, xdiode unchanged at 1 um). The noise estimate at tt fell from 108.8 to
56.9 ps (noise_isf and noise_frozen, tt, report in noise_tt_c1.txt), but the lock code
moved from 506 to 549. A shortened copy of benches/ring.sp (bands 0, 13 and 31 at codes
0, 512 and 1023, 40 periods a point, measured over the last 10) then gave band 0 at
code 1023 26.434 MHz against 26.676 MHz and band 31 at code 0 9.649 MHz against
9.745 MHz (tune_c1_tt against tune_base_tt, tt), 0.9% and 1.0% low, against the 0.5%
allowed. The slowdown is the same at every band. The likely cause is that the stiff
gate lines no longer ripple with the stage edges, which on the unfiltered line raised
the mean stage current. It was not examined further. xdiode was narrowed to 0.99 um,
which raises every stage current by 1%, and the same bench then gave 26.644 and
9.733 MHz (tune_c2_tt, tt), 0.12% low.

Tuning moves the other way at the fast corner
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

At the fast corner the filters hardly slow the ring, so the narrower xdiode leaves it
fast: band 0 at code 1023 36.992 MHz against 36.695 MHz (+0.81%) and band 31 at code 0
14.330 MHz against 14.187 MHz (+1.01%) (tune_c2_fast against tune_base_fast, fast).
Not a failure against the tt rule, but the low end at ff, 1.71 V, 85 C moves up by
about the same amount (see cross_tree against cross_base).

Shortened tuning bench stopped at its first point
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

The 40-period copy of the ring bench first kept the retry guess of the 5-period bench
(tguess * 6 / (rises + 0.5)), so a short first guess shrank further and the run ended
with "no steady oscillation at band 0 code 0" (tune_base_tt, first attempt). The guess
now scales by 41.

Start-up bench against the old ring
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

The start-up deck writes v(xring.vgn), which the ring without filters does not have,
so its run on the old ring (start_slow_base) wrote no waveform and cost 70 s of CPU for
nothing.

Stage sources counted as band switches
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

illorc/noise.py takes a gate as a starving gate only where it is diode-connected. The
stage current sources now take their gates from vgn and vgp, so the estimate counts
them in the group "switch" (14.5 ps at tt) and the filter resistors in "mirror". The
total is not affected. Fix: a gate fed from a starving diode through resistors now
counts as a starving gate, and the estimate at tt gives the stage sources 14.5 ps and
the band switches 0.19 ps.

Planted ring fault
~~~~~~~~~~~~~~~~~~

Ring fault without a figure
^^^^^^^^^^^^^^^^^^^^^^^^^^^

What failed: in the CI run the planted ring fault (tests/faults/ring_band4_units.patch) was not counted as caught. With the band-4 group of every stage at 6 units instead of 16, the slowest band ran at 17.94 MHz at code 0 at the fast corner, so every band was faster than 16 MHz, bench model stopped at the lock band with "no band reaches 16 MHz", and signoff counts a run that gives no figure as an error, not as the row going from pass to fail.

Cause: the slip was too large for the row that it aims at. A fault must move its row's figure past the limit while the bench still completes.

Fix: the patch writes 12 units instead of 16. The ring tuning deck on the patched copy gives 15.58 MHz for band 31 at code 0 at ff, 1.89 V, −40 °C, past the 14.7 MHz of osc_low_end, while band 31 at higher codes still reaches 16 MHz.

``signoff run signoff/illorc.toml --only faults`` was started on the new patch and stopped after 25 minutes, because it reruns the whole clean configuration first, so signoff's own verdict on the fault was not reached. Its copy with the fault had finished bench model at every corner by then: dco_fmin_mhz = 10.63, 7.53 and 15.58 MHz at tt, slow and fast, against 9.75, 6.90 and 14.33 MHz in the clean CI run, so osc_low_end fails at the fast corner with a figure.

Divider
-------

Held nodes at ff and 85 °C
~~~~~~~~~~~~~~~~~~~~~~~~~~

div32 loses count at ff, 1.71 V, 85 C
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

What failed: benches/div32.sp at the hot_fast_low crossing (ff, 1.71 V, 85 C, res and cap
low, schematic) gave div32_ok = 0. At 16 MHz the d2, d4 and d16 periods were right
(ratio16 = 16.00) but d32 ran at 2.63 ck16 periods. At 12 MHz d16 already failed (ratio16
= 3.11). At 30 and 32 MHz every stage divided correctly. div32_delay_ps read 44,791 and
div32_power_uw 63.3 (1.62 at tt) because the fifth stage toggled at the wrong edges.
Cause: a TSPC stage holds a dynamic node for half of its own clock period. The fifth stage
is clocked at 1 MHz at ck16 = 16 MHz (500 ns of hold), the fourth at 1.5 MHz at 12 MHz
(333 ns). Leakage at ff and 85 C discharges the held node within that time. The block's
own note checked the hold at 85 C only on the slow corner's models.
Fix: after the keeper attempt below failed, every divider stage became a static master-slave
toggle. The TSPC second stage had also toggled 74 ns after its clock edge at 12 MHz there, so
static stages 3 to 5 alone still failed at 12 MHz. With five static stages
``python3 -m illorc.crossings --only div32`` passes at 12, 16, 30 and 32 MHz at hot_fast_low
and cold_slow, and the divider bench passes at tt, slow and fast. Row div32_hot_fast_low of
signoff/illorc.toml keeps the crossing in CI.
Run: python3 -m illorc.crossings (100.1 s CPU for the failing run).

Keepers on the slow TSPC stages break the divider
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

What failed: a copy of div32 with weak PMOS keepers (0.42/1 um) on y (gated by q) and on q
(gated by qb) of stages 3 to 5 failed at every frequency at hot_fast_low: ratio32 = 8.03 at
16 MHz, 16.0 at 30 MHz, 9.13 at 12 MHz and 15.9 at 32 MHz (div32_ok = 0, 103.6 s CPU).
Cause: not traced (the keepers fight the stage's own transitions, or the q keeper holds a
level the stage must leave); the attempt was dropped.
Fix: static stages instead (above).
Run: a scratch copy of the block, hand-run through illorc.spice.run.

Phasegen
--------

Every run here is a schematic simulation at the named corner.

Clock path fit
~~~~~~~~~~~~~~

Fixed 300 ohm drive in the settling run
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

What failed: the settling run drove the bridge through a fixed 300 ohm with equal, fixed
retiming delays at every corner (pending row settle_drive), while the phasegen bench
measures 47 ohm low and 82 to 86 ohm high.

Fix: benches/div32.sp and benches/phasegen.sp gained a fit mode (parameter fit=1) that runs
only the corner's own point and prints the ck16-to-output delays of d32, drive_p, drive_n,
demod and demod_n (rise and fall separately), the 10-90% edges and the drive's output
resistance high and low. The settling run now takes all of them at the corner: a d_buffer
per output with the bench's delay less half the dac_bridge ramp, the ramp set from the
bench's edge, and a drive resistance that moves from r_low to r_high with the output level.
Run: fit mode at tt (div32 7.8 s, phasegen 22 s of CPU): d32 1049/925 ps, drive_p 307/381
ps, demod 310/386 ps after ck16, drive 86/47 ohm, drive-to-demod skew -3 ps.

phasegen bench loads
^^^^^^^^^^^^^^^^^^^^

What failed: benches/phasegen.sp loaded demod and demod_n with 50 fF and each drive pin with
200 fF. The rebuilt front end and modulator present 41.5 fF on demod and 39.9 fF on
demod_n (switching charge of their gates over a 100 ps edge, tt, a scratch deck with
frontend and pdsm and ideal edges), and a drive pin carries only the res_high_po end
(half of 42 fF poly to substrate for the 64k arm, from the kit's model).

Fix: the phasegen and div32 benches load demod with 42 fF, demod_n with 40 fF and each drive
pin with 21 fF. The drive's rising delay fell from 342 to 307 ps and its edge from 102 to
65 ps at tt.

Clock path fitted under a light load
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

What failed: bench loop's settling run takes its drive and demodulation delays, edges and drive resistance from ``benches/phasegen.sp`` with fit=1, and that bench loaded demod and demod_n with 42 and 40 fF and the drive pins with an RC model of the bridge arms. The front end's chopper gates put about 0.4 pF on each demodulation line. The fit of bench model (``benches/fit_phasegen.sp``) had the front end as its load, bench loop's did not.

Fix: the phasegen bench is loaded by the front end itself (its extraction), with its virtual grounds and OTA outputs held at common mode and 20 fF for the modulator's sampling switches on each demodulation line. Two problems on the way, both shown by the fit run at tt:

- Sources on the four held nodes, with the extraction's 0.4 to 1.9 fF between them, stopped the run at 1.7 µs with "Timestep too small". They are held through 10 Ω each.
- Trap leaves about ±54 µA of step-to-step ripple on the drive current, so a single-point reading gave a drive resistance of −86.6 Ω. The resistance is now a mean over 5 to 6 ns after each edge.

Under the real load demod crosses half supply 31 ps later at tt (341 against 310 ps after ck16), and the drive-to-demodulation skew is −38 ps instead of −3.1 ps (−43 and −36 ps at slow and fast). The drive resistance moved from 86 / 47 to 81 / 47 Ω. In bench loop at tt (run loop9, extracted front end) the open-loop density moved from 0.4746 to 0.4744 and the settling lock from −69 to −35 ppm. The fit costs 36 to 54 s of CPU instead of 18 to 19 s. The crossings of phasegen still hold their bound (doc/crossings.rst).

Clock path fit not converged at 50 ps
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

What failed: the phasegen bench's fit mode, which sets the twin's drive and demodulation delays, ran at a 50 ps step limit, and its drive-to-demodulation skew moved from −41.2 to −34.4 ps at 25 ps and −36.0 ps at 12.5 ps (tt). At about 4.7 ppm of charge a picosecond the first move is 32 ppm, over a fifth of the check's tolerance.

Fix: the fit runs at 25 ps (benches/phasegen.sp). Its 10 to 90% edge times still move (drive rise 68, 45 and 38 ps), but the twin takes only their midpoints from the fit.

Phasegen fit bench stuck in the wrong dc state
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

What failed: with the falling-edge flops, ``fits.phasegen()`` stopped at tt and fast with "skew row at −40 C, 1.71 V is implausible", and the dc drive resistances came back as the −1 error value.

Cause: at dc ck16 is low, so the master holds the state, and at −40 °C the dc solution went to the state that d32 low gives even against a nodeset for the other one.

Fix: benches/fit_phasegen.sp sets the nodeset of that state (m_dr low, s_dr high) and measures the high drive on drive_n and the low drive on drive_p. The two chains are identical, and the resistances came out as before.

Phasegen drive resistance from the transient was erratic
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

Reading the drive resistance from the bridge current 5 ns after a drive edge, as the
phasegen bench does, gave -1,695 to +260 ohm with sign flips (run ``try_phasegen``, tt,
nine temperature and supply points), because the bridge had not reached a periodic state
in the short run and its current at the edge was a few microamperes. The deck now holds
the flops in a known state at dc and pushes 10 uA into the high output and pulls 10 uA
from the low one: 74 to 87 ohm high and 36 to 57 ohm low over -40 to 85 C and 1.71 to
1.89 V.

Crossing reference
~~~~~~~~~~~~~~~~~~

Phasegen reference
^^^^^^^^^^^^^^^^^^

The first whole run judged the phasegen skew against 30.0 ps, the tt figure recorded for the
deck's default branch. The deck's fit branch at tt gives -3.1 ps, so the command now runs that
branch at the locked tt corner as its reference. Verdicts were unchanged (-5.9 to -3.1 ps at
the crossings). Runs: two whole runs of python3 -m illorc.crossings.

Front end and bridge
--------------------

Runs are schematic simulations with the kit cells sky130_fd_sc_hd__buf_2 and sky130_fd_sc_hd__inv_1, unless a note names the extracted front end.

Chopper switches
~~~~~~~~~~~~~~~~

NMOS-only chopper at the virtual ground
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

What failed: open-loop offset sensitivity -4593 ppm/mV at tt (runs offset_tt_0,
offset_tt_2mv with the forced pick). A probe run (probe_flip, tt) showed top_p 140 mV away
from the virtual ground it was switched to. Cause: at vdd/2 the nmos switch has 0.95 V of
source-bulk bias; its on-resistance was 4.9k at tt and 27k at the slow corner for w = 4
(scratch switch deck), and the pmos alone 11k to 36k. The integrating capacitors were not
tied to the virtual ground, so charge moved at every flip. Fix: transmission gates (nmos 8,
pmos 16 um) at the virtual ground and wider output-chopper gates (4 and 8 um), reset switches
as transmission gates: -156 ppm/mV at tt with the planned gain of 1.7, -125 ppm/mV with the
measured 2.11.

Supply shift
~~~~~~~~~~~~

Supply shift far over 50 ppm (first two attempts)
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

What failed: the open-loop density moved by +869 ppm at 1.71 V and -636 ppm at 1.89 V
against 1.8 V (tt, runs supply_tt_*_open with 2 x 0.8k transmission gates at the virtual
ground, 1 pF Miller capacitors, gain 2.114). Cause, from scratch runs that changed one thing
at a time at 1.71 and 1.89 V (folders under diag): the span of 1492 ppm
fell to 600 ppm with the chopper and track gates ten times wider, and to 292 ppm when the
drive was also sixteen kit buffers a side instead of four; 100x smaller sampling and hold
capacitors and four times stronger demod buffers changed nothing. The switch resistance adds
to the integrator's feedback path, so it enters the virtual-ground impedance (about 540 ohm
at 500 kHz in all), and at vdd/2 it moves by tens of percent with the supply. The drive
resistance adds to the bridge arm at about 7 ppm per ohm. Second attempt: both choppers three
times wider (span 684 ppm) and the Miller capacitors 0.6 pF (span 522 ppm, about 540 ohm of
virtual ground). The figures of that design are in the results below; the row stays unmet.

Supply shift, third look: the analog blocks alone
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

With the kit buffers of drive, demod and logic held at 1.8 V and only bias, frontend and
pdsm moved (python3 -m illorc.modulator supply-core --corner tt --kmu 2.10735), the shift is
+472 ppm at 1.71 V and -394 ppm at 1.89 V, larger than the +293 and -225 ppm with everything
on one supply. The bit steps barely move, so the drive amplitude is not involved; the
virtual-ground impedance (chopper resistance at a vdd/2 common mode, first-amplifier bias)
carries it. Not mended: a much lower virtual-ground impedance needs either several times the
first amplifier's power or switches whose resistance does not follow the supply. Three
designs were measured (1492, 684 and 522 ppm span from 1.71 to 1.89 V); the row is proposed
for signoff/pending with the best figure, 293 ppm at tt.

Modulator bench drive weaker than phasegen
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

What failed: benches/pdsm.sp drove the bridge and both choppers with four kit
buf_2 a side, 522 ohm high and 176 ohm low at tt against phasegen's 81 and 47
ohm. With only the drive buffers' supply moved, the density shifted +199 and
-161 ppm (runs split_drv_1p71 and split_drv_1p89).

Cause: the buffers' high-threshold pmos, whose resistance adds to the bridge
arm and moves with the supply.

Fix: the bench instantiates phasegen, clocked only in the cycles that move
drive or demod (within 5 ppm of a free-running clock). The tt shift went from
+151 and -277 ppm to -58 and -168 ppm (run supply_tt).

Supply shift with phasegen driving
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

What failed: -58 and -168 ppm at tt, -336 ppm at slow and -2,682 ppm at fast
(runs supply_tt, supply_slow and supply_fast) against 100 ppm.

Cause: the front end's transmission gates sit at vdd/2, near threshold. The
virtual-ground gate is 663, 273 and 142 ohm at 1.71, 1.8 and 1.89 V (run
tg_sweep). The bias current adds about 70 ppm.

Attempts: both first-integrator common modes at 2vdd/3 (+4,141 and -1,607 ppm,
the input pair lost headroom, runs c1), the output common mode alone at 2vdd/3
(+173 and -202 ppm, runs c2), and virtual grounds at 2vdd/5 as well (unstable
at 1.71 V, runs c3). Fix: none yet (signoff/pending, pdsm_supply).

Supply shift with the faster first amplifier
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

What failed: the density still moves by +151 and −278 ppm at 1.71 and 1.89 V at a fixed drive phase at tt (open-loop runs, extracted front end, with the Kµ of 1.977 of an earlier candidate), against +442 and −383 ppm for the old amplifier on the extracted front end and the 100 ppm aimed at. Slow and fast were not run with the kept design.

Cause: mostly outside the amplifier. With the amplifier replaced by an ideal single-pole one (gain 10,000, 300 MHz) and everything else unchanged, the shift was still +218 and −144 ppm at tt, with a leak of 0.07%. The bias, the front end's switches, the drive and demodulation buffers and the sampling carry the rest. Raising gm1/Cc by 2.2 to 3.3 times in two candidates left the shift at +432/−281 and +456/−295 ppm.

Fix: none yet (``signoff/pending``, pdsm_supply).

Modulator
---------

Runs are schematic simulations with the kit cells sky130_fd_sc_hd__buf_2 and sky130_fd_sc_hd__inv_1, unless a note names the extracted front end.

Integrators, references and resets
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Reset shorted each virtual ground to its own output
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

What failed: the first transient of the new pdsm (run pdsm_try1, benches/pdsm.sp at tt)
started with ota_p = ota_n = 0.06 V, vg at 0.65 V and vcm pulled to 0.36 V, and the
modulator gave density 1.0. Cause: int_rst closed vg_p to ota_p and vg_n to ota_n, which
admits a dc solution with the input pair off and both outputs at vss; the operating point
(int_rst high at t = 0) found it. Fix: the reset shorts vg_p to vg_n and ota_p to ota_n,
which equalises the two integrating capacitors in either chopper state and leaves the common
mode to the vcm resistors and the output common-mode loop.

Second integrator's reset pulled vcm down
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

What failed: with int_rst high the operating point (scratch op deck at tt) had vcm at 0.65 V
instead of 0.90 V. Cause: the second integrator's reset closed each input to its output, so
the 500k resistors from x2p and x2n to vcm carried the amplifier's output level (0.62 V) into
the weak vcm node. Fix: differential reset (x2p to x2n, int2p to int2n).

PMOS loads needed 1.25 V of source-gate voltage
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

What failed: the first operating point put o1a at 0.56 V and int2 at 0.47 V (tt). Cause: the
kit's pfet_01v8 has a threshold near 1 V, so 5 uA in w = 2, l = 1 took 1.25 V. Fix: loads and
output devices widened (w = 16 to 18 at l = 1, w = 4 at l = 2) to work near weak inversion.

vcm drifted with a diode-stack reference
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

What failed: vcm rose from 0.90 to 0.95 V at tt and to 1.01 V at fast within a few
microseconds (runs pdsm_try1, pdsm_try_fast). Cause: the two long pmos diodes carried nA, so
vcm had an impedance near 100 Mohm and the chopper charge reaching it through the 500k
resistors on vg and x2 moved it. Fix: a 450k/450k res_high_po divider (2 uA). The mean vg
common mode is now 0.921 V at tt (run pdsm_tt).

Virtual ground too soft
^^^^^^^^^^^^^^^^^^^^^^^

What failed: the differential input impedance of the first integrator was 1.49 kohm at
500 kHz (ac run of a scratch deck, tt), with 3.75 uA a side in the first pair. A 1% change of
it moves the lock by about 110 ppm, so the supply row could not be met. Cause: the integrating
capacitor is the output stage's load, so the second stage gives little gain at 500 kHz and the
gain-bandwidth sets the impedance, roughly Cc/(gm1 Cf). Fix: first stage to 15 uA (w = 32,
l = 1 pair): 728 ohm.

Saturation and recovery
~~~~~~~~~~~~~~~~~~~~~~~

Old second integrator held int2n still (cause of the L5 asymmetry)
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

Found by reading the old blocks/pdsm.sp, no run. The old comparator added int1 + 0.5 int2 and
sampled int1 itself at cmp_ck, four ck16 cycles before the window edge. Between flips int1
carries the full-wave ripple of the demodulated bridge current, (I/(w C)) abs(sin a) a side,
which is about 0.7 I/(w C) at that instant and always of one sign. The continuous second
integrator forces the time mean of int1 to zero, not its value at cmp_ck, so the comparator
saw that ripple as a fixed offset and int2 had to hold twice it, about 0.3 V differential.
The old second amplifier sensed its common mode with two small pairs (w = l = 1 um,
1.25 uA tails), linear over about 0.1 V a side. With int2p 0.1 to 0.4 V below vcm its pair
was fully steered, so the common-mode loop regulated on the int2n pair alone and pinned
int2n (0.92 to 1.0 V) while int2p carried all of the differential swing and the idle tone.
The new modulator never shows int1's ripple to the comparator (int1 is held from the falling
demod edge) and its second integrator sees int1 only at the rising demod edge, so int2 has no
offset to hold. The second amplifier's common mode is set by resistors on its loads, which
have no linear-range limit.

Recovery from saturation (L5, L11)
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

New modulator, drive 4 ck16 cycles (45 degrees) late for 320 frames, then stepped back,
counted until every later 32-bit count stays within 2 of 32 times the open-loop density
(python3 -m illorc.modulator recovery --corner C --settled D --n-after 160): 5, 10 and 3 bits
at tt, slow and fast without a reset, and 0, 4 and 0 bits when int_rst is pulsed for four
ck16 cycles at the step (after 64 saturated frames). At slow the first bits after the step
are fifteen ones and five zeros without reset, and a ring of seven ones and five zeros after
a reset, so the slow corner is the least damped. No case approaches the 64 to 320 bits of
the old design. This fits a second integrator designed to leak about 6% a frame, with no
common-mode loop, and a comparator that never sees int1's ripple.

The old design's slow start at slow and fast was looked at in one short run a corner: the
old wien and pdsm (from commit fc5bef3) in a scratch copy of benches/pdsm.sp, integrators
preset to vdd/2 as the loop's open-loop runs did, 120 frames, psel 7 at tt and 8 at slow
and 6 at fast (scratch deck old_start.sp, runs old_start_tt, old_start_slow and
old_start_fast, 97, 94 and 122 s of CPU). At
tt the bits toggled from the first frame and int2's common mode stayed at 0.85 to 0.95 V. At
slow the bits stuck for 58 frames (15 ones, then 43 zeros) while int2's common mode fell to
0.14 V by frame 9 (int2p 0.04 V, int2n 0.23 V) and climbed back at about 20 mV a frame. The
cause is therefore the old second integrator's common-mode loop: kicked from the preset, it
collapsed towards vss, where the comparator's int2 pair is cut off and the small sense pairs
recover slowly. At fast the bits stuck at zero for 24 frames while int2's common mode fell
to 0.10 V by frame 9 (int2p -0.11 V) and then overshot to 1.39 V, the same mechanism. The
runs cover 120 frames (under four updates), so they show the mechanism but not the whole ten
updates of the loop runs. The new second integrator has no common-mode
loop to collapse (its loads are diodes for the common mode through 500k), and int_rst clears
both integrators at each band change.

Leak and limit cycles
~~~~~~~~~~~~~~~~~~~~~

Settling run at fast one code low
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

What failed: in that CI run the settling run at fast locked at −208 ppm against the frequency at which the open-loop run gives the target density, against −58 ppm in the CI run before. Its code held at 450 for the last 18 of 43 updates, where the model, started from the same preset, reaches 451 at update 32 and the run before reached 451 at update 39. At tt and slow the settling runs locked at −31 and −29 ppm.

First reading, before the cause was found. Between the two runs the clock path was fitted under the front end's real load (Clock path fitted under a light load), which puts demod 27 ps later at fast, and the settling run now starts from the recorded density, 0.3929 against the measured 0.392853, which the target frequency takes into account (2 counts, about 32 ppm, with under 3 ppm of error from the modulator gain). A settling run of 64 updates at fast (the same deck and preset, run fast64) held code 450 from update 25 to its end and locked at −169 ppm over its last four updates, so this is an offset and not a slow tail: the loop sees no error there, and the closed loop and the open-loop run disagree by about 170 to 210 ppm at fast. The settling runs without dither differed from those with it by 38 to 110 ppm (+49, −121 and −77 against −17.9, −11.3 and −38.8 ppm, row L6 of the design review), so the dither's frequency steps inside the drive period are one candidate, not tested. lock_ppm is withheld at every corner in any case, and lock_corners carries this figure in ``signoff/pending``.

A third attempt, with every deck mended (phasegen retiming on the falling edge, the twin's divider, G = 0.16, the rounded integrator and a 30-update settling run), still locked at −206.5 ppm at fast (``python3 -m illorc.bench loop --settle-only``, run settle1_fast), with the code at 450 for the last 12 of 29 updates, while tt and slow locked at −44.5 and −20.1 ppm. A repeat of the last updates started at the fitted lock code (451.375, before the falling-edge retiming and G = 0.16) locked at −36 ppm at a 20 ns step limit and −26 ppm at 2 ns, and its open-loop density moved by −197 ppm from 20 to 2 ns, which cancels in the lock figure. That repeat suggested that the offset did not rest on the step limit and appeared only when the loop approached lock from below. The repeats of the present decks (below) show that it does rest on the limit.

Cause: the modulator locks onto a limit cycle, and its density then holds over a band of drive frequencies. The open-loop bitstream at fast, phase_sel 6 and 16 MHz repeats exactly every 28 frames with 11 ones (run settle1_fast, the last 300 frames), and 11/28 × 32,768 = 12,873.1 counts, the count that both the open-loop run and the settling run at code 450 gave. Open-loop runs at fixed frequencies around 16 MHz at fast (the settling deck held at code 451 with a flat oscillator, schematic blocks and extracted front end, runs deadband_fast, a scratch script) gave, over the last nine counts of twelve updates:

.. list-table::
   :header-rows: 1

   * - Drive frequency against 16 MHz (ppm)
     - −400
     - −300
     - −200
     - −100
     - 0
     - +100
     - +200
     - +300
   * - Density
     - 0.392232
     - 0.392514
     - 0.392866
     - 0.392866
     - 0.392846
     - 0.393229
     - 0.393422
     - 0.393738

Kµ = 1.88 gives 0.000188 a 100 ppm. From about −250 to +50 ppm the count stays at 12,873 ± 3, so the loop sees no error anywhere in that band and stops where it enters it: from below at −207 ppm (code 450), and from the lock code at −36 ppm. At tt and slow the densities at 20 ns (0.4744 and 0.4907) lie near no short cycle, and the bitstreams show no period up to 150 frames. At 2.5 ns they repeat every 19 and 51 frames (README, ``make loop-repeat``).

The band is not made by the 20 ns step limit, but the limit moves it. At the converged 2.5 ns limit (``make loop-repeat`` at fast, run repeat_fast) the open-loop density at 16 MHz is 0.392483, 193 ppm of frequency below the 20 ns figure, with no bitstream period up to 64 frames, and open-loop runs at 2.5 ns at +100, +200 and +300 ppm (runs deadband_fast_2n5) all held 12,873 ± 3. At 2.5 ns the band therefore lies above the target, from about +100 ppm up, and the repeat from the lock code locked at −6.4 ppm against −86 ppm at 20 ns. The settling run's −207 ppm at fast thus rests on both: the band holds the count, and the 20 ns limit puts the band across the target. 2.5 ns is converged for the twin's charge (Twin not converged at 20 ns); no run at 1.25 ns shows the band's position converged there.

A second-order modulator with an ideal first integrator cannot hold such a band, because the bounded first integrator forces the mean input to equal the mean feedback. A leak λ₁ of the first integrator a frame lets the mean differ by λ₁ times the mean state. In a bit-level model of the modulator (first integrator leak λ₁, second integrator leak 6% and gain 0.3, equal comparator weights, a scratch script, 32,768 bits a point), leaks of 3 and 5% a frame gave dead bands about 200 ppm wide around 11/28, and 1% gave none. An estimate, not a simulation, puts the circuit there: the chopped first amplifier has a gain of about 85 at 500 kHz by its gm and compensation (160 µS on 0.6 pF), less at the harmonics, and the error voltage that this leaves on the virtual ground drains through the bridge's 64 kΩ parallel arm, about 1.6/A of the state a frame, 2 to 5%. The same model lost its dead bands to a uniform dither of a tenth of the step between the two decisions (about ±33 mV in the circuit's scale, where the two decisions move int1 by +200 and −129 mV at fast), and the circuit kept them at ±60 mV (below), so the model lacks part of the mechanism. A mean offset at the comparator also moves the density through the same leak and the second integrator's own 6%: a dither sequence whose first 75 frames held 18% ones, a mean offset of about 22 mV, moved the band by about +100 ppm (below).

Attempts at a decision dither, each a maximal 15-bit sequence from the logic moved once a frame on the edge that drops cmp_ck, injected into the second integrator's inputs through a capacitor a side (open-loop runs at fast as above):

.. list-table::
   :header-rows: 1

   * - Dither
     - Result
   * - 46 fF a side, sequence from the state 1 (runs deadband_fast_dith)
     - int2 steps 120 mV differential at each move, but the sequence is sparse after the state 1 (18% ones over 75 frames). The band moved by about +100 ppm (−300 to −100 ppm held 12,873) and the bitstream kept its 28-frame period.
   * - 46 fF a side, sequence from a state in its middle (runs deadband_fast_dith2)
     - −200 and −100 ppm still held 12,873 ± 3 over nine counts; the bitstream at −200 ppm differed from its own 28-frame shift in 20 of 272 frames, so the cycle re-formed after each disturbed decision.
   * - 140 fF a side (runs deadband_fast_d140)
     - −200 ppm still held 12,873 ± 3; −100 ppm moved between 12,851 and 12,901.
   * - 280 fF a side, about ±360 mV at the comparator (runs deadband_fast_d280)
     - no count held, but the counts scattered by ±40 from update to update (±650 ppm) against ±3 without dither: the leaks leave the modulator too little noise shaping to bury a dither of that size.

A first amplifier with three times the first stage's current (45 µA, input pair and loads scaled) and twice the output stage's (runs deadband_fast_ota3, a scratch copy) moved the 16 MHz density to about 0.3855, beside 5/13 (12,603 counts): at −300 ppm the count held 12,599 to 12,607, and from −200 to +100 ppm it hopped between about 12,600 and 12,655 from update to update. Its gain at 500 kHz and its stability were not measured, and it was not kept.

No dither was kept. The design's mend is a first integrator that leaks under about 1% a frame, which needs a gain of about 150 or more from the first amplifier at 500 kHz and its low harmonics, against about 85 then.

Fix: the first amplifier's input pair was raised from 15 to 25 µA with 0.45 pF of Miller capacitance (First integrator leaking 1% a frame). Its leak bench measured 1.03 to 1.06% a frame before and 0.42 to 0.60% after, and with it the settling runs lock at −54, +11 and −73 ppm at tt, slow and fast (``python3 -m illorc.bench loop --settle-only``, extracted front end, runs settle_amp_tt, settle_amp_slow and settle_amp_fast). The open-loop sweep of the count over drive frequency was not rerun, so whether the bands are gone is not shown (``signoff/pending``, modulator_limit_cycles). The 20 ns step limit of the settling and open-loop runs stands in ``signoff/pending`` as settle_step_limit.

First integrator leaking 1% a frame
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

What failed: the first integrator lost 1.03 to 1.06% of its state a drive frame at tt, slow and fast (``make modulator-leak``, extracted front end, runs under base), enough to let the bitstream hold short cycles over bands of drive frequency (Settling run at fast one code low).

Cause: the chopped first amplifier's gain at 500 kHz and its low harmonics, about 85 (160 µS of input gm on 0.6 pF of Miller capacitance). Each chopper flip reverses the output by about 200 mV, and the error that the amplifier leaves on the virtual ground drains through the bridge arms.

Fix: the input pair takes 25 µA instead of 15 µA at three units a side (about 263 µS near gm/ID of 22), the loads widen to keep the first stage's output level, and the Miller capacitors drop to 0.45 pF with a 14 kΩ zero resistor, so gm1/Cc rises from about 42 to about 90 MHz. The leak is 0.45, 0.60 and 0.42% a frame at tt, slow and fast (runs under final2), and halving the bench's 5 ns step limit moved it by 0.07 points at most (tt and slow). The modulator takes 10 µA more, about 17 µW at tt.

The leak bench (``benches/pdsm_leak.sp``) holds the drive still, chops at 500 kHz with cmp_ck and int_rst low, sets int1 to ±100 mV by a differential charge into the virtual grounds and fits v(k+1) = r·v(k) + c over 22 frames. Its first form set int1 by .ic, which put the outputs 0.13 V above the common-mode loop's level, and at slow the present design latched with vg at 0.3 V and the outputs near 0 V.

Two other forms were tried and not kept. A Miller capacitance of 0.3 pF gave a leak of 0.22 to 0.32% but rang at about 50 MHz with a damping near 0.17, and a larger zero resistor or twice the output current made it worse (runs under cand). Sinks driven from the first stage through 0.3 pF latched the first integrator's common mode at slow with 2 mV of input offset (outputs near 0 V, vg at 0.3 V), because the coupling doubles the common-mode gain from the first stage to the outputs. Each chopper flip's ring (second excursion over the first, 0.29, 0.21 and 0.34 at tt, slow and fast against 0.30, 0.28 and 0.30 before) puts the damping of the kept design near that of the old one. No ac loop-gain run was made.

Comparator timing
~~~~~~~~~~~~~~~~~

Late comparator decision repeats the previous bit
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

What failed: in an open-loop run at tt with −5 mV at the first amplifier's
input, one counted frame was decided after cmp_ck fell, and the previous bit
was counted again (design review M12).

Cause: phase_select.sv registered bit_wb on the ck16 edge that drops cmp_ck.
The comparator's latch in blocks/pdsm.sp holds its last decision through
precharge, so a decision that reached it after that edge was lost.

Fix: bit_wb is registered one ck16 period later, at w − 1. That edge also
decides demod_pre's rise for window w, so it takes the window from bit_wb and
every later edge from bit_q. The window still follows the frame's own
decision, and every retimed edge stays half a period from its data. The
modulator bench now counts late decisions with the least margin to the
register edge. It gives none at tt, slow and fast, with at least 164 ns of
margin (runs mod_tt, mod_slow and mod_fast), and the loop check at tt still
agrees at +63.3 ppm (run check_tt). An open-loop deck with −5 mV at the first
amplifier's input gave no late frame with the old register either (123 ns of
margin, run offset_probe), so the failing case itself was not reproduced.

Modulator gain
~~~~~~~~~~~~~~

The modulator gain is 2.11, not 1.7
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

What was assumed: Kmu = 1.7 per unit relative frequency (22.5 degree windows on a
2/3 rad bridge slope). Measured: 2.107 at tt (kmu runs, +-2% of 16 MHz, open-loop charge
fit), 2.014 at slow and 2.461 at fast, as the old design's 1.98 to 2.29 also suggested.
The square drive and square demodulation also sum the odd harmonics of the bridge current,
which is the likely cause; no run has separated it. The loop gain G = K_I K_DCO 32 Kmu is therefore
about 24% above plan unless K_I is scaled by the measured Kmu.

Modulator gain misread at tt with the drawn front end
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

What failed: the first CI run with the extracted front end gave bw_hz = 116 at tt against 300 to 800 Hz. Bench model's modulator fit had read a gain of 0.98 per rad (2.53 and 2.58 at slow and fast), so the model's Kµ fell to 0.66, the trim chose phase_sel 6 and the loop gain fell to 0.043.

Cause: the fit takes the density of each section of its run from int1's mean step in each window, and it paired each frame's step with the bit sampled in that frame. At tt with the extracted front end one bit in about ten was sampled next to its decision and paired with the other window's step, so the least-squares fit of the late section (eight frames after the saturation) read 0.384 instead of 0.538. A run of the same deck with the drive 1.5 ps earlier sampled every bit right and gave 2.53 per rad, and a longer late section gave anything from 1.96 to 2.54.

Fix: each frame's step is assigned to its window by its own value, split at the widest gap between the sorted steps, and the bits are kept only to check that the modulator toggles. The same CI data then give 2.55, 2.53 and 2.58 per rad at tt, slow and fast, and the two tt runs agree.

Modulator bench and fits
~~~~~~~~~~~~~~~~~~~~~~~~

Closed-loop density too noisy for ppm figures
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

What failed: the first offset run (closed loop, 48 bits, tt) gave -871 ppm/mV, but the fit
of the per-frame int1 step on the decision left 3.4 mV rms against a 245 mV window step, so
the density was known to about +-0.002 (+-1000 ppm). Fix: the offset, supply and gain runs
force the window pick to alternate (force=1 in benches/pdsm.sp), two runs of opposite phase,
and fit the per-frame charge on the pick and the state; the density at zero state follows
from the two steps without quantization noise.

Modulator fit near saturation
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

With the drive stepped 5.6 degrees either side of the window centre, the modulator's own
offset (-0.09 at tt, -0.16 at fast in density) put the early segment at a density of 0.19
at tt, with two ones in 16 frames, so one more degree of offset would have left the fit
without a toggle (run ``tt_pdsm`` of bench model, tt). The drive is now delayed so that
the bridge current sits at the window centre and stepped 2.8 degrees either side: 0.215
and 0.469 at fast, gain 2.588 against 2.576 per rad with the larger step (run
``fast_pdsm_centred``, fast).

Reset recovery counted the bridge's start
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

The first modulator fit pulsed int_rst at the start of the run, before the bridge had been
driven, so its reset recovery (6 frames at tt and slow, 4 at fast) counted the bridge's
own start. With the reset pulsed after two driven periods, as at a band change, the
recovery is 1 frame at tt (run ``tt_pdsm_pre``). The same run showed that int2, wound up
to 0.6 V by six saturated frames, was still unwinding 18 frames later, so an envelope
measure of the saturation recovery depended on the run's length. That recovery is now the
number of frames until the first bit that differs from the saturated one (10 at tt),
which is what the model's modulator holds. The density fit uses only int1's step per
frame and is not disturbed by int2's unwinding.

Sensor and temperature compensation
-----------------------------------

Both notes come from the loop model on the plant files of the block fits (Loop model), not from a circuit simulation. Figures of the first slow plant file come from its repaired copy, plant_slow_fine_only.json (Slow plant file: inconsistent fine curve).

Curvature of the reading
~~~~~~~~~~~~~~~~~~~~~~~~

Frequency error after the two-point trim (row freq_error)
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

What failed: 4,165 to 4,214 ppm at every corner and sample against ±2000 ppm,
and the row stood as out of reach.

Cause: a line in the sensor reading. The bridge's ln f curves with
temperature (+4.4e-3/K against its slope), while every ratio of the sensor's
two resistors curves slightly the other way, so no line in such a reading can
follow it. The attempts below tried the trim pair and other linear forms, and
took a perfect thermometer (about ±2,125 ppm) as the floor, which holds only
for readings linear in temperature.

Fix: tcomp fits a line in the shaped reading (e^{bx} - 1)/b, x the reading
less the first trim point's, b = 2.1, with the trim at -10 and 75 C. b and the
pair were chosen over the three corners and the five mismatch samples with the
converter's own offset in the sensor table: 91 to 190 ppm in the model before
the plants were regenerated (scratch block analyses, runs sensor_design). A
pole 1/(a - r) at a fixed a was not built, because the res corners move r by
several percent. The exponential keeps its shape under that scale, as a power
r^n does. The record of CI's figures is in the README. Three linear attempts were made, each replaying the RTL's
own trim engine (trim.sv counts and arithmetic, tcomp.sv rounding). Scripts:
attempts_tt.py (tt plant), forms.py and pairs.py (nominal
plant).

1. Built sensor, trim at -20 and 65 C: 4200 ppm at tt, 4211 ppm at slow and
   4207 ppm at fast. The reading mu = (r + 9 (r - 1/r)) / (1 + r),
   r = R_gp/R_hp, carries the curvature of the res_generic_po/res_high_po
   ratio on top of the bridge's ln R_hp curvature, and a line follows neither.
2. Trim temperatures: every pair from -40..20 C against 40..85 C in 5 K
   steps on the tt plant, with the linear reading. -20/65 C is the best pair (4200 ppm), the next are
   -25/65 C (4320 ppm) and -20/70 C (4433 ppm). The pair is not the limit.
3. Sensor forms on the tt plant's bridge, sensor table replaced by the ideal
   form from the kit's TCs: built form 4248 ppm, difference form
   0.4 + 9 (r - 1) 3909 ppm, plain ratio r/(1 + r) cal_fail (its reading moves
   under the trim's 2048-LSB minimum between -20 and 65 C), perfect
   thermometer 2389 ppm. The bridge alone (TC2 - TC1^2/2 = 1.09e-6/K^2)
   allows no better than about +-2125 ppm with the best line.

Kept: the built form, which blocks/tsense.sp implements. The difference form
would save about 300 ppm and still miss. The batch polynomial (row
freq_error_batch) removes the systematic curvature: 77 ppm at tt, 78 ppm at
slow and 175 ppm at fast, with the polynomial fitted at tt.

Batch polynomial in the raw reading failed at slow
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

The first batch term was a degree-4 polynomial in the raw sensor density,
fitted at tt. At tt it left 81 ppm (nominal plant), but at slow it gave
4713 ppm, worse than no term at all. The sensor's density at slow sits about
0.28 above tt (mu_t0 31797 against 13520 at -20 C), so the polynomial was
evaluated far from where it was fitted. The term is now x (x - 1) p(x), with
x = (mu_t - mu_t0)/(mu_t1 - mu_t0) running from 0 to 1 between the two trim
readings, and p of degree 2. The trim takes the sensor's offset and gain out
of x, and the term vanishes at both trim points, so the trim itself is
unchanged. Slow then gave 88 ppm with the polynomial fitted at tt (78 ppm
with the current trim.sv). The logic must hold mu_t at the second trim point
as well to evaluate x.

Logic and its RTL
-----------------

Band search
~~~~~~~~~~~

Search-end stuck flag left the loop stranded
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

What failed: in the closed-loop logic bench, every stuck case applied from reset or during the band search was flagged, but the loop never locked again after the bitstream recovered (12 of 60 checks missed, nominal tt plant).

Cause: a stuck bitstream drives the search to band 0 or 31. Once the fault clears, that band is far from the target, the modulator saturates for real, the run-length counter keeps holdover set, and nothing ever searches again.

Fix: the sequencer repeats the search every 16384 ck16 cycles (about 1 ms) while the last search ended on a count of 0 or 32, and holdover stays set through the repeats. The first clean search releases it after 8 quiet updates.

Run: ``LOGIC_PLANT_DIR=<nominal plants> python3 tests/logic/run_bench.py`` (Verilator, plant from ``illorc.plant.nominal_params()`` at tt): failures 16 before, 0 after, stuck_flag_us 146.7.

The repeat was kept, but holdover set by the search itself went: before lock a stuck bitstream cannot be told from a healthy one that saturates in a far band, and a held code during a search means nothing. A final count outside 2 to 30 now sets search_fail, puts the ring in band 0 and repeats the search, and holdover is armed in the loop only (design review M3 and M13, run logic3).

Band search two bands off at density 0.14
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

What failed: the band sweep at the fast plant with the target at density 0.14 placed the target in band 28, and the search ended on band 30 (run logic3, the first run of the low and high density sweeps). The sweeps at 0.86 and the slow plant's at 0.14 passed.

Cause: the plain count's resolution. A 32-bit window of a settled bitstream holds up to about 1.2 ones more or fewer than 32 times its density, depending on where the window falls in the bit pattern, and in the upper bands one count is about one band step. In the fourth step the trial band 30 lay 0.41 count below the threshold (4.07 against 4.48 ones) and its window held 5 ones, so the search kept it. A replay of the sweeps bit by bit over 7,680 points (16 densities, codes 370 to 430, every band, all corners) missed 88 of 3,456 cases with the plain count.

Fix: the 32 counted bits are weighted 1 rising to 16 and back to 1 (272 in all), and a band counts as fast when the weighted density lies half a count above the target. Near the threshold the weighted count errs by at most 0.43 count against 1.2. A 64-bit count also held but added 0.32 ms to the search. A margin of three quarters of a count passed the bench (run search1) but sent the model's cold start at the slow plant and −40 °C to band 0 at code 255, where the spread came out 1.125% deep, so half a count was kept. Run search2: failures = 0, and the failing case runs 16, 24, 28, 30 (dropped), 29 (kept) and ends on band 29.

Trim engine
~~~~~~~~~~~

Trim landed up to 184 ppm above 16 MHz (first trim.sv)
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

trim.sv as first written decided the fine code's upper bits on counts over
256 ref_clk periods (4096 ck16 cycles, 244 ppm a count), kept a bit whenever
the count was not above 4096, and recorded the densities at the code it
found. A decision up to one count above 16 MHz therefore kept the bit, and the
later and longer counts could only add to the code. With ck16's phase at each
ref_clk edge drawn from a fixed seed, the loop model's trim on the tt plant landed +15 to
+184 ppm above 16 MHz at 26 temperatures from -40 to 85 C, never below, and
the batch polynomial left 132 ppm at tt. The current trim.sv measures the
found code over 4096 ref_clk periods and refers each density to exactly
16 MHz (0.9 density counts a ck16 count), and the batch figure at tt fell to
77 ppm. The replica follows the current trim.sv.

Trim density limit of 0.25 to 0.75 rejects good dice
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

What failed: the trim case across a window edge set cal_fail at the second point.

Cause: adjacent windows differ by about 0.55 in density (2.82 per rad over 11.25°), so the best single window can sit 0.275 from 0.5, and the common window of two trim points adds the temperature swing (about 0.06 from 25 to 85 °C). A limit of 0.25 on the distance from 0.5 therefore fails dice whose lock phase lies near a window edge, the failing case of R7 by another route.

Fix: the limit is 0.3125 (0.25 to 0.75 widened by 0.0625 for the temperature swing between the points, as the fix of S1 asks). The modulator must then work from about 0.13 to 0.87 over temperature.

Run: the same bench, case "trim across a window edge": cal_fail at 85 °C before, phase_sel 7 chosen and lock within 300 ppm at both points after.

Trim left up to 180 ppm from its own quantization
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

What failed: the trim at a development fast plant locked 174 ppm from 16 MHz at the first trim temperature (limit 300 ppm in the bench, but the error budget after trim has no entry for it).

Cause: the density of each window was measured at the code found by counting, which lies up to a quarter LSB plus one count (about 110 ppm) below 16 MHz, and from two sinc3 counts, whose mean scatters by about 5 counts of 32768 (about 85 ppm) with the plant's second-order modulator.

Fix: a last count over 4096 ref_clk periods gives the offset from 16 MHz to about 15 ppm, and each density is referred to 16 MHz by 0.9 times that offset (Kµ = 1.8). A window that is legal after two counts is measured over sixteen.

Run: ``LOGIC_PLANT_DIR=<development plants> LOGIC_BENCH_ONLY=trim,cal_fail python3 tests/logic/run_bench.py``: errors at 85 and 25 C of -27/-14, +34/+174 and +76/-3 ppm before (slow, fast, across a window edge), -42/+16, +14/+14 and -24/-4 ppm after (means over four updates in lock, so they carry the loop's own wander).

Trim hung without ref_clk
^^^^^^^^^^^^^^^^^^^^^^^^^

What failed: with ref_clk absent from the trim command, the trim stayed in its band step with cal_fail low and the loop off, and ref_clk stopping in the fine step hung it there (design review M2).

Cause: every count window waited for its ref_clk edges with no limit.

Fix: each count window times out after twice its length in ck16 cycles, and the window scan after 8192 ck16 cycles without a ref_clk edge. A timeout ends the point with cal_fail set and leaves the stored trim, on which the sequencer restarts the search. The logic bench's group ref_loss (run logic2) gives cal_fail 404.5 to 7192.1 µs after ref_clk stops, and lock again within 7 ppm on the stored trim. A first version of the bench wrote the next trim command in the cycle of the fail pulse, which the registers take as a failure of the new point; the bench now waits 10 µs after busy falls, and the status shows cal_fail from the cycle in which busy falls.

Loop filter and holdover
~~~~~~~~~~~~~~~~~~~~~~~~

Floored integrator step
^^^^^^^^^^^^^^^^^^^^^^^

What failed: loop_filter.sv added (error * k_i) >>> 10 to the integrator, a
floor towards minus infinity, which leaves a mean error of -511.5/k_i counts
(-0.92, -0.82 and -0.61 counts at k_i 557, 623 and 830 in the known-answer
test of tests/test_model.py, about -15 ppm).
Fix: the serial multiply's upper half is preloaded with 512, half the
integrator's unit, so the step is rounded with no adder on the summing path,
and the replica adds the same half unit. The test then gives -0.004 counts.
The logic bench's mean lock errors moved from -10.5, -10.4 and -16.1 ppm to
-3.2, -1.4 and -4.5 ppm on the tt, slow and fast plants.

False freeze after the last band change
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

What failed: the cold start at a development plant with a 24-bit modulator recovery after reset froze the integrator right after the search ("holdover or freeze during a clean start"), and locked at 4977 us instead of about 4540 us.

Cause: the modulator holds its last bit through its reset recovery, and that run plus a natural run reached the 24-bit freeze threshold as soon as the loop was enabled.

Fix: the run-length counter is held at zero for the first 32 bits after every band change, the same bits that the search ignores.

Run: ``LOGIC_PLANT_DIR=<development plants> sh tests/logic/run_logic_bench.sh`` (Verilator, nominal tt plant with the ring scaled by 0.71 and 1.45, the bridge by 0.79 and 1.3 and reset recoveries of 24 and 8 bits): failures 1 before, 0 after, 75 CPU-seconds.

Band step jump at the bank's binary carries
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

What failed: the band step's preset code, the rail moved by the trim's band step, moves the output by up to 0.6% at band 15 to 16, against the 0.5% aimed at, and by 1 to 1.7% seven or more bands from the trim's band.

Cause: the plants' band step differs by 20 to 30% across the bank's binary carries (3.04% at 15 to 16 at tt against 2.38 to 2.51% beside it), and the trim measures one step, near its own band.

Fix: none in the logic. It needs the analog bank's carries matched or a correction a carry, and stands in ``signoff/pending`` (band_step_jump). Within two bands of the trim's band the jump is under 0.45% over the fitted plants.

Run: the preset evaluated on the committed plant files (run h_recovery, scripts factors.py and eval.py), model.

Band step preset from the trim's K_DCO as measured
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

What failed: the rail moved by the band step over the trim's K_DCO jumped the output by 0.7 to 1.2%.

Cause: K_DCO at code 0 is about 1.21 times, and at code 1023 about 0.86 times, its value near the trim's code at every corner.

Fix: loop_filter takes the step as 58/64 of the band step at the floor and 80/64 at the top, fitted over the plants.

Run: h_recovery (ideal.py and factors.py on the committed plant files), model.

Stuck onset just before a band step
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

What failed: a bitstream that sticks within the 23 bits before an armed band step still moves the band, and holdover then holds the new band and code rather than the code from before the fault.

Cause: 23 equal bits cannot be told from a healthy stream, and the move is due one update after the rule arms.

Fix: none short of reverting the step. The new band and code keep the frequency as closely as any band step does. The replica case in ``tests/test_model.py`` (band_step_spread) tests the block with the run inside a held count, and the onset just before the move is listed in ``signoff/pending`` (band_step_stuck_onset).

Run: h_recovery, replica.

Logic bench
~~~~~~~~~~~

Bench artefacts counted as runt pulses
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

What failed: runt_pulses read 3 in the first cold-start runs.

Cause: the bench compared each phase of the gated output with the period in force at its end, so a reset that moved ck16 from 16 to 26 MHz made the last long phase look short, and one missing edge was counted at time zero, before the first reset had set out_en.

Fix: each phase is held against the half period in force when it began, and the output is expected only after the case's own reset.

Run: the same bench: runt_pulses 0 after.

Sensor reading 32 counts low in the weighted-sum filter
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

What failed: with tsense_decim rewritten as running weighted sums, the long reading came out 32 counts low whenever the bit that ends a long period was a one, and the logic bench's replica comparison failed in the lock and spread cases (run logic_size, before its final form).

Cause: the weight p + 1 was formed in 11 bits, so the period's last bit took weight 0 instead of 2048.

Fix: a 12-bit weight. A tsense test with a one at every period end now fails on the old form and passes on the new.

Run: logic_size (Verilator), failures 0 after the fix.

Trim words read before the trim wrote them
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

What failed: once the trim ended later (the second point borrows tcomp's shape unit), the bench's read of phase_sel just after trim busy fell returned the reset value 7 while the register and the loop held 8 (trim-only run at the slow plant, run trim_only_after).

Cause: the trim writes its words to regs one cycle after trim busy falls, and the bench read over the bus in that cycle. The race was in the bench before the change and was hidden by the earlier end of the point.

Fix: the bench waits one bit after trim busy falls before it reads, and logs the trim words.

Run: trim_only_after gave the same words as before the change (phase_sel 8, k_i 824, a0 14099, a1 495, mu_t0 42205).

Bench runs on the committed plant files
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

The first slow plant file (14:16) was refused by ``illorc.plant`` because its fine curve fell from 14.277 MHz at code 0 to 14.206 MHz at code 64, so the logic bench could not run on it and exited non-zero. With the files of 14:59 to 15:07 (``sh tests/logic/run_logic_bench.sh``, Verilator, 109 CPU-seconds): failures 0, stuck_flag_us 143.5, holdover_code_steps 0, runt_pulses 0, reset_unknowns 0. The logic fault (``tests/faults/holdover_in_lock.patch`` in a copy) gave failures 12 and stuck_flag_us 300.0. On Icarus the whole bench took about 280 CPU-seconds and gave the same figures (development slow plant, 14:23).

Spread generator
----------------

Offset timing
~~~~~~~~~~~~~

Target offset switched as a step
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

What failed: with the spread switched on in lock, the logic bench lost lock in every
spread case, 406, 213 and 406 us after the switch (tt plant with K_DCO x1, x0.75 and
x1.25; ``LOGIC_BENCH_ONLY=spread python3 tests/logic/run_bench.py``, Verilator, RTL
around the model's plant).

Cause: the first rtl/spread.sv switched tcomp's offset from 0 to -279 counts within a
bit of the switch, while the sinc3/32 counts take three updates (94 bits) to show the
lower mean frequency. The count error ramped to about 279 counts against lock
detection's threshold of 32, for four updates or more, and the integrator took a kick
of the same size.

Fix: the offset follows the triangle's level through a twin of the bitstream's sinc3
(same clear, same strobes), -279 * S / 131072, and tcomp adds it after its register so
that it acts at the same update as the count. The same cases then kept lock with the
top +15, +47 and +45 ppm from the lock without spread and the depth 1.002, 1.011 and
1.008% (same command).

Depth and top
~~~~~~~~~~~~~

Kmu assumed by the offset
^^^^^^^^^^^^^^^^^^^^^^^^^

Not a failure of a run, but a caveat found on the way: the offset assumes Kmu = 1.7,
the plan's figure and within 3% of the fitted plants (1.71 to 1.75 by model.kmu on
tests/cases/plant_*.json). The nominal parameters of illorc.plant.nominal_params have
Kmu = 1.88, and there the model puts the top +397 ppm above the lock without spread
(tests/test_model.py, test_spread_keeps_its_top_and_depth, which checks the figure
against 0.5% (1 - 1.7/Kmu) plus half the depth error). The README's schematic Kmu of
2.01 to 2.46 would put it +770 to +1545 ppm high. A Kmu measured at trim (the density
step between adjacent windows, 11.25 degrees apart, times the bridge slope) would
remove it, but the trim engine has no such step yet.

Spread too deep with the regenerated plants
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

What failed: with the plant files regenerated from the present blocks, the logic bench
missed five spread checks at tt: with K_DCO x1 the top stood +334 ppm above the lock
without spread (limit 300) and the depth was 1.054% (0.95 to 1.05%), with x0.75 +373 ppm,
1.062% and a mean code shift of +2.18 LSB (limit 1.5); x1.25 passed at +242 ppm (CI run
of c06674e, bench logic; the same five with ``LOGIC_BENCH_ONLY=spread python3
tests/logic/run_bench.py``, run spread_dbg). With the plant files before the regeneration
the same cases gave +124 to +157 ppm and 1.019 to 1.026%.

Cause: two. The bench's restored trim words took K_DCO at code 512 of the plant's lock band
(band 13), while the search locked in band 12 at code 360 to 390, where the fine curve is
4.6% steeper. And the trim engine itself chose its band by counting against 16 MHz exactly,
so at tt it measured K_DCO in band 13 near code 490, one band slower than the search, whose
margin of half a count (0.9% of frequency) keeps it one band faster: K_DCO there was about
4% lower, and the depth, scaled by 1/K_DCO, 4% too deep. The regenerated tt plant's fine
curve is steeper at low codes: K_DCO in band 12 near code 376 stands 4.4% above band 13's at
code 512, against 1.9% in the plant file before (plant.kdco on both). The rest of the
top's error is Kmu: the offset assumes 1.7 and the tt plant gives 1.72, about +70 ppm.

Fix: the trim's band step counts against 4133 instead of 4096 (16.145 MHz, the search's
margin at Kmu = 1.72), so the trim ends in the search's band and measures K_DCO near the
running code (rtl/trim.sv, its replica illorc.logic_model.trim_band_and_code). The bench's
restored words replay the trim's band, code and K_DCO counts on the plant with the logic
model (tests/logic/logic_checks.py, trim_words). With the bench's words alone (trim band
unchanged) the x1 case still missed at +310 ppm and 1.049%. With both, the three cases gave
+207, +147 and +118 ppm, depth 1.029, 1.017 and 1.012%, and the whole bench failures = 0
(run lb_full, Verilator, 95 s wall).

Loop model
----------

The loop model (illorc/model.py around illorc/plant.py) takes its parameters from the plant files that ``python3 -m illorc.fits --write-plant CORNER`` wrote from block simulations (schematic) into tests/cases/plant_CORNER.json, so its figures do not come from a circuit simulation. The first slow file needed the repair described under Slow plant file: inconsistent fine curve, so its figures come from plant_slow_fine_only.json. Each row figure was printed by ``python3 -m illorc.model report PLANT.json``.

Model against the plan and its tests
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Bandwidth at G = 0.12 is lower than the plan states
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

The plan gives 460 to 520 Hz at G = 0.12 with 2 to 2.5 updates of delay. With
the RTL's timing, the count of update n weighs the codes after updates n-1,
n-2 and n-3 by 0.167, 0.667 and 0.167 (the sinc3 window over the code steps),
and the closed-loop -3 dB point at G = 0.12 is 374 Hz (model.bandwidth with
model.update_weights). A pure delay of three updates would be needed for
461 Hz. The bit-true step response agrees with this linear model within 0.6%
of the step, update by update (tests/test_model.py). The trim's K_I puts
G at 0.117 (tt), 0.114 (slow) and 0.114 (fast), so bw_hz is 363, 351 and
349 Hz: inside 300 to 800 Hz, with 15 to 20% of margin rather than the
planned 35%.

Fix: the trim sets G = 0.16 (KI_SCALE 186414 in rtl/trim.sv, and DEPTH_PER_KI
3686 in rtl/spread.sv so that the spread stays 1% deep). Bench model then gave
531, 535 and 526 Hz at tt, slow and fast with no peaking at the highest K_DCO
that its temperature and supply sweep reaches (+14% at slow), and 735 to 749 Hz
with no peaking at 1.25 times the lock code's K_DCO (runs model_tt, model_slow
and model_fast, before the falling-edge retiming).

Model mistakes found by its tests
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

The nominal plant first spaced the bands by a fixed 4% a band, which put band
31 at code 0 at 6.9 MHz against the 9.49 MHz of the ring bench. The bands are
now spaced as 1/(C0 + band) with C0 from the ring bench's three figures.

The linear extrapolation of the plant's tables took the wrong sign below the
first point of an axis (test_table_extrapolates_linearly_and_checks_shape).

The linear loop first took two bits of delay between a code and the bit it
drives, one more than the bit-true model.

The replica of the whole logic first strobed the dither after the
integrator's update in the same bit, while loop_filter.sv strobes it about 18
ck16 cycles before the update lands. This was found on reading the RTL and
moved. The comparison of decimator, loop_filter, tsense_decim and tcomp with
the RTL in Icarus (5184 bits) now covers it.

The replica of the whole logic (auto mode, trim loaded by the bus) against
rtl/illorc_logic.sv in Icarus, 2112 bits: the first run disagreed at bit
1023, where the search starts. The replica kept the fine code at 1023 for the
first bit of the search, while the RTL presets 512 as soon as the sequencer
enters SEARCH. With that fixed, band, fine code, dither and the count of
int_rst pulses agree at every bit (tests/test_model.py).

Plant files
~~~~~~~~~~~

Fine curve mixed two versions of the ring
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

The first slow and fast plant files took the lock band's codes 0 and 1023 from the range
sweep and the codes between from a later ngspice run. The ring and DAC were edited between
the two, so the slow curve fell from 14.277 MHz at code 0 to 14.206 MHz at code 64 and
jumped 2.5% from code 960 to 1023, and the model's plant refused it (``plant_slow.json``
of 14:16). The fine curve now runs its own ends in its own run and must rise at every
code, or the run fails.

Slow plant file: inconsistent fine curve
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

tests/cases/plant_slow.json failed to load ("the fine curve must rise at every
listed code"). Its fine curve of lock band 3 takes codes 0 and 1023 from the
band-range run and the rest from the fine run, and the two runs disagree by
about 2% at the slow corner: code 0 reads 14.277 MHz against 14.206 MHz at
code 64, and code 1023 reads 17.627 MHz, a step of 571 kHz after 960 against
about 190 kHz for every other 64 codes. At tt the two runs agree. The plant
now takes the fine curve as the shape in code and each band's range row only
as its ratio to the lock band's row, but it still refuses a fine curve that
does not rise. The slow figures here come from a copy without codes 0 and 1023
in the fine curve.

Replica against the RTL
~~~~~~~~~~~~~~~~~~~~~~~

Every figure in this group comes from the loop model (illorc/model.py around
illorc/plant.py with the replica illorc/logic_model.py), not from a circuit
simulation. Row figures were printed by
``python3 -m illorc.model report tests/cases/plant_CORNER.json`` on the plant
files of 14:59 (tt), 15:02 (slow) and 15:07 (fast), which commit be5b7c2
carries. The replica was compared with ``rtl/*.sv`` in Icarus 13 by
``python3 -m pytest tests/test_model.py``.

State of the replica at the start
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

The replica already had the trim's density limit of 10240 (0.3125 from 0.5),
the 32 blanked bits of the run-length counter after each band change, the
repeated search after a stuck search, the count over 4096 ref_clk periods
that refers each density to 16 MHz, and the sixteen counts of a legal window.
The RTL comparisons that it passed did not reach lock, a stuck search, a freeze
in lock or a second sensor reading. New comparisons of the whole logic (cases
"lock" over 5300 bits and "stuck" over 3800 bits) and of trim.sv found the four
differences below. The replica now agrees with the RTL at every bit of those
cases.

Search flags held after the search
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

What failed: in case "stuck" the RTL released the freeze after eight quiet
updates during the wait for the repeated search, and the replica never did.
The first mismatch was at bit 2463 (RTL fine 511 and freeze 0, replica 512
and 1).

Cause: the replica called BandSearch.push only while searching, so the
one-bit pulses done and stuck stayed set after the search. The run-length
counter then saw a stuck search at every bit and held its quiet count at 0.

Fix: BandSearch.push runs at every bit, as band_search.sv does in IDLE, and
clears both pulses.

Lock kept through a freeze
^^^^^^^^^^^^^^^^^^^^^^^^^^

What failed: in case "lock" the RTL cleared locked in the bit where 24 equal
bits froze the integrator, and the replica kept it until the next update
(first mismatch at bit 2628).

Cause: lock_detect.sv clears its counters and locked at every cycle while it
is inactive, and the replica looked at it only at updates.

Fix: LockDetect.update runs at every bit, with no count where the bit ends no
window. The repeated search clears it in its first bit as well.

Lock one update early after a release
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

What failed: in case "lock" the replica locked at bit 3583, one update before
the RTL.

Cause: holdover.sv releases the freeze one cycle after the eighth quiet
update, so lock_detect sees that update frozen and does not count it. The
replica released the freeze first and counted it. The loop filter's step of
that update lands about 17 cycles later, after the release, so it does
integrate in both.

Fix: Holdover keeps freeze_seen, the freeze as lock_detect sees it at the
update, and the lock detection uses it.

Update at a sensor reading used the new target
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

What failed: in case "lock", with bit_t moved from density 0.40 to 0.45, the
replica's code stepped at bit 5119 to 255 and the RTL's to 252.

Cause: tcomp.sv formed the target by a serial product every 18 cycles (115 to
228 cycles since the reading is shaped), so a
new reading reached the target 18 to 36 cycles after its bit strobe, after the
error of an update in the same bit has been taken. The replica took the new
target at once. In every cold start this happens at the second reading,
because 1023 + 4096 = 5119 = 1343 + 118 × 32 puts it on an update, and every
later reading is 2048 bits (64 updates) further on.

Fix: a new reading acts from the next bit. A search step decided in the bit
right after a reading can still differ, since the RTL gives the old or the new
target there depending on where tcomp's product stands. The replica's
docstring says so.

The rows were unchanged by these four fixes at the printed precision (same
runs before and after), because lock_ms is taken from the frequency, and the
cold start has locked before bit 5119.

Trim testbench in Icarus
^^^^^^^^^^^^^^^^^^^^^^^^

What failed: the first run of the trim comparison ran out of memory in vvp
(std::bad_alloc, about 4 minutes and 3 CPU-minutes, killed).

Cause: the bench's ring took its half period from band and acc, which are
unknown before the first clock edge applies the reset, so the clock ran at a
zero delay for ever. A guard with ``$isunknown({band, acc})`` then held the
ring at 16 MHz whatever the band (every count 4096) in Icarus 13.

Fix: the half period starts at 31.25 ns, and the guard is
``^{band, acc} === 1'bx``. The comparison then costs about 7 s of CPU.

Rows
^^^^

Before: the committed code on the same plant files. After: with the replica
fixes and illorc/batch_poly.json refitted by
``python3 -m illorc.model batch tests/cases/plant_tt.json`` on the tt file of
14:59. The earlier polynomial had been fitted on the tt file of the first
commit.

.. list-table::
   :header-rows: 1

   * - Row
     - tt before
     - tt after
     - slow before
     - slow after
     - fast before
     - fast after
   * - ferr_ppm (out of reach)
     - 4205
     - 4205
     - 4221
     - 4221
     - 4188
     - 4188
   * - ferr_batch_ppm
     - 82.2
     - 64.4
     - 71.5
     - 53.6
     - 135.6
     - 118.1
   * - lock_ms
     - 2.89
     - 2.89
     - 4.84
     - 4.84
     - 3.41
     - 3.41
   * - bw_hz
     - 343
     - 343
     - 365
     - 365
     - 358
     - 358
   * - fine_headroom_pct
     - 6.89
     - 6.89
     - 1.59
     - 1.59
     - 29.4
     - 29.4
   * - model_cpu_s
     - 0.99
     - 0.83
     - 0.87
     - 0.45
     - 0.90
     - 0.48

Each report took 2.1 to 2.9 s of CPU with Python's start. On the plant files
of the first commit the same code gave fine_headroom_pct 30.4 at tt (the slow
file of that commit does not load), so the fall to 6.9 at tt and 1.6 at slow
comes with the new plant files. At slow the least headroom is at code 16 of
band 1: a cold start at −40 °C and 1.71 V finds band 1, and at 1.89 V and
85 °C the lock needs codes 16 to 57. The drift table moves the lock code of
band 1 by about 310 codes (about 6.5%) from 1.71 to 1.89 V at −40 °C, so the
ring's supply sensitivity sets this row.

Loop bench and its decks
------------------------

Every run here is the schematic (transistor-level blocks on the kit's models) at the named corner, with the runner's development header outside CI.

Closing order and behavioural models
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Closing the loop
^^^^^^^^^^^^^^^^

The loop was closed first on the bench-only behavioural library (benches/behav) with the real logic in d_cosim, and the transistor blocks were then swapped in one at a time. The runs of the closing order are at tt (27 °C, 1.8 V). The lock figure of a settling run is the mean frequency over the last four updates against the frequency at which the bridge and modulator of the same run give the target density, measured in an open-loop run held at exactly 16 MHz.

Run by ``make closing`` (benches at tt, schematic). Every step locked from a preset 0.2% slow. The first four steps use the behavioural oscillator of the bench library, so their band and K_DCO are its own. The last step takes the oscillator fit from the transistor ring bench, which is what the loop bench's settling run uses at every corner.

.. list-table::
   :header-rows: 1

   * - Blocks on transistors
     - Band
     - K_DCO (ppm per LSB)
     - Target density
     - Lock (ppm)
   * - none (behavioural library)
     - 13
     - 240
     - 0.4038
     - -81
   * - bias
     - 13
     - 238
     - 0.4037
     - -130
   * - bias, wien
     - 13
     - 238
     - 0.4191
     - +117
   * - bias, wien, pdsm
     - 13
     - 238
     - 0.5100
     - -129
   * - bias, wien, pdsm, ring, fine_dac
     - 12
     - 218
     - 0.5100
     - -128

The remaining blocks (div32, phasegen, tsense, outbuf) come in with the transistor reference cycles of the loop bench, where every block is a transistor subcircuit.

Behavioural library on the real bias and bridge
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

The first closing runs with the transistor bias failed because the behavioural ring and DAC were scaled for the behavioural bias's 20 µA, while the transistor bias gives 5.09 µA of starving current and 1.14 µA of DAC reference. The run with the transistor bridge and the behavioural modulator gave a density of 1 at every phase_sel, because the behavioural modulator's input was high-impedance while the bridge is built to feed the modulator's virtual ground, so the bridge output had no dc path. The behavioural library now uses the transistor design's currents, and its bridge and modulator have the transistor blocks' topology and interface (current out of the bridge into a virtual ground).

Behavioural oscillator stopped at power-up
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

The behavioural oscillator (XSPICE d_osc) never started in a run with uic. Its control voltage starts at zero under uic, the model sets its period for a frequency of zero and does not recover. The control table now maps everything below 1 MHz to 1 MHz, and the settling run sets the control voltage by an initial condition.

Logic events lag a rejected analog step
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

The Icarus shim of d_cosim reports a time reversal whenever ngspice rejects a time step after the logic has already advanced to the step's end. The shim then waits until the analog time catches up, so logic events can lag by up to one analog step. The settling run bounds the step to 20 ns, against 62.5 ns between the logic's output edge and the retiming edge that uses it, and the runner accepts these two shim messages and no other error.

Settling run
~~~~~~~~~~~~

Lock error set by the fine LSB
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

The settled frequency sits up to half a fine LSB from the target. The integrator keeps 6 fractional bits, but only the 10-bit code reaches the DAC, and near lock the fraction crosses an LSB only every ten or more updates. The four updates that the lock figure averages therefore see one code, 0.5 LSB (110 to 120 ppm at 218 to 240 ppm an LSB) from the lock point in the worst case. This is inside the 200 ppm of the lock row but takes most of its margin. A K_DCO nearer the planned 180 ppm, or a first-order noise shaper on the fractional bits into the DAC's LSB, would halve it.

Modulator start-up kicked the first settling run
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

In the first settling run with the transistor modulator, the integrator was enabled on the third full count, while the modulator was still leaving its start-up transient (the run began with uic, so the bias and the common-mode nodes started from zero). The count error of -11843 moved the code from 568 to 450, 25% of the way across the fine range. In the product the modulator runs through the band search before the loop is enabled, so the settling run now starts from an operating point with the integrators preset to the lock state of the open-loop run, and its first full count is valid.

Settling run too short for a 40-code step
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

What failed: the first settling run at tt started 48 codes slow (code 448 against a lock
code of 496.0) and ran 40 updates. The loop decays by about 0.87 an update (loop gain near
0.13, as planned), so after 39 updates the code stood at 495 with the dither and the lock
figure read -114 ppm, most of it the step's remainder (0.5 LSB is 109 ppm at 218.6 ppm an
LSB). Run: bench loop at tt, tt1 (codes 448 448 453 459 464 468 472 476
478 481 483 485 486 487 489 490 491 491 492 492 493 493 494 494 494 495 ... 495 496 496).

Fix: the preset starts 40 codes from lock, the least the model comparison allows, and the
run lasts 44 updates, which leaves about 0.13 LSB (30 ppm) of the step.

Settling run limit-cycling on a noisy fine curve
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

What failed: the second settling run at tt (tt2, 40 codes from lock, 44
updates) held codes 488 and 489 with the dither for 16 updates and read -264 ppm against
the 200 ppm row. Its oscillator took a tuning point at every code near lock, and those
points read 15.9830 MHz at code 488 and 16.0103 MHz at code 489, a step of 1,700 ppm
against the DAC's 217 ppm. Around lock the loop therefore saw about eight times its
planned gain and dithered between two codes far apart in frequency, and the mean over
four updates fell 264 ppm low. The open-loop target was not the cause: the five-count
mean (density 0.443726) and a later nine-count mean (0.443665, tt3) lie
32 ppm apart, although the rebuilt modulator's counts scatter by up to 86 counts (14481
to 14565) from one update to the next.

Fix: the oscillator is a least-squares cubic of ln f through all the fitted codes (Model agreement crashed on the fine curve), and the open-loop run lasts 12 updates with the target the mean of the last
nine counts (drift between the halves +16 ppm at tt). Not yet confirmed by a settling run.

Model agreement crashed on the fine curve
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

What failed: after the tt2 run the model's plant rejected the fitted lock band ("band 13
is not rising over at least two codes") because of the tuning scatter, so
step_mismatch_pct was not printed and bench loop exited 1.

Fix: the settling run and the model now take a least-squares cubic of ln f through every
fitted code (the grid and the codes on the settling path), and bench loop prints the rms
scatter of the points about it.

Model agreement at tt
^^^^^^^^^^^^^^^^^^^^^

The model's step response (illorc.model.step_response with a plant built from the bench's
own fits: the lock band's cubic, the bridge from benches/fit_bridge.sp by .ac, the
modulator gain KMU over the bridge slope, offset from the open-loop density) against the
codes of the settling run of tt2 (447 to 488): step_mismatch_pct 4.9.
Computed after the run from its files (the bench's own model step had crashed in that run,
see above), not yet printed by a bench loop run.

Settling step one code short of 40
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

What failed: in the CI run on a clean clone every corner's bench loop stopped after its settling run with "the step from 448 to 487.0 is under 40 codes" (tt, and 531 to 570 at slow, 412 to 451 at fast). The row model_agreement asks for a step of at least 40 LSB, and the preset stood exactly 40 codes below the rounded lock code of the fitted oscillator.

Cause: the settled code lands a code or two from the fitted lock code, because the oscillator is a cubic through scattered tuning points. A step of exactly 40 codes therefore ends at 39 or 40.

Fix: the preset starts 44 codes from lock. Because the command exited non-zero, that run also gave no power figure and no transistor check, so CI ended SIGNOFF FAIL on rows power and model_agreement.

Open-loop target
~~~~~~~~~~~~~~~~

Open-loop target taken before the modulator settled
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

At the slow and fast corners the settling runs locked 1502 ppm and 1901 ppm above their targets, while their transistor reference cycles agreed. The open-loop runs that set the target started saturated from the mid-supply presets and then drifted over about ten updates (17383 down to 17040 counts at slow, 15257 down to 14710 at fast), so the mean of their counts was taken before the density settled. At tt the same run settles within two updates. The open-loop run now lasts 24 updates and averages the last ten, and bench loop prints the drift between the two halves of those ten (loop_open_drift_ppm, 68 ppm at slow and -32 ppm at fast). The settling runs then locked at -9 ppm at slow and +125 ppm at fast (``make loop`` at those corners, schematic). Why the modulator takes this long to leave saturation at the process corners is not yet known, and its recovery comes with the crossing runs of the corners.

The cause is given under Recovery from saturation (L5, L11).

Demodulation phase searched the wrong way
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

The first loop runs at slow and fast found no phase_sel with a density inside 0.3 to 0.7. Both started from phase_sel 7, the tt value. The slow corner gave a density of 1 and the fast corner 0, and the search then stepped phase_sel the wrong way. A lower bridge phase moves the quadrature point later, so a density that is too high needs the later window pair (phase_sel up). The search now steps that way, and each corner starts from the phase_sel that its bridge phase gives: -10.8° at slow and +11.0° at fast (benches/wien.sp), against -0.5° at tt. Slow then found phase_sel 8 (density 0.52) and fast phase_sel 6 (0.45) at the first try.

Open-loop target noise
^^^^^^^^^^^^^^^^^^^^^^

The open-loop run at 16 MHz gives sinc3 counts that scatter by about 15 counts (0.00046 in
density, about 240 ppm through the modulator gain) from one update to the next: 14719
14695 14688 14688 14714 14700 at tt. The target is the mean of the last five counts, and
the difference between the means of their halves (loop_open_drift_ppm, 252 ppm at tt) is
this scatter, not a drift of the modulator, which settles within the first full count after
its reset.

Start of the transistor deck
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Transistor run started with the bias disabled
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

At ngspice's operating point the logic's outputs are still low, so the first transistor runs started with the bias disabled. The fine DAC's reference (1.14 µA into about 90 pF of unit gates) then took over 10 µs to recover, and the ring ran 10% below its bench frequency 2 to 3 µs after the start (13.95 against 15.53 MHz at band 13, code 456, from 3 µs runs of benches/loop.sp and benches/ring.sp at tt, schematic). The transistor runs now start every analog node from an operating point of the top computed with the logic's preset levels held at the kit buffers (benches/loop_op.sp), and the ten reference cycles begin 5 µs after the start, when the code step from the reset values has settled. Over the ten cycles the ring then runs 473 ppm below the fit of its bench at tt (loop_fit_error_ppm of bench loop), which is about two fine LSB and is taken up by the loop.

Modulator preset and bridge charge in the transistor run
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

Two transistor runs in lock gave no ones and nine ones in ten reference cycles against the expected five. In the first, every modulator node was forced to the static operating point except the integrator outputs, which put a wrong charge on the integrating capacitors. In the second, the bridge's series capacitors started at the static drive's half supply, and that charge drained into the modulator's virtual ground during the first microseconds. The modulator's inner nodes are now left to the operating point, and the bridge's inner nodes start at mid-supply, their running mean. The next run gave five ones.

Loop bench check
~~~~~~~~~~~~~~~~

A planted skew inside phasegen is invisible to the two-run check
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

What failed: the first planted demodulation delay sat inside a copy of blocks/phasegen.sp
(6 kohm and 100 fF after the demod flop: demod 1381/2015 ps after ck16 against 310/386 ps,
phasegen fit at tt). Bench loop measures the clock path with the same patched block, so
the settling twin carries the same delay and the charge check cannot see it. The check
compares the transistor deck with a model of its blocks, so only a delay that the block
benches do not measure can reach it.

Fix: tests/faults/demod_delay.patch puts about 1 ns (10 kohm into 100 fF) on the
demodulation route in the top netlist, between phasegen and the front end.

Transistor cycles and twin started out of step
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

What failed: in the first transistor run at tt (tt1, band 13, code 496,
ten cycles with a 16-code step after the seventh) the transistors gave bits 1001010011
against the twin's 0100110010, and the first integrator's net change over ten cycles
differed by 52.9 mV (+11,147 ppm against a 100 ppm tolerance). The count of 32 edges held
in every cycle (loop_count_errors 0). Three causes were found in the waveforms:

- The modulator reset (the band write) fell 0.88 us before the next cmp_ck edge on
  transistors and 1.81 us before it in the twin, so the two integrators started from
  different points of the drive period and never took the same decisions. The logic's
  reset values (band 0, code 1023) drove the transistor ring at 24 to 26 MHz for the first
  0.9 us, while the twin's oscillator ignores the band, so the divider reached the band
  write at another phase.
- The same reset values pulled the fine DAC away from the operating point, and the ring
  then crept from 16.0032 to 16.0157 MHz over 16 us (about 780 ppm), which the twin's
  constant frequency cannot follow.
- The per-cycle steps of int1 on transistors were irregular (-80 and -78 mV in some
  window-0 cycles against -114 mV in the rest), while the twin's stayed within 3 mV of
  +140 and -113 mV. The step of a cycle depends on the integrator's level at the
  chopper flips, so two runs that start in different states part for good.

Fix: the logic wrapper now holds the preset band and code on the analog inputs until the
presets are written (the logic's own reset values never reach the blocks), and waits for
a d32 edge before the band write, so the modulator reset falls at the same point of the
drive period in both runs. The reference cycles begin at the first cmp_ck edge after the
reset, and the code step follows the ten cycles instead of falling among them, so the
charge check covers cycles in lock only.

Run cost of that run: clock path fit 35 s, tuning 128 s (coarse 33, grid 22, path 72),
operating point 4 s, open loop 138 s, settling run 729 s (400,394 steps, 40 updates),
transistor deck 1,661 s (71,009 steps, 23.4 ms a step, 27 us), twin 9 s: 2,704 s in all.
Power in lock 0.378 mW. The transistor ring ran 766 ppm above the fit of its bench at
code 496 (loop_fit_error_ppm).

Second transistor run: still apart from the twin
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

What failed: with the preset band and code held from the start and the reset aligned to
d32 (tt2), the reset fell 1.502 us before the first reference cycle in
both decks, but the transistors gave int1 steps of -76.9 +141.8 -77.5 -76.6 +141.8 -111.3
-110.6 +172.7 +170.8 -149.8 (mV) against the twin's -113.6 -111.4 +141.6 +140.5 -112.7
-111.6 +141.1 -111.8 -110.9 +141.8, a net difference of 131 mV (+27,603 ppm). Both gave
four ones and every period held 32 edges. The ring still crept from 15.9639 to 15.9855
MHz over 22 us (+1,350 ppm) from the operating point with the preset levels, which the
twin's constant frequency does not follow (loop_fit_error_ppm -675).

Cause found so far: the twin's initial conditions named the bridge's inner nodes twice,
first at the static operating point (series capacitors charged to the rails, ns_p 1.8 V
and ns_n 0 V) and then at mid-supply. The transistor deck named them once, at
mid-supply. A series capacitor charged to the rail relaxes through the 500 kohm
virtual-ground resistors over several microseconds, so the two bridges started apart.

Fix: the twin's initial conditions leave the bridge's inner nodes to the mid-supply
lines alone. Rerun as the check alone at tt (tt3).

Third transistor run: the transistors' own steps wander
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

What failed: with the twin's bridge fixed, the check alone at tt (tt3,
python3 -m illorc.loop check --corner tt) still disagreed: charge +26,323 ppm (125.3 mV
over ten cycles), four ones in both, 32 edges in every period, step shift -32.8 mV on
transistors against -27.1 mV in the twin for a 320-code (+6.87%) step. The twin's int1
steps hold within 3 mV of +141 and -112 mV; the transistors' vary by about 35 mV from
cycle to cycle from the first cycle after the reset (-77.9 -113.2 -109.2 +172.4 +170.8
-114.6 -76.6 -147.7 +141.6 +170.7). The cmp_ck edges stay 251.5 to 252.0 ns after the d32
edges in every cycle, so the sampling instant and the logic's timing do not move. The
remaining differences between the decks are the ring, the fine DAC, the tsense block, the
transistor divider and retiming, and the bias shared by all of them (in the settling deck
the bias's other outputs feed static diodes). The cause is not found. Candidates to test
next: the pdsm bias current kicked through the shared bias by the ring and tsense (the
settling deck with the transistor tsense and ring on the same bias), and the demodulation
edges on transistors (save v(xtop.demod) and v(xtop.drive_p) in the transistor deck).

The cause was found later (Drive and demodulation edges half a period early on transistors).

Drive and demodulation edges half a period early on transistors
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

What failed: the transistor reference cycles of tt3 gave int1 steps that
moved by about 35 mV from cycle to cycle (charge +26,323 ppm against 100 ppm), while the twin's held within 3 mV of +141 and -112 mV.

Runs: schematic on the kit's models with the runner's development header at tt. The transistor decks of this note are copies of the deck of tt3 (python3 -m illorc.loop check --corner tt), cut to fewer drive periods and with more nodes saved, so their first cycles repeat that run exactly.

Cause: some falling edges of drive_p and demod come half a ck16 period early. The rising
edges follow their data by one ck16 period in every cycle, and so do most falling edges,
but three of five falling d32 edges reached drive_p at the next falling ck16 edge
instead of the next rising one. Run tr_short (the tt3 deck cut to 11.2 us, 28,829 steps,
495 s of CPU):

.. list-table::
   :header-rows: 1

   * - Edge
     - Delay to the output (ns)
   * - d32 rise to drive_p rise
     - 62.0 62.0 62.0 62.0 62.0 62.0
   * - d32 fall to drive_p fall
     - 62.2 29.4 29.2 62.1 29.2
   * - demod_pre rise to demod rise
     - 60.6 in every cycle
   * - demod_pre fall to demod fall
     - 60.7 60.7 60.6 60.7 27.9

An early drive fall moves about 31 ns of bridge charge into the other half of the drive
period, so int1 takes a kick of 25 to 37 mV in that cycle. The int1 waveforms match the
twin's to 2 mV up to the first early edge and part there.

The early edges are a time-step artefact, not a race in the flop. At the early edge the
solver stepped 0.39 ns and then 0.16 ns into the ck16 fall, and drive_p fell 0.22 ns after
ck16 began to fall, faster than the flop's own clock-to-output delay (0.38 ns) although
the data has to pass the master, the slave and three inverters. Part-way through a ck16
edge both latches of the flop conduct at dc, so a step that spans the edge lets the data
through. The flop's internal nodes carry a few fF, well under ngspice's default chgtol
(1e-14 C), so their truncation error never shortens the step. The edges that came out
right were crossed in steps of 20 to 110 ps.

Other evidence:

- The bias is not the path. In tr_short ipdsm stays within 701.6 to 702.6 mV (twin 701.4
  to 702.7 mV) and itsense is flat at 629.4 mV through every cycle.
- The chopper load does not move the edges. The transistor demod edges take 66 to 81 ps
  (10 to 90%) with the front end's 0.4 pF, against 69 ps in the twin.
- The phasegen block alone at tt with the loop's own ck16, d32 and demod_pre waveforms
  played back from tr_short (replay, t_max 20 ps) gives no early edge.
  Neither does a sweep of the ck16 fall from 0.19 to 1.25 ns (race).
- A phasegen copy whose flops take both clock phases from local inverters
  (tree/blocks/phasegen.sp, run tr_fixed) still gave early falling
  edges (29.3, 29.2 ns) at the same places, as expected for a time-step artefact. It is
  not proposed.

Fix: benches/loop.sp sets chgtol=1e-15 (default 1e-14). Run tr_chg15 (the tt3 deck cut to
6 us with that option): every falling edge follows its data by one ck16 period (d32 fall
to drive_p fall 62.1 ns at the three edges that came at 29 ns before, demod_pre fall to
demod fall 60.6 ns), and int1 in the first reference cycle stays within 3 mV of the twin
through the drive fall, where tr_short parted from it by 15 to 25 mV. The demodulation
edges themselves still show a short spike of 34 to 48 mV in the difference, because the
twin's edge is a fitted ramp, and it leaves no lasting step.

A tighter chgtol=1e-16 (tr_chg16, 43,829 steps, 857 s of CPU for 6 us) gives the same edges
and the same int1 within 0.2 mV away from the demodulation edges, so 1e-15 is enough.

Cost: 25,606 steps and 488 s of CPU for 6 us (81 s a microsecond) against 28,829 steps and
495 s for 11.2 us (44 s a microsecond) with the default, both at a machine load near 5. The
check's transistor deck (28.5 us) would rise from about 1,500 s to about 2,300 to 2,800 s.

Not yet shown: the full check (python3 -m illorc.loop check --corner tt) with the option.
The ten reference cycles and the charge figure against the 100 ppm tolerance remain to be
run. The remaining known differences between the decks are the ring's period, which
moves the demodulation edges against the drive by -191 to +416 ps from cycle to cycle on
transistors (2 ps in the twin, tr_short), and the front end's 0.4 pF on demod against the
42 fF of the phasegen bench (edges 66 to 81 ps against 69 ps, so not a visible cause).

A check with the local-inverter phasegen copy (python3 -m illorc.loop check --corner tt from
a copy of the tree, check_fixed) was stopped in its transistor deck once
tr_fixed had shown that the copy does not remove the early edges. Its clock path fit gave
drive_p 371/415 ps and demod 374/419 ps after ck16, 64 and 34 ps later than the block's.


The full check was then run with 1e-15 (see Transistor cycles against the twin, below), and the bench now sets chgtol=2e-15, the cheapest setting with a margin that removes the early edges (see Cost of bench loop).

Transistor cycles against the twin
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

What failed: with the early edges gone, the check still disagrees with its twin. ``python3 -m illorc.loop check`` with chgtol=1e-15 (ten cycles in lock, then two after a code step, schematic front end with its wire estimates) gave the following.

.. list-table::
   :header-rows: 1

   * - Corner
     - Charge against the twin (ppm)
     - int1 over ten cycles, transistors and twin (mV)
     - Shift a cycle after the step, transistors and twin (mV)
     - Transistor deck
   * - tt
     - +699
     - −104.2 and −107.5
     - −20.7 and −21.3
     - 131,703 steps, 2,447 s
   * - slow
     - +1,114
     - +74.0 and −109.2 (one more window 1)
     - −13.4 and −17.2
     - 127,873 steps, 2,274 s
   * - fast
     - +1,277
     - −233.5 and −242.1
     - −36.1 and −30.9
     - 141,343 steps, about 2,560 s

Every period counted 32 ck16 edges, and the step moved int1 the right way in both decks. The steps of single cycles now agree to about 1 mV (tt: −111.6 against −112.0 mV in window 0 and +141.4 against +141.2 mV in window 1, averaged over the cycles in each window). What is left is a gain of 0.2 to 0.4 mV a cycle at tt and about 0.8 mV at fast on the transistor side, in both windows alike, so it adds up over the ten cycles to 7 to 13 times the 100 ppm tolerance.

Cause: not found. A charge of 0.3 mV on 20 pF (6 fC a cycle) is what about 200 ps of skew between the drive and demodulation edges, or a small mismatch in the charge that the wide chopper gates inject at each demodulation edge, would give. Ruled out: the early edges (every edge follows its data by one ck16 period), the ring's period inside the drive period (from the tt deck: ±100 ppm from one ck16 period to the next, with no pattern tied to the drive), and a frequency error (the twin runs at the ring's own mean frequency). The fitted edges of the twin come from the phasegen bench with the front end as load but with a buffered ck16, and its demodulation edges are ramps of one fitted width. Still to test: the twin with the transistor deck's own drive and demodulation waveforms played back, which separates the edge timing from the injection.

The tolerance stayed at 100 ppm, and lock_ppm was withheld while lock_typical, lock_corners and loop_transistor_agreement stood in ``signoff/pending`` with these figures, until the mend of Twin one cycle behind the transistor cycles met them.

A later run at tt (``python3 -m illorc.loop check --corner tt``, run check9, extracted front end, chgtol=2e-15), after the clock path was fitted under the front end's real load (Clock path fitted under a light load), gave +939 ppm against +1,032 ppm in the CI run before. Every period counted 32 ck16 edges and the step moved int1 the right way (−20.6 mV on transistors, −15.0 mV in the twin). The int1 steps show how the first cycle differs. After the reset the twin takes one window-0 step (−120.0 mV) and then repeats the transistors' steps one cycle late (−117.3, +132.9, +131.8, −118.6 on transistors and −117.6, +132.9, +131.8, −118.6 in the twin). At the first counted cmp_ck edge, 1.5 µs after the reset in both decks, int1 stands at −159.7 mV on transistors and −60.8 mV in the twin, although the drive and cmp_ck edges keep the same phase in both (drive_p 0.19 µs before cmp_ck). In the steady cycles the steps agree within 0.1 to 0.3 mV a window. Why the transistor deck integrates one step more before its first counted edge was not found. A check that aligns the two bit sequences would judge the steady cycles alone, but that is a change of the check, and it was not made.

The cause was found later (Twin one cycle behind the transistor cycles).

Twin one cycle behind the transistor cycles
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

What failed: after the reset the twin's int1 steps repeated the transistor deck's one cycle late, so the eight summed cycles compared shifted sequences (+939 ppm at tt, run check9 above).

Cause: the two dividers counted in opposite directions. Each div32 stage is clocked by the rising output of the stage before, so d32 rises on the first ck16 edge after div_rst_n. The twin's behavioural stages were clocked by the inverted outputs, so its d32 rose 16 edges later. The wrapper writes the band (which pulses int_rst) on the first d32 rise after the presets, which on transistors was the second rise and in the twin the first, so the transistor bridge had been driven for one more period. The comparator decision during int_rst then differed (0 with int1 at +24.3 mV on transistors, 1 with −20.0 mV in the twin), the first part-cycle used the other window, and the twin ran one window behind from then on. Short decks of three cycles at tt (runs before_tr, before_tw_f and after_tw_f) gave int1 at the first counted cmp_ck edge of −159.7 mV on transistors, −60.7 mV in the twin before the fix and −161.2 mV after it.

Fix: the twin's divider stages are clocked by the previous stage's true output (benches/settle.sp), so both decks start the drive on the same ck16 edge. The check itself is unchanged.

With both decks converged and aligned the check agrees within +51, +89 and +56 ppm at tt, slow and fast (``python3 -m illorc.loop check``, runs check1), and the planted 1 ns demodulation delay still fails it at +920 ppm (``make loop-fault`` at tt).

Twin one cycle behind at slow after the amplifier's raise
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

What failed: in the CI run of commit bdc3113 the ten transistor cycles at slow disagreed with their twin by +411 ppm of charge, so lock_ppm was withheld there. The bits were 0110011001 on transistors and 0011001100 in the twin, and the int1 steps of the twin repeated those of the transistors one cycle late. tt and fast agreed (+88.5 and +88.2 ppm, the same bits in both decks).

Cause: the comparator's decision in the frame of the integrator reset, and the decisions after it. Its cmp_ck fall comes while int_rst is high, with int1 at −32.8 mV on transistors and −24.2 mV in the twin, and the decision came out 0 and 1. The first counted cycle then used the other window in the twin. The decks start alike, but a decision taken on a state so near zero follows any small difference between them, here the first amplifier's new response during the reset.

A first attempt, not kept, had the logic take the early window for any decision within five ck16 cycles of int_rst (run check_slow). Both decks then reached the next decision with int1 within 0.4 mV of each other (−73.0 and −72.6 mV), and that decision still came out 0 and 1, so the bits ran in antiphase (0110011001 against 1001100110, +143 ppm). A delta-sigma modulator keeps its state near the comparator's threshold, so a twin that takes its own decisions cannot be held to the transistors' sequence by its start alone.

With the twin taking the transistors' decisions (below), the check at slow gave +114 ppm (run check_slow2). The steps of the first two cycles differed by 0.4 and 0.3 mV and the later ones by 0.1 mV or less. The transistor ring was still speeding up through the counted cycles, by 960 ppm in the drive period before them and by 100 to 300 ppm a period after, while the twin runs at their mean frequency. The open band groups' bottom plates start at 0 V in the operating point and are pumped up by their switch junctions over tens of microseconds, the effect that the ring bench's start already avoids (Ring bench read 0.1% to 1.4% low at band 0 after start).

Fix: two changes to the decks, and the transistor deck's finer step limit below, none to the design or the check.

- The twin's logic takes the transistor deck's decisions. The logic wrapper (benches/cosim/loop_logic.sv) records every decision that the logic takes (logic_bits.txt) and, in a deck given a replay.txt, feeds the recorded bits to the logic in place of bit_wb. Both decks then integrate the same windows in every cycle. The twin's own comparator still decides, and its ones are held within 2 of the transistors'. Bench loop stops with an error when the twin's decisions differ from the record or fall in another drive period.
- The transistor deck starts the ring running with its plates at their running level, as the ring bench does (``ring_running`` in illorc/loop_reference.py).

The transistor ring then holds its frequency within 20 ppm from the fourth drive period on, and the check at slow gives +59 ppm, with every step before the code step within 0.1 mV of the twin's (run check_slow3). Halving the twin's step limit to 1.25 ns moved the charge by −2.8 ppm (run halve_twin_slow, and −4.1 and −4.3 ppm at tt and fast on the decks of the CI run of commit 20c38cd, runs halve_twin_tt and halve_twin_fast), and halving the transistor deck's to 0.3125 ns moved it by +15.9 ppm (run halve_tr_slow, 114,540 steps against 79,540, the ring itself moving by +357 ppm, which the twin follows), both under the fifth of the 100 ppm tolerance. At tt the same halving of the transistor deck moved it by −34.7 ppm, so the deck runs at 0.3125 ns since (Transistor deck step limit). The planted 1 ns demodulation delay gives +961 ppm at tt with the deck at 0.625 ns and +956 ppm at 0.3125 ns, and fails the check (``make loop-fault``, runs fault_tt and fault2_tt).

Found on the way: the settled transistor ring runs 0.80% above the tuning fit at slow (16.128 against 16.000 MHz at band 3, code 571, loop_fit_error_ppm), because ``benches/fit_tuning.sp`` also starts the plates from the operating point and measures within three periods (``signoff/pending``, tuning_plate_start).

Step limits
~~~~~~~~~~~

Twin not converged at 20 ns
^^^^^^^^^^^^^^^^^^^^^^^^^^^

What failed: the twin ran at the settling run's 20 ns step limit, at which its charge over the eight cycles before the step moved by −295 ppm a cycle against a 1 ns limit at tt (−402 and −230 ppm against 1.25 ns at slow and fast).

The ladder at tt, on the twin as the check sets it up (same presets and step, the transistor ring's frequencies, old divider), with the charge as ``measure.charge_ppm`` gives it:

.. list-table::
   :header-rows: 1

   * - Step limit (ns)
     - Steps
     - CPU (s)
     - Charge against 1 ns (ppm a cycle)
     - Move when halved (ppm)
   * - 20
     - 4,919
     - 28.7
     - −295.1
     - −130.9
   * - 10
     - 6,199
     - 27.2
     - −164.1
     - −137.3
   * - 5
     - 9,005
     - 34.1
     - −26.8
     - −26.4
   * - 2.5
     - 15,003
     - 59.0
     - −0.4
     - −0.9
   * - 1.25
     - 26,959
     - 113.8
     - +0.6
     -
   * - 1
     - 32,992
     - 108.5
     - 0
     -

At 2.5 ns a tighter reltol (1e-4) or chgtol (1e-15) moved the charge by 5 ppm or less. With the divider mended, halving 2.5 ns moved it by −3.5, −3.1 and +12.1 ppm at tt, slow and fast, and halving 5 ns by −33.4 ppm at tt.

Fix: the twin runs at 2.5 ns (TWIN_T_MAX in illorc/loop_reference.py), about 50 to 100 s of CPU a corner.

Transistor deck step limit
^^^^^^^^^^^^^^^^^^^^^^^^^^

What failed: with phasegen retiming on the falling ck16 edge, the transistor deck at its old 1.25 ns step limit and the default chgtol counted 24 to 29 ck16 edges a drive period at tt (run ``tr_tt_1.25n_-``, 76,846 steps). The ck16 periods were normal and the d32 periods short (1.47 to 1.78 µs), so the divider's toggle stages passed extra edges. Each toggle stage samples its own inverted output, launched on its own clock edge, and ngspice stepped across the edge with both latches open, the artefact that chgtol = 2e-15 had hidden in phasegen before.

The ladder at tt (ten cycles and the step, the twin at 2.5 ns run against each deck at its own ring frequency):

.. list-table::
   :header-rows: 1

   * - Step limit, chgtol
     - Steps
     - CPU (s)
     - Counts of 32
     - Ring frequency (MHz)
     - Charge against the twin (ppm)
   * - 1.25 ns, default
     - 76,846
     - 2,911
     - none
     - 15.95997
     -
   * - 1.25 ns, 2e-15
     - 109,828
     - 3,625
     - every period
     - 15.97484
     - +78.9
   * - 0.625 ns, default
     - 86,287
     - 2,650
     - every period
     - 15.98679
     - +51.0
   * - 0.3125 ns, default
     - 124,137
     - 3,466
     - every period
     - 15.99353
     - +43.7

Halving 0.625 ns moved the charge against the twin by −7.3 ppm, under the fifth of the 100 ppm tolerance, while halving 1.25 ns (at chgtol 2e-15) moved it by −28 ppm. The ring's own frequency moves by +750 and +421 ppm from one limit to the next, so its per-cycle charge alone (about 0.2 mV a cycle for 421 ppm) is not converged at these limits. The check is not affected, because the twin runs at the frequency that the transistor ring gave, so the figure compared against the tolerance is the difference between the decks. The CPU figures come from a machine running seven ngspice processes, about 2.2 times the 14.5 ms a step of a lightly loaded one.

Fix: the transistor deck runs at 0.625 ns with the default chgtol (TRANSISTOR_T_MAX in illorc/loop_reference.py, benches/loop.sp), 22% fewer steps than 1.25 ns at 2e-15.

With the first amplifier raised, the twin taking the transistors' decisions and the ring started at its running level (Twin one cycle behind at slow after the amplifier's raise), 0.625 ns no longer held at tt. The ladder was repeated with the deck as bench loop builds it:

.. list-table::
   :header-rows: 1

   * - Corner, step limit
     - Steps
     - Ring frequency (MHz)
     - Charge against the twin (ppm)
     - Run
   * - tt, 0.625 ns
     - 81,519
     - 16.04808
     - +98.0
     - CI run of commit 20c38cd
   * - tt, 0.3125 ns
     - 117,021
     - 16.06533
     - +63.3
     - halve_tr_tt, and CI run of commit 8f123a4
   * - tt, 0.15625 ns
     - 190,575
     - 16.05903
     - +67.9
     - halve2_tr_tt
   * - slow, 0.625 ns
     - 79,540
     - 16.12790
     - +59.0
     - check_slow3
   * - slow, 0.3125 ns
     - 114,540
     - 16.13375
     - +74.9
     - halve_tr_slow, and CI run of commit 8f123a4
   * - fast, 0.625 ns
     - 84,503
     - 16.00786
     - +81.4
     - CI run of commit 20c38cd
   * - fast, 0.3125 ns
     - 119,514
     - 16.02074
     - +51.3
     - CI run of commit 8f123a4
   * - fast, 0.15625 ns
     - 193,706
     - 16.01867
     - +62.2
     - halve2_tr_fast

Halving 0.625 ns moved the charge by −34.7, +15.9 and −30.1 ppm at tt, slow and fast, and halving 0.3125 ns moved it by +4.6 ppm at tt and +10.9 ppm at fast. Slow was not run at 0.15625 ns. The decks run outside CI took 8.6, 7.4, 6.2 and 6.1 ms a step (halve_tr_slow, halve_tr_tt, halve2_tr_tt and halve2_tr_fast), each with no other simulation beside it.

Fix: the transistor deck runs at 0.3125 ns (TRANSISTOR_T_MAX), about 44% more steps than at 0.625 ns.

Layout and extraction
---------------------

Front end drawing
~~~~~~~~~~~~~~~~~

MIM top plates reached by a full met4 sheet
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

The first drawing covered each MIM plate with a met4 sheet over a via3 array on a 4 µm grid.
Magic's extraction counts met4 over the plate as met4-to-met3 overlap wiring (84 aF/µm² plus
sidewall), although the plate sits at the met4 potential and shields it, so the capacitance
was counted twice: 842 fF between top_p and int1p (4.2% of 20 pF), 213 fF between mid_p and
ns_p and 226 fF between mid_p and vss (4.3% and 4.5% of 5 pF), 3188 fF of wiring in all. Straps
of met4 0.6 µm wide over every via column still left 446 fF on the 20 pF plates, mostly
sidewall. Fix: one row of via3 under a single met4 bar along one edge of each plate. After
the fix, 15.9 fF between top_p and int1p and 687 fF of wiring in all. Shown by
``signoff extract`` on a configuration equal to signoff/frontend.toml, netlist
build/extracted/frontend.spice, summed per net pair.

LVS refuses the schematic's wire estimates
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

``signoff run signoff/frontend.toml --only lvs,pex`` failed with "the schematic holds ideal
elements, which can't be drawn: cw_ns_p, cw_ns_n, cw_mid_p, cw_mid_n, cw_vg_p and 9 more".
blocks/frontend.sp still carries its fourteen cw_* wire estimates, which must go once the
block is drawn. A copy of blocks/frontend.sp without the fourteen lines (scratch, outside the
project) matched uniquely, and a whole ``signoff run`` on a configuration pointing at that copy
passed (DRC, LVS, extraction, slope at three corners, fault caught). The committed
configuration still fails lvs, and with it faults, until the lines are removed.

Fix: the fourteen cw_* lines are removed from blocks/frontend.sp.

Two contacts instead of three on each resistor head
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

cut_positions() counted the cuts that fit with a floor division, and for the resistor heads
(three 0.19 µm slots at 0.34 µm spacing in 1.25 µm, an exact fit) floating-point rounding gave
1.9999, so every head had two slots. The kit's model expects three on a 1.41 µm head
(num_con_row). DRC, LVS and extraction passed with two, and the geometry test
(tests/test_layout.py, six slots a segment) caught it. Fix: a 1e-6 tolerance in the count.
DRC, LVS and extraction pass with three.

Extraction in the loop
~~~~~~~~~~~~~~~~~~~~~~

Front end extraction in the loop
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

Benches model and loop simulate the front end's extraction since it was drawn. What moved, schematic with its wire estimates against the extraction (bench model and bench loop in CI runs):

.. list-table::
   :header-rows: 1

   * - Figure
     - Schematic front end (tt, slow, fast)
     - Extracted front end (tt, slow, fast)
   * - Open-loop density at 16 MHz (bench loop)
     - 0.4437, 0.4597, 0.3609
     - 0.4746, 0.4909, 0.3931
   * - Settling-run lock error (ppm, bench loop)
     - −17.9, −11.3, −38.8
     - −69, −86, −58
   * - Modulator gain Kµ at the trimmed window (model)
     - 1.71 at tt (plant file of tt)
     - 1.72, 1.71, 1.75
   * - Frequency error after trim (ppm, model)
     - 4214, 4226, 4188
     - 4164, 4175, 4138
   * - Lock from cold start (ms, model)
     - 4.21, 4.78, 3.71
     - 4.21, 4.84, 3.64
   * - Closed-loop bandwidth (Hz, model)
     - 360, 361, 359
     - 361, 363, 358
   * - Fine headroom (%, model)
     - 4.8, 2.1, 27.9
     - 4.8, 2.1, 28.0

The density at 16 MHz rose by about 0.031 at every corner, about 1.8% of frequency at Kµ = 1.7. Two causes were found in the extraction: each arm is four drawn segments with a head each, about 0.66 kΩ more than the single device of the schematic (1%), and the virtual grounds and top plates carry 34 and 50 fF against the 20 and 10 fF that were estimated (doc/design_review.rst, D2 and D3). The trim takes up such a shift of the bridge's phase, and the model's rows moved by less than 2%. The settling runs lock 20 to 75 ppm further below their target than before. That stays inside the lock row, and its cause was not traced: the run's four-update mean carries the dither and the update's own ripple, and the drawn front end's extra virtual-ground load raises the modulator's supply and load sensitivity (pdsm_supply).

Logic flow
----------

Flow runs and reports
~~~~~~~~~~~~~~~~~~~~~

Flow run aborted by its own driver
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

The first end-to-end run of ``flow/run.sh`` (old RTL, before spread.sv)
finished every stage of the flow (6_final.gds written, 0 routing violations,
0 antenna violations after the router's repair) but the driver exited with
status 2 ("unexpected EOF while looking for matching quote"). The driver
file was rewritten while bash was still reading it, so bash read a torn
script after make returned. Fix: never edit the driver while a run is going.
Cost of that run: 3,805 s user and 48 s system CPU, 35 min 16 s wall at
NUM_CORES=2 on a loaded machine (load 14 on 8 cores), detailed routing
alone 32 min 25 s of CPU (/usr/bin/time on ``bash flow/run.sh``).

The run had no per-corner slack: with CORNERS = slow fast the flow's metrics
(``logs/*/6_report.json``) carry only the worst slack over both corners, and its
report files only the single worst path. Fix: the driver writes a
POST_FINAL_REPORT_TCL hook into build/flow that runs report_worst_slack
-corner for each corner on the final parasitics into 6_corners.rpt.

Corner report rejected by OpenSTA
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

The first corner hook called ``report_worst_slack -corner slow``. The
OpenROAD on this machine (26Q2) has moved corners to scenes, and its
report_worst_slack takes neither -corner nor -scene: the final report
stopped with STA-0562 ("-corner is not a known keyword or flag") after the
whole flow had run (second full run, 4,310 s user CPU, 39 min 55 s wall).
Fix: the hook prints ``sta::worst_slack -max|-min -scene NAME`` itself.

The failed final report left logs/.../6_report.log behind, and the next
``make`` counted the stage as done, so the stale 6_corners.rpt holding the
error message was read again. illorc.flow_report refused it (unparsed line,
exit 1), as it should. Fix: the driver deletes 6_report.log and
6_corners.rpt before every run, so the final report (about 55 s of CPU) always
runs on the layout in build/flow.

RTL changed under the flow
^^^^^^^^^^^^^^^^^^^^^^^^^^

rtl/spread.sv and changes to illorc_logic.sv, regs.sv and tcomp.sv arrived
between the first and second runs; ORFS saw the new sources and ran the whole
flow again. The spread generator holds the worst setup path of the routed
layout (spread_0.integ3 to spread_0.offset, 1.33 ns at ss_100C_1v60 against
27.24 ns), and the design grew from 9,682 to 11,633 cells after synthesis.

CI cost
-------

Bench loop
~~~~~~~~~~

Full transistor loop too slow for a settled run
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

The plan assumed 1 to 2 ms of CPU a time step for the whole transistor deck. A 5 µs run of the deck with every block on transistors and the logic in d_cosim (benches/loop.sp at tt, schematic) took 13.8 k steps and 182 s of CPU at tt (13 ms a step, about 170 steps a ck16 cycle), because every one of its 412 kit MOSFETs costs about 11 µs a step. A settled run of about 2 ms would take more than 5 hours a corner.

The loop bench therefore uses the two-run arrangement. The settling run keeps the bias, Wien bridge and modulator on transistors, with the logic in d_cosim, and replaces the ring, fine DAC, divider and retiming flops by behavioural models. The oscillator is fitted to the transistor ring bench at the same corner, and the divider and retiming flops are ideal flops with fixed delays. Ten reference cycles (drive periods) on transistors alone follow, started in lock from the open-loop run's end state. They show a count of 32 ck16 edges in every drive period, a bit count that matches the target density, and more ones when the ring is stepped about 12% fast, which is the correction sign.

Transistor deck cost
^^^^^^^^^^^^^^^^^^^^

What failed: with the rebuilt blocks (fine DAC with its decoder 148 MOSFETs, 538 block
MOSFETs and 26 kit cells in all) the transistor deck costs 27.7 ms of CPU a time step and
takes about 178 steps a ck16 cycle, about 95 s of CPU per microsecond of loop time (1.5 us
run at tt, schematic, band 13, code 456, machine load about 5). The plan assumed 14 ms a step.

Options tried on the same 1.5 us run:

.. list-table::
   :header-rows: 1

   * - Option
     - Steps
     - CPU (s)
     - ck16 (MHz)
   * - trap, t_max 1.25 ns
     - 5146
     - 142.5
     - 19.2973
   * - t_max 2.5 ns
     - 5151
     - 162.4
     - 19.3051
   * - trtol 15
     - 5159
     - 160.7
     - 19.2954
   * - reltol 3e-3
     - 2673
     - 115.7
     - 19.2620
   * - KLU
     - 5153
     - 117.0
     - 19.2985

The step count is set by the circuit's edges, not by t_max or the truncation error. A
relaxed reltol halves the steps but moves the ring by 0.18%. KLU saves 18% with the same
result, so the transistor deck uses it. KLU makes the smaller settling deck slower (19.4
against 15.9 s for 60 us), so that deck keeps the default solver.

Cost of bench loop
^^^^^^^^^^^^^^^^^^

What failed: the budget of 150 core-minutes for all of CI. Bench loop cost about 2,750 s of CPU a corner with the default chgtol, and about 3,000 s with the chgtol that the transistor deck needs (see Drive and demodulation edges half a period early on transistors), of which the transistor deck is about 2,000 s at 18 to 20 ms a step, the settling run about 790 s at 0.3 ms a step, the open-loop run about 210 s and the clock path and oscillator fits about 80 s. With bench model (about 300 s a corner and 170 s a sample), the faults and the flow, CI would need about 210 core-minutes, and on a two-core machine it would reach CI's limit of 120 minutes.

Attempts, each on a short copy of a deck from the runs named, schematic at tt:

.. list-table::
   :header-rows: 1

   * - Change
     - Run
     - Result
   * - Device bypass (``bypass=1``) on the transistor deck
     - tr_chg15 (6 µs, chgtol=1e-15) against the same deck with bypass
     - 384 s against 488 s of CPU for the same 25,6xx steps, but int1 moved by up to 1.3 mV during the reset and by 0.2 to 0.5 mV after it, as much as the check's tolerance over eight cycles (0.38 mV). Not used.
   * - KLU on the settling deck
     - the settling deck of tt cut to 200 µs
     - no gain: factor and solve are under a tenth of its CPU, which goes into device evaluation. Not used.
   * - Settling deck with a 100 ns step limit instead of 20 ns
     - the same 200 µs deck
     - 27,967 points against 32,071, no lower CPU at the load of the moment, and int1 at 200 µs 21 mV off the 20 ns run. Not used.
   * - ``newtrunc`` (voltage-based truncation) instead of a smaller chgtol
     - tr_short (11.2 µs, default chgtol)
     - the same 28,829 steps and the same three early edges. Not used.
   * - chgtol of 5e-15, 3e-15 and 2e-15
     - tr_short
     - 34,579, 37,807 and 40,681 steps against 28,829 with the default. 5e-15 still lets one falling edge through 29.0 ns early, 3e-15 and 2e-15 pass every edge. The bench uses 2e-15, so the setting keeps a margin of 1.5 from the last one that passed.
   * - Open-loop run of 8 updates averaged over 5 instead of 12 over 9
     - the no-dither runs of tt, slow and fast
     - the target density moved by 0.00006 (about 33 ppm) at tt, because the first averaged counts still carry the start. Reverted.
   * - One transistor deck a corner of ten cycles with the code step in the last two, instead of ten in lock and two more after the step
     - bench loop
     - 26.5 µs instead of 30.5 µs of transistor time. The charge is judged over the eight cycles before the step.

Fix: the deck of ten cycles stays, with chgtol=2e-15. Because the charge check is unmet at every corner, bench loop runs the transistor deck at tt alone in CI, where it also gives the power row, and ``make loop-check`` runs it at every corner outside CI. The row ci_budget stays in ``signoff/pending`` with the figures of the last CI run.

The CI run with that arrangement and the drawn front end still took 72.9 minutes and 167 core-minutes. Bench loop at tt alone was 3,482 s of CPU in one process (transistor deck 1,904 s, settling run 1,159 s at 2.6 ms a step, open-loop run 315 s), and bench loop at slow and fast about 1,600 s each. Further attempts, on the settling deck of that run (extracted front end, tt):

.. list-table::
   :header-rows: 1

   * - Change
     - Run
     - Result
   * - Divider delay of 1 ps or 10 ns instead of 254 ps, and trtol=15
     - the open-loop deck cut to 40 µs
     - 6,293 steps in every case. The steps come in clusters of 30 to 40 after each analog edge (drive, demodulation, cmp_ck, bit_wb), about 315 a drive period, and the digital events between them cost none. Not used.
   * - KLU, run side by side with the same deck without it
     - the open-loop deck cut to 100 µs
     - 15,668 steps and 37.1 s against 15,642 steps and 37.4 s, int1 at the cmp_ck edges within 0.4 mV. Not used.
   * - Settling run of 34 updates instead of 44
     - bench loop at tt (run loop8)
     - settling lock −148 ppm against −69 ppm. With a 361 Hz bandwidth the loop's time constant is about 7 updates, so 33 updates leave e^−4.8 of the 44-code step, about 0.36 LSB or 80 ppm. Reverted.

Fix: bench loop runs no ten-cycle deck in CI while its check is unmet, and leaves it to ``make loop-check`` at every corner, so lock_ppm stays withheld as before. A deck of two cycles on transistors in lock gives the power row and the ck16 count at tt (647 s in run loop8). It and the open-loop run start beside the settling run in their own ngspice processes. The settling run therefore starts from the target density that the open-loop run gave in the last CI run, and is run again from the new density when the open-loop run moves by more than 0.0003 (about 170 ppm, where a 10% error in the modulator gain costs 17 ppm).

The CI run with this arrangement took 34.6 minutes on 8 cores and 133 core-minutes (user 7,863 s, system 141 s). Bench loop took 2,280 s of CPU at tt and about 22 minutes of wall time at each corner, so CI meets its 150 core-minutes but still misses its 30 minutes (ci_budget in ``signoff/pending``).

Cost of bench loop with the reference cycles at every corner
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

What failed: CI's budget. With the ten reference cycles at every corner, CI on a clean clone took 80 minutes and 337 core-minutes against 45 and 180, and bench loop alone 254 core-minutes (README, CI record of commit 8922387). The transistor deck took 2,499 to 3,067 s a corner at 30.8 ms a step. A copy of the tt deck cut to 4 µs took 25 ms a step with nothing else running (12,936 steps and 66,437 iterations, 77% of its CPU in device evaluation), so the load of CI explains only a fifth of the cost. The deck held 809 MOSFETs: 669 in the blocks, of which 96 are the front end's extracted fingers, and 140 in 22 kit buffers and 4 kit inverters at the logic's ports.

Attempts, each on the tt check (``python3 -m illorc.loop check --corner tt``, schematic blocks with the extracted front end, runs budget_e1 to budget_e4, four at a time beside two other ngspice processes):

.. list-table::
   :header-rows: 1

   * - Change
     - Run
     - Transistor deck, steps and CPU (s)
     - Charge against the twin (ppm)
   * - The band, fine, bias_en and out_en bits (static over the run but for the code step) driven by the bridge straight onto their gates instead of through 17 kit buffers, and the deck stopped at 25.0 instead of 26.5 µs, about 0.4 µs after the last counted cycle at tt
     - budget_e1
     - 81,197, 2,062
     - +64.0 (+51.0 in CI before)
   * - The same with vntol=1e-5 and abstol=1e-11
     - budget_e2
     - 81,284, 2,029
     - +69.2
   * - The same with reltol=2e-3
     - budget_e3
     - 65,606, 1,668
     - +241.5, and its bits differed from the twin's in five of the eight cycles. Not used.
   * - budget_e1 with the front end's parallel fingers joined (same nets, model, W and L) into one instance each with m, the junction areas and perimeters kept as totals per net
     - budget_e4
     - 81,172, 1,761
     - +75.9

The joined fingers leave 16 of the front end's 96 MOSFETs. The open-loop run of the same check took 312 s against 555 s and gave a density of 0.474335 against 0.474396. The two open-loop runs' int1 at the comparator edges differed by at most 0.30 mV over the 261 cycles before their bitstreams parted (a bounded difference, not a drift), which is the scatter of the 20 ns deck itself, and the twin took 26 s against 48 s. The static bits and the joined fingers each moved the charge by 12 to 13 ppm, inside the fifth of the 100 ppm tolerance, as the change of step sequence moves it. The looser vntol and abstol saved 2% and reltol 2e-3 failed the check, so neither is used.

The step-limit ladders of the twin and the transistor deck (Twin not converged at 20 ns, Transistor deck step limit) were not repeated after these changes or after the first amplifier's raise, so their limits rest on the ladders made before.

Fix: the static bits go straight from the bridge, the deck stops at 25.0 µs, and every deck joins the extracted fingers of the drawn front end as it is assembled (``spice.merge_fingers``, tested in ``tests/test_spice.py``). Bench loop also starts the transistor deck before the clock path fit ends, which only the twin, the settling run and the open-loop run need, and bench model runs the range sweep in its own ngspice process beside the clock path, bridge, modulator and sensor analyses. The CI figures stand in the README and in ``signoff/pending`` (ci_budget).

Bench model
~~~~~~~~~~~

Cost of the first complete fits
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

The first ``--write-plant`` runs cost 406 s at tt, 434 s at slow and 442 s at fast
(range 209 to 252 s, fine curve and drift 60 to 89 s, phasegen 45 to 57 s, modulator 47
to 55 s, sensor 13 to 22 s, bridge under 1 s), against the 5 CPU-minutes that bench model
has for every analysis and the model together. Three changes brought the cost down
without moving the figures, each checked on a frozen copy of the blocks:

- Tuning points with ``trtol=1`` at the default ``reltol``, 3.5 periods and the last two
  measured: band 0 code 1023 read 26.806 and 26.816 MHz, band 31 code 0 9.627 and 9.629
  MHz (-0.15% and -0.13% against the reference), at about 1.5 s a point against 2.5 to
  3 s (run ``speed1``).
- Phasegen with a 200 ps maximum step instead of 50 ps: the skew moved by 2 to 4 ps, which
  is 10 to 20 ppm of frequency, at a quarter of the cost (run ``pg_speed``).
- Modulator with a 10 ns maximum step instead of 5 ns: gain 2.5417 against 2.5406 per
  rad, offset -0.09237 against -0.09239, at 27 s against 41.5 s (runs ``pdsm_5n`` and
  ``pdsm_10n``).

The fine curve went from every 64 codes to every 128 codes and the drift grid reuses the
lock code's point of the fine curve, so that part runs 16 points instead of 26.

The sensor transient with a 50 ns maximum step gives the same density as with 20 ns
(0.39064 against 0.39059 over 64 bits at tt) at 12 s against 15.7 s (run ``sens_speed``).
A tuning point's cost hardly depends on the step count: 24, 30 and 40 steps a period cost
21 to 26 s for eight points, because the truncation-error control sets the steps (runs
``steps24`` to ``steps40``, tt).

Fast corner over the budget
^^^^^^^^^^^^^^^^^^^^^^^^^^^

With the changes of Cost of the first complete fits, Fine curve mixed two versions of the ring, Modulator fit near saturation and Reset recovery counted the bridge's start, bench model's block analyses cost 240 s at tt, 221 s at slow and
262 s at fast, of which the range took 127 to 169 s (model runs of 14:41 to 14:53). With
the jitter estimate's 60 s the fast corner passes 5 CPU-minutes. The tuning points now
run 3 periods instead of 3.5: the two measured periods start after the first rise in
either case, the frequencies agree within 0.16%, and 32 points cost 51.7 s against
67.6 s (runs ``len3`` and ``len3.5``, tt, frozen blocks).

After the shorter points the fast corner still costs most: 272 s of block analyses against
186 s at tt and 194 s at slow (``--write-plant`` runs of 14:56 to 15:08), because a point
at ff and -40 C takes about 1.7 times the time steps and Newton iterations of one at tt
(1,222 against 756 time points and 4,997 against 2,980 iterations for two points, runs
``tp_fast`` and ``tp_tt``). Gear integration cost 15% less but read 0.2% to 0.3% higher,
and ``trtol=3`` left a point unsettled (run ``opt_fast``), so neither was taken. With the
jitter estimate the fast corner's bench model stays about 10% over 5 CPU-minutes.

A range point measured over one period instead of two (2.6 periods run) saved only 11% to
13% (56 s against 64 s for 22 points at fast, 44 s against 50 s at tt) and moved the
frequencies by up to 0.18%, so the range keeps two measured periods (runs ``per_fast``
and ``per_tt``, frozen blocks).

Final plant files
^^^^^^^^^^^^^^^^^

``tests/cases/plant_{tt,slow,fast}.json`` were written from 15:51 to 16:04 by
``python3 -m illorc.fits --write-plant CORNER`` on one snapshot of blocks/ (checked
unchanged by md5 after the runs), at 173 s, 200 s and 231 s of CPU. The model's report
runs on all three.

Cost of the tuning points
^^^^^^^^^^^^^^^^^^^^^^^^^

What failed: bench model's budget of 300 s of CPU a run (model_cpu). Its largest part is the range sweep of ``benches/fit_tuning.sp``, 64 points at about 2 s each although a point runs three periods at 40 steps a period.

Cause: the step is set by the truncation error at trtol=1, not by the step limit, so a point takes about 444 time points (31% of them rejected) and 1,770 Newton iterations, of which the operating point is 1.6% at tt. At fast the direct operating point fails at every point and gmin stepping takes 17% of the iterations. The deck also kept every node of every point in memory.

Attempts, each on all 64 range points at tt unless named (schematic, runs in the t9 folder, CPU on a loaded machine, which moved repeats of one deck by up to 30%):

.. list-table::
   :header-rows: 1

   * - Change
     - CPU (s)
     - Largest move of a point
   * - none
     - 85 to 98, mean 91
     -
   * - ``.save v(ck16)``
     - 56 to 84, mean 71
     - none, at tt, at fast and at the 17 fine points of tt
   * - KLU
     - 73
     - 0.062%
   * - KLU and a ``.nodeset`` of eight bias and DAC nodes
     - 74 at tt, 95 at fast against 107
     - 0.048%
   * - ck16 preset to rise first, 2.5 periods
     - 170 (127 transients, the drift check rejected the first period)
     - 0.083%
   * - ``stop when time`` and ``resume`` to end each point after its last rise
     - not finished: the stop set a breakpoint, which changed the step sequence, and the first point stayed unsettled after six tries
     -

Any change to the step sequence (solver, operating point, first guess, stop time) moves some points by 0.04 to 0.08%, which is the deck's own scatter, so only the ``.save`` was taken. In the CI run that followed, bench model took 237, 227 and 263 s at tt, slow and fast and 112 to 118 s a sample, inside its budget (the previous CI run gave 328 to 366 s on a more heavily loaded machine).

Found on the way: against a reference with the step limit at a tenth and six periods (bands 0 to 15 at code 0, tt), the deck reads 0.163% low on average (0.126 to 0.194%), 0.12% from the step and 0.04% from the start-up left in the measured periods. The range rows keep margins of over 2% (slowest band at code 0 at fast 14.33 MHz against 14.7 MHz), so the bias is recorded and not corrected.

Logic bench run time
~~~~~~~~~~~~~~~~~~~~

Cost of the closed-loop bench in Icarus
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

What failed: the first cold-start cases ran at about 35,000 ck16 cycles a second in Icarus (three cold starts of 8 ms, 19 s), which puts the whole bench near 200 CPU-seconds.

Fix: the bench runs on Verilator where it is installed (build about 30 CPU-seconds, then about a quarter of Icarus's time), with Icarus as the other choice. The reset test stays in Icarus.

Run: whole bench, nominal plants, Verilator: 65 CPU-seconds (62 s user, 2 s system).

Routed flow
~~~~~~~~~~~

Flow cost
^^^^^^^^^

The second full run cost 4,310 s user and 60 s system CPU (73 core-minutes,
39 min 55 s wall at NUM_CORES=2, load about 14 on 8 cores): detailed routing
3,339 s, global routing 641 s, placement 207 s. In global routing, pin access
alone took 245 s of wall time (about 480 s of CPU) and repair_timing 44 s. The
detailed router started from about 6,000 violations (mostly met1 shorts) and
needed six passes, then five more after the antenna repair, each with pin
access again.

Assumed cause: cells packed to PLACE_DENSITY 0.60 in a 40 % core. A run with
PLACE_DENSITY 0.50 and SETUP_SLACK_MARGIN 0 (work home a scratch folder lean2,
stopped after the router's first pass) did not settle it: global routing
cost the same (628 s user CPU, pin access 240 s wall) and the router's first
pass still left 5,665 violations against 6,041, but took 5 min 39 s of CPU
against 9 min 15 s. The machine's load moved between the runs, so the saving
is not established. The configuration was left at 0.60 and 0.1 ns, the
settings of the reported run. A full run at PLACE_DENSITY 0.50 is the next
step to measure it.

Cost of the routed flow
^^^^^^^^^^^^^^^^^^^^^^^

What failed: ``make flow`` took 65 to 73 core-minutes, about half of CI's budget. Detailed routing took 3,339 s of CPU and global routing 641 s.

Cause: pin access runs three times (before global routing, at the start of detailed routing and after the antenna repair) at about 500 s each, most of it checking every pair of abutting cells against the design rules, and the router's first pass left 6,041 violations, mostly met1 shorts over the rows, which its rip-up passes then clear tile by tile.

Attempts, each a full flow at NUM_CORES = 2 on the present RTL and constraints (work homes outside the tree):

.. list-table::
   :header-rows: 1

   * - Setting
     - CPU
     - Result
   * - one site of cell padding in both placement steps
     - 36.4 core-minutes
     - pin access about 130 s each, 4,608 first-pass violations, all four figures met
   * - padding and CORE_UTILIZATION 35
     - 34.2 core-minutes
     - little gain, because the placer still packs to the density of 0.60 locally
   * - padding, an empty FASTROUTE_TCL and ROUTING_LAYER_ADJUSTMENT 0.5
     - 32.8 core-minutes
     - drops the platform's rule that keeps clocks on met3 to met5. Not used.
   * - as above with CORE_UTILIZATION 35 and PLACE_DENSITY 0.52
     - 42.1 core-minutes
     - one antenna net left after the first repair forced a second repair round

Fix: the padding alone (flow/config.mk). None reached the 20 core-minutes that would let the flow run in CI, so the four flow rows stay in ``signoff/pending`` with the padded run's figures (doc/flow.rst).

CPU accounting
~~~~~~~~~~~~~~

Runner's cpu figure under-reports looped decks
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

``illorc.spice.run`` reads the last "Total analysis time" of the log, which covers only
the last analysis of a loop: 1.6 s against 11.7 s of wall time for six tuning points (run
``exp1``, tt). ``fits.run_deck`` counts the child process's own user and system time
instead.

CPU of decks that loop with reset
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

``illorc.spice.run`` takes a deck's CPU from the last "Total analysis time" that
ngspice prints. That figure restarts at every ``reset``, so a deck that loops with
``alterparam`` and ``reset`` reports only its last analysis (isf_tt_ref, tt: 37.8 s
reported for 82.7 s elapsed). illorc/noise.py measures the children's CPU itself.
