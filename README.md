# Illorc

Illorc is a crystal-less 16 MHz spread-spectrum clock generator for SKY130 microcontroller-class systems on chip. A current-starved ring oscillator with a 5-bit capacitor band and a 10-bit segmented current DAC gives ck16, locked in frequency to the phase of an on-chip Wien bridge. A static divide-by-32 drives the differential bridge of res_high_po and cap_mim_m3_1 at 500 kHz. Its output current drives a second-order phase-domain delta-sigma modulator: a chopped first integrator with its demodulator inside its feedback loop, a switched-capacitor second integrator and a comparator. The logic decimates the bitstream by 32 (sinc³, 15.625 kHz), integrates the count error into the fine code and dithers its LSB with a first-order delta-sigma on the fractional bits. It also holds the sequencer, band search, lock detection, holdover, temperature compensation, the two-point trim and a 1% triangular downspread at 31.25 kHz. Every analog block is a hand-written transistor-level SPICE subcircuit, the front end (bridge, choppers, integrating capacitors) is drawn by a gdstk script and simulated from its extraction, and the logic is synthesisable SystemVerilog. The datasheet (doc/datasheet.rst) is the reference manual, and the verification chapter (doc/verification.rst) describes the benches and their records.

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

## Specification

The table gives the specification's rows from the CI run of commit 1d69673. Schematic means transistor-level blocks with estimated wire loads, extracted the drawn front end from its extraction with the other blocks as schematic, and model the loop model with parameters from block simulations at the same corner. Jitter is an estimate from simulated sensitivities and device noise.

| Row | tt | slow | fast | Limit | Source | Run |
|---|---|---|---|---|---|---|
| Slowest band at code 0 (MHz) | 9.75 | 6.90 | 14.33 | ≤ 14.7 | schematic | bench model |
| Fastest band at code 1023 (MHz) | 26.43 | 19.48 | 36.71 | ≥ 17.3 | schematic | bench model |
| Least band overlap (%) | 20.2 | 18.3 | 21.4 | ≥ 1 | schematic | bench model; 17.0 to 23.2 at five samples at tt |
| Frequency error after two-point trim (ppm) | 190 | 165 | 91 | ≤ 2000 | model | bench model; 118 to 190 at the samples |
| Frequency error with the batch polynomial (ppm) | 66 | 308 | 141 | ≤ 500, stretch | model | bench model; 45 to 237 at the samples |
| Lock from cold start (ms) | 3.58 | 4.07 | 2.94 | ≤ 8 | model | bench model |
| Closed-loop bandwidth (Hz) | 536 | 523 | 512 | 300 to 800 | model | bench model |
| Random period jitter (ps rms) | 57.7 | 53.1 | 62.5 | ≤ 100 | model, estimate | bench model |
| 7th-harmonic drop, spread on, 100 kHz RBW (dB) | 9.36 | 9.29 | 9.34 | ≥ 8 | model | bench model |
| Fine headroom over temperature and supply (%) | 11.5 | 3.8 | 29.6 | ≥ 0 | model | bench model |
| Lock on transistors (ppm) | 55.7 | 4.4 | 45.9 | ≤ 200 | extracted | bench loop, settling run and reference cycles |
| Model against transistors, step response (%) | 2.3 | 2.3 | 2.3 | ≤ 20 | model, extracted | bench loop |
| Power into 2 pF, logic excluded (mW) | 0.396 | | | ≤ 0.8 | extracted | bench loop, reference cycles |
| Stuck bitstream flagged (µs) | 145.5 | | | ≤ 256 | RTL | bench logic |
| Code steps in holdover, runt pulses | 0, 0 | | | 0, 0 | RTL | bench logic |
| Logic bench failures, unknown outputs after reset | 0, 0 | | | 0, 0 | RTL | bench logic |
| Setup and hold slack, 5% derate (ns) | | 1.450, 0.124 | 9.344, 0.143 | ≥ 0 | routed logic | bench flow |
| Routing and antenna violations | 0, 0 | | | 0, 0 | routed logic | bench flow |
| Front end phase slope at 500 kHz (rad) | 0.6758 | 0.6790 | 0.6768 | ≥ 0.6 | extracted | signoff/frontend.toml |

The frequency-error and bandwidth rows are the model's, whose modulator has one gain (Kµ 1.71 to 1.76) and no temperature behaviour. The transistor modulator's slope, 1.82 to 1.99 (`make deadband`, extracted front end), puts the loop gain at about 0.165 to 0.18 (570 to 660 Hz). It departs from the model when cold, so the circuit's error at −40 °C is larger than the model's, most at slow, and has not been measured.

Both configurations ended SIGNOFF PASS in that run. Rows not yet met and parts not yet built are in `signoff/pending`, which CI prints with their reasons and best figures.

![Lock transient at tt](doc/img/lock_tt.png)

Bench loop's settling run at tt at a 2.5 ns step limit (extracted front end, behavioural oscillator), CI run of commit 1d69673, with the loop model's codes from the same preset.

![7th harmonic with the spread on and off at tt](doc/img/spread_tt.png)

The loop model at tt, rerun from bench model's parameters of the CI run of commit 1d69673.

![Front end layout](doc/img/layout_frontend.png)

The front end's layout, drawn from the GDS of `layout/frontend.py` at commit 1d69673.

## Commands

The test command synthesises the logic, draws and extracts the front end, runs the pytest suite and `signoff run` on every configuration in `signoff/`:

    make test

`make loop CORNER=slow` runs bench loop at a corner, `make model CORNER=tt` bench model, and `make bench B=ring CORNER=tt` one block bench. `make plots RUN=build/signoff/illorc` redraws the plots in `doc/img` from a CI run's outputs. Longer runs are make targets outside CI, listed with their records in the verification chapter.

## Tools

The project needs `signoff`, the machine's sign-off command: `signoff run` ends with its verdict, and only SIGNOFF PASS is signed off (SIGNOFF OPEN: all that failed is on the pending list). It also needs ngspice 45 (with d_cosim and Icarus Verilog's libvvp), Icarus Verilog, Verilator, Yosys with read_slang, OpenROAD-flow-scripts under `$FLOW_HOME`, Magic, netgen and KLayout (which signoff drives for the drawn front end), Python 3.11 with NumPy, SciPy, Matplotlib, pytest, cocotb and gdstk, and the SKY130 kit under `$PDK_ROOT`.

## Repository

| Folder | Contents |
|---|---|
| blocks/ | one subcircuit a block, and the analog top `illorc.sp` |
| benches/ | block decks, bench model's fit decks, loop decks with their behavioural library, the logic's d_cosim wrapper |
| rtl/ | the logic, one module a file, under `illorc_logic` |
| layout/ | the gdstk script of the front end, and its plot |
| flow/ | the OpenROAD flow's configuration, constraints and driver |
| illorc/ | the deck runner, block analyses, loop model, jitter estimate, loop bench and measurements |
| tests/ | pytest suite, logic bench, planted faults, their inputs in tests/cases |
| signoff/ | the configurations, copies of the locked limits and the pending list |
| doc/ | datasheet, verification, loop model, flow, design review, design failures, block notes |
| plots/ | the scripts that draw the plots in doc/img |
