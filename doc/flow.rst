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
   * - CELL_PAD_IN_SITES_GLOBAL_PLACEMENT, CELL_PAD_IN_SITES_DETAIL_PLACEMENT
     - 1 site each
     - no abutting cells, so pin access checks no pairs (about 130 s instead of 500 s of CPU each time it runs) and met1 has room beside every pin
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
OpenRCX parasitics (extracted layout). The timing figures and the synthesis count come from a
flow run of the logic before the shaped sensor reading and the later bit register (``make flow``,
run flowrun2, with search_fail and the weighted band search, 4,592 s of CPU and 42 minutes beside other jobs). The run before it (flowrun, with
search_fail but the plain search count) gave 1.172 and 9.332 ns for setup and 0.311 and 0.095 ns
for hold, and the run of the trim's ref_clk timeouts (flow_run) 1.177 and 9.288 ns and 0.394 and
0.130 ns. The other figures below come from the run before flow_run, of the same settings
without the timeouts, which gave 1.279 and 9.274 ns for setup and 0.292 and 0.123 ns for hold.
The run before cell padding gave 1.361 and 9.233 ns for setup and 0.262 and 0.082 ns for hold.

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Figure
     - slow
     - fast
   * - Worst setup slack (ns)
     - 0.718
     - 9.370
   * - Worst hold slack (ns)
     - 0.576
     - 0.156
   * - Highest ck16 for the worst setup path (MHz)
     - 37.7
     -

.. list-table::
   :header-rows: 1
   :widths: 60 40

   * - Figure
     - Value
   * - Cells after synthesis
     - 11,857 (113,066 µm²)
   * - Cells placed, taps and antenna diodes included, fill excluded
     - 15,976 (126,041 µm²)
   * - Registers
     - 1,780
   * - Die
     - 529.75 × 529.75 µm (core 276,738 µm²)
   * - Utilisation
     - 45 %
   * - Clock tree (buffers and inverters)
     - 260 and 135
   * - Hold and timing-repair buffers
     - 712
   * - Routing violations after detailed routing
     - 0
   * - Antenna violations (14 diodes inserted)
     - 0

In the run before cell padding the worst setup path ran inside the spread generator (``spread_0.integ3`` to
``spread_0.offset``), followed by paths of lock_detect and trim within 0.1 ns of
it. The worst hold check is the removal of the synchronised reset at fast. The
ring bench gives 37.0 MHz for band 0 at code 1023 at fast, 0.8 % above the
clock's 36.71 MHz. That costs about 0.2 ns, well inside the setup slack.

Cost
----

The run before the timeouts took 2,131 s of user and 56 s of system CPU (36 core-minutes) and 20 min
50 s of wall time at NUM_CORES = 2, beside other jobs. The run with them took 5,343 s of user
and 67 s of system CPU and 49 min 40 s of wall time beside six ngspice processes, which
slowed every step. Detailed routing took 1,642 s,
global routing with its repair 233 s and placement 149 s. Pin access runs three times
(before global routing, at the start of detailed routing and after the antenna repair),
about 130 s each with cell padding against about 500 s without it. The router needs six
passes to clear about 4,600 first-pass violations and five more after the antenna repair.
Without padding the flow took 65 to 73 core-minutes (6,041 first-pass violations, mostly
met1 shorts). Three more settings were tried, each a full run: a core utilisation of 35 %
(34 core-minutes), an empty FASTROUTE_TCL with ROUTING_LAYER_ADJUSTMENT 0.5 (33
core-minutes, but it drops the platform's rule that keeps clocks on met3 to met5), and
both with PLACE_DENSITY 0.52 (42 core-minutes). None reached 20 core-minutes, which the
router's three rip-up passes alone come close to. The driver reruns the final report
every time (about 50 s of CPU), so that its slacks always come from the layout in
``build/flow``.

The flow alone would take about a quarter of CI's budget of 150 core-minutes, which bench
loop and bench model already fill, so it runs outside CI. ``make flow`` records a digest
of its sources in ``build/flow/sources.sha256``, and bench flow in CI runs ``make
flow-figures``, which reads the reports only when that digest matches the present sources.
A clean clone has none, so the four flow rows stand in ``signoff/pending`` with the figures
of the last run.
