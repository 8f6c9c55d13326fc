Crossing runs
=============

The locked corners pair slow devices with heat and fast devices with cold. The crossings
below take the other combinations that the specification's ranges allow (1.8 V ±5%, −40 to
85 °C, the kit's process and resistor and capacitor corners), and each leaf block's shortest
bench is run once at each of them. They are kept out of CI.

.. list-table:: Crossings
   :header-rows: 1

   * - Name
     - Devices
     - Supply (V)
     - Temperature (°C)
     - Resistors and capacitors
   * - cold_slow
     - ss
     - 1.71
     - −40
     - high
   * - hot_fast_low
     - ff
     - 1.71
     - 85
     - low
   * - tt_rc_high
     - tt
     - 1.8
     - 27
     - high
   * - tt_rc_low
     - tt
     - 1.8
     - 27
     - low

Running
-------

``python3 -m illorc.crossings [--only BLOCK] [--crossing NAME]`` (``make crossings``) runs the
benches one after the other on one core. For each crossing it writes a model header with
``illorc.spice.corner_header`` and runs every bench through it, with ``SIGNOFF_HEADER`` set to
that header, ``SIGNOFF_CORNER`` to the locked corner of the same process, and
``SIGNOFF_VDD`` and ``SIGNOFF_TEMP`` to the crossing's supply and temperature. The blocks
come from ``blocks/``, except the front end, which is drawn and is simulated from
``build/extracted/frontend.spice``. Every figure is printed as ``crossing.block.figure =
value`` with a verdict per block and crossing, and the table is written to
``build/crossings/results.md`` (with ``results.json`` beside it). A bench that does not run,
a failed measurement or a missing figure is reported as failed, and the command then exits
non-zero, as it does for any miss.

.. list-table:: Bench per block
   :header-rows: 1

   * - Block
     - Bench
     - Set to the crossing by
   * - bias
     - benches/bias.sp
     - the header for the start-up transient. The deck's own loop of operating points over
       −40, 27 and 85 °C is cut to the crossing's temperature
   * - ring
     - benches/ring.sp with bands 0 and 31 at codes 0 and 1023
     - the header (the deck's ``reset`` restores the header's temperature)
   * - fine_dac
     - benches/fine_dac.sp, DNL computed by ``illorc.dco``
     - the header
   * - div32
     - benches/div32.sp at 16, 30, 12 and 32 MHz
     - the header
   * - phasegen
     - benches/phasegen.sp with ``fit=1`` (one transient), loaded by the extracted front end
     - the header. The deck's other branch sets its own temperature and supply and is not run
   * - frontend
     - benches/frontend.sp (ac and one transient)
     - the header
   * - pdsm
     - benches/pdsm.sp, 8 + 48 frames
     - the header, with ``psel`` set from the front end's phase at 500 kHz at the same crossing
       (``illorc.fits.phase_sel_for``), as the trim would pick it
   * - tsense
     - benches/tsense.sp
     - the header. The deck's loop over −40, 27 and 85 °C is cut to the crossing's temperature
   * - outbuf
     - benches/outbuf.sp
     - the header

The deck edits are made on the run folder's copy, and each must match exactly one line of the
deck or the run fails. Before a deck runs, any literal ``option temp`` or ``alterparam vdd``
left in it must equal the crossing's value.

Bounds
------

Each block is judged against its own design bounds.

.. list-table::
   :header-rows: 1

   * - Block
     - Bound
     - Origin
   * - bias
     - start-up under 20 µs. Each output within ±40% of its stated value (istarve 5.1 µA,
       idac 1.14 µA, ipdsm and itsense 5 µA)
     - the architecture's bias budget. The ±40% is a sanity range chosen for these runs,
       because the block states only nominal currents
   * - ring
     - band 0 at code 1023 at least 17.3 MHz, band 31 at code 0 at most 14.7 MHz
     - the specification's oscillator range
   * - fine_dac
     - monotonic, DNL under 0.5 LSB
     - the architecture's DAC budget
   * - div32
     - ``div32_ok`` = 1 (periods of 32, 16 and 2 at 16 and 30 MHz, d32 low in reset)
     - the divider's bench
   * - phasegen
     - rising and falling drive-to-demodulation skew within 50 ps of the same deck at tt
       (27 °C, 1.8 V)
     - the architecture's skew drift budget
   * - frontend
     - phase slope at 500 kHz at least 0.6 rad
     - the front end's signoff row
   * - pdsm
     - density 0.3 to 0.7 at the fixed drive phase
     - the window pair's reach (0.25 to 0.75) with margin
   * - tsense
     - density 0.1 to 0.85, bit_t within 20 ns of ck
     - the sensor's design range (Temperature sensor, Sizing)
   * - outbuf
     - clk_out at 16 MHz within 1%, held low while en is low
     - the buffer's bench

Results
-------

The phasegen rows come from ``python3 -m illorc.crossings --only phasegen`` with the flops retiming on the falling ck16 edge (delays from that edge, 536 s of CPU for the five runs). All other figures come from one earlier run of ``python3 -m illorc.crossings`` with the TSPC divider, on the schematic with the cw wire estimates, except the front end, which is
its extraction (``build/extracted/frontend.spice``, md5 693336db0495f9ac467864b707c27419).
The tt column is the phasegen reference run at the locked tt corner. The 37 runs took
1,607 s of CPU, one ngspice process at a time (user 1,591 s and system 17 s for the whole
command, 27 min of wall time).

.. csv-table:: Figures at the crossings (schematic, front end extracted)
   :header: Block, Figure, Bound, tt, cold_slow, hot_fast_low, tt_rc_high, tt_rc_low

   bias, ``bias_start_us``, "≤ 20", , 0.1215, 0.1029, 0.1232, 0.1032
   bias, ``bias_supply_ua``, "", , 19.19, 30.66, 21.07, 30.39
   bias, ``istarve_ua``, "5.1 ± 2.04", , 4.459, 5.814, 4.36, 6.193
   bias, ``idac_ua``, "1.14 ± 0.456", , 0.9811, 1.322, 0.974, 1.39
   bias, ``ipdsm_ua``, "5 ± 2", , 3.668, 6.665, 4.252, 6.29
   bias, ``itsense_ua``, "5 ± 2", , 3.668, 6.665, 4.252, 6.29
   bias, verdict, "", , pass, pass, pass, pass
   bias, CPU (s), "", , 1.1, 1.4, 1.5, 1.5
   ring, ``ring_band0_code1023_mhz``, "≥ 17.3", , 18.46, 36.58, 19.57, 37.05
   ring, ``ring_band0_code0_mhz``, "", , 14.87, 29.7, 15.57, 30.24
   ring, ``ring_band31_code1023_mhz``, "", , 7.995, 17.95, 8.358, 18.43
   ring, ``ring_band31_code0_mhz``, "≤ 14.7", , 6.412, 14.49, 6.627, 14.96
   ring, verdict, "", , pass, pass, pass, miss
   ring, CPU (s), "", , 12.2, 13.2, 13.8, 15.6
   fine_dac, ``dac_dnl_min_lsb``, "", , -0.04372, -0.04013, -0.04153, -0.04679
   fine_dac, ``dac_dnl_max_lsb``, "", , 0.03566, 0.03448, 0.03568, 0.03513
   fine_dac, ``dac_dnl_abs_lsb``, "≤ 0.5", , 0.04372, 0.04013, 0.04153, 0.04679
   fine_dac, ``dac_monotonic``, "= 1", , 1, 1, 1, 1
   fine_dac, ``dac_lsb_na``, "", , 1.296, 1.787, 1.318, 1.871
   fine_dac, ``dac_ifine_fs_ua``, "", , 1.326, 1.828, 1.348, 1.914
   fine_dac, ``dac_span_pct``, "", , 29.74, 31.44, 30.92, 30.9
   fine_dac, verdict, "", , pass, pass, pass, pass
   fine_dac, CPU (s), "", , 20.9, 30.2, 27.0, 33.2
   div32, ``div32_ok``, "= 1", , 1, 0, 1, 1
   div32, ``div32_ok_12mhz``, "", , 1, 0, 1, 1
   div32, ``div32_ok_32mhz``, "", , 1, 1, 1, 1
   div32, ``div32_delay_ps``, "", , 1365, 44791, 1058, 1058
   div32, ``div32_power_uw``, "", , 1.201, 63.27, 1.621, 1.621
   div32, verdict, "", , pass, miss, pass, pass
   div32, CPU (s), "", , 66.1, 102.7, 83.5, 85.9
   phasegen, ``phasegen_skew_ps``, "", -41.2, -42.1, -40.8, -40.8, -41.7
   phasegen, ``phasegen_skew_fall_ps``, "", -42, -41, -45, -41, -42
   phasegen, ``phasegen_delay_ps``, "", 301.2, 396.7, 283.8, 301.6, 300.7
   phasegen, ``phasegen_rout_high_ohm``, "", 81.16, 92.97, 78.89, 81.18, 81.18
   phasegen, ``phasegen_rout_low_ohm``, "", 47.16, 43.48, 58.25, 47.16, 47.17
   phasegen, ``phasegen_skew_shift_ps``, "≤ 50", , 1, 3, 1, 0.5
   phasegen, verdict, "", , pass, pass, pass, pass
   phasegen, CPU (s), "", 109.0, 110.8, 97.4, 102.4, 116.0
   frontend, ``frontend_f0_khz``, "", , 392.3, 611.7, 378.4, 636.8
   frontend, ``frontend_slope_rad``, "≥ 0.6", , 0.6765, 0.6753, 0.677, 0.6757
   frontend, ``frontend_phase_deg``, "", , -9.384, 7.793, -10.79, 9.353
   frontend, ``frontend_iout_ua``, "", , 4.599, 5.705, 4.416, 5.915
   frontend, verdict, "", , pass, pass, pass, pass
   frontend, CPU (s), "", , 93.2, 93.2, 78.2, 75.6
   pdsm, ``pdsm_density``, "0.3 to 0.7", , 0.3752, 0.5209, 0.4377, 0.4374
   pdsm, ``pdsm_bits``, "", , 48, 48, 48, 48
   pdsm, ``pdsm_power_uw``, "", , 48.05, 86.36, 59.33, 86.58
   pdsm, ``pdsm_phase_sel``, "", , 8, 6, 8, 6
   pdsm, verdict, "", , pass, pass, pass, pass
   pdsm, CPU (s), "", , 98.4, 108.4, 81.3, 129.3
   tsense, ``tsense_density``, "0.1 to 0.85", , 0.3965, 0.6407, 0.502, 0.6055
   tsense, ``tsense_ideal``, "", , 0.4032, 0.649, 0.5137, 0.6177
   tsense, ``tsense_delay_ns``, "≤ 20", , 0.985, 0.527, 0.524, 0.524
   tsense, ``tsense_power_uw``, "", , 44.19, 51.07, 47.14, 56.7
   tsense, verdict, "", , pass, pass, pass, pass
   tsense, CPU (s), "", , 35.2, 43.3, 43.7, 40.2
   outbuf, ``outbuf_freq_mhz``, "16 ± 0.16", , 16, 16, 16, 16
   outbuf, ``outbuf_gated_ok``, "= 1", , 1, 1, 1, 1
   outbuf, ``outbuf_power_uw``, "", , 100.5, 102.1, 111.8, 111.8
   outbuf, ``outbuf_rise_ps``, "", , 836.5, 627.2, 647.9, 647.9
   outbuf, ``outbuf_fall_ps``, "", , 615.6, 643.1, 592.9, 592.9
   outbuf, ``outbuf_duty_pct``, "", , 49.88, 50.05, 50.04, 50.04
   outbuf, ``outbuf_delay_ps``, "", , 696.9, 503.4, 520.5, 520.5
   outbuf, verdict, "", , pass, pass, pass, pass
   outbuf, CPU (s), "", , 14.2, 17.2, 20.4, 18.9

The bias, the DAC, phasegen, the front end, the modulator, the sensor and the output buffer
meet their bounds at every crossing. The front end's slope stays at 0.675 to 0.677 rad while
its f0 moves from 378 to 637 kHz, and the modulator's density stays between 0.375 and 0.521
at the phase_sel that the front end's phase gives (8 at res and cap high, 6 at low). The
output buffer has no passives, so the two tt crossings give the same figures for it. The
divider bench stops at 32 MHz, while band 0 at code 1023 reaches 36.6 and 37.0 MHz at
hot_fast_low and tt_rc_low.

The phasegen rows come from a later run of ``python3 -m illorc.crossings --only phasegen``
(five runs, 247 s of CPU), after the bench's load became the extracted front end itself,
with 20 fF on each demodulation line for the modulator's sampling switches. The chopper gates
put about 0.4 pF on each demodulation line, so demod now crosses half supply after the
drive. The skew at tt is −38.0 ps on rising edges and −42 ps on falling edges, where the
42 and 40 fF that the bench used before gave −3.1 and −5 ps. The largest shift from tt is
7.4 ps (hot_fast_low), against 2.8 ps (cold_slow) with the old load, so the 50 ps bound still
holds. The drive now sees the kit's resistors and capacitors, so tt_rc_high and tt_rc_low no
longer give identical phasegen figures, although they differ by at most 1 ps.

Divider at ff, 1.71 V, 85 °C
----------------------------

div32 stops dividing at the hot_fast_low crossing. At 16 MHz the first four stages divide
correctly, but d32 repeats every 2.6 ck16 periods, and at 12 MHz the fourth stage fails too.
At 30 and 32 MHz every stage divides. Each TSPC stage holds a dynamic node for half of its own
clock period, which is 500 ns for the fifth stage at ck16 = 16 MHz and 333 ns for the fourth
at 12 MHz. The waveforms of the fifth stage at 16 MHz (a diagnostic run of the deck) show node y5, precharged high, falling to about 0.87 V
during an evaluate phase in which it must stay high, while x5 rests near 0.3 V instead of
0 V, so the evaluate stack leaks. q5 then rises part way and the stage toggles on the wrong
edges. The delay and power in the table at this crossing (44,791 ps and 63.3 µW) come from
that miscounting chain and are not a delay of the stage. The hold time was checked only on
the slow corner's models at 85 °C (Clock path), where the devices leak far less. The loop cannot lock at this crossing, because the drive and the
demodulation come from d32.

A first mend was tried on a copy of the block: weak PMOS keepers (0.42/1 µm) on y and q of
the third to fifth stages, gated by q and by qb. It made the divider fail at 30 and 32 MHz as
well, so it was dropped. Every stage of the divider is now a static master-slave toggle
(Clock path). Static stages 3 to 5 alone were not enough, because the second TSPC stage
toggled 74 ns after its clock edge at 12 MHz at this crossing. With five static stages the
divider passes at 12, 16, 30 and 32 MHz at hot_fast_low (d32 1,160 ps after ck16, 3.9 µW)
and at cold_slow (2,102 ps, 2.3 µW), from ``python3 -m illorc.crossings --only div32``. The
row div32_hot_fast_low of ``signoff/illorc.toml`` keeps this crossing in CI.

Ring low end at tt with res and cap low
---------------------------------------

At tt_rc_low, band 31 at code 0 runs at 14.96 MHz against the specification's 14.7 MHz. Cap
low shrinks every band and base unit and res low raises the constant-gm current, while the
devices are neither heated nor starved of supply as at hot_fast_low (14.49 MHz there). The
range across the crossings is still wide enough for both ends. On a copy of the ring with the
seven NMOS starving devices at 3.9 µm instead of 4.0 µm and the seven PMOS at 7.8 µm instead
of 8.0 µm (junction areas and perimeters scaled with them), benches/ring.sp with the same
band and code lists gave:

.. list-table:: Ring with 2.5% narrower starving devices (a copy of the block, schematic)
   :header-rows: 1

   * - Figure
     - cold_slow
     - hot_fast_low
     - tt_rc_low
   * - band 0 at code 1023 (MHz)
     - 18.08
     - 35.81
     - 36.30
   * - band 31 at code 0 (MHz)
     - 6.27
     - 14.17
     - 14.64
   * - CPU (s)
     - 14.4
     - 8.8
     - 12.7

This meets both ends at the three crossings run, but with only 0.4% to spare at the low end, and band 0
at cold_slow falls below the 18.17 MHz that the ring's sizing aims at. The block has not been
changed, and the case is kept in ``signoff/pending`` as crossing_ring_low_end until the ring's range is widened or
the narrower devices are adopted and rerun at every corner.

Not run
-------

The crossings were run once, without mismatch. The settling run, the transistor loop, the
DAC's dithered mean, the ring's drift bench and the modulator's offset, supply and recovery
runs were not run at the crossings.
