Temperature sensor (tsense)
===========================

Design
------

The sensor is a Wheatstone bridge read by a first-order continuous-time
delta-sigma modulator. One arm has res_generic_po on top and res_high_po below,
and its midpoint is the summing node of an integrator. The other arm is
mirrored and only sets the reference voltage, so both bridge outputs move with
temperature and the signal is doubled. A res_high_po feedback resistor nine
times the arm resistance is driven from the latched bit to vdd or vss and closes
the loop on the summing node. Every current into the summing node is set by
vdd and a resistor, so the density depends only on resistor ratios:

.. math::

   \mu = \frac{r + k\,(r - 1/r)}{1 + r},\qquad
   r = R_\mathrm{gp}/R_\mathrm{hp},\quad k = R_\mathrm{dac}/R_\mathrm{hp} = 9

Because res_generic_po has the larger TC1 (0.892e-3/K against 0.514e-3/K), r
rises with temperature and so does the density of ones on bit_t.

The integrator is a 10 pF MIM capacitor around a single-stage OTA (NMOS pair,
PMOS mirror, 5 uA tail mirrored 1:1 from itsense). The OTA is chopped at the
gates and at the pair drains, which swaps the pair between the mirror diode and
the output. The chopper runs at ck/2 from a static divider that toggles on the
falling edge of ck. Every bit period then holds one half in each chopper state,
and no chopper edge falls near the comparator decision. A StrongARM comparator
compares the integrator output with the reference arm on the rising edge of ck,
and a NAND latch holds the bit for the whole period.

Ports
-----

========  =========  ==============================================
Port      Direction  Description
========  =========  ==============================================
ck        input      500 kHz, full swing, latches on the rising edge
itsense   input      5 uA sourced into the bias diode
bit_t     output     bitstream, density rises with temperature
vdd, vss  supply     1.8 V
========  =========  ==============================================

Sizing
------

The bridge resistors are 100 kOhm, which puts 32 uW in the bridge. They are
2 um wide because the poly CD corner narrows res_generic_po while it widens
res_high_po, so narrow resistors would move r far more at the corners than the
sheet resistances alone do. Even so, r is highest at the slow corner, as the
ideal densities below show. The res_generic_po resistors are drawn 1.3% below
res_high_po so that the spread of r over the corners and the temperature range
is centered on 1, which leaves the tt densities below 0.5.

The feedback ratio k = 9 gives about 9.25 in density per unit of r, so the
125 K span of r and the corner spread together keep the density within 0.1 to 0.85.

The OTA tail must stay in saturation with the bridge common mode at
vdd/2 (0.855 V at 1.71 V). The pair therefore runs in weak inversion
(gm/ID about 20), and the PMOS load is wide because its VSG reaches 1.2 V at
2.5 uA at -40 C. The pair is 4 um long, which halves its output conductance against 2 um. The integrator
step stays under 0.35 V a bit at full scale, which keeps the output inside the
OTA swing.

Results
-------

All figures come from the schematic, with benches/tsense.sp, 50 bits of
settling and 256 bits averaged at each temperature. Power includes the 5 uA
bias current. The ideal density is computed in the testbench from the
reference arm ratio and k = 9.

======  ======  =========  =========  ==========  ==========  =========
Corner  Temp    Density    Ideal      Gain (1/K)  Power (uW)  Delay (ns)
======  ======  =========  =========  ==========  ==========  =========
tt      -40 C   0.109      0.120      0.00372     52.6        0.9
tt      27 C    0.383      0.392                  51.4        0.6
tt      85 C    0.574      0.579                  50.3        0.9
slow    -40 C   0.397      0.403      0.00348     44.2        1.0
slow    27 C    0.650      0.668                  43.2        0.9
slow    85 C    0.832      0.849                  42.2        0.8
fast    -40 C   0.188      0.194      0.00367     63.4        0.4
fast    27 C    0.457      0.464                  61.8        0.4
fast    85 C    0.646      0.650                  60.6        0.3
======  ======  =========  =========  ==========  ==========  =========

The density is monotonic in temperature at every corner, the power at tt is
51.4 uW against a budget of 90 uW, and bit_t settles within 1 ns of ck against
20 ns. A corner run takes 114 to 137 s of CPU.

The readout sits 0.003 to 0.017 below the ideal density. The OTA gain is finite,
and the mean of the integrator output moves away from the comparator threshold
as the density leaves 0.5, so the summing node carries a small error that
depends on the bit pattern. Most of it is an offset and a slope, which the
two-point trim removes. At tt the part left after a straight line through -40
and 85 C is 0.0016 (about 0.4 K) at 27 C.

The bias came from a 5 uA testbench source, because blocks/bias.sp did not
exist when these runs were made. Mismatch samples have not been run.

Design failures
---------------

To remove the OTA gain error, the comparator threshold was first moved to the
OTA diode node, where the integrator would run at zero OTA input. That node
sits near 0.6 V at -40 C, and the NMOS StrongARM then took 205 ns to decide
(benches/tsense.sp, tt). A PMOS-input StrongARM on the same node settled into a
slow balanced state and changed its bit 240 to 690 ns into the high phase of ck
at 27 C (benches/tsense.sp, tt). The threshold was put back on the reference
arm with the NMOS StrongARM, and the OTA gain was raised by lengthening the
pair instead.

In the testbench, the temperature loop variable must not be named temp,
because ``option temp=$temp`` then fails with a type error in ngspice. The
delay of bit_t is taken against the nearest ck edge, because the transient
steps across a bit_t edge can be 280 ps long, and linear interpolation can
then place the edge just ahead of ck.

Table for the loop model
------------------------

Bench model builds the sensor's density table at every corner and mismatch sample from two runs. ``benches/fit_tsense_ratio.sp`` gives the bridge's balance density by ``.dc`` every 5 °C from −40 to 85 °C, with the summing node held at the reference. ``benches/fit_tsense.sp`` then runs the converter on transistors, with the bias block, at −40, 27 and 85 °C (and at the corner's temperature where it differs). It reads the integrator 20 ns before each ck edge over 192 bits after 48 bits of settling, and takes the density as α/κ from the fit of each period's step to α − κ·bit, which resolves a small part of one bit. The converter's offset from the balance at those temperatures is fitted by a parabola in temperature and added to the balance curve.

The offset moves with temperature, and not alike at every corner. Runs of 1,024 bits gave the following (schematic, runs long2):

======  ==========  ==========  ==========
Corner  −40 °C      27 °C       85 °C
======  ==========  ==========  ==========
tt      −0.0108     −0.0110     −0.0078
slow    −0.0076     −0.0181     −0.0146
======  ==========  ==========  ==========

The 192-bit reading lies within 0.0005 of the 1,024-bit one at these six points except slow at 85 °C (0.0017), and a 25 ns step limit in place of 50 ns moved slow at 27 °C by 0.0004. Through the trimmed slope, 0.0017 in density moves the target by about 150 ppm of frequency at the hot end, an estimate from the tt trim. The three temperatures cost 80 to 200 s of CPU a corner.
