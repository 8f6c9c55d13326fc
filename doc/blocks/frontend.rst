Front end and modulator
=======================

The front end turns the ck16 frequency into a bitstream. The leaf block ``frontend`` holds
the differential Wien bridge and the two choppers of the first integrator, and ``pdsm``
holds the amplifiers, the second integrator and the comparator. The logic module
``rtl/phase_select.sv`` places the demodulation windows. The demodulator sits inside the
first integrator's feedback loop, as in "A 16 MHz CMOS RC Frequency Reference With ±90 ppm
Inaccuracy From −45 °C to 85 °C" (Gürleyük, Pan, Makinwa, IEEE JSSC 2022), section III.A, so
the first amplifier senses the bridge outputs directly and its offset and 1/f noise are
chopped.

Wien bridge
-----------

Each side has a series arm (R and C in series from the drive) and a parallel arm (C to vss,
R into the virtual ground). R is a 64 kΩ res_high_po (w = 1.41 µm) and C a 5 pF
cap_mim_m3_1, which puts f0 near 490 kHz. Only the parallel resistor ends in the virtual
ground, so the current into ``vg_p`` is v(mid_p)/R and carries the phase of the unloaded Wien
divider, 1/(3 + j(x − 1/x)), with a slope of −2/3 rad per unit of ln f. The series
capacitor's bottom plate faces the driven node and the parallel capacitor's faces vss, so
neither bottom plate loads ``mid``. The bridge has no dc path, and ``pdsm`` sets the dc level
of the virtual grounds through 500 kΩ to vdd/2.

Chopped first integrator
------------------------

The first amplifier is a two-stage Miller amplifier. Its nmos input pair (25 µA) senses
``vg_p`` and ``vg_n``, and ``ota_p`` is the inverting output for ``vg_p``. The first stage has
pmos loads whose gates sit at the common mode of the two drains through 200 kΩ, and the
output common mode is sensed by two 500 kΩ resistors and corrected by a pair that steers
current into those loads. Two 20 pF capacitors integrate, with their top plates toward the
virtual ground and their bottom plates (``int1p``, ``int1n``) toward the amplifier.

The demodulator is the pair of choppers in ``frontend``, both driven by ``demod`` and
``demod_n``. With demod high, capacitor p sits between ``vg_p`` and ``ota_p`` and capacitor n
between ``vg_n`` and ``ota_n``; with demod low the two capacitors are swapped. Either way each
capacitor sees a virtual ground and its own inverting output, so the amplifier's input sees
the undemodulated bridge current and the capacitors integrate the demodulated one. Both
choppers are transmission gates. At vdd/2 an nmos switch alone reached 27 kΩ at the slow
corner, and the switch resistance adds to the integrator's feedback path, where its supply
dependence shows in the density.

Second integrator and comparator
--------------------------------

The second integrator samples int1 at the rising demod edge. A floating 0.15 pF capacitor
pair tracks int1 while demod is low and is switched into a 1 pF integrator while demod is
high, a gain of 0.3 a frame. The track gates open on the edge before the transfer switches
close, because both sit near vdd/2 and the edges are complementary. Two 0.15 pF capacitors
track int1 while demod is high and hold it from the falling edge. The comparator (StrongARM
with two equal input pairs, set-reset latch) decides the sign of the held int1 plus int2 on
the rising edge of ``cmp_ck``. It therefore never sees int1's ripple between the edges, and
the second integrator forces the mean of int1 at the edges to zero, so the chopper flips land
near zero state. ``bit_wb`` high selects the later window, which pulls int1 up.

``int_rst`` high shorts ``vg_p`` to ``vg_n`` and ``ota_p`` to ``ota_n``, which leaves equal
charge on the two integrating capacitors in either chopper state, and shorts both inputs and
both outputs of the second integrator.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Block
     - Description
   * - drive_p, drive_n
     - frontend
     - bridge drive from phasegen
   * - demod, demod_n
     - frontend, pdsm
     - demodulation window, complementary
   * - vg_p, vg_n
     - frontend, pdsm
     - bridge outputs, virtual grounds of the first integrator
   * - ota_p, ota_n
     - frontend, pdsm
     - first amplifier outputs, into the output chopper
   * - int1p, int1n
     - frontend, pdsm
     - bottom plates of the integrating capacitors
   * - cmp_ck
     - pdsm
     - comparator clock
   * - int_rst
     - pdsm
     - high: both integrators reset
   * - ipdsm
     - pdsm
     - 5 µA bias input
   * - bit_wb
     - pdsm
     - comparator decision, held from one cmp_ck rise to the next

Testbenches
-----------

``benches/frontend.sp`` holds both virtual grounds at vdd/2 with voltage sources and reads
the bridge current. An ac analysis with the drive through 80 Ω gives f0, the phase at
500 kHz and the slope, printed as the fall of the phase per unit of ln f
(``frontend_slope_rad``). A transient with a 500 kHz square drive through four kit buffers a
side gives the fundamental phase, the peak current and the power taken from the drive.

``benches/pdsm.sp`` runs ``frontend`` and ``pdsm`` with the transistor bias. The drive and
both demodulation windows (psel and psel + 2, as ``phase_select`` places them) come from
pulse sources at exact multiples of 1/f_ck through four kit buffers a line, which is close to
the phasegen output resistance. The window of each frame is picked by ``bit_wb``, which is
settled while both candidates are low, and ``cmp_ck`` and ``int_rst`` come through kit
buffers. ``bit_wb`` is loaded by a kit inverter. Parameters set the ck16 frequency
(``f_ck``), a drive delay, the number of frames (``nskip`` settling, ``nbits`` counted),
extra capacitance on each virtual ground (``cvg``) and ``force``, which makes the pick
alternate from frame to frame. The deck prints the ones density, int1 just before the demod
edges, the power of ``pdsm`` (ipdsm included) and of the drive, and the common-mode levels.
One point of 8 + 48 frames costs 50 to 65 s of CPU.

``benches/pdsm_recovery.sp`` saturates the modulator for ``n_sat`` frames with the drive
``sat_shift`` ck16 cycles late, steps the drive back 8 cycles into a frame, where both drives
are high, and runs ``n_after`` more frames, with ``int_rst`` pulsed at the step when
``reset_step`` is 1.

``python3 -m illorc.modulator point|kmu|offset|supply|supply-core|recovery --corner C`` runs these decks
and turns their waveforms into figures. A closed-loop density over tens of frames is only
good to about ±0.002, far coarser than the offset and supply rows need. The ``kmu``, offset
and supply figures are therefore open-loop: two runs with the pick alternating in opposite
phase, and a fit of each frame's int1 step (taken just before the earliest window edge) on
the pick and the state. The density that leaves no charge at zero state is the figure. The
offset run patches a copy of the netlist with a source in series with the gate of ``xm1a``.
``supply-core`` moves the supply of the analog blocks alone and holds the kit buffers at the
corner's supply (parameter ``vlogic``).
Densities turn into ppm through the measured modulator gain. The recovery is counted in bits
from the step until every later 32-bit count stays within 2 of 32 times the open-loop
density.

Results
-------

All figures come from the schematic with estimated wire loads. Each was made with
``ILLORC_RUN_DIR`` set, from the repository root, by the command named in the table, at the
corner given (tt, slow, fast as in signoff/illorc.limits.toml). Densities are at the
phase_sel of the corner (7, 8 and 6), with the ck16 frequency at 16 MHz. The modulator gain
converts densities into ppm.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - fast
     - Command
   * - modulator gain Kµ (density per unit of relative frequency)
     - 2.107
     - 2.014
     - 2.461
     - ``python3 -m illorc.modulator kmu``
   * - open-loop density at 16 MHz
     - 0.4469
     - 0.4654
     - 0.3515
     - ``python3 -m illorc.modulator offset``
   * - density shift for an offset at the first amplifier's input (ppm per mV)
     - −75.5
     - −46.9
     - +95.3
     - ``python3 -m illorc.modulator offset``
   * - bits to recover after 320 saturated bits, no reset
     - 5
     - 10
     - 3
     - ``python3 -m illorc.modulator recovery``
   * - bits to recover after 64 saturated bits and int_rst
     - 0
     - 4
     - 0
     - ``python3 -m illorc.modulator recovery``

The offset row holds at every corner, against 100 ppm per mV. The offset was 2 mV in series
with the gate of ``xm1a``. The gain is 18% to 45% above the 1.7 of the plan. The square drive
and square demodulation also sum the odd harmonics of the bridge current, which is the likely
cause; no run has separated it. One full window (density 0 to 1) spans about 18° of bridge phase at tt, against
22.5° for the fundamental alone. The recovery counts bits after the drive steps back,
until every later 32-bit count lies within 2 of 32 times the open-loop density.

The bridge alone (``python3 -m illorc.spice benches/frontend.sp --kit sky130_fd_sc_hd__buf_2``):

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - fast
   * - f0 (kHz)
     - 489.6
     - 374.9
     - 661.1
   * - phase of the output current at 500 kHz (°)
     - −0.81
     - −11.10
     - +10.78
   * - fall of the phase per unit of ln f at 500 kHz (rad)
     - 0.673
     - 0.675
     - 0.675
   * - peak output current, square drive (µA)
     - 5.6
     - 4.2
     - 7.8
   * - power delivered into the bridge (µW)
     - 10.8
     - 9.6
     - 12.1

Supply and virtual-ground capacitance, at tt (``python3 -m illorc.modulator supply``, with
the drive and logic buffers on the same supply):

.. list-table::
   :header-rows: 1

   * - Case
     - Density shift (ppm)
     - int1 at the rising edges, mean and rms (mV)
     - int1 at the falling edges, mean and rms (mV)
     - Largest int1 at an edge (mV)
   * - 1.80 V
     - 0
     - +5.5, 61.4
     - +6.9, 63.3
     - 127
   * - 1.71 V
     - +293
     - +10.3, 57.1
     - +9.0, 58.6
     - 123
   * - 1.89 V
     - −225
     - +5.3, 68.5
     - +6.9, 70.3
     - 159
   * - 1.80 V, 0.2 pF on each vg
     - +424
     - +7.8, 59.8
     - +6.5, 61.4
     - 128
   * - 1.71 V, 0.2 pF on each vg
     - +750
     - +13.0, 61.5
     - +11.5, 63.2
     - 150
   * - 1.89 V, 0.2 pF on each vg
     - +171
     - +9.1, 66.7
     - +7.8, 68.5
     - 157

int1 is int1p − int1n 2 ns before each demod edge, over 48 closed-loop frames. Each side
stays within about 30 mV of vcm on average (rms 31 to 42 mV). The supply row (50 ppm) is not
met. With the drive and logic buffers held at 1.80 V and only the bias, ``frontend`` and
``pdsm`` moved, the shift is +472 ppm at 1.71 V and −394 ppm at 1.89 V
(``python3 -m illorc.modulator supply-core``, tt), so it lies in the analog blocks and the
drive's own resistance partly offsets it. The switch resistance of the two choppers and the first amplifier's gain at 500 kHz set
the virtual-ground impedance (about 540 Ω differential at 500 kHz, tt) and both move with the
supply. The four kit buffers of the drive add their own supply-dependent resistance to the
bridge arm.

Power and cost at tt:

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Run
   * - pdsm power, ipdsm included
     - 70.1 µW
     - ``python3 -m illorc.modulator supply``, 1.80 V point
   * - power delivered into the bridge by the drive
     - 10.8 µW
     - same run
   * - CPU of one benches/pdsm.sp point (8 + 48 frames)
     - 50 to 65 s
     - every point above
   * - CPU of one recovery run (320 + 160 frames)
     - about 600 s
     - ``python3 -m illorc.modulator recovery``

Dead bands
----------

A second-order modulator whose first integrator leaks can lock onto a short cycle and hold
its count while the drive frequency moves. Across such a band the loop sees no error, so it
stops where it enters the band rather than at its target. The leak sets the width: about
300 ppm with the first integrator leaking 1% a frame, and the raised first amplifier leaks
0.42 to 0.60% (doc/failures.rst, Leak and limit cycles).

``make deadband`` (``illorc/loop_deadband.py``) measures the bands. Each point is the
open-loop run of bench loop's settling deck, with the bias, front end and modulator on
transistors (schematic, drawn front end from its extraction), the logic in d_cosim with the
loop held (k_i = 0) and the behavioural oscillator flat at the point's frequency, so the
drive runs at that frequency over 32. Band, code, phase_sel, clock path fit and operating
point are those of ``make loop-repeat`` at the corner (bands 13, 3 and 31, codes 488, 571 and
451, phase_sel 7, 8 and 6 at tt, slow and fast). A run lasts 12 updates at the 2.5 ns step
limit and keeps its last nine sinc³ counts. The 13 points lie 25 ppm apart from −150 to
+150 ppm of 16 MHz, the frequency at which bench loop takes the loop's target density, one
ngspice process a point. ``DEADBAND_JOBS`` sets how many points run at once (1 by default)
and ``DEADBAND_CORNERS`` the corners. ``--read-back`` prints the figures again from the
point folders of an earlier run without simulating.

A run of adjacent points holds when every count of every point lies within ±3 of one value,
so the largest and smallest count differ by 6 at most. It is a dead band when the modulator
gain alone (Kµ = 1.88, 61,600 counts per unit of ln f) would also move the count by more
than 3 across the run's span, which at 1.54 counts a step takes two steps (50 ppm) or more.
The band's width is the span from its first to its last point, and the cycle truly holds
past either end by less than one step, so a band of width w lies between w and w + 50 ppm.
The cycle is the fraction with at most 64 frames nearest the band's middle count, and the
last 256 decisions of each point give its own period where one up to 64 frames exists.
A noise-free slope rounded to whole counts would hold over 100 ppm, so the rule relies on the
scatter of the counts off a cycle, 19 to 56 counts from lowest to highest in these runs.
A cycle whose period spans two updates gives alternating counts and is not held by the rule.

At tt the open-loop run at 16 MHz gave exactly the same bits at 1.25 ns as at 2.5 ns (density
0.468533, design review, Review of the lock at every corner), so 2.5 ns is converged away from
a band's edge. The step limit was halved at each band's neighbours and at two points of the
fast band (runs conv_tt, conv_fast and conv_fast2, points deadband_tt_p050_1p25n and so on,
1,011, 1,065 and 1,613 s of CPU with their fits). At fast, 0 ppm, inside the band, gave exactly
the 386 decisions of its 2.5 ns run. At the edges the decisions part after 74 to 303 frames and
differ in 2 to 30 of 386, because the cycle breaks for an update now and then there and the
moment of a break moves with the step. At tt the neighbours (+50 and +150 ppm) still break the
15/32 cycle at 1.25 ns, with the same counts one or two updates apart, so the tt band stands at 50 ppm.
At fast, +50 ppm holds the 12/31 cycle at 1.25 ns through all nine counts (12,682 to 12,687),
where the 2.5 ns run broke it twice, while −50, +75 and +100 ppm break it as at 2.5 ns. The
points at −25 and +25 ppm were not run at 1.25 ns. If they hold there as at 2.5 ns, the fast
band at 1.25 ns reaches from −25 to +50 ppm (75 ppm, under 125 ppm in truth by its neighbours),
so the edges of a band are good to about one step at 2.5 ns.

.. list-table:: Open-loop counts at 2.5 ns, mean and range of the nine counts
   :header-rows: 1

   * - Drive (ppm)
     - tt
     - slow
     - fast
   * - −150
     - 15,344.9 (15,332 to 15,360)
     - 15,873.4 (15,862 to 15,885)
     - 12,675.3 (12,656 to 12,687)
   * - −125
     - 15,346.8 (15,332 to 15,360)
     - 15,873.7 (15,849 to 15,901)
     - 12,677.2 (12,655 to 12,687)
   * - −100
     - 15,349.3 (15,332 to 15,360)
     - 15,877.3 (15,863 to 15,899)
     - 12,680.7 (12,659 to 12,687)
   * - −75
     - 15,347.9 (15,332 to 15,360)
     - 15,877.4 (15,860 to 15,892)
     - 12,679.3 (12,667 to 12,687)
   * - −50
     - 15,351.4 (15,332 to 15,360)
     - 15,881.8 (15,866 to 15,909)
     - 12,680.7 (12,662 to 12,685)
   * - −25
     - 15,352.7 (15,332 to 15,360)
     - 15,881.6 (15,858 to 15,914)
     - 12,684.3 (12,684 to 12,685)
   * - 0
     - 15,352.9 (15,332 to 15,360)
     - 15,883.9 (15,866 to 15,900)
     - 12,684.3 (12,684 to 12,685)
   * - +25
     - 15,356.4 (15,341 to 15,360)
     - 15,887.1 (15,866 to 15,903)
     - 12,684.4 (12,682 to 12,687)
   * - +50
     - 15,356.4 (15,341 to 15,360)
     - 15,887.9 (15,868 to 15,913)
     - 12,688.1 (12,683 to 12,712)
   * - +75
     - 15,360.0 (all nine)
     - 15,888.4 (15,864 to 15,917)
     - 12,687.9 (12,682 to 12,717)
   * - +100
     - 15,360.0 (all nine)
     - 15,885.8 (15,870 to 15,894)
     - 12,691.6 (12,682 to 12,717)
   * - +125
     - 15,360.0 (all nine)
     - 15,891.0 (15,887 to 15,909)
     - 12,695.2 (12,682 to 12,717)
   * - +150
     - 15,363.6 (15,360 to 15,386)
     - 15,893.7 (15,870 to 15,907)
     - 12,695.7 (12,683 to 12,717)

.. list-table:: Widest dead band
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - fast
   * - widest band (ppm of drive frequency)
     - 50 (+75 to +125)
     - none
     - 50 (−25 to +25)
   * - counts in the band, and cycle
     - all 15,360, 15/32
     -
     - 12,682 to 12,687, 12/31 (12,684.4)
   * - neighbours outside the band
     - +50 and +150 ppm
     -
     - −50 and +50 ppm
   * - slope of the mean counts over the sweep (Kµ)
     - 1.82
     - 1.96
     - 1.99
   * - CPU of a point, and of the sweep with its fits (s)
     - 273 to 307, 3,851
     - 266 to 303, 3,751
     - 282 to 310, 3,898

The runs are sweep_tt, sweep_slow and sweep_fast, each holding its points as deadband_tt_m150
to deadband_tt_p150 and so on. The three corners ran side by side, one point at a time each,
11,500 s of CPU in all. Every band is at most 100 ppm wide at either step limit, the width
above which the design review calls for a mended modulator (Review of the lock at every corner,
N3), so the raised first amplifier's leak is low enough and the dead bands are met.

Outside the bands the cycle is held in part of the updates and broken in the others. At tt the
count is 15,360 in 1 to 7 of the nine updates from −150 to +50 ppm and in 6 at +150 ppm, the
others lying up to 28 below or 26 above it. At fast most counts lie within 1 of 12,684 over the
whole sweep, the others up to 29 below or 33 above. The mean count therefore follows the slope
(Kµ of 1.82 and 1.99 from a line through the means), so the loop's integrator, which sums the
count errors, still finds its target there, though the error reaches it in bursts. At slow no
count holds. Its −150 ppm point ends on a cycle of 31 ones in 64 frames (counts alternating
between 15,868 and 15,876), at the end of the sweep, which the rule does not hold and whose
extent below −150 ppm was not run.

Half the widest band at either step limit, 37.5 ppm, is counted in the lock and frequency error
budgets (doc/model.rst, Frequency error).

Limitations
-----------

The supply row is not met (293 ppm against 50 ppm at tt, 472 ppm with the drive held). No
supply or 0.2 pF run was made at the slow and fast corners, and no mismatch sample was run. The offset runs force a fixed
offset, so they do not show the drift of a real one.

The choppers present about 0.4 pF on each of ``demod`` and ``demod_n`` (222 µm of gate
width), far more than the 50 fF that benches/phasegen.sp assumes. The testbenches drive
them through four kit buffers a line.

The reset takes 4 ck16 cycles in benches/pdsm_recovery.sp. A shorter pulse has not been run.

The frequency figures of the model must use the measured gain rather than 1.7, or the loop
gain comes out 18% to 45% high.
