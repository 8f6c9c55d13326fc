Frequency-sensing front end
===========================

The front end turns the ck16 frequency into a bitstream. It contains the
differential Wien bridge (``wien``), the chopped second-order phase-domain
delta-sigma modulator (``pdsm``) and the logic module that places the
demodulation windows (``rtl/phase_select.sv``). The technique follows
"A 16 MHz CMOS RC Frequency Reference With ±90 ppm Inaccuracy From −45 °C to
85 °C" (Gürleyük, Pan, Makinwa, IEEE JSSC 2022), sections II and III.

Wien bridge
-----------

Each side has a series arm (R and C in series from the drive) and a parallel
arm (C to vss, R into the modulator's virtual ground). R is a 64 kΩ
res_high_po (w = 1.41 µm) and C a 5 pF cap_mim_m3_1, which puts f0 near
497 kHz. Because only the parallel resistor ends in the virtual ground, the
current out of ``out_p`` is v(mid_p)/R. It therefore carries the phase of the
unloaded Wien divider, 1/(3 + j(x − 1/x)), with a slope of −2/3 rad per unit
of ln f. Were the parallel capacitor also returned to the virtual ground, the
parallel arm would be shorted and the current would follow the series arm
alone.

The bridge has no dc path, so the modulator sets its dc level through two
500 kΩ resistors from ``out_p`` and ``out_n`` to an internal vdd/2 reference.
They sit at the virtual ground and carry almost no signal current.

Anything in series with the parallel resistor adds to it. This is the chopper
switch resistance (estimated at 400 Ω) and the first integrator's 1/gm
(estimated at 5 kΩ for 10 µA a side). Both move the lock phase by a few
degrees, which phase_sel absorbs. With ipdsm from the constant-gm bias, the
1/gm term should follow the bias resistor over temperature.

Modulator
---------

The demodulator is a chopper of transmission gates between the bridge outputs
and the first integrator's inputs, driven by ``demod``/``demod_n``. With demod
high, ``out_p`` feeds input ``a``. The first integrator is a single-stage
fully differential OTA (NMOS pair, 20 µA tail) with 20 pF feedback capacitors.
It integrates the demodulated bridge current, so a window that is not exactly
in quadrature with the bridge current leaves a net charge each drive period.
The bit selects the window (k or k + 2), and that is the modulator's
feedback.

The second integrator is an active-RC stage (1 MΩ, 4 pF, 5 µA OTA) driven by
int1. The comparator is a StrongARM latch with two input pairs weighted 1 and
0.5, so it decides the sign of int1 + 0.5·int2 on the rising edge of ``ck``.
An SR latch of NAND gates holds the decision through precharge, so
``bit_wb`` changes only on a rising ``ck``. Both OTAs have a continuous
common-mode loop of two differential pairs against the vdd/2 reference.

The sign convention is that bit_wb = 1 selects the later window, and the
comparator polarity is chosen so that this is negative feedback. The density
of ones then rises with the drive frequency.

Ports and nodes
~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Node
     - Use
     - Lock value at tt (V)
   * - xpdsm.int1p, xpdsm.int1n
     - first integrator outputs, preset in the closed loop
     - 0.89, 0.82
   * - xpdsm.int2p, xpdsm.int2n
     - second integrator outputs, preset in the closed loop
     - 0.77, 0.92
   * - xpdsm.vcm
     - vdd/2 reference for the virtual ground and both common-mode loops
     - 0.90

The lock values are the means at the cmp_ck rising edges over the 16 MHz
segment of the run below (benches/pdsm.sp, tt, phase_sel 7), and each node
stays within 0.06 V of its mean. The testbench presets all four nodes to
vdd/2, from which the modulator settles within its first ten bits.

Phase selection
---------------

``phase_select`` counts ck16 rising edges in a 5-bit register that is cleared
at edge 0, the edge that first samples d32 high. For phase_sel k and the
latched bit b, the window is w = k + 2b. The module drives demod_pre so that
phasegen's demod rises just after edge w and falls just after edge w + 16. It
raises cmp_ck just after edge k − 4, lowers it just after edge k − 2, and
samples bit_wb at edge k − 2. The sampled bit is bit_q, which is also the b of
the next window, and bit_valid is high for the one ck16 cycle after that
edge.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - ck16, rst_n
     - input
     - clock and asynchronous active-low reset
   * - d32
     - input
     - divider output, aligns the cycle counter
   * - bit_wb
     - input
     - comparator decision, stable from 20 ns after cmp_ck rises
   * - phase_sel[4:0]
     - input
     - window pair (k, k + 2) in 11.25° steps
   * - demod_pre
     - output
     - to phasegen, one edge ahead of demod
   * - cmp_ck
     - output
     - comparator clock
   * - bit_q, bit_valid
     - output
     - sampled bit and its one-cycle strobe for the decimator

Testbenches
-----------

``benches/wien.sp`` finds f0 and the slope in an ac analysis with the drive
through 150 Ω and the outputs into an ideal virtual ground. It also drives the
bridge with a 500 kHz square wave through kit buffers to read the fundamental
phase and the power taken from the drivers.

``benches/pdsm.sp`` runs the bridge and the modulator as in the product. The
drive and demod come from the transistor-level div32 and phasegen, and
phase_select runs in d_cosim through ``benches/cosim/pdsm_logic.sv`` with kit
buffers on its outputs and kit inverters on its inputs. ck16 comes from pulse
sources with 100 ps edges through a kit buffer. One transient steps ck16
through 16.0, 16.4, 17.9, 15.6 and 13.6 MHz, with settling bits after each
step. Each segment's density is a triangular (sinc²) weighted mean of bit_q.
The deck takes 200 bits a segment, but the schematic runs about 17 s of CPU
a bit, so the full deck needs over five hours at one corner.

Results
-------

All figures come from the schematic.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Run (deck, corner)
   * - wien_f0_khz
     - 493.2
     - benches/wien.sp, tt
   * - wien_slope_rad
     - −0.669
     - benches/wien.sp, tt
   * - wien_phase_deg at 500 kHz
     - −0.53
     - benches/wien.sp, tt
   * - wien_drive_power_uw
     - 10.5
     - benches/wien.sp, tt
   * - wien_f0_khz
     - 377.4
     - benches/wien.sp, slow
   * - wien_phase_deg at 500 kHz
     - −10.8
     - benches/wien.sp, slow
   * - wien_f0_khz
     - 666.6
     - benches/wien.sp, fast
   * - wien_phase_deg at 500 kHz
     - 11.0
     - benches/wien.sp, fast
   * - wien_slope_rad
     - −0.672
     - benches/wien.sp, slow and fast

The modulator figures below come from benches/pdsm.sp at tt with phase_sel 7,
run with 16 bits and 4 settling bits a segment instead of the deck's 200 and
12 (1808 s of CPU). The low and high segments ran at 13.6 and 17.9 MHz. The
deck now holds 14.0 and 18.1 MHz, which the measured slope puts nearer
densities 0.25 and 0.75, and that setting has not been run.

.. list-table::
   :header-rows: 1

   * - Figure
     - ck16 (MHz)
     - Value
   * - pdsm_density_1
     - 15.6
     - 0.459
   * - pdsm_density_2
     - 16.0
     - 0.500
   * - pdsm_density_3
     - 16.4
     - 0.573
   * - pdsm_kmu (15.6 to 16.4)
     -
     - 2.29
   * - pdsm_kmu_wide (13.6 to 17.9)
     -
     - 1.98
   * - pdsm_density_lo
     - 13.6
     - 0.188
   * - pdsm_density_hi
     - 17.9
     - 0.719
   * - pdsm_power_uw (ipdsm included)
     - 16.0
     - 63.4

The density rises with frequency, and phase_sel 7 gives 0.500 at 16.000 MHz.
The comparator resolves 0.24 ns after cmp_ck crosses vdd/2 (pdsm_decision_ns,
benches/pdsm.sp at tt shortened to one bit a segment), well inside the 20 ns
that the logic allows.
The modulator kept toggling in both outer segments, with no run longer than
four equal bits. The two halves of the wide span give slopes of 2.1 (13.6 to
16.0 MHz) and 1.8 (16.0 to 17.9 MHz).

Design failures
---------------

The first integrator's common-mode loop failed at the dc operating point, with
int1 at 0.14 V. Its sense pairs were long (w/l = 0.125) and needed more gate
drive than vdd/2 gives, so their tails went into triode and the loads could
not reach the tail current. The pairs were changed to w = l = 1 µm and the
mirror diode widened to 4 µm for 0.13 V of overdrive.

In the first closed run the bit stuck at 1 and both integrators ran into the
rails. The second integrator is non-inverting from int1p to int2p, so the
cross-connected int2 pair in the comparator gave int1 − 0.5·int2, which is
positive feedback on the second path. The pair now takes int2 with the same
polarity as int1.

Limitations
-----------

The virtual-ground error of the single-stage first integrator adds about 5 kΩ
to each parallel resistor, and the OTA offset is chopped onto the bridge
side, where it drives a small synchronous current and leaves a fixed phase
offset. Both are removed by the trim only to the extent that they track
res_high_po. The densities above come from short segments, which leaves an
uncertainty of a few hundredths in each and far more in the Kµ taken over
±2.5%.
