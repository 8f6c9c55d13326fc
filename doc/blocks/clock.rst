Clock path
==========

The clock path takes ck16 from the ring to three places: the divider chain that makes the 500 kHz bridge drive, the retiming flops that set the drive and demodulation edges, and the output buffer. The three blocks are ``div32``, ``phasegen`` and ``outbuf`` in ``blocks/``. Every device is a regular-threshold core transistor. No nfet_01v8_lvt is used, because the regular device divides correctly at 32 MHz at the slow corner.

Divider
-------

``div32`` is a ripple chain of five static divide-by-2 stages. Each stage is a positive-edge master-slave flop of transmission gates with clocked keepers and its own clock inverters, and its inverted output is fed back as data, so it toggles on every rising edge of its clock. The output inverter clocks the next stage. d32 therefore rises on the first ck16 rising edge after reset and has a 50% duty cycle.

The master's inverter is a NAND with rst_n and the slave's a NOR with rst, so while rst_n is low the master holds high and the output low, and the slave holds its input high. The first rising edge after the release then sets every output, whichever clock phase the release falls in. A local inverter makes the active-high reset for the ten reset gates.

The chain was first built from true single-phase clock (TSPC) stages. Each of them holds a dynamic node for half of its own clock period, up to 500 ns in the last stage at 16 MHz. The crossing run at ff, 1.71 V and 85 °C (``python3 -m illorc.crossings``) showed leakage flipping those nodes: the last stage failed at 16 MHz, and the second one toggled 74 ns after its clock edge at 12 MHz. The static stages divide correctly at 12, 16, 30 and 32 MHz there. d32 rises 1.26 ns after its ck16 edge at tt (2.10 ns at ss, 1.71 V, −40 °C), well inside the 33 ns period at 30 MHz, so the logic samples it one edge later and phasegen half a period later, both with ample setup and hold. The row div32_hot_fast_low of ``signoff/illorc.toml`` keeps that crossing in CI.

Retiming flops
--------------

``phasegen`` holds two identical static master-slave flops built from transmission gates, each with its own clock inverter. Both sample on the falling ck16 edge, so the master is open while ck16 is high and the slave while it is low. Static flops are used instead of TSPC because a TSPC output dips at a clock edge when its data stays high, and such a dip would reach the bridge drive. The keepers are clocked, so they never fight the data path. The slave gives complementary nodes, and each of the four outputs is buffered by the same three-inverter chain (0.6/1.5, 3/7.5 and 16/40 µm n/p widths).

The divider and the logic launch d32 and demod_pre on the rising ck16 edge, and the data moves 0.8 to 2.1 ns later (d32 0.90, 1.26 and 1.97 ns after ck16 at fast, tt and slow). The flops first sampled on that same rising edge. Their hold margin was enough for silicon, but part-way through a ck16 edge both latches of such a flop conduct, and in the transistor loop deck ngspice stepped across these edges and let data through half a period early unless chgtol was cut to 2e-15 (Design failures, Loop bench check). On the falling edge the sample comes half a period after the launch. At the rising edge, where the master opens and the slave closes, the master's input still equals the value that the slave holds, so a step across that edge carries nothing new through.

The data therefore has half a period less its launch delay to settle (30.3 ns at 16 MHz in the bench). The fastest ck16 is band 0 at code 1023 at the fast corner, 36.71 MHz in bench model. There the ring's output is high for 12.95 ns of a 27.09 ns period (a 300 ns transient of the ring bench's circuit at that setting), so d32 arriving 0.90 ns after the rising edge is settled 12.05 ns before the sampling edge. The next data change comes half a period after the sampling edge, so hold is not at risk at any frequency.

The demodulation outputs use the drive chain unchanged. With identical chains, the drive-to-demod skew depends only on the final stage's output resistance times the load difference, and it tracks temperature and supply. Each demod line carries the front end's chopper gates (about 0.4 pF), so demod crosses half supply 41 ps after the drive at tt. The final stage has about 81 Ω high and 47 Ω low at tt, so a ±5% supply change moves the bridge's 64 kΩ series arm by under 0.01%.

drive_n switches about 39 ps after drive_p (benches/phasegen.sp, tt) because it comes from the inverted slave node. The demod pair is built the same way, and the constant offset is removed by the trim.

Output buffer
-------------

``outbuf`` is a NAND2 of in and en followed by three inverters, so clk_out follows in and is held low while en is low. The NAND presents about 2 fF to ck16. The final inverter (12/36 µm) is driven at a fanout of about 20 to keep the taper's own switched capacitance small, because the 2 pF load alone takes about 104 µW at 16 MHz. The gate is not glitch-free by itself, so en must change only while in is low, which the logic's clock gate provides.

Testbenches
-----------

Each bench feeds ck16 from a pulse source with 150 ps edges through sky130_fd_sc_hd__buf_2, with 25 fF for the other ck16 loads. Logic inputs are loaded by sky130_fd_sc_hd__inv_1 and logic outputs are driven through sky130_fd_sc_hd__buf_2.

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Deck
     - Set-up and figures
   * - benches/div32.sp
     - Reset for three ck16 cycles, then four transients at 16, 30, 12 and 32 MHz. d32 is loaded by the phasegen block, 10 fF for the tsense clock input and a kit inverter. div32_ok is 1 when the d32, d16 and d2 periods are 32, 16 and 2 ck16 periods and d32 stayed low during reset, at both 16 and 30 MHz. div32_power_uw is the divider's own supply over two d32 periods at 16 MHz.
   * - benches/phasegen.sp
     - The sources of d32 and demod_pre rise 1 ns after the same rising ck16 edge, as the divider and the logic launch them, and the flops sample them on the next falling edge. The four outputs are loaded by the extracted front end, whose virtual grounds and OTA outputs are held at half supply through 10 Ω, and each demod output also sees 20 fF for the modulator's sampling switches. The skew (drive_p rising minus demod rising at half supply) is taken at -40, 27 and 85 °C and at 1.71, 1.8 and 1.89 V, all nine pairs, and phasegen_skew_drift_ps is its spread. Power is taken over the third drive period at 27 °C and 1.8 V, and phasegen_bridge_uw is the part that flows into the two bridge arms. With fit=1 one transient at the corner gives the retiming of bench loop's settling run: the delay of each output from the falling ck16 edge that clocks it (half-supply crossings), the 10 to 90% edges and the drive resistance 5 to 6 ns after each drive edge. It also prints the setup from each data rise to that edge (d32_setup_ps, demod_pre_setup_ps).
   * - benches/fit_phasegen.sp
     - Bench model's skew table, at the temperature and supply points that ``illorc/fits.py`` writes into the deck. The data rises 1 ns after a rising ck16 edge and is sampled on the next falling edge. Each point prints the rising and falling skew between the drive and demodulation pairs, each pair's edge being the mean of its two half-supply crossings, and the drive resistance from 10 µA at dc, taken on drive_n high and drive_p low, the state in which d32 low leaves the flop.
   * - benches/outbuf.sp
     - 16 MHz into 2 pF, with en dropped after 30 cycles to check that clk_out stays low. Rise and fall are 10 to 90%.

Results
-------

All figures are from schematic simulation with junction areas and the cw wire estimates. The divider's rows come from ``python3 -m illorc.spice benches/div32.sp --corner C`` with the static stages. The phasegen rows come from ``make bench B=phasegen CORNER=C`` with the flops on the falling edge, and the fit=1 rows from the same deck run with ``--param fit=1``.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure (benches/div32.sp)
     - tt
     - slow
     - fast
   * - div32_ok (16 and 30 MHz)
     - 1
     - 1
     - 1
   * - divides correctly at 12 and 32 MHz
     - yes
     - yes
     - yes
   * - div32_power_uw at 16 MHz
     - 2.66
     - 2.53
     - 3.00
   * - d32 delay from ck16 at 16 MHz (ps)
     - 1257
     - 1968
     - 897

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure (benches/phasegen.sp, front end extracted)
     - tt
     - slow
     - fast
   * - skew at 27 °C, 1.8 V (ps)
     - −41.2
     - −42.8
     - −40.1
   * - skew at −40 °C and 85 °C, 1.8 V (ps)
     - −34.6 and −44.4
     - −37.7 and −44.0
     - −35.6 and −41.6
   * - skew at 1.71 V and 1.89 V, 27 °C (ps)
     - −42.9 and −35.3
     - −44.5 and −41.6
     - −37.8 and −36.1
   * - phasegen_skew_drift_ps, rising, nine pairs
     - 9.8
     - 8.5
     - 10.1
   * - falling-edge skew drift, nine pairs (ps)
     - 10
     - 12
     - 14
   * - drive_p rise, 10 to 90% (ps)
     - 68
     - 69
     - 68
   * - demod rise, 10 to 90% (ps)
     - 100
     - 109
     - 92
   * - drive output resistance, high and low (Ω)
     - 81 and 47
     - 89 and 51
     - 74 and 43
   * - phasegen_power_uw, total
     - 12.73
     - 12.77
     - 13.16
   * - of which into the bridge arms (µW)
     - 10.97
     - 11.04
     - 10.96
   * - flops and buffers (µW)
     - 1.77
     - 1.73
     - 2.20

The settling run of bench loop takes its retiming from the same deck with fit=1, at each corner's own temperature and supply (slow is ss at 1.71 V and 85 °C, fast is ff at 1.89 V and −40 °C). Every delay runs from the falling ck16 edge that clocks the flop to the output's half-supply crossing.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure (benches/phasegen.sp, fit=1)
     - tt
     - slow
     - fast
   * - drive_p delay, rising and falling (ps)
     - 301 and 345
     - 395 and 454
     - 244 and 257
   * - drive_n delay, rising and falling (ps)
     - 363 and 340
     - 467 and 440
     - 284 and 257
   * - demod delay, rising and falling (ps)
     - 342 and 387
     - 441 and 499
     - 276 and 290
   * - demod_n delay, rising and falling (ps)
     - 401 and 378
     - 512 and 485
     - 315 and 289
   * - drive edges, rising and falling, 10 to 90% (ps)
     - 68 and 62
     - 71 and 73
     - 59 and 37
   * - demod edges, rising and falling, 10 to 90% (ps)
     - 100 and 84
     - 116 and 98
     - 80 and 64
   * - drive resistance 5 to 6 ns after the edge, high and low (Ω)
     - 81.2 and 47.2
     - 95.4 and 62.6
     - 68.4 and 26.2
   * - setup from d32 to the sampling edge at 16 MHz (ns)
     - 30.28
     - 30.29
     - 30.27

The edge times are not converged at the deck's 50 ps step limit. At tt a 25 ps limit gives drive edges of 45 and 43 ps and a 12.5 ps limit 38 and 33 ps, while the drive_p rise delay moves by 0.5 and 3.4 ps and the rising skew by 6.8 and 1.6 ps (−41.2, −34.4 and −36.0 ps). The same deck at 36.71 MHz at fast, with a 50% clock, gives a d32 setup of 12.64 ns and the same delays within 0.6 ps.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure (benches/outbuf.sp)
     - tt
     - slow
     - fast
   * - outbuf_power_uw
     - 111.8
     - 101.1
     - 123.0
   * - outbuf_rise_ps
     - 648
     - 755
     - 555
   * - outbuf_fall_ps
     - 593
     - 742
     - 414
   * - outbuf_duty_pct
     - 50.0
     - 50.1
     - 50.0
   * - delay from ck16 (ps)
     - 521
     - 642
     - 426

At tt, div32 and the phasegen flops and buffers take 4.4 µW against their 40 µW budget. The 11.0 µW into the bridge arms belongs to the Wien drive budget. outbuf takes 111.8 µW against 125 µW.

The phasegen skew sweep runs on each corner's own models, so it also reaches ss at −40 °C and ff at 85 °C. Over the 27 points of the three corners the rising skew stays between −46.0 and −31.5 ps and the falling skew between −46 and −31 ps, a spread of 14.5 and 15 ps against the 50 ps drift budget.

Design failures
---------------

.. list-table::
   :header-rows: 1
   :widths: 35 35 30

   * - Failure
     - Cause
     - Fix
   * - First phasegen: falling-edge skew spread from 38 to 89 ps over the nine temperature and supply pairs (benches/phasegen.sp, tt, 1 ns maximum step).
     - The demod chains were scaled down for their 50 fF load, so the two paths mixed rise and fall delays in different proportions.
     - The same chain drives all four outputs. The spread fell to 7 ps.
   * - phasegen bench: the first skew at 27 °C and 1.8 V was measured at 0 s.
     - The slave latch started at a metastable operating point, so demod crossed half supply at the start.
     - Both slave nodes get an initial condition, and every edge is measured after 0.3 µs.
   * - phasegen bench: the transient stopped at 203 ns with a time step too small, with a 40 ps maximum step.
     - A pulse-source breakpoint fell at a step boundary.
     - The maximum step is 50 ps.
