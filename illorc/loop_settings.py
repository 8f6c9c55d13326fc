"""Settings that every run of the loop bench shares."""

from . import spice

ROOT = spice.ROOT

F_OUT = 16e6
SINC_FULL = 32768
# density per unit of ln f, from the modulator bench at tt (schematic)
KMU = 1.88
LOOP_GAIN = 0.16
UPDATE = 64e-6
DRIVE = 32 / F_OUT

# the bridge phase at 500 kHz is about -0.5, -10.8 and +11.0 degrees at tt, slow and fast,
# about one 11.25 degree step apart
PHASE_SEL = {"tt": 7, "slow": 8, "fast": 6}

# The settling and open-loop runs' step limit. At 20 ns the open-loop density lay 193 to
# 382 ppm of frequency from its 2.5 ns figure, and at tt 1.25 ns gave the 2.5 ns bits exactly.
SETTLE_T_MAX = "2.5n"
