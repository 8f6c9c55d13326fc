Digitally controlled oscillator
===============================

The oscillator is three blocks. The bias (``blocks/bias.sp``) is a constant-gm beta multiplier with a res_high_po resistor, a start-up circuit and a second branch that forces the gate-source voltage of a weak-inversion NMOS across another res_high_po resistor. The ring (``blocks/ring.sp``) is seven current-starved inverters with a 5-bit binary MIM band on every stage and a two-inverter level restore to ck16. The fine DAC (``blocks/fine_dac.sp``) is a 10-bit current-steering DAC with six binary bits, fifteen thermometer-coded segments and one dither cell, whose sum is mirrored 13:1 by PMOS into the ring. Every figure below comes from the schematic, with junction areas and the cw wire estimates.

.. list-table:: Ports
   :header-rows: 1
   :widths: 20 20 60

   * - Block
     - Port
     - Function
   * - ring
     - istarve
     - starving current from the bias, about 5.1 µA at tt, into the ring's diode
   * - ring
     - ifine
     - DAC current, 0 to 1.57 µA at tt, into the same diode
   * - ring
     - band4 to band0
     - band code, band 0 (all low) is the fastest
   * - ring
     - ck16
     - oscillator output after the level restore
   * - fine_dac
     - idac
     - reference current from the bias, about 1.14 µA at tt
   * - fine_dac
     - fine9 to fine0
     - fine code, fine9 is the MSB
   * - fine_dac
     - dither
     - adds one LSB while high
   * - fine_dac
     - ifine
     - output current, sourced into the ring

Bias
----

The beta multiplier runs about 2.2 µA a branch at 27 °C with a 4:1 device ratio. Its current rises with temperature, and the second branch gives a current that falls with temperature (the Vgs of xm5 over xr2, about 2.5 µA). The starving current istarve is 4 PTAT units of about 0.56 µA and 10 CTAT units of about 0.3 µA, a mix found on benches/ring_drift.sp so that the ring's own temperature coefficient is cancelled as well. idac uses a 1:2 mix in the same units. ipdsm and itsense are PTAT copies.

The CTAT diode xpc has eight units so that its source-gate voltage stays low enough for the follower xm6 to remain saturated at −40 °C and 1.71 V. The start-up device xinj pulls the PMOS gate low while node st is high, and xsdn releases it once nb has risen. When en is low, every gate is clamped and no static current flows.

Ring
----

The stages use L = 0.3 µm inverters (twice the minimum, for flicker noise) between a PMOS and an NMOS starving device with L = 1 µm. istarve and ifine meet at one diode (xdiode), joined inside the block by a short res_generic_po link because two ports cannot share a node. The starving devices copy that diode 4:1, so each stage runs on four times the sum of istarve and ifine, and both currents see the same mirror. The stage devices are nfet_01v8 and pfet_01v8. No low-threshold device is needed.

The starving gates are low-passed between the mirror and the stages. The NMOS stage devices take their gates from vgn, which xrgn (230 kΩ of res_high_po) feeds from the diode and xcgn (4 pF of MIM) holds to vss. The PMOS stage devices take theirs from vgp, fed from xpdiode through xrgp and held to vdd by xcgp. Unfiltered, the noise of the mirror, the bias and the DAC moved all seven stages at once and set the random jitter (see Random jitter and phase noise). The poles, from an ac current into istarve at band 13 and code 512, are at 162 kHz (vgn) and 155 kHz (vgp) at tt and at 127 kHz and 122 kHz at the slow corner. That is far above the loop's bandwidth of 500 Hz and its 64 µs update, so a code step still reaches the stages within a few microseconds. The 4 pF keeps the kT/C noise of the resistors themselves small.

With the filters alone the ring ran 0.9% to 1.0% slower at every band at tt, so xdiode is 0.99 µm wide instead of 1 µm, which raises the stage currents by 1%. The filters' effect depends on the corner, so the net change does too. The table compares the ring with and without the filters on a shortened copy of benches/ring.sp (40 periods a point, measured over the last 10).

.. list-table:: Tuning with and without the gate line filters, schematic
   :header-rows: 1

   * - Run
     - Point
     - without (MHz)
     - with (MHz)
     - change (%)
   * - tt
     - band 0, code 1023
     - 26.676
     - 26.644
     - −0.12
   * - tt
     - band 31, code 0
     - 9.745
     - 9.733
     - −0.12
   * - tt
     - band 13, code 512
     - 16.130
     - 16.105
     - −0.16
   * - fast
     - band 0, code 1023
     - 36.695
     - 36.992
     - +0.81
   * - fast
     - band 31, code 0
     - 14.187
     - 14.330
     - +1.01
   * - slow
     - band 0, code 1023
     - 19.682
     - 19.627
     - −0.28
   * - ss, 1.71 V, −40 °C
     - band 0, code 1023
     - 18.695
     - 18.416
     - −1.49
   * - ff, 1.71 V, 85 °C
     - band 31, code 0
     - 14.408
     - 14.450
     - +0.29

At tt, benches/ring.sp itself (all 32 bands, 5-period points) gives a range of 9.738 to 26.654 MHz, a least overlap of 20.1%, a largest band step of 3.73%, a least fine span of 21.8% and K_DCO of 215 ppm per LSB at band 13 (16.11 MHz), against 9.74 to 26.68 MHz, 20.1%, 3.72%, 21.8% and 215 ppm per LSB without the filters. After bias_en rises at the slow corner, band 13 and code 512, the period is within 1% of its final value after 8.9 µs and within 0.1% after 12.4 µs, against the bias's 20 µs. The tables under Results were taken before the filters.

Each stage node carries a base of 14 MIM units and band groups of 1, 2, 4, 8 and 16 units, all of the same 1 µm by 1 µm cell. Each group is switched at its vss side by a minimum NMOS with the same multiplicity. Band 0 (no group switched in) is the fastest.

The wire loads are floorplan estimates. Each stage node reaches about 50 capacitor units in an array about 13.6 µm square (capm 1.0 µm wide at 0.84 µm spacing), strapped in met4 and routed in met1 to two inverters, which gives 7.5 fF on every stage node (cw_n1 to cw_n7). The kit's MIM model has no bottom-plate parasitic, so each group's met3 bottom plate is a capacitor on its switch node (cw_b*), from 12.4 aF/µm² and 41 aF/µm to substrate. It runs from 0.23 fF for one unit to 1.69 fF for sixteen. An open group therefore loads its stage with its bottom plate and switch junction in series with the group.

The base of 14 units keeps the band-0 step at about 4% at ss and cap high, where the MIM units are largest against the fixed wire load. The 4:1 stage mirror then places band 0 at code 1023 about 1.4% above 18.17 MHz at ss, 1.71 V and −40 °C, and band 31 at code 0 about 1.7% below 14.7 MHz at ff, 1.71 V and 85 °C.

An open group's bottom plate is a floating node that follows its stage node with a swing of about 1.5 V. Where it starts near 0 V, as after a band change that opens the group, its lowest point reaches −0.28 V and is clamped by the switch's junction and channel. The plate is then pumped up over a few microseconds, and while it is clamped the group loads the stage. At band 0 and tt this makes the period 1.4% longer right after the change, and most of it has gone after 8 µs. The ring benches therefore start the plates at the running levels (1.65 V or 0.15 V, following the stage node).

The ring's frequency rises with its supply. With a fixed starving current the stage delay is roughly C·V/I, but the channel-length modulation of the starving mirrors and of the bias outputs outweighs this, so the frequency rises by about 3.5% from 1.71 to 1.89 V instead of falling.

The ring has 70 MOSFETs: 35 band switches, four devices a stage, three in the input mirror and four in the level restore.

Fine DAC
--------

The DAC unit is an nfet_01v8 of W = 2 µm and L = 20 µm. The reference diode xref is 57 units, so a unit carries idac/57 (about 20 nA at tt) and the full scale is 1023/57 of idac (20.5 µA at tt). At this current and area the unit's mismatch sigma is about 1.2%, estimated from 60 instances at one mismatch seed (1.17% at 40 nA, and 1.68% for W = 1 µm at 20 nA). Every DAC device carries the kit's ``mult`` parameter equal to its ``m``, because ngspice's ``m=`` copies the device with a single mismatch draw and the kit scales the mismatch by ``mult``.

Bits 0 to 5 drive binary cells of 1 to 32 units. Bits 6 to 9 select fifteen segments of 64 units, so every code step is one unit nominally. The worst transition (a segment against the 63 binary units below it) has a sigma of about sqrt(127) unit sigmas, about 0.14 LSB. fine9 and fine8 are predecoded into a 2-bit thermometer h1 to h3, and fine7 and fine6 into l1 to l3, each with its complement. Segment 4q + r is on when h(q+1) is high, or h(q) and l(r) are both high, with h0 always high and h4 always low. Each segment's switches form that function directly, in series and in parallel, and its complement on the dummy side, so the segments need no gates of their own.

Every cell steers its current either to the sum node or to a dummy node, through NMOS switches driven by a bit and its complement. An off unit therefore never lets its drain fall to 0 V, which would share charge with the sum node when it turned on. The dummy (xdum) is a PMOS diode equal to the sum diode (xsum), so the two nodes are at the same voltage at mid code. Near the ends of the code range one of them carries little current and they move apart. xsum is 13 fingers and the output xout one finger, so ifine is 1/13 of the sum (1.57 µA full scale at tt, about 31% of istarve).

The dither cell is one more unit, steered by dither with its own inverter. It adds one LSB while dither is high and never toggles a segmented bit, so a first-order modulation of dither moves the mean output by a fraction of an LSB without touching a segment boundary.

All 1,081 units share the gate line idac, which carries a large gate capacitance against the small conductance of the reference diode. A code step that moves many cells between sum and dummy kicks this line through the drains' overlap capacitance, and it settles over microseconds. After a step from code 1023 to 511 the output drifted by about 0.2 LSB a microsecond 2 to 4 µs later. The dither cell alone moves too little charge to matter (see the dither results).

The DAC has 148 MOSFETs: 23 current sources, 80 steering switches, 14 inverters for the binary and dither complements, 28 in the two predecoders and three in the mirror and dummy.

Testbenches
-----------

Every bench drives the codes through kit cells (sky130_fd_sc_hd__buf_2, or sky130_fd_sc_hd__inv_1 with complemented sources where the bits are static) and loads the DAC with the ring's input mirror. ``python3 -m illorc.dco BENCH --corner CORNER [--seed N]`` runs one bench at one corner, with ILLORC_RUN_DIR set, and prints its figures. For the DAC benches the figures are computed by illorc/dco.py from the written waveforms.

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Deck
     - Set-up and figures
   * - benches/ring.sp
     - Bias, DAC and ring with ck16 loaded by 30 fF and a kit inverter. The band and code lists follow the markers ``* band list`` and ``* code list``, and every point prints ``tune band code freq``. A point runs 5 periods of a guess taken from the same code one band up, with a maximum step of 1/55 of the guess, and is rerun with its own period when the guess was more than 10% long. The frequency is taken on the stage node n1 from its second rise to the one before its last. The deck prints the range, the least overlap, the largest band step and the least span over the points measured, and with code 512 in the list also K_DCO between codes 448 and 576 in the band nearest 16 MHz, with the ring and DAC supply current there.
   * - benches/ring_drift.sp
     - The same set-up at band 13 and code 512 (16 MHz at tt), at −40, 27 and 85 °C. ring_drift_pct is the larger deviation from 27 °C.
   * - benches/fine_dac.sp
     - DC sweep of every code from 0 to 1023 with dither low. DNL is each step over the end-point LSB, less one.
   * - benches/fine_dac_dither.sp
     - The LSB from operating points at codes 0 and 1023, then one transient at each of the codes 511 and 63 (a segment boundary and a binary carry). The dither runs at 2 µs a bit through a kit buffer: low, high, then high in 1 of 4, 2 of 4 and 3 of 4 bits, 16 µs each. dac_dither_error_lsb is the largest difference between a dithered mean and the static interpolation between dither low and high.

Single periods on n1 vary by about ±0.03%, and the first period after the start is already settled, so a point lies within about 0.05% of a 40-period measurement. Crossings on ck16 are not used, because its 0.2 ns edges fall between time points and single periods there scattered by up to 0.8%.

Results
-------

The decks were run through illorc.spice with its development header at the locked corners, and at two crossings with the corner's header and an edited temperature and supply (ss, 1.71 V, −40 °C and ff, 1.71 V, 85 °C, both with the corner's res and cap). Shorter band and code lists were set at the list markers.

.. list-table:: benches/ring.sp, all 32 bands at codes 0, 512 and 1023, schematic
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - fast
   * - band 31, code 0 (MHz, max 14.7)
     - 9.74
     - 6.90
     - 14.17
   * - band 0, code 1023 (MHz, min 17.3)
     - 26.68
     - 19.68
     - 36.69
   * - least band overlap (%, min 1)
     - 20.1
     - 18.2
     - 21.5
   * - largest band step (%, max 4.5)
     - 3.72
     - 4.09
     - 3.27
   * - least fine span (%, min 18)
     - 21.8
     - 20.5
     - 22.5
   * - band and frequency at code 512 nearest 16 MHz
     - 13, 16.13 MHz
     - 3, 15.96 MHz
     - 31, 16.03 MHz
   * - K_DCO at that band (ppm per LSB)
     - 215
     - 202
     - 221
   * - ring and DAC supply (µA, µW)
     - 48.0, 86
     - 42.6, 73
     - 55.0, 104
   * - bias supply, all outputs included (µA)
     - 24.7
     - 23.5
     - 26.3
   * - CPU time of the bench (s)
     - 250
     - 216
     - 239

.. list-table:: benches/ring.sp at the crossings, bands 0, 1, 30 and 31 at codes 0, 512 and 1023, schematic
   :header-rows: 1

   * - Figure
     - ss, 1.71 V, −40 °C
     - ff, 1.71 V, 85 °C
   * - band 0, code 1023 (MHz)
     - 18.69
     - 36.42
   * - band 31, code 0 (MHz, max 14.7)
     - 6.48
     - 14.40
   * - band step 0 to 1 (%, max 4.5)
     - 4.14
     - 3.26
   * - least fine span (%, min 18)
     - 21.3
     - 20.8
   * - K_DCO near 16 MHz (ppm per LSB)
     - 209 (band 1)
     - 208 (band 31)
   * - CPU time (s)
     - 47
     - 47

.. list-table:: benches/ring.sp at tt with mismatch, all 32 bands at codes 0 and 1023, schematic
   :header-rows: 1

   * - ILLORC_SEED
     - band 31, code 0 (MHz)
     - band 0, code 1023 (MHz)
     - least overlap (%)
     - CPU (s)
   * - none
     - 9.74
     - 26.68
     - 20.1
     - 118
   * - 1
     - 8.67
     - 23.97
     - 21.0
     - 119
   * - 2
     - 10.16
     - 27.67
     - 19.7
     - 138
   * - 3
     - 10.67
     - 28.47
     - 17.3
     - 140
   * - 4
     - 9.60
     - 26.95
     - 23.3
     - 120
   * - 5
     - 8.15
     - 22.36
     - 19.8
     - 112

.. list-table:: benches/ring_drift.sp, band 13, code 512, schematic
   :header-rows: 1

   * - Process and supply
     - −40 °C (MHz)
     - 27 °C (MHz)
     - 85 °C (MHz)
     - drift (%, max ±4)
   * - tt, 1.80 V
     - 15.81
     - 16.15
     - 16.35
     - 2.12
   * - tt, 1.71 V
     - 15.36
     - 15.82
     - 16.10
     - 2.93
   * - tt, 1.89 V
     - 16.13
     - 16.38
     - 16.49
     - 1.51
   * - slow corner (ss, 1.71 V)
     - 10.96
     - 11.45
     - 11.63
     - 4.26
   * - fast corner (ff, 1.89 V)
     - 22.95
     - 23.35
     - 23.54
     - 1.71

.. list-table:: benches/fine_dac.sp, schematic
   :header-rows: 1

   * - Run
     - least DNL (LSB)
     - largest DNL (LSB)
     - monotonic
     - full scale (µA, % of istarve)
   * - tt
     - −0.04
     - 0.04
     - yes
     - 1.57, 30.9
   * - slow
     - −0.12
     - 0.04
     - yes
     - 1.44, 31.2
   * - fast
     - −0.03
     - 0.04
     - yes
     - 1.76, 30.5
   * - tt, ILLORC_SEED 1 to 5
     - −0.22, −0.27, −0.29, −0.15, −0.34
     - 0.13, 0.19, 0.11, 0.23, 0.05
     - yes, all five
     - 27.9 to 33.5

.. list-table:: benches/fine_dac_dither.sp, largest error of the three fractions (LSB, max 0.25), schematic
   :header-rows: 1

   * - Code
     - tt
     - slow
     - fast
   * - 511 (segment boundary)
     - 0.002
     - 0.001
     - 0.002
   * - 63 (binary carry)
     - 0.007
     - 0.009
     - 0.005

At tt in band 13, the fine steps at the major transitions are 203 ppm (255 to 256), 149 ppm (511 to 512) and 200 ppm (767 to 768), each from two points of 38 periods at 100 steps a period, against a mean of 215 ppm per LSB.

The bench CPU times are 25 to 41 s for benches/fine_dac.sp, 19 to 21 s for benches/fine_dac_dither.sp and 8 to 13 s for benches/ring_drift.sp. K_DCO comes from two points of about 20 periods each. The power at tt is 86 µW for the ring and DAC against their 150 µW, of which the DAC's steered full scale takes about 37 µW. The bias figure includes istarve and idac, which are spent in the ring and the DAC.

With 55 steps a guessed period, frequencies read about 0.3% below the value that the step converges to (band 13, code 512, tt, over 14 periods on n1: 16.115 MHz at 50 steps a period, 16.136 MHz at 60 and 16.174 MHz at 200). Ratios such as the step, the overlap and K_DCO are hardly affected. The margins above are stated on the bench's own readings.

Shortfalls
----------

The edge sweep (32 bands at codes 0 and 1023) costs 112 to 140 s of CPU at tt and the mismatch samples, around the aim of about 120 s. The cost is the time step of a deck that holds 148 DAC devices, 70 ring devices and the bias, and the points already run 5 periods from a running start.

The DAC has 148 MOSFETs against 23 before, and the ring 70 against 79, so the analog top grows by 116 devices. At about 11 µs a device and time step this adds roughly 28% to every transistor run of the loop. A three-bit thermometer with 93 devices was tried and missed the DNL (see the design failures).

Band 0 runs at 36.7 MHz at code 1023 at the fast corner, above the 30 MHz for which the logic is timed before lock.

At the slow corner the ring falls 4.26% from 27 °C to −40 °C, over the ±4% budget, while the whole range from −40 to 85 °C (6.1%) stays well inside the fine span of 20.5% there. The drift is set mostly by the bias's PTAT and CTAT mix, which is not part of this block.

K_DCO is 202 to 221 ppm per LSB against the plan's 180 ppm, because the span is kept above 18% at every band and corner with about 2% of margin.

After a band change that opens a group, the frequency creeps up by as much as 1.4% over a few microseconds at band 0 (see the ring). A large code step disturbs the unit gate line for microseconds. Neither effect is in the loop's behavioural oscillator.

Design failures
---------------

The start-up pull-up of the bias was first drawn with L = 40 µm, and ngspice found no model bin for it. It is now L = 20 µm.

In the first cut the bias's CTAT branch saturated at −40 °C, and istarve rose 19% from −40 to 85 °C. The PMOS units became W = 2 µm, L = 1 µm, xr2 was lengthened to 240 µm, and xm5 and xm6 were made wider and shorter. The same branch failed again at −40 °C and 1.71 V (drift −8.1%). xpc was given eight units, xm5 was widened and the CTAT output units were doubled.

With the floorplan wire loads on the previous ring (18 base units, 1 fF a node before), band 0 at code 1023 fell to 16.15 MHz at the slow corner and 15.26 MHz at ss, 1.71 V and −40 °C, and the band-0 step to about 3.2%. The base was cut to 14 units, which restores the step and the range, and the stage mirror kept at 4:1. Bases of 10 and 12 units gave a band-0 step of 4.8% and 4.4% at the slow corner.

The previous DAC was binary with extra units on bits 6 to 9, so its upper steps were 2 to 4 units, and its switches were series switches, so an off unit's drain fell to 0 V. It is replaced by the segmented, steered DAC above.

The ring bench at first started the ring from two preset stages with the bottom plates at 0 V. Band 0 then read 0.1% to 1.4% low against the settled ring, from the clamped bottom plates described above.

The ring bench first took its crossings on ck16, whose edges are shorter than the time step. The same point then read up to 0.6% apart in two sweeps, and K_DCO from two 5-period points varied by 10%. The crossings are now taken on n1.

The first dither bench stepped the code from 1023 to 511 in the same transient, 2 µs before the windows. The gate line was still settling, and the bench read a dither unit of 0.37 LSB and an error of 1.24 LSB. Each boundary code now starts from its own operating point.

Testbench hazards
-----------------

``option temp`` must follow ``reset``, because reset restores the header's .temp. A vector created while a transient plot is current disappears with the next analysis, so the ring benches keep per-point results in vectors made before the first analysis or in shell variables. The ring's operating point is metastable, so the ring benches start it with an initial condition on all seven stages and on the bottom plates. Frequencies are taken on a stage node, never on ck16, whose edges are shorter than the time step. KLU is used in the ring benches (12% less CPU, identical results) and must not be used for .noise.
