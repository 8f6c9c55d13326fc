Loop model
==========

The loop model predicts what the closed loop does over milliseconds, temperature and supply, where a transistor simulation would take hours. It is a bit-true replica of the logic (``illorc/logic_model.py``) around the analog blocks fitted at one corner (``illorc/plant.py``). Bench model measures the blocks at the corner and runs the model in the same command, so every model figure rests on block simulations of the same run.

Plant
-----

``Plant`` holds the analog blocks as tables taken from ``CornerParams`` (``illorc/params.py``), which ``illorc/fits.py`` fills from short simulations of the blocks at the corner.

.. list-table::
   :header-rows: 1
   :widths: 22 40 38

   * - Part
     - Table
     - Analysis
   * - Oscillator
     - ck16 over band and fine code, the lock band's fine curve through every code the loop visits, and the relative drift over −40, 27 and 85 °C and 1.71, 1.8 and 1.89 V
     - ``benches/fit_tuning.sp``, one ngspice run looped over bands and codes with the sources altered
   * - Bridge
     - phase of the front end's output current over 380 to 660 kHz, every 5 °C from −40 to 85 °C
     - ``benches/fit_bridge.sp``, ``.ac``
   * - Modulator
     - density against the window error (gain per rad and offset), the bits to recover from saturation and after ``int_rst``
     - ``benches/fit_pdsm.sp``, one transient with a reset, a saturation and two drive phases
   * - Sensor
     - bit_t density over temperature
     - ``benches/fit_tsense_ratio.sp`` by ``.dc`` for the balance, and ``benches/fit_tsense.sp``, the converter on transistors at −40, 27 and 85 °C (and the corner's temperature), for its offset from the balance
   * - Phasegen
     - drive-to-demodulation skew and drive resistance over temperature and supply
     - ``benches/fit_phasegen.sp``

The modulator is modelled in the phase domain. Its density is 0.5 plus the gain times the window error, the angle between the bridge output and the centre of the window that phase_sel picks, plus the fitted offset. The bitstream comes from a second-order error-feedback loop on that density, so its noise shape and its recovery follow the transistor modulator.

Logic replica
-------------

The replica follows ``rtl/`` module by module: the sinc³ decimator with its clear, the loop filter with its serial multiply, rounded step, six fractional bits, clamp, dither modulator, freeze and restore, the band search with its 32 bits of settling, its repeat after a stuck search and the closed loop's band step, holdover with its blanking after a band change, lock detection, the sensor decimator, tcomp and the trim engine. ``tests/test_model.py`` runs the RTL in Icarus next to the replica and compares band, fine code, dither, int_rst, locked, holdover and freeze at every bit of a cold start with lock loss, a stuck search, a trim, and band steps to slower and faster bands with the spread off and on, with a run of 30 equal bits inside a held count and the code held at the top of band 0. ``report()`` prints every band step of its cold starts with the frequency jump, the points of the headroom sweep where the code would leave the fine range, and the replica's step from either rail of the lock band. One case is not bit-true: a loop update, lock count or search step in the seven bits after a sensor reading can see the old target in the RTL, because tcomp takes 115 to 228 cycles to follow a new reading.

Rows
----

``model.report(params)`` prints the model's rows. At a mismatch sample only the trim accuracy rows are printed.

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - Figure
     - Definition
   * - ferr_ppm
     - worst error from −40 to 85 °C after the two-point trim at −10 and 75 °C, spread off (Frequency error)
   * - ferr_batch_ppm
     - the same with the batch polynomial in the normalised sensor reading (``illorc/batch_poly.json``, fitted once at tt by ``make model-batch``)
   * - lock_ms
     - cold start from reset in band 0 at the corner's temperature to within 200 ppm of the final frequency, band search included (cold starts at −40 and 85 °C are printed as notes)
   * - bw_hz
     - closed-loop −3 dB frequency of the discrete loop with the decimator's weights and the replica's delays, at the loop gain that the trim's K_I and the fitted K_DCO and modulator gain give
   * - bw_peaking_db
     - highest closed-loop gain above its DC value, at the highest loop gain over the codes of the fine_headroom_pct sweep (K_DCO at each code, Kµ at each temperature and supply)
   * - fine_headroom_pct
     - least distance of the required fine code to either end of its range, in % of the range, after a cold start at either end of the temperature and supply range, with the temperature swept from −40 to 85 °C, the supply moved from 1.71 to 1.89 V after lock and a 1% downspread in codes
   * - kdco_ppm, loop_gain
     - fine LSB near 16 MHz and the loop gain that the trim sets

``step_response`` gives the model's fine codes after a preset step for bench loop's ``step_mismatch_pct``, from the same preset, band, phase_sel and logic state as the settling run.

Loop gain and bandwidth
-----------------------

The trim sets k_i = 186414 / Δ̄, which gives G = K_I · K_DCO · 32 · Kµ = 0.16 at the Kµ of 1.8 that the trim assumes. The count of update n weighs the codes after updates n − 1, n − 2 and n − 3 by 0.167, 0.667 and 0.167, and with this delay the closed-loop −3 dB point lies at 1.25 to 1.56 times the crossover G · f_update / 2π for G from 0.12 to 0.2. The response has no peaking below G = 0.33 and reaches 1 dB at G = 0.41.

.. list-table::
   :header-rows: 1
   :widths: 25 25 25 25

   * - G
     - −3 dB (Hz)
     - Peaking (dB)
     - Phase margin
   * - 0.12
     - 374
     - 0
     - 80°
   * - 0.15
     - 503
     - 0
     - 77°
   * - 0.16
     - 551
     - 0
     - 76°
   * - 0.20
     - 775
     - 0
     - 73°
   * - 0.41
     - 2396
     - 1.0
     - 56°

The model's modulator gain, its gain per radian for a step of the drive's delay times the slope of the bridge's fundamental phase, is 1.71 to 1.75, below the trim's 1.8, so the model's loop runs at G of about 0.155. The transistor modulator's open-loop mean density moves by 1.82, 1.96 and 1.99 per unit of ln f at tt, slow and fast (``make deadband``, runs sweep_tt, sweep_slow and sweep_fast, schematic blocks with the extracted front end), which puts G at about 0.165 to 0.18 and the −3 dB point at about 570 to 660 Hz by the table above. Bench model gave the model's figures below at each corner, with the block fits of the same run. The highest K_DCO is the largest over the codes of the headroom sweep, against the K_DCO at the lock code. With G = 0.12, bench model in the last CI run gave 361, 363 and 358 Hz and lock times of 4.21, 4.84 and 3.64 ms.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - tt
     - slow
     - fast
   * - k_i
     - 814
     - 847
     - 767
   * - Kµ
     - 1.718
     - 1.713
     - 1.745
   * - K_DCO at the lock code (ppm)
     - 222.9
     - 215.9
     - 231.4
   * - loop_gain
     - 0.1559
     - 0.1567
     - 0.1549
   * - bw_hz
     - 531
     - 535
     - 526
   * - highest K_DCO over the sweep (ppm, against the lock code's)
     - 229.6 (+3.0%)
     - 246.3 (+14.1%)
     - 237.0 (+2.4%)
   * - loop gain and −3 dB there (Hz)
     - 0.161, 554
     - 0.179, 649
     - 0.159, 544
   * - bw_peaking_db
     - 0
     - 0
     - 0
   * - −3 dB and peaking at 1.25 times the lock code's K_DCO
     - 743 Hz, 0 dB
     - 749 Hz, 0 dB
     - 735 Hz, 0 dB
   * - lock_ms
     - 3.45
     - 4.07
     - 3.00

The integrator's step is rounded to its unit (Loop logic, Loop filter and dither). ``tests/test_model.py`` runs the replica's integrator for 40,000 updates in a loop whose counts carry fixed-seed noise of up to ±96 counts, at k_i of 557, 623 and 830. The floored step leaves a mean count error of −511.5 / k_i counts and the rounded one −0.5 / k_i, and the test holds each within 0.05 counts.

Spread
------

The replica carries the spread generator of ``rtl/spread.sv`` (doc/blocks/spread.rst): the triangle stepped once a bit, its depth of 0.05625 k_i LSB and the target offset taken through the level's own sinc³. ``report()`` runs a second cold start at the corner's temperature with the spread bit set and takes the last 64 triangle periods (1024 bits) of both runs, all of them in the loop. Each bit period is held at the fitted oscillator's frequency for its band, code and dither bit, which is the clock's frequency trace.

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - Figure
     - Definition
   * - h7_drop_db
     - the 7th harmonic's peak with the spread off less its peak with the spread on, in dB. The harmonic's phase is seven times the clock's, whose phase runs linearly through each bit period. Its spectrum is taken with a Hann window over the whole record and read through a Gaussian filter 100 kHz wide at −3 dB, stepped across every bin, and the peak is the highest reading.
   * - spread_top_ppm
     - the top of the spread against the frequency that the same loop holds with the spread off, in ppm. The top is the mean over whole periods of the frequency that each bit's code gives without its spread, dither included. The top against 16 MHz itself also carries the trim's error at the corner's temperature and is printed as a note.
   * - spread_depth_pct
     - twice the distance of the mean frequency with the spread below the top, in % of the top

The same figures at −40 and 85 °C are printed as a note. The spectrum routine is checked against the Bessel lines of a sinusoidal FM tone and against a smooth 1% triangle, which reads 9.0 dB down in this RBW (8.0 dB at 0.75%), as the design review's finding R8 gives. The spread's figures add about 1 s of CPU a corner.

Frequency error
---------------

The bridge's lock frequency curves with temperature. ln f has a curvature-to-slope ratio of about +4.4e-3/K, mostly from res_high_po's TC2, while every ratio of the sensor's two resistors, and so its density, curves slightly the other way. A straight line in the sensor reading through two trim points therefore leaves about 4,200 ppm, and even a reading linear in temperature leaves about ±2,100 ppm. tcomp instead fits a line in the shaped reading

.. math::

   s = \frac{e^{b x} - 1}{b},\qquad x = \frac{\mu_T - \mu_{T0}}{65536},\qquad b = 2.1

where µT0 is the reading at the first trim point. The exponential curves the same way as the bridge, and like a power r^n of the resistor ratio it keeps its shape when a process corner or a mismatch sample scales the ratio, because x is taken from the die's own reading at the first trim point and the trim's two coefficients absorb the scale. A pole 1/(a − r) at a fixed a does not, since the res corners move r by several percent. The logic forms s with a six-term series in 14 fractional bits (Loop logic, Temperature and target), which stays within 15 counts of the closed form for |x| up to 0.5.

b and the trim temperatures were chosen with the present blocks' fits at tt, slow, fast and the five mismatch samples, the sensor table carrying the converter's own offset from its balance at −40, 27 and 85 °C (scratch block analyses, sensor_design runs, with the model's own trim):

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Choice
     - Worst frequency error over the eight dice (model)
   * - straight line in µT, trim at −20 and 65 °C
     - 4,165 to 4,214 ppm (CI run of commit a486695)
   * - b = 2.28, the best for the balance alone, trim at −25 and 75 °C
     - 579 ppm, because the converter's offset moves by up to 0.010 in density from −40 to 85 °C at slow
   * - b = 2.0, 2.1 and 2.2, trim at −10 and 75 °C
     - 623, 190 and 369 ppm
   * - b = 2.1, trim at −20 and 65 °C, −25 and 75 °C, −20 and 75 °C
     - 366, 277 and 279 ppm

b = 2.1 with the trim at −10 and 75 °C is kept. The best b for each die alone lies within 2.25 to 2.34 on the balance alone, and within 2.04 to 2.17 with the converter's offset, which leaves 36 to 80 ppm on the ideal curve before the trim's own rounding (scratch fits, sensor_design runs). The first temperature reading (÷512) carries the same shape, and the cold start still locks in 3.6 ms at tt (``make model-report CORNER=tt``, plant file before the present sensor table).

The figures that CI prints (ferr_ppm at every corner and sample, with sensor_shape_b and the range of x) are in the README. They are the model's, whose modulator has one gain and no temperature behaviour of its own. The transistor modulator departs from it at the cold end, most at slow, so the circuit's error at −40 °C is larger than the model's, and the project has not measured it. The batch polynomial (row freq_error_batch) now corrects the residual against the shaped curve, not against a straight line.

Dead bands of the modulator are not in the model, whose two integrators do not leak, so they
are counted on top of its figures. Where the open-loop count
holds over a band of drive frequency, the loop stops at the band's edge instead of its
target, so half the widest band is counted in the frequency error and in the lock. The widest
band at 2.5 ns is 50 ppm at tt and fast and none at slow (``make deadband``, schematic with the
extracted front end, runs sweep_tt, sweep_slow and sweep_fast). With the step limit halved at
the fast band's edges the band reaches 75 ppm (runs conv_fast and conv_fast2,
doc/blocks/frontend.rst, Dead bands), and half of that, 37.5 ppm, is counted at every corner,
because temperature moves the target across the cycles that each corner shows.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Budget (ppm)
     - tt
     - slow
     - fast
   * - ferr_ppm with the dead-band term, against 2,000
     - 190 + 37.5 = 227.5
     - 165 + 37.5 = 202.5
     - 91 + 37.5 = 128.5
   * - ferr_batch_ppm with the dead-band term, against 500
     - 66 + 37.5 = 103.5
     - 308 + 37.5 = 345.5
     - 141 + 37.5 = 178.5
   * - settling-run lock error with the dead-band term, against 200
     - 55.7 + 37.5 = 93.2
     - 4.4 + 37.5 = 41.9
     - 45.9 + 37.5 = 83.4

The model's figures are those of the CI run that the README records (commit 1d69673), and the
lock errors those of bench loop's settling runs in the same CI run (extracted front end, 2.5 ns
step limit).

Commands
--------

``make model-report CORNER=tt`` prints the rows from the committed plant file of the corner (``tests/cases/plant_tt.json``, written by ``make plant``). ``make model-batch`` refits the batch polynomial at tt, and ``make model-plots`` draws a cold start.
