Design failures
===============

Each entry gives what failed, its cause and the fix. Block designers keep the failures met inside one block in the block's own notes (doc/blocks). This file holds the failures met while closing the loop, and a record of the closing order.

Closing the loop
----------------

The loop was closed first on the bench-only behavioural library (benches/behav) with the real logic in d_cosim, and the transistor blocks were then swapped in one at a time. Every run below is at tt (27 °C, 1.8 V). The lock figure of a settling run is the mean frequency over the last four updates against the frequency at which the bridge and modulator of the same run give the target density, measured in an open-loop run held at exactly 16 MHz.

CLOSING_TABLE

Full transistor loop too slow for a settled run
-----------------------------------------------

The plan assumed 1 to 2 ms of CPU a time step for the whole transistor deck. A 5 µs run of the deck with every block on transistors and the logic in d_cosim took 13.8 k steps and 182 s of CPU at tt (13 ms a step, about 170 steps a ck16 cycle), because every one of its 412 kit MOSFETs costs about 11 µs a step. A settled run of about 2 ms would take more than 5 hours a corner.

The loop bench therefore uses the two-run arrangement. The settling run keeps the bias, Wien bridge and modulator on transistors, with the logic in d_cosim, and replaces the ring, fine DAC, divider and retiming flops by behavioural models fitted to the transistor ring bench at the same corner. Ten reference cycles (drive periods) on transistors alone follow, started in lock from the open-loop run's end state. They show a count of 32 ck16 edges in every drive period, a bit count that matches the target density, and more ones when the ring is stepped one band fast, which is the correction sign.

Behavioural oscillator stopped at power-up
------------------------------------------

The behavioural oscillator (XSPICE d_osc) never started in a run with uic. Its control voltage starts at zero under uic, the model sets its period for a frequency of zero and does not recover. The control table now maps everything below 1 MHz to 1 MHz, and the settling run sets the control voltage by an initial condition.

Logic events lag a rejected analog step
---------------------------------------

The Icarus shim of d_cosim reports a time reversal whenever ngspice rejects a time step after the logic has already advanced to the step's end. The shim then waits until the analog time catches up, so logic events can lag by up to one analog step. The settling run bounds the step to 20 ns, against 62.5 ns between the logic's output edge and the retiming edge that uses it, and the runner accepts these two shim messages and no other error.
