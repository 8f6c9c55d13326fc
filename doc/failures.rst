Design failures
===============

Each entry gives what failed, its cause and the fix. Block designers keep the failures met inside one block in the block's own notes (doc/blocks). This file holds the failures met while closing the loop, and a record of the closing order.

Closing the loop
----------------

The loop was closed first on the bench-only behavioural library (benches/behav) with the real logic in d_cosim, and the transistor blocks were then swapped in one at a time. Every run below is at tt (27 °C, 1.8 V). The lock figure of a settling run is the mean frequency over the last four updates against the frequency at which the bridge and modulator of the same run give the target density, measured in an open-loop run held at exactly 16 MHz.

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

Lock error set by the fine LSB
------------------------------

The settled frequency sits up to half a fine LSB from the target. The integrator keeps 6 fractional bits, but only the 10-bit code reaches the DAC, and near lock the fraction crosses an LSB only every ten or more updates. The four updates that the lock figure averages therefore see one code, 0.5 LSB (110 to 120 ppm at 218 to 240 ppm an LSB) from the lock point in the worst case. This is inside the 200 ppm of the lock row but takes most of its margin. A K_DCO nearer the planned 180 ppm, or a first-order noise shaper on the fractional bits into the DAC's LSB, would halve it.

Full transistor loop too slow for a settled run
-----------------------------------------------

The plan assumed 1 to 2 ms of CPU a time step for the whole transistor deck. A 5 µs run of the deck with every block on transistors and the logic in d_cosim (benches/loop.sp at tt, schematic) took 13.8 k steps and 182 s of CPU at tt (13 ms a step, about 170 steps a ck16 cycle), because every one of its 412 kit MOSFETs costs about 11 µs a step. A settled run of about 2 ms would take more than 5 hours a corner.

The loop bench therefore uses the two-run arrangement. The settling run keeps the bias, Wien bridge and modulator on transistors, with the logic in d_cosim, and replaces the ring, fine DAC, divider and retiming flops by behavioural models. The oscillator is fitted to the transistor ring bench at the same corner, and the divider and retiming flops are ideal flops with fixed delays. Ten reference cycles (drive periods) on transistors alone follow, started in lock from the open-loop run's end state. They show a count of 32 ck16 edges in every drive period, a bit count that matches the target density, and more ones when the ring is stepped about 12% fast, which is the correction sign.

Behavioural library on the real bias and bridge
-----------------------------------------------

The first closing runs with the transistor bias failed because the behavioural ring and DAC were scaled for the behavioural bias's 20 µA, while the transistor bias gives 5.09 µA of starving current and 1.14 µA of DAC reference. The run with the transistor bridge and the behavioural modulator gave a density of 1 at every phase_sel, because the behavioural modulator's input was high-impedance while the bridge is built to feed the modulator's virtual ground, so the bridge output had no dc path. The behavioural library now uses the transistor design's currents, and its bridge and modulator have the transistor blocks' topology and interface (current out of the bridge into a virtual ground).

Modulator start-up kicked the first settling run
------------------------------------------------

In the first settling run with the transistor modulator, the integrator was enabled on the third full count, while the modulator was still leaving its start-up transient (the run began with uic, so the bias and the common-mode nodes started from zero). The count error of -11843 moved the code from 568 to 450, 25% of the way across the fine range. In the product the modulator runs through the band search before the loop is enabled, so the settling run now starts from an operating point with the integrators preset to the lock state of the open-loop run, and its first full count is valid.

Transistor run started with the bias disabled
---------------------------------------------

At ngspice's operating point the logic's outputs are still low, so the first transistor runs started with the bias disabled. The fine DAC's reference (1.14 µA into about 90 pF of unit gates) then took over 10 µs to recover, and the ring ran 10% below its bench frequency 2 to 3 µs after the start (13.95 against 15.53 MHz at band 13, code 456, from 3 µs runs of benches/loop.sp and benches/ring.sp at tt, schematic). The transistor runs now start every analog node from an operating point of the top computed with the logic's preset levels held at the kit buffers (benches/loop_op.sp), and the ten reference cycles begin 5 µs after the start, when the code step from the reset values has settled. Over the ten cycles the ring then runs 473 ppm below the fit of its bench at tt (loop_fit_error_ppm of bench loop), which is about two fine LSB and is taken up by the loop.

Modulator preset and bridge charge in the transistor run
--------------------------------------------------------

Two transistor runs in lock gave no ones and nine ones in ten reference cycles against the expected five. In the first, every modulator node was forced to the static operating point except the integrator outputs, which put a wrong charge on the integrating capacitors. In the second, the bridge's series capacitors started at the static drive's half supply, and that charge drained into the modulator's virtual ground during the first microseconds. The modulator's inner nodes are now left to the operating point, and the bridge's inner nodes start at mid-supply, their running mean. The next run gave five ones.

Open-loop target taken before the modulator settled
---------------------------------------------------

At the slow and fast corners the settling runs locked 1502 ppm and 1901 ppm above their targets, while their transistor reference cycles agreed. The open-loop runs that set the target started saturated from the mid-supply presets and then drifted over about ten updates (17383 down to 17040 counts at slow, 15257 down to 14710 at fast), so the mean of their counts was taken before the density settled. At tt the same run settles within two updates. The open-loop run now lasts 24 updates and averages the last ten, and bench loop prints the drift between the two halves of those ten (loop_open_drift_ppm, 68 ppm at slow and -32 ppm at fast). The settling runs then locked at -9 ppm at slow and +125 ppm at fast (``make loop`` at those corners, schematic). Why the modulator takes this long to leave saturation at the process corners is not yet known, and its recovery comes with the crossing runs of the corners.

Demodulation phase searched the wrong way
-----------------------------------------

The first loop runs at slow and fast found no phase_sel with a density inside 0.3 to 0.7. Both started from phase_sel 7, the tt value. The slow corner gave a density of 1 and the fast corner 0, and the search then stepped phase_sel the wrong way. A lower bridge phase moves the quadrature point later, so a density that is too high needs the later window pair (phase_sel up). The search now steps that way, and each corner starts from the phase_sel that its bridge phase gives: -10.8° at slow and +11.0° at fast (benches/wien.sp), against -0.5° at tt. Slow then found phase_sel 8 (density 0.52) and fast phase_sel 6 (0.45) at the first try.

Behavioural oscillator stopped at power-up
------------------------------------------

The behavioural oscillator (XSPICE d_osc) never started in a run with uic. Its control voltage starts at zero under uic, the model sets its period for a frequency of zero and does not recover. The control table now maps everything below 1 MHz to 1 MHz, and the settling run sets the control voltage by an initial condition.

Logic events lag a rejected analog step
---------------------------------------

The Icarus shim of d_cosim reports a time reversal whenever ngspice rejects a time step after the logic has already advanced to the step's end. The shim then waits until the analog time catches up, so logic events can lag by up to one analog step. The settling run bounds the step to 20 ns, against 62.5 ns between the logic's output edge and the retiming edge that uses it, and the runner accepts these two shim messages and no other error.
