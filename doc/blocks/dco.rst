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

Each stage node carries a base of 14 MIM units and band groups of 1, 2, 4, 8 and 16 units, all of the same 1 µm by 1 µm cell. Each group is switched at its vss side by a minimum NMOS with the same multiplicity. Band 0 (no group switched in) is the fastest.

The wire loads are floorplan estimates. Each stage node reaches about 50 capacitor units in an array about 13.6 µm square (capm 1.0 µm wide at 0.84 µm spacing), strapped in met4 and routed in met1 to two inverters, which gives 7.5 fF on every stage node (cw_n1 to cw_n7). The kit's MIM model has no bottom-plate parasitic, so each group's met3 bottom plate is a capacitor on its switch node (cw_b*), from 12.4 aF/µm² and 41 aF/µm to substrate. It runs from 0.23 fF for one unit to 1.69 fF for sixteen. An open group therefore loads its stage with its bottom plate and switch junction in series with the group.

The base of 14 units keeps the band-0 step at about 4% at ss and cap high, where the MIM units are largest against the fixed wire load. The 4:1 stage mirror then places band 0 at code 1023 about 3% above 18.17 MHz at ss, 1.71 V and −40 °C, and band 31 at code 0 about 2% below 14.7 MHz at ff, 1.71 V and 85 °C.

An open group's bottom plate is a floating node that follows its stage node with a swing of about 1.5 V. Where it starts near 0 V, as after a band change that opens the group, its lowest point reaches −0.28 V and is clamped by the switch's junction and channel. The plate is then pumped up over a few microseconds, and while it is clamped the group loads the stage. At band 0 and tt this makes the period 1.4% longer right after the change, and most of it has gone after 8 µs. The ring benches therefore start the plates at the running levels (1.65 V or 0.15 V, following the stage node).

The ring's frequency rises with its supply. With a fixed starving current the stage delay is roughly C·V/I, but the channel-length modulation of the starving mirrors and of the bias outputs outweighs this, so the frequency rises by about 3.6% from 1.71 to 1.89 V instead of falling.

The ring has 70 MOSFETs: 35 band switches, four devices a stage, three in the input mirror and four in the level restore.

Fine DAC
--------

The DAC unit is an nfet_01v8 of W = 2 µm and L = 20 µm. The reference diode xref is 57 units, so a unit carries idac/57 (about 20 nA at tt) and the full scale is 1023/57 of idac (20.5 µA at tt). At this current and area the unit's mismatch sigma is about 1.2%, measured on 60 instances at one mismatch seed. Every DAC device carries the kit's ``mult`` parameter equal to its ``m``, because ngspice's ``m=`` copies the device with a single mismatch draw and the kit scales the mismatch by ``mult``.

Bits 0 to 5 drive binary cells of 1 to 32 units. Bits 6 to 9 select fifteen segments of 64 units, so every code step is one unit nominally. The worst transition (a segment against the 63 binary units below it) has a sigma of about sqrt(127) unit sigmas, about 0.14 LSB. fine9 and fine8 are predecoded into a 2-bit thermometer h1 to h3, and fine7 and fine6 into l1 to l3, each with its complement. Segment 4q + r is on when h(q+1) is high, or h(q) and l(r) are both high, with h0 always high and h4 always low. Each segment's switches form that function directly, in series and in parallel, and its complement on the dummy side, so the segments need no gates of their own.

Every cell steers its current either to the sum node or to a dummy node, through NMOS switches driven by a bit and its complement. An off unit therefore never lets its drain fall to 0 V, which would share charge with the sum node when it turned on. The dummy (xdum) is a PMOS diode equal to the sum diode (xsum), so the two nodes are at the same voltage at mid code and differ by some tens of millivolts near the ends. xsum is 13 fingers and the output xout one finger, so ifine is 1/13 of the sum (1.57 µA full scale at tt, about 31% of istarve).

The dither cell is one more unit, steered by dither with its own inverter. It adds one LSB while dither is high and never toggles a segmented bit, so a first-order modulation of dither moves the mean output by a fraction of an LSB without touching a segment boundary.

All 1,081 units share the gate line idac, which carries a large gate capacitance against the small conductance of the reference diode. A code step that moves many cells between sum and dummy kicks this line through the drains' overlap capacitance, and it settles over microseconds. After a step from code 1023 to 511 the output drifted by about 0.2 LSB a microsecond 2 to 4 µs later. The dither cell alone moves too little charge to matter (see the dither results).

The DAC has 148 MOSFETs: 23 current sources, 82 steering switches, 14 inverters for the binary and dither complements, 28 in the two predecoders and three in the mirror and dummy.

Testbenches
-----------

Every bench drives the codes through kit cells (sky130_fd_sc_hd__buf_2, or sky130_fd_sc_hd__inv_1 with complemented sources where the bits are static) and loads the DAC with the ring's input mirror. ``python3 -m illorc.dco BENCH --corner CORNER [--seed N]`` runs one bench at one corner, with ILLORC_RUN_DIR set, and prints its figures. For the DAC benches the figures are computed by illorc/dco.py from the written waveforms.

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Deck
     - Set-up and figures
   * - benches/ring.sp
     - Bias, DAC and ring with ck16 loaded by 30 fF and a kit inverter. The band and code lists follow the markers ``* band list`` and ``* code list``, and every point prints ``tune band code freq``. A point runs 5.5 periods of a guess taken from the same code one band up, with a maximum step of 1/60 of the guess, and is rerun with its own period when the guess was more than 20% long. The frequency is taken over an even number of periods from the second rise. The deck prints the range, the least overlap, the largest band step and the least span over the points measured, and with code 512 in the list also K_DCO between codes 448 and 576 in the band nearest 16 MHz, with the ring and DAC supply current there.
   * - benches/ring_drift.sp
     - The same set-up at band 13 and code 512 (16 MHz at tt), at −40, 27 and 85 °C. ring_drift_pct is the larger deviation from 27 °C.
   * - benches/fine_dac.sp
     - DC sweep of every code from 0 to 1023 with dither low. DNL is each step over the end-point LSB, less one.
   * - benches/fine_dac_dither.sp
     - The LSB from operating points at codes 0 and 1023, then one transient at each of the codes 511 and 63 (a segment boundary and a binary carry). The dither runs at 2 µs a bit through a kit buffer: low, high, then high in 1 of 4, 2 of 4 and 3 of 4 bits, 16 µs each. dac_dither_error_lsb is the largest difference between a dithered mean and the static interpolation between dither low and high.

A ring point measured this way lies within about 0.05% of a 30-period measurement at tt. At ss and −40 °C band 0 alternates its period by up to 0.1%, which the even period count cancels, and single points still scatter by up to 0.2%.

Results
-------

Runs are ``python3 -m illorc.spice DECK --corner CORNER --kit ...`` at the locked corners, and at the crossings with the corner's header and an edited temperature and supply (ss, 1.71 V, −40 °C and ff, 1.71 V, 85 °C, both with the corner's res and cap).

RESULTS_TABLES

Shortfalls
----------

SHORTFALLS

Design failures
---------------

The start-up pull-up of the bias was first drawn with L = 40 µm, and ngspice found no model bin for it. It is now L = 20 µm.

In the first cut the bias's CTAT branch saturated at −40 °C, and istarve rose 19% from −40 to 85 °C. The PMOS units became W = 2 µm, L = 1 µm, xr2 was lengthened to 240 µm, and xm5 and xm6 were made wider and shorter. The same branch failed again at −40 °C and 1.71 V (drift −8.1%). xpc was given eight units, xm5 was widened and the CTAT output units were doubled.

With the floorplan wire loads on the previous ring (18 base units, 1 fF a node before), band 0 at code 1023 fell to 16.15 MHz at the slow corner and 15.26 MHz at ss, 1.71 V and −40 °C, and the band-0 step to about 3.2%. The base was cut to 14 units, which restores the step and the range, and the stage mirror kept at 4:1. Bases of 10 and 12 units gave a band-0 step of 4.8% and 4.4% at the slow corner.

The previous DAC was binary with extra units on bits 6 to 9, so its upper steps were 2 to 4 units, and its switches were series switches, so an off unit's drain fell to 0 V. It is replaced by the segmented, steered DAC above.

The ring bench at first started the ring from two preset stages with the bottom plates at 0 V. Band 0 then read 0.1% to 0.14% low against the settled ring, from the clamped bottom plates described above.

The first dither bench stepped the code from 1023 to 511 in the same transient, 2 µs before the windows. The gate line was still settling, and the bench read a dither unit of 0.37 LSB and an error of 1.24 LSB. Each boundary code now starts from its own operating point.

Testbench hazards
-----------------

``option temp`` must follow ``reset``, because reset restores the header's .temp. A vector created while a transient plot is current disappears with the next analysis, so the ring benches keep per-point results in vectors made before the first analysis or in shell variables. The ring's operating point is metastable, so the ring benches start it with an initial condition on all seven stages and on the bottom plates. ``.options bypass=1`` cut the ring bench's CPU by 23% but moved frequencies by up to 0.18%, so it is not used. KLU is used in the ring benches (12% less CPU, identical results) and must not be used for .noise.
