Logic place and route
=====================

The logic (``rtl/*.sv``, top ``illorc_logic``) is placed and routed by the stock
OpenROAD flow scripts (ORFS) on the sky130hd platform, unmodified, from
``$FLOW_HOME``. ``flow/config.mk`` and ``flow/constraint.sdc`` describe the design,
and ``flow/run.sh`` runs the flow from an empty work home in ``build/flow`` (ORFS skips
every stage whose result exists), then compares the routed layout with its netlist. The
layout (GDS, DEF and ODB) and the extraction stay in ``build/flow`` and are never
committed. Bench flow of ``signoff/illorc.toml`` runs all of it in CI with ``make -s
flow-figures`` (the same target as ``make flow``), and ``python3 -m illorc.flow_report
build/flow`` reads the flow's own reports and prints the five figures that the bench
judges: the worst setup and hold slack, the routing and antenna violations, and the
layout-versus-schematic differences.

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
     - the flow shares the machine with the analog benches, which signoff runs beside it
   * - POST_GLOBAL_ROUTE_TCL
     - ``flow/antenna.tcl``
     - antenna diodes go on every net within 20 % of its ratio while the routes are still global, so the repair after detailed routing has little left to mend, and the router is mostly spared a second pin access and its rip-up passes
   * - SKIP_REPORT_METRICS, PWR_NETS_VOLTAGES, GND_NETS_VOLTAGES
     - 1, empty, empty
     - each stage's metrics report and the static IR drop analysis feed none of the figures
   * - POST_FINAL_REPORT_TCL
     - ``flow/final.tcl``
     - writes each corner's worst slack on the extracted parasitics (``6_corners.rpt``) and the netlist for layout versus schematic (``6_final_lvs.v``)

Layout versus schematic
-----------------------

The flow's own ``make lvs`` fails as installed, so ``flow/run.sh`` compares the layout
itself, with the kit's own set-up files and no copy of them:

1. Magic reads ``6_final.gds`` read-only and extracts it with no parasitics
   (``flow/extract.tcl``). ``extract unique`` keeps two pieces of a net that share a
   label apart, so that an open shows as two nets and is not joined by its label.
2. ``flow/final.tcl`` writes the flow's final netlist with power pins and without the
   cells that carry no signal pin (taps and fill), which the kit's netgen set-up leaves
   out of the layout where ``MAGIC_EXT_USE_GDS`` is set. Antenna diodes stay in and are
   compared.
3. netgen compares the extracted layout with that netlist over the cell library's SPICE
   (``flow/compare.tcl``) and writes ``lvs.rpt`` and ``lvs.json``.

``illorc.flow_report`` counts every difference in ``lvs.json`` over all compared cells:
device and net counts, unmatched nets and devices, property errors and pins with no
partner. A count of zero stands only where netgen's own verdict is "Circuits match
uniquely"; a missing or unreadable report is an error, not a zero.
``tests/test_flow_report.py`` holds the count on three netgen reports kept in
``tests/cases/flow/``: a match, a pin mismatch and a property error. The figure is row
flow_lvs of ``signoff/illorc.toml``, a project row beside the specification's four flow
rows.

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

Every slack is OpenSTA's worst after the 5 % derate, on the routed layout with OpenRCX
parasitics (extracted layout). All figures below come from bench flow in the clean-clone
CI run of commit 1d69673 (``build/flow`` of that run), on the present logic with the band step.

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Figure
     - slow
     - fast
   * - Worst setup slack (ns)
     - 1.450
     - 9.344
   * - Worst hold slack (ns)
     - 0.124
     - 0.143
   * - Highest ck16 for the worst setup path (MHz)
     - 38.8
     -

.. list-table::
   :header-rows: 1
   :widths: 60 40

   * - Figure
     - Value
   * - Cells after synthesis
     - 9,085 (82,743 µm²)
   * - Registers
     - 1,196 (1,130 with reset, 66 with set)
   * - Cells placed, taps and antenna diodes included, fill excluded
     - 12,149
   * - Die
     - 456.82 × 456.82 µm (core 205,000 µm²)
   * - Utilisation
     - 45 % (93,076 µm² of cells)
   * - Clock tree (buffers and inverters)
     - 187 and 90
   * - Timing-repair buffers
     - 506
   * - Antenna diodes
     - 3
   * - Routing violations after detailed routing
     - 0
   * - Antenna violations after detailed routing
     - 0
   * - Layout against netlist (netgen)
     - Circuits match uniquely, 0 differences

The CI run of commit 7731e55, before the band step (8,393 cells and 1,159 registers after
synthesis), gave 1.386 and 9.404 ns of setup slack and 0.304 and 0.099 ns of hold slack, with
no routing, antenna or layout-versus-schematic difference. The band step added 692 cells and
37 registers, most of them in the loop filter.

The logic shrank from 11,857 cells and 1,780 registers (the flow runs before, on the
logic with 32 stored window densities in the trim) by keeping only the two windows that
the common-window choice needs, sharing the trim's shape unit with tcomp, computing the
spread's depth serially and forming the decimators as weighted sums
(doc/failures.rst names the design failures met on the way). The earlier runs gave 0.718
and 9.370 ns of setup slack and 0.576 and 0.156 ns of hold slack (run flowrun2).

The ring bench gives 37.0 MHz for band 0 at code 1023 at fast, 0.8 % above the clock's
36.71 MHz. That costs about 0.2 ns, well inside the setup slack.

Cost
----

In the CI run of commit 1d69673, on an 8-core machine with bench loop and bench model
running beside it, bench flow took 16.1 minutes of wall time and about 22 core-minutes:
1,265 s of CPU for place and route, as the stage logs give it, and about 55 s for Magic's
extraction and netgen. Of the place and route, detailed routing took 970 s of CPU (9.3
minutes), global routing with its timing and antenna repair 140 s, global placement 79 s
and synthesis 21 s. The router cleared 3,893 first-pass violations in five passes. The
check after detailed routing still found 2 antenna violations, so the flow repaired them
and routed again (29 violations, cleared in two passes). In the CI run of commit 7731e55,
before the band step, the flow took about 19.5 core-minutes and 13.1 minutes.

On the logic before it shrank, the same settings took 38.5 core-minutes and 21.7 minutes
of wall time beside other jobs (run flow_a, 0 routing, antenna and layout-versus-schematic
differences, 1.284 and 0.094 ns of setup and hold slack), and a run of the same settings
on a quieter machine 35 core-minutes and 19.75 minutes (run flow_b, 1.459 and 0.109 ns).
Two experiments on that logic, with global routing told to leave more of met1 and met2
free (layer adjustments 0.8 and 0.4 in a FASTROUTE_TCL that keeps the platform's clock
layers) and a diode-only antenna repair, took 22 core-minutes each and 11.7 and 11.8
minutes (runs e1 and e3); their slack and violation figures were not recorded, and the
settings were not carried further once the smaller logic brought the committed settings
to about 20 core-minutes. Before antenna repair at global routing, with the
logic before it shrank, the flow took 36 core-minutes alone and 68 to 77 core-minutes
beside other jobs (runs flowrun and flowrun2), and without cell padding 65 to 73
core-minutes (6,041 first-pass violations, mostly met1 shorts). Three more settings were
tried then, each a full run: a core utilisation of 35 % (34 core-minutes), an empty
FASTROUTE_TCL with ROUTING_LAYER_ADJUSTMENT 0.5 (33 core-minutes, but it drops the
platform's rule that keeps clocks on met3 to met5), and both with PLACE_DENSITY 0.52
(42 core-minutes).

The bench's time limit is 60 minutes, over four times its wall time in CI. The flow
runs NUM_CORES = 2, so a 2-core machine gives it about the same wall time as here.
