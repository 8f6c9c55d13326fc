Digitally controlled oscillator
===============================

The oscillator is three blocks. The bias (``blocks/bias.sp``) is a constant-gm beta multiplier with a res_high_po resistor, a start-up circuit and a second branch that forces the gate-source voltage of a weak-inversion NMOS across another res_high_po resistor. The ring (``blocks/ring.sp``) is seven current-starved inverters with a 5-bit binary MIM band on every stage and a two-inverter level restore to ck16. The fine DAC (``blocks/fine_dac.sp``) is a 10-bit binary NMOS current DAC whose sum is mirrored 4:1 by PMOS into the ring. Every figure below comes from the schematic.

Bias
----

The beta multiplier runs about 2.2 µA a branch at 27 °C with a 4:1 device ratio. Its current rises with temperature, and the second branch gives a current that falls with temperature (the Vgs of xm5 over xr2, about 2.5 µA). The starving current istarve is 4 PTAT units of about 0.56 µA and 10 CTAT units of about 0.3 µA, a mix found on benches/ring_drift.sp so that the ring's own temperature coefficient is cancelled as well. idac uses a 1:2 mix in the same units. ipdsm and itsense are PTAT copies.

The CTAT diode xpc has eight units so that its source-gate voltage stays low enough for the follower xm6 to remain saturated at −40 °C and 1.71 V. The start-up device xinj pulls the PMOS gate low while node st is high, and xsdn releases it once nb has risen. When en is low, every gate is clamped and no static current flows.

Ring
----

The stages use L = 0.3 µm inverters (twice the minimum, for flicker noise) between a PMOS and an NMOS starving device with L = 1 µm. The starving devices copy the input diodes 4:1, so each stage runs on four times the sum of istarve and ifine while the bias and the DAC supply only a quarter of it. istarve and ifine each have their own diode because the two ports cannot share a node inside the subcircuit. The stage devices are nfet_01v8 and pfet_01v8. No low-threshold device was needed, even at the slow corner.

Each stage node carries a base of 18 MIM units and band units of 1, 2, 4, 8 and 16, all of the same 1 µm by 1 µm cell. The base and the band then move together over the capacitor corner (about +30% and −25% for this cell size), so the band step stays near 4% at every corner. Each band capacitor is switched at its vss side by a minimum NMOS with the same multiplicity, so an open unit leaves only the switch junction on the node. Band 0 (no band capacitor switched in) is the fastest.

The ring's frequency rises with its supply. With a fixed starving current the stage delay is roughly C·V/I, but the channel-length modulation of the starving mirrors and of the bias outputs outweighs this, so the frequency rises by 3.6% from 1.71 to 1.89 V instead of falling.

Fine DAC
--------

The DAC units are nfet_01v8 with W = 1 µm and L = 8 µm. At 5 to 7 nA a unit they are in weak inversion, where the kit's Vth mismatch (3.36 mV·µm) gives a unit sigma of about 4%. A plain binary DAC of this size would have a sigma of about 1.3 LSB at the code 511 to 512 transition, which is not monotonic. Bits 6 to 9 therefore carry 1, 2, 5 and 11 extra units, which puts a step of +1, +1, +2 and +3 LSB above the ideal at their major transitions. The DNL at those codes is larger, but a 3-sigma mismatch cannot make the curve go backwards.

ngspice's ``m=`` on a kit subcircuit copies the device but keeps a single mismatch draw that is not scaled. The kit scales mismatch by its own ``mult`` parameter, so every DAC device carries ``mult`` equal to its ``m``. Without it the MSB would mismatch like one unit.

The reference diode is 210 units, so the internal full scale is 1042/210 of idac and ifine is a quarter of that (about 28% of istarve). The switches sit between the units and the PMOS sum node, so the unit gates never move with the code.

Results
-------

Tuning curves come from benches/ring.sp with the real bias, ring and fine_dac at the corner's own temperature. The step is the largest f(b, 512)/f(b+1, 512) − 1, the span is the least (f(b, 1023) − f(b, 0))/f(b, 512), and K_DCO is the mean slope from code 448 to 576 at the band nearest 16 MHz.

.. list-table:: benches/ring.sp, schematic
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - fast
   * - band 31, code 0 (MHz, max 14.7)
     - 9.49
     - 6.64
     - 14.03
   * - band 0, code 1023 (MHz, min 17.3)
     - 26.17
     - 18.59
     - 38.02
   * - least band overlap (%, min 1)
     - 20.1
     - 18.6
     - 22.0
   * - largest band step (%, max 4.5)
     - 4.00
     - 4.03
     - 3.81
   * - least fine span (%, min 18)
     - 21.8
     - 20.9
     - 22.7
   * - band and frequency at code 512 nearest 16 MHz
     - 12, 16.14 MHz
     - 1, 16.26 MHz
     - 31, 15.96 MHz
   * - K_DCO at that band (ppm per LSB)
     - 211
     - 203
     - 221
   * - ring and DAC supply current (µA)
     - 30.5
     - 26.7
     - 35.3
   * - bias supply current, all outputs included (µA)
     - 24.7
     - 23.5
     - 26.3
   * - CPU time of the bench (s)
     - 221
     - 342
     - 267

At tt, 16 MHz is reached in band 12 at code 512 (16.14 MHz). Band 0 runs at 30.1 to 38.0 MHz at the fast corner, above the 30 MHz that the logic is timed for before lock.

The power at tt, from the supply currents of benches/ring.sp at band 12 and code 512, is 54.9 µW for the ring and DAC and 44.5 µW for the bias. The bias figure includes istarve and idac (6.2 µA, 11.2 µW), which are spent in the ring and the DAC, so the ring and DAC use 66.1 µW of their 150 µW and the bias 33.3 µW of its 40 µW. The bias core alone takes 8.4 µA (15.1 µW, benches/bias.sp at tt).

.. list-table:: benches/ring_drift.sp at tt, band 12, code 512, schematic
   :header-rows: 1

   * - Supply
     - −40 °C (MHz)
     - 27 °C (MHz)
     - 85 °C (MHz)
     - drift (%, max ±4)
   * - 1.80 V
     - 15.85
     - 16.14
     - 16.32
     - 1.80
   * - 1.71 V
     - 15.38
     - 15.81
     - 16.07
     - 2.67
   * - 1.89 V
     - 16.20
     - 16.38
     - 16.46
     - 1.10

.. list-table:: benches/bias.sp, schematic
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - fast
   * - start-up from en to within 2% (µs, max 20)
     - 0.12
     - 0.14
     - 0.11
   * - istarve at −40, 27, 85 °C (µA)
     - 5.05, 5.09, 5.12
     - 4.46, 4.59, 4.60
     - 5.79, 5.86, 5.91
   * - idac at 27 °C (µA)
     - 1.14
     - 1.02
     - 1.32
   * - ipdsm and itsense at 27 °C (µA)
     - 5.05
     - 4.41
     - 6.02

.. list-table:: benches/fine_dac.sp, schematic
   :header-rows: 1

   * - Run
     - least DNL (LSB)
     - largest DNL (LSB)
     - monotonic
     - span (% of istarve)
   * - tt
     - −0.03
     - 2.28
     - yes
     - 28.1
   * - slow
     - −0.04
     - 1.80
     - yes
     - 28.4
   * - fast
     - −0.04
     - 2.47
     - yes
     - 27.7
   * - tt, mismatch seeds 1 to 5
     - −0.20, −0.29, −0.61, −0.42, −0.11
     - 2.5 to 5.9
     - yes, all five
     - 26.8 to 29.7

Shortfalls
----------

K_DCO is 203 to 221 ppm against the intended 180 ppm. The span is kept above 18% at every band and corner with about 3% of margin, and 180 ppm would leave none.

The ring bench takes 221 to 342 s of CPU against an aim of about 3 minutes. Each point already runs only ten periods of its predecessor, and the remaining cost is the time step of the whole deck (about 3 s per µs of simulated time).

The fast corner's slowest point (14.03 MHz) is 4.6% under 14.7 MHz, and the slow corner's fastest (18.59 MHz) is 7.4% over 17.3 MHz. An extracted ring running at 0.8 of the schematic would miss 17.3 MHz at the slow corner.

Design failures
---------------

The start-up pull-up was first drawn with L = 40 µm, and ngspice found no model bin for it. It is now L = 20 µm.

In the first cut the CTAT branch saturated at −40 °C. The PMOS units were W = 1 µm, L = 2 µm, whose source-gate voltage reached 1.22 V, and xr2 was too short, so xm6 fell into triode and the node y railed at the supply. istarve then rose 19% from −40 to 85 °C. The units became W = 2 µm, L = 1 µm, xr2 was lengthened to 240 µm, and xm5 and xm6 were made wider and shorter.

The same branch failed again at −40 °C and 1.71 V, where the ring drifted −8.1% (benches/ring_drift.sp, tt, 1.71 V). xpc was given eight units, xm5 was widened to 8 µm and the CTAT output units were doubled, which brought the drift at 1.71 V to 2.7%.

The first ring sizing ran 11% fast at tt (band 15, code 512 at 17.8 MHz), so istarve was cut by two units. The fine span then rose to 25% and K_DCO to 254 ppm, and the DAC reference was enlarged to 210 units.

Testbench hazards
-----------------

A PWL enable source is low at the operating point, so benches/bias.sp raises its initial level with alterparam before the temperature points. ``option temp`` must follow ``reset``, because reset restores the header's .temp. A vector created while a transient plot is current disappears with the next analysis, so the ring benches keep per-point results in variables or in vectors made before the first analysis. The ring's operating point is metastable, so the ring benches start it with an initial condition on two stages.
