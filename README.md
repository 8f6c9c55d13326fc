# Illorc

Illorc is a crystal-less 16 MHz clock generator for SKY130 microcontroller-class systems on chip. It is a frequency-locked loop around an on-chip Wien bridge. A current-starved ring oscillator with a 5-bit capacitor band and a 10-bit fine current DAC gives ck16. A TSPC divide-by-32 drives a differential Wien bridge of res_high_po and cap_mim_m3_1 at 500 kHz, and a chopped second-order phase-domain delta-sigma modulator compares the bridge output with two demodulation phases 22.5° apart. The logic decimates the bitstream by 32 (sinc³, 15.625 kHz) and integrates the count error into the fine code. Every analog block is a hand-written transistor-level SPICE subcircuit on the kit's devices, and the logic is synthesisable SystemVerilog.

```
          band[4:0]            ck16                     drive_p/n
  +------+  +-----------------+  +-------+  +----------+  +-------------+
  | bias |->| ring + 5b band  |->| div32 |->| phasegen |->| Wien bridge |
  +------+  +-----------------+  +-------+  +----------+  +-------------+
     |           ^  ^ ifine          |            | demod        | out_p/n
     |   +----------+                |            v              v
     +-->| fine DAC |<- fine[9:0]    |        +---------------------+
     |   +----------+       ^        |        | PDSM (2nd order,    |
     |                      |        |        | chopped)            |
     +-> tsense (Wheatstone, 1st-order ΔΣ) -> bit_t  +------+-------+
                            |        |                      | bit_wb
                      +-----+--------v----------------------v-------+
     ck16 -> outbuf   | logic: phase select, sinc³/32 decimator,    |
     -> clk_out 2 pF  | loop filter, registers                      |
                      +---------------------------------------------+
```

## Results

Every figure below comes from the schematic (transistor-level blocks on the kit's models); no block is drawn yet, and the noise model does not exist yet. The run named beside each figure made it. The CI run of `signoff run` repeats the rows at every corner and prints them.

| Figure | Value | Limit | Run |
|---|---|---|---|
| Lock error, closed loop at tt | 127 ppm | 200 ppm | bench loop at tt in the CI run of `signoff run` (the same as `make loop`): settling run, with the ten transistor reference cycles agreeing (32 edges in every cycle, 5 ones against 5.1 expected, 8 ones when 11.9% fast) |
| Lock error, closed loop at slow / fast | 9 / 125 ppm | 200 ppm | `make loop CORNER=slow` and `CORNER=fast`, each with its transistor reference cycles agreeing |
| Power at tt into 2 pF, logic excluded | 0.32 mW | 0.8 mW | `make loop`, transistor reference cycles in lock |
| Slowest band at code 0, tt / slow / fast | 9.49 / 6.64 / 14.03 MHz | ≤ 14.7 MHz | `make model CORNER=...` (benches/ring.sp) |
| Fastest band at code 1023, tt / slow / fast | 26.17 / 18.59 / 38.02 MHz | ≥ 17.3 MHz | same |
| Least band overlap, tt / slow / fast | 20.1 / 18.6 / 22.0 % | ≥ 1 % | same |
| Least band overlap over five mismatch samples at tt | 18.7 to 21.0 % | ≥ 1 % | bench model, samples 1 to 5 of the CI run |
| Fine LSB (K_DCO) at 16 MHz, tt | 218 ppm | about 180 ppm planned | `make loop`, fine sweep of the lock band |
| Ring drift at a fixed band and code, −40 to 85 °C, tt | 1.8 % | ±4 % | `make bench B=ring_drift` |
| Modulator gain Kµ at 16 MHz, tt | 1.88 | 1.7 planned | `make modulator` |
| Modulator density at 14 / 16 / 18 MHz, tt | 0.258 / 0.510 / 0.730 | 0.25 to 0.75 in use | `make modulator` |
| Temperature sensor density at −40 / 27 / 85 °C, tt | 0.109 / 0.383 / 0.574 | monotonic | `make bench B=tsense` |
| CPU of the transistor deck, tt | 14 ms a step, 71 k steps, 995 s a run | | `make loop` |
| CPU of the settling run, tt | 1.2 ms a step, 244 k steps, 291 s | | `make loop` |

The closed loop is judged by the two-run arrangement, because the deck with every block on transistors costs about 13 ms of CPU a time step (about 170 steps a ck16 cycle), and a settled run of about 2 ms would take more than 5 hours a corner. The settling run keeps the bias, Wien bridge and modulator on transistors, with the logic in d_cosim, and replaces the ring, fine DAC, divider and retiming flops by behavioural models. The oscillator is fitted to the transistor ring bench at the same corner (frequency against fine code in the lock band). The divider and retiming flops are ideal flops with fixed delays that drive the bridge through 300 Ω. The settling run's lock figure is the mean frequency over the last four updates against the frequency at which the same bridge and modulator, held open loop at exactly 16 MHz, give the target density. Ten reference cycles (drive periods) with every block on transistors follow, started in lock. They must count 32 ck16 edges in every drive period, give a bit count within 2 of the target density times ten, and give more ones when the ring is stepped about 12% fast. The lock figure is printed only when they do.

Rows not yet met, and parts not yet built, are listed in `signoff/pending`, which CI prints. The CI run (`.ci/run` on a clean clone, 8 cores) took about 39 minutes, 2328 s of it in signoff's spec check, and ended SIGNOFF OPEN with lock_typical, lock_corners, power, the three oscillator rows and logic_reset met.

![Ring tuning curves at tt](doc/img/tuning_tt.png)

The tuning curves come from benches/ring.sp at tt (schematic), drawn by plots/tuning.py. The lock transient below is the settling run of `make loop` at tt, drawn by plots/lock.py.

![Lock transient at tt](doc/img/lock_tt.png)

## Commands

The main job runs the closed loop at the typical corner and prints its figures:

    make loop

The test command builds the logic, runs the pytest suite and runs `signoff run` on every configuration in `signoff/`:

    make test

`make loop CORNER=slow` runs another corner, and `make bench B=ring CORNER=tt` runs one block bench. Longer runs are kept out of CI: `make closing` repeats the record of closing the loop block by block, `make modulator` sweeps the modulator open loop from 14 to 18 MHz, and `make plots` redraws the plots.

## Tools

The project needs ngspice 45 (with d_cosim and Icarus Verilog's libvvp), Icarus Verilog, Yosys with read_slang, Python 3.11 with NumPy, SciPy, Matplotlib and pytest, the SKY130 kit under `$PDK_ROOT`, and `signoff`, the sign-off command installed on the machine. `signoff run` ends with its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

## Layout of the repository

| Folder | Contents |
|---|---|
| blocks/ | one subcircuit a block, and the analog top `illorc.sp` |
| benches/ | one ngspice deck a block, the settling and transistor loop decks, the bench-only behavioural library and the logic's d_cosim wrapper |
| rtl/ | the logic, one module a file, under `illorc_logic` |
| illorc/ | the deck runner, the measurement routines and the bench script that signoff runs |
| tests/ | pytest suite, logic tests, and their inputs in tests/cases |
| signoff/ | the configuration, the copy of the locked limits, and the pending list |
| doc/ | design review, design failures, block notes |
| plots/ | the scripts that draw the plots in doc/img |
