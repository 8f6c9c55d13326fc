Logic place and route
=====================

The logic (``rtl/*.sv``, top ``illorc_logic``) is placed and routed by the stock
OpenROAD flow scripts (ORFS) on the sky130hd platform, unmodified, from
``$FLOW_HOME``. ``flow/config.mk`` and ``flow/constraint.sdc`` describe the design,
and ``flow/run.sh`` runs the flow with its work home in ``build/flow``. The layout
(GDS, DEF and ODB) stays in ``build/flow`` and is never committed. The flow is
timed at the slow and fast corners together, and ``python3 -m illorc.flow_report
build/flow`` reads the flow's own reports and prints the four figures that bench
flow judges.

Settings
--------

.. list-table::
   :header-rows: 1
   :widths: 32 22 46

   * - Setting
     - Value
     - Reason
   * - SYNTH_HDL_FRONTEND
     - slang
     - the RTL is SystemVerilog, read by Yosys's built-in read_slang
   * - CORNERS
     - slow fast
     - the flow repairs setup and hold at both corners in one session
   * - SLOW_LIB_FILES
     - ss_100C_1v60
     - the slow Liberty that signoff uses on sky130hd, harsher than the analog slow corner (ss, 1.71 V, 85 °C)
   * - FAST_LIB_FILES
     - ff_n40C_1v95
     - the fast Liberty that signoff uses on sky130hd
   * - CORE_UTILIZATION, PLACE_DENSITY
     - 40 %, 0.60
     - the utilisation of the platform's sample design and the platform's own density
   * - HOLD_SLACK_MARGIN, SETUP_SLACK_MARGIN
     - 0.10 ns each
     - repair aims past zero on estimated parasitics, so the routed slack stays positive after extraction
   * - NUM_CORES
     - 2
     - the flow shares the machine with the analog benches

The flow's ``make lvs`` fails as installed, so it is not run. Layout versus
schematic of the logic is not checked yet.

Constraints
-----------

ck16 is timed at 27.24 ns, which is 36.71 MHz, the fastest ck16 in any state:
band 0 at code 1023 at the fast corner (``model.dco_fmax_mhz`` of bench model,
schematic). The setup uncertainty of 0.30 ns covers the ring's period jitter
(about 60 ps rms), and the hold uncertainty of 0.05 ns the skew between leaves.
Every path carries a derate of 0.95 early and 1.05 late, on cells and nets.

The analog blocks are clocked by ck16 at the ring, ahead of the logic's clock
tree, so every port budget counts from the ck16 port and the tree's latency is
charged to the logic.

.. list-table::
   :header-rows: 1
   :widths: 34 20 46

   * - Ports
     - Delay (share of the period)
     - Reason
   * - d32, bit_wb, bit_t in
     - max 10 %, min 2 %
     - d32 follows ck16 by 0.83 ns at fast and 1.35 ns at slow (benches/div32.sp). bit_t and bit_wb come later, from d32 and cmp_ck, and are read a bit period after they move.
   * - band, fine, dither, demod_pre, cmp_ck, int_rst, bias_en, out_en, div_rst_n out
     - max 10 %, min 0
     - phasegen retimes demod_pre on the next ck16 edge, and outbuf gates ck16 with out_en, which leaves on the falling edge (half a period)
   * - bus_sel, bus_we, bus_addr, bus_wdata in
     - max 50 %, min 0
     - the bus master runs on clk_out, ck16 after outbuf, so it launches no earlier than ck16 here and has half the period for its own paths
   * - bus_rdata, locked, holdover, cal_fail out
     - max 50 %, min 0
     - captured by the same master on clk_out
   * - rst_n, ref_clk in
     - at most one period, no hold check
     - asynchronous to ck16. rst_n clears the reset synchroniser, and ref_clk (1 MHz) enters the trim's three-flop synchroniser.

Inputs are driven by sky130_fd_sc_hd__buf_2 and every output carries 20 fF.
OpenSTA's ``check_setup -verbose`` on the routed layout with its extracted
parasitics reports no unconstrained endpoint and no unclocked register.

Figures
-------

Every slack is OpenSTA's worst after the 5 % derate, on the routed layout with
OpenRCX parasitics (extracted layout), from ``make flow`` on a clean clone of the
present sources (11,730 cells after synthesis, 111,408 µm²). The cell counts, die and
repair figures of the second table come from the run before the decimator and the
spread generator came to share ``sinc3`` (11,633 cells), whose slacks were 1.326 and
9.290 ns for setup and 0.231 and 0.110 ns for hold.

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Figure
     - slow
     - fast
   * - Worst setup slack (ns)
     - 1.361
     - 9.233
   * - Worst hold slack (ns)
     - 0.262
     - 0.082
   * - Highest ck16 for the worst setup path (MHz)
     - 38.6
     -

.. list-table::
   :header-rows: 1
   :widths: 60 40

   * - Figure
     - Value
   * - Cells after synthesis
     - 11,633 (110,705 µm²)
   * - Cells placed, taps and antenna diodes included, fill excluded
     - 15,680 (123,635 µm²)
   * - Registers
     - 1,780
   * - Die
     - 528 × 528 µm (core 274,343 µm²)
   * - Utilisation
     - 45 %
   * - Clock tree (buffers and inverters)
     - 259 and 101
   * - Hold and timing-repair buffers
     - 563
   * - Routing violations after detailed routing
     - 0
   * - Antenna violations (12 diodes inserted)
     - 0

The worst setup path runs inside the spread generator (``spread_0.integ3`` to
``spread_0.offset``), followed by paths of lock_detect and trim within 0.1 ns of
it. The worst hold check is the removal of the synchronised reset at fast. The
ring bench gives 37.0 MHz for band 0 at code 1023 at fast, 0.8 % above the
clock's 36.71 MHz. That costs about 0.2 ns, well inside the setup slack.

Cost
----

The last run (``make flow`` on a clean clone) took 3,880 s of user and 48 s of system CPU
in its steps' own logs (65 core-minutes) and 49 minutes of wall time beside a CI run. An
earlier run from an empty ``build/flow`` took 4,310 s of user and 60 s of system CPU
(73 core-minutes) and 39 min 55 s of wall time at NUM_CORES = 2, on a shared
machine with a load of about 14 on 8 cores. Detailed routing took 3,339 s of
CPU, global routing with its repair 641 s (pin access alone about 480 s), and
placement 207 s. The router needs six passes to clear about 6,000 first-pass
violations (mostly met1 shorts), and five more after the antenna repair, which
inserts its diodes after routing and routes again. A trial at PLACE_DENSITY
0.50, stopped after the first pass, still left 5,665 violations. The driver
reruns the final report every time (about 55 s of CPU), so that its slacks
always come from the layout in ``build/flow``. The flow alone takes about half
of CI's budget of 150 core-minutes, so it runs outside CI. ``make flow`` records a digest
of its sources in ``build/flow/sources.sha256``, and bench flow in CI runs ``make
flow-figures``, which reads the reports only when that digest matches the present sources.
A clean clone has none, so the four flow rows stand in ``signoff/pending`` with the figures
of the last run.
