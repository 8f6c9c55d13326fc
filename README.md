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

RESULTS_TABLE

Rows not yet met, and parts not yet built, are listed in `signoff/pending`, which CI prints.

## Commands

The main job runs the closed loop at the typical corner and prints its figures:

    make loop

The test command builds the logic, runs the pytest suite and runs `signoff run` on every configuration in `signoff/`:

    make test

`make loop CORNER=slow` runs another corner, and `make bench B=ring CORNER=tt` runs one block bench.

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
