Random jitter and phase noise
=============================

ngspice has no periodic noise analysis and its devices are silent in transient, so the
random period jitter of ck16 is an estimate. It is built from two simulations of the
ring with its real bias and fine DAC, and combined as in Hajimiri and Lee, "A General
Theory of Phase Noise in Electrical Oscillators" (IEEE JSSC, 1998).
The impulse sensitivity function (ISF) of the ring comes from small charge kicks in one
transient (``benches/noise_isf.sp``). The noise of every device comes from ``.noise``
with the seven stage nodes held at points of the cycle (``benches/noise_frozen.sp``).
``illorc/noise.py`` weights each device by its effective ISF and applies the loop's
high-pass, then prints the jitter by source and the phase noise. Every figure on this
page is such an estimate from the schematic.

Operating point
---------------

The estimate runs at the lock band and fine code when the caller gives them
(``--band`` and ``--code``). Otherwise the ISF deck looks for the band nearest 16 MHz at
code 512 (bands 0 and 31, a guess linear in period, and its neighbour, each 0.8 µs at a
2 ns step) and sets the fine code for 16 MHz from the slope to code 768 (or 256). It
then measures the period at that band and code with the step of the kicked run, since
the kick phases rest on it. The band and code bits are static. Each comes from one of
two kit buffers (one a level), through 1 Ω to its level and 1 TΩ to the other, so that
one session can change them. A kit buffer on every bit, as the ring bench has, made a
step cost 2.3 ms of CPU instead of 1.3 ms.

Impulse sensitivity
-------------------

Current sources in series with zero-volt sense sources kick each stage node with 2 fC
(10 µA, flat for 150 ps between 50 ps edges), one kick every 17/7 cycles and five kicks
a node. A node's own rising edges run 4/7 of a cycle behind those of the node before it,
so the kicks land at own phases 6/7 of a cycle apart from node to node, and each round
of seven kicks adds 1/35 of a cycle. The 35 kicks therefore sample the ISF of a stage,
taken from the node's own rising edge at 0.9 V, in steps of about 1/35 of a cycle. The
run uses trap integration at 200 steps a cycle and lasts 89 cycles.

The shift of a kick is the time that every node's rising edges lose between the last
edge before the kick and the last edge before the next kick, less the unkicked
period times the number of cycles, averaged over the seven nodes. The charge of each
kick is the integral of its sense current. Rising edges are counted with hysteresis
(below 0.45 V, then above 1.35 V), because a kick on a falling node can lift it back
over 0.9 V for a moment.

The bias settles for several microseconds after the ring starts from its metastable dc
point, and the period still drifts by a few picoseconds a cycle during the run. The
unkicked period is therefore interpolated over time from settled periods: the period
before the first kick and the last period of every window that starts at least one cycle
after its kick. An unkicked twin of the same run at tt (ring of 13:42) gave an ISF rms
of 19.41 ps/fC against 19.40 ps/fC from the interpolation, and a mean of −0.51 against
−0.62 ps/fC. The kicks are small enough to be linear, since 1 fC kicks at tt gave an ISF rms
within 0.2% and peaks within 1.5% of those from 2 fC.

Device noise
------------

The frozen deck holds the stage nodes n1 to n7 with voltage sources at 28 points spread
over one seventh of a cycle near the end of the kicked run. Because the nodes' own
phases are 4/7 of a cycle apart, the seven nodes over one seventh of a cycle visit
every phase once. The other nodes of the ring, the mirror, the bias and the DAC solve
their own operating point at each point. The output is the sum of the held currents
weighted by the ISF of their nodes at that point, formed by current-controlled voltage
sources in series, so that a source shared by all stages adds coherently. ``.noise``
runs from 10 Hz to 1 GHz at 4 points a decade with the default solver, because KLU
breaks ``.noise``. It reports each device's generators. The flicker generator
(``1overf``) is kept apart from the others, which are taken as white.

Effective ISF
-------------

For a device of stage k, the weighted output at a point is the ISF of node k times the
device's noise current into that node, and that current keeps one sign over the cycle.
Its effective ISF at the point is therefore the square root of its output density with
the sign of node k's ISF. The seven copies of a stage device (xni1 to xni7, for
example) sample one cycle between them, and together they add seven times the variance
of one copy.

A device of the mirror, the bias or the DAC reaches every stage through istarve, ifine
or vbp. More current always speeds the ring, so the sign of its effective ISF is taken
as constant, and the effective ISF repeats every seventh of a cycle. This was checked at
tt on an earlier version of the ring, without the starving-gate filters, where 50 nA into istarve moved the ring from 16.107 to
16.217 MHz (0.684%), which is 1.37e5 s/C, and the frozen points give a mean effective
ISF of 1.39e5 s/C for a current into istarve. Device roles are read from the ring's
netlist. A device belongs to stage k when its drain or source reaches nk through nodes
other than supplies, ports and the starving gates, which are the diode-connected nodes
and the filtered lines vgn and vgp fed from them through resistors.

For each source, the effective ISF sets the Fourier coefficients c_n (s/C) at a
reference frequency (1 MHz for white noise, 1 kHz for flicker noise), and the density
S(f) (1/Hz), averaged over the points and normalised there, carries the spectral
shape. The loop passes the oscillator's own noise through a first-order high-pass, as
in "A 16 MHz CMOS RC Frequency Reference With ±90 ppm Inaccuracy From −45 °C to
85 °C", section II.C, here with its corner at the loop's bandwidth of 500 Hz
(|H(f)|² = f²/(f² + f_L²), f_L = 500 Hz). The period variance and the single-sideband
phase noise are then::

    var(T)  = ∫ S(f) · T² · Σ_n |c_n|² · sinc²((f + n·f0)·T) · |H(f + n·f0)|² df
    L(Δf)   = (f0/Δf)² · Σ_n |c_n|² · S(|Δf − n·f0|) · |H(Δf)|² / 2

with n over all integers and sinc(x) = sin(πx)/(πx). For white noise and no loop, the
first is S/2 times the integral of the ISF squared over a cycle, and the second is
Hajimiri's result with Γ_rms/q_max = 2π·f0·c_rms. Flicker noise reaches the period
through c_0 and only above the loop's bandwidth. The jitter is the root of the sum of
the variances of all sources. The integral is taken to 1 GHz (62 harmonics).

The whole chain was checked at tt on the ring of 14:17 against transients with a seeded
white current (a piecewise-linear source with a new normal value every 1/20 of a cycle),
where the estimate for that source is known exactly. Over 200 cycles, 0.1 µA rms into
istarve gave 179 ps of period jitter against 180 ps from the estimate, and 0.57 µA rms
into n1 gave 148 and 139 ps (two seeds) against 140 ps. The spread expected from 200
cycles is about 5%.

Results
-------

The figures below come from ``python3 -m illorc.noise`` at each corner, with
``ILLORC_RUN_DIR=/work/runs/jitter``, on the schematic of the ring with its gate line
filters, the fine DAC at 15:07 and the bias at 13:18 on 2026-12-20.

.. list-table:: Random period jitter estimate (schematic), ps rms unless stated
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - fast
   * - band, code
     - 13, 511
     - 3, 600
     - 31, 472
   * - ck16 (MHz)
     - 16.10
     - 16.13
     - 16.12
   * - ISF rms (ps/fC)
     - 18.8
     - 21.6
     - 17.7
   * - starving mirror and gate filters
     - 49.1
     - 42.7
     - 54.5
   * - bias
     - 24.4
     - 21.9
     - 25.3
   * - stage current sources and band switches
     - 14.5
     - 14.3
     - 13.7
   * - ring inverters
     - 7.0
     - 7.8
     - 5.6
   * - fine DAC
     - 2.4
     - 2.3
     - 2.4
   * - level restore
     - 0.05
     - 0.08
     - 0.00
   * - white sources
     - 21.6
     - 20.7
     - 20.9
   * - flicker sources
     - 53.0
     - 46.4
     - 58.3
   * - total (jitter_ps, max 100)
     - 57.2
     - 50.8
     - 61.9
   * - phase noise at 100 kHz (dBc/Hz)
     - −77.5
     - −79.0
     - −76.4
   * - phase noise at 1 MHz (dBc/Hz)
     - −116.0
     - −117.1
     - −114.9
   * - CPU, band search and kicked run (s)
     - 67
     - 72
     - 87
   * - CPU, frozen points (s)
     - 7.9
     - 9.6
     - 8.8
   * - CPU in all (s)
     - 80
     - 88
     - 102

Every corner meets the 100 ps row, with 38 ps to spare at the fast corner. Without the
gate line filters the same estimate gave 108.8 ps at tt, 99.7 ps at slow and 108.4 ps at
fast, with 74 to 86 ps from the starving mirror and 63 to 68 ps from the bias, about half of it
white noise carried to every stage at once. The filters remove the shared sources' noise
above about 150 kHz, which leaves their flicker noise between the loop's 500 Hz and the
filter's pole. At every corner the largest sources are now the flicker noise of the
ring's diode xdiode (36 to 47 ps) and of xcopy (21 to 25 ps), both about 1 µm by 1 µm,
then the flicker noise of the bias's xm1 (14 to 17 ps). The white noise of the stage
current sources (xns 9 to 10 ps, xps 7 to 9 ps) follows, and the white noise of the
bias's xm4 has fallen from about 30 ps to 6 to 7 ps.

The CPU figures were taken while the machine ran at a load of about 2 on 8 cores.

.. image:: ../img/phase_noise_tt.png

The plot is drawn by ``plots/noise.py`` from bench model's estimate at tt in the
clean-clone CI run of commit 7731e55 (57.7 ps), not from the table's run.

What is not counted
-------------------

The level restore's and the clock loads' own noise moves ck16's edges directly,
not through the ring's ISF, and is not counted, nor is the divider's or the output
buffer's. The estimate holds the ring's internal nodes at their quasi-static values
at each point, takes the stages as identical (stage 7 also drives the level restore),
and models the loop as a first-order high-pass at 500 Hz. It runs at the corners
only, not at mismatch samples.

Commands
--------

``python3 -m illorc.noise`` (optionally with ``--band`` and ``--code``) runs both decks
at the corner that ``ILLORC_CORNER`` (or signoff) names and prints the figures,
``python3 plots/noise.py`` redraws the plot from a CI run's folder (default
``build/signoff/illorc``) or from the ``noise_results_tt.json`` that an estimate leaves in
its run folder, and ``python3 -m pytest tests/test_noise.py`` runs the routine tests.
