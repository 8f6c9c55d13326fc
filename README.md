# Illorc

Illorc is a crystal-less 16 MHz clock generator for SKY130 microcontroller-class systems on chip. It is a frequency-locked loop around an on-chip Wien bridge. A current-starved ring oscillator with a 5-bit capacitor band and a 10-bit segmented current DAC gives ck16. A TSPC divide-by-32 drives a differential Wien bridge of res_high_po and cap_mim_m3_1 at 500 kHz. The bridge's output current is integrated by a chopped first integrator whose demodulator sits inside its feedback loop, followed by a switched-capacitor second integrator and a comparator, which together form a second-order phase-domain delta-sigma modulator. The logic decimates the bitstream by 32 (sinc³, 15.625 kHz), integrates the count error into the fine code and dithers the code's LSB with a first-order delta-sigma on the integrator's fractional bits. It also contains the start-up sequencer, the band search, lock detection, holdover, the temperature sensor's decimator and compensation, and the two-point trim. Every analog block is a hand-written transistor-level SPICE subcircuit on the kit's devices, and the logic is synthesisable SystemVerilog.

```
          band[4:0]            ck16                     drive_p/n
  +------+  +-----------------+  +-------+  +----------+  +---------------------+
  | bias |->| ring + 5b band  |->| div32 |->| phasegen |->| frontend: Wien      |
  +------+  +-----------------+  +-------+  +----------+  | bridge, choppers,   |
     |           ^  ^ ifine          |            | demod | integrating caps    |
     |   +----------+                |            +------>+---------------------+
     +-->| fine DAC |<- fine[9:0],   |                       | vg, ota, int1
     |   +----------+   dither       |                 +---------------------+
     |                      ^        |                 | pdsm: OTA, SC second|
     +-> tsense (Wheatstone, 1st-order ΔΣ) -> bit_t    | integrator, latch   |
                            |        |                 +----------+----------+
                      +-----+--------v----------------------------v bit_wb -+
     ck16 -> outbuf   | logic: sinc³/32, loop filter with dither, band      |
     -> clk_out 2 pF  | search, sequencer, lock, holdover, tsense decimator,|
                      | tcomp, trim, registers, clock gate                  |
                      +-----------------------------------------------------+
```

## Results

Each figure names its source (schematic: transistor-level blocks on the kit's models with estimated wire loads; model: the loop model with its parameters from block simulations of the schematic at the same corner) and the run that made it. No block is drawn yet. Random jitter and phase noise are estimates from simulated sensitivities and device noise. The CI run of `signoff run` repeats the rows at every corner and prints them.

RESULTS_TABLE

Rows not yet met, and parts not yet built, are listed in `signoff/pending`, which CI prints with the reason and the best figure of each.

CI_TIMES

![Ring tuning curves at tt](doc/img/tuning_tt.png)

The tuning curves come from `benches/fit_tuning.sp` at tt (schematic), drawn by `plots/tuning.py`. The lock transient is the settling run of bench loop at tt, drawn by `plots/lock.py`, and the phase noise by source comes from the jitter estimate at tt, drawn by `plots/noise.py`.

![Lock transient at tt](doc/img/lock_tt.png)

![Phase noise by source at tt](doc/img/phase_noise_tt.png)

## Verification

Bench model measures the blocks at the corner through the short analyses of `illorc/fits.py` (tuning looped in one ngspice session, the bridge by `.ac`, the sensor by `.dc` and one transient, the modulator and phasegen by one short transient each), runs the loop model (`illorc/model.py`, a bit-true replica of the logic around the fitted blocks) and, at the corners, the jitter estimate (`illorc/noise.py`). At a mismatch sample it runs only the range sweep, the front end, the modulator and the sensor, which the sampled rows need. Each part prints its CPU time.

Bench loop uses the two-run arrangement, because the deck with every block on transistors costs about 20 ms of CPU a time step. The settling run keeps the bias, front end and modulator on transistors with the logic in d_cosim, and replaces the ring, DAC, divider and retiming by behavioural models fitted at the corner: the oscillator is a cubic through the tuning points of every code that the run visits, and the divider and retiming take their rise and fall delays, edges and drive resistance from the div32 and phasegen benches. The settling run starts 40 codes from lock and its lock figure is the mean frequency over the last four updates against the frequency at which the same front end and modulator, held open loop, give the target density. Ten reference cycles (drive periods) with every block on transistors then start in lock, followed by a step of the code, and are compared with a settling-run twin started from the same state. They must count 32 ck16 edges a period, and the first integrator's net charge over the ten periods must agree with the twin within 100 ppm (about 0.48 mV at tt: half of the lock row, at 4.8 µV per ppm over ten periods). lock_ppm is printed only when they agree.

The logic bench (`tests/logic/run_logic_bench.sh`) drives the RTL in Verilator through cocotb from the model's plant, fitted at tt, slow and fast (`tests/cases/plant_*.json`, written by `make plant`), and counts failed checks. The reset test runs in Icarus and fails on any unknown output.

## Commands

The test command builds the logic, runs the pytest suite and runs `signoff run` on every configuration in `signoff/`:

    make test

`make loop CORNER=slow` runs bench loop at a corner, `make model CORNER=tt` bench model, and `make bench B=ring CORNER=tt` one block bench. Longer runs are kept out of CI and their results are recorded in `doc/`:

| Target | Run |
|---|---|
| `make dco` | DAC linearity, dithered mean, ring drift and range at tt, slow and fast, DAC at five mismatch samples |
| `make frontend`, `make modulator-offset`, `make modulator-supply`, `make modulator-recovery` | bridge phase, modulator offset, supply and recovery runs at `CORNER` |
| `make noise` | jitter estimate at `CORNER` |
| `make plant` | plant files of the logic bench, from block simulations at tt, slow and fast |
| `make model-report`, `make model-batch`, `make model-plots` | model rows from a committed plant file, the batch polynomial, a cold-start plot |
| `make loop-fault` | bench loop at tt on a copy with 1 ns added to the demodulation route (`tests/faults/demod_delay.patch`) |
| `make band-change`, `make loop-dither` | a settling run from a band change with the integrator reset, and the settling run without dither and with the target in the middle of a code step |
| `make closing` | the record of closing the loop block by block |
| `make plots` | redraws the plots in `doc/img` |

## Tools

The project needs `signoff`, the sign-off command installed on the machine: `signoff run` ends with its verdict, and only SIGNOFF PASS is signed off (SIGNOFF OPEN means that everything that failed is on the pending list). It also needs ngspice 45 (with d_cosim and Icarus Verilog's libvvp), Icarus Verilog, Verilator, Yosys with read_slang, Python 3.11 with NumPy, SciPy, Matplotlib, pytest and cocotb, and the SKY130 kit under `$PDK_ROOT`.

## Layout of the repository

| Folder | Contents |
|---|---|
| blocks/ | one subcircuit a block, and the analog top `illorc.sp` |
| benches/ | one ngspice deck a block, the fit decks of bench model, the settling and transistor loop decks, the bench-only behavioural library and the logic's d_cosim wrapper |
| rtl/ | the logic, one module a file, under `illorc_logic` |
| illorc/ | the deck runner, the block analyses, the loop model, the jitter estimate, the loop bench and their measurement routines |
| tests/ | pytest suite, logic tests and bench, planted faults, and their inputs in tests/cases |
| signoff/ | the configurations, the copies of the locked limits, and the pending list |
| doc/ | design review, design failures, the loop model, block notes |
| plots/ | the scripts that draw the plots in doc/img |
