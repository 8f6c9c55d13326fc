Front end layout
================

The leaf block ``frontend`` is drawn by ``layout/frontend.py``, a gdstk script of plain
rectangles that writes ``build/gds/frontend.gds``. The block measures 211.7 × 194.1 µm
(41,093 µm²). The p half lies left of the vertical centre line and the n half is its mirror
image on the right. ``layout/plot.py`` draws the figure below from the GDS.

.. image:: ../img/layout_frontend.png

Floorplan
---------

.. list-table::
   :header-rows: 1

   * - Row (bottom to top)
     - Contents
   * - Bridge capacitors, y 0 to 50 µm
     - four 5 pF MIM plates (49.85 µm square). The parallel arm's plate is inner and the
       series arm's outer, and one met4 bar joins their top plates (``mid``)
   * - Bridge resistors, y 53 to 73 µm
     - one resistor array a side, eight rows of 69.175 µm res_high_po between two dummy rows
   * - Choppers, y 74 to 92 µm
     - eight transmission-gate columns across the centre line, between a substrate tap
       (``vss``) and a well tap (``vdd``)
   * - Integrating capacitors, y 94 to 194 µm
     - two 20 pF MIM plates (99.85 µm square), top plates (``top``) toward the choppers

Each bridge arm is four straight segments of 69.175 µm × 1.41 µm (276.7 µm in all), each a
complete resistor with a contacted head at both ends. A head is 2.08 µm of poly beyond the
body marker and carries three 0.19 × 2.0 µm contacts. The body marker ends where the
contacts start, so the extracted l of a segment equals its drawn body. The segments are
joined in metal, at the outer end by met1 and over other rows by met2 straps on the inner
side.

The choppers are columns of one nmos under one pmos with the same finger count and pitch, so
every source and drain stripe runs in met1 from the nmos to the pmos. The first chopper's
columns (``xsa_*``) have eight fingers of 3 µm (nmos) and 6 µm (pmos), the second's
(``xsb_*``) four. Each gate row is joined by a poly bar outside the channel and contacted at
the column's outer end. Horizontal met2 rails collect the stripes of each net, one rail
height a net, and the gate buses (``demod``, ``demod_n``) run in met2 below the nmos row and
above the pmos row, joined in met3 at the strip's ends.

Matching
--------

The two arms of a side sit in one array in the row order ABBAABBA (A the series arm, B the
parallel arm), so both arms share the array's centroid. Arm A ends on the outer side of the
array and arm B on the inner side, where ``vg`` and ``mid`` leave. A dummy segment with both
heads on ``vss`` lies above and below each array, and LVS drops it as a shorted device. The
p and n halves are mirror images in every device layer (resistor bodies, MIM plates,
diffusion, poly, contacts, wells), which ``tests/test_layout.py`` checks. The met2 rails of
``top_p`` and ``top_n`` cross the centre at different heights, so the wiring is not exactly
mirrored. The chopper columns are ordered ``xsb_pp``, ``xsb_pn``, ``xsa_pp``, ``xsa_pn`` from
the left edge to the centre, and their mirrors follow on the right.

The MIM top plates are contacted by one row of via3 under a met4 bar along one edge. Magic
counts met4 over a MIM plate as met4-to-met3 wiring, although the plate itself shields it, so
a full met4 sheet added 842 fF to each 20 pF capacitor and 213 fF to each 5 pF series
capacitor in the netlist that the checks simulate. The bar leaves 15.9 fF.

Each segment of the extracted arm is simulated with its own head resistance, about 221 Ω at
nominal, where the schematic's single 276.7 µm device has one. The extracted arm is therefore
about 660 Ω (1.0%) higher than the schematic's, as the drawn resistor is.

Ports
-----

Every port is labelled in the top cell on the metal that carries it.

.. list-table::
   :header-rows: 1

   * - Port
     - Layer
     - Place
   * - drive_p, drive_n
     - met1
     - outer head of the series arm's last segment
   * - vg_p, vg_n
     - met2
     - first chopper's rail, joined in met3 to the parallel arm's inner head
   * - int1p, int1n
     - met2
     - second chopper's rail, joined in met3 to the 20 pF bottom plate
   * - ota_p, ota_n
     - met2
     - second chopper's rails across the strip
   * - demod, demod_n
     - met2
     - lower gate buses
   * - vdd
     - met1
     - well tap rail
   * - vss
     - met1
     - substrate tap rail, joined to the dummies and the parallel capacitors' bottom plates

Results
-------

The checks were run with ``signoff run`` on a configuration equal to
``signoff/frontend.toml`` except that its schematic was a copy of ``blocks/frontend.sp``
without the wire estimates (``cw_*``), because LVS refuses those ideal capacitors. Against
``blocks/frontend.sp`` as it stands, LVS fails on them and the layout fault then has no
passing check to break.

.. list-table::
   :header-rows: 1

   * - Check
     - Result
   * - DRC, KLayout deck and Magic (full)
     - no violation
   * - LVS (netgen)
     - match, 4 segments an arm merged to l = 276.7 µm, w = 1.41 µm
   * - Extraction (capacitance only)
     - 687 fF of wiring in all
   * - Area
     - 41,093 µm²
   * - Layout fault ``tests/faults/frontend_strap_row.patch``
     - caught by LVS (six resistors against four, ``vg_p`` and ``vg_n`` each with a stray
       resistor end)
   * - CPU of one run of the configuration
     - 17.3 s (user and system), 9.9 s on the clock, with the fault and three corners

The phase slope row is printed by ``python3 -m illorc.frontend_slope``. It runs
``benches/frontend_slope.sp``, where the extracted block drives the modulator's first
amplifier (``blocks/pdsm.sp``, schematic, biased by ``blocks/bias.sp``) with the choppers held
(``demod`` high), the drive through 80 Ω, and ``bit_wb`` loaded by a kit inverter. The current
is taken from the charge on the two integrating capacitors, and the slope is a quadratic fit
of its phase against ln f over five points from 490 to 510 kHz. The extracted figures are those of the
signoff run in the clean-clone CI run of commit 7731e55, and the schematic figures come from the same command without ``--netlist``
(schematic with its wire estimates).

.. list-table::
   :header-rows: 1

   * - Corner
     - Slope, extracted (rad)
     - Slope, schematic (rad)
     - Current phase at 500 kHz, extracted (°)
     - Same, schematic (°)
   * - tt
     - 0.6758
     - 0.6748
     - −1.61
     - −1.09
   * - slow
     - 0.6790
     - 0.6774
     - −11.94
     - −11.41
   * - fast
     - 0.6768
     - 0.6764
     - 9.99
     - 10.52

The row asks for at least 0.6 rad. The drawn block moves the current's phase at 500 kHz by
about −0.53° at every corner, which the loop reads as a bridge about 1.4% slower. Each run
costs 0.9 to 1.6 s of CPU.

Wiring capacitance
------------------

The table gives each net's extracted wiring capacitance from
``build/signoff/frontend/netlists/frontend.spice`` (all neighbours, and the part to ``vss``)
against the estimate it replaces in ``blocks/frontend.sp``. The estimates were capacitors to
``vss``.

.. list-table::
   :header-rows: 1

   * - Net
     - Estimate (fF)
     - Extracted, all (fF)
     - Extracted, to vss (fF)
   * - drive_p, drive_n
     - none
     - 1.0
     - 0.7
   * - ns_p, ns_n
     - 40
     - 48.7
     - 40.5
   * - mid_p, mid_n
     - 10
     - 23.8
     - 15.1
   * - vg_p, vg_n
     - 20
     - 33.8, 33.6
     - 2.8, 2.9
   * - top_p, top_n
     - 10
     - 49.8, 49.4
     - 5.6, 5.5
   * - int1p, int1n
     - 150
     - 173.5, 173.4
     - 139.2
   * - ota_p, ota_n
     - 10
     - 19.5, 19.4
     - 0.1
   * - demod
     - 25
     - 32.0
     - 9.9
   * - demod_n
     - 25
     - 29.1
     - 5.8
   * - vdd
     - none
     - 84.2
     - 63.8

Most of ``vg``, ``top`` and ``ota`` is coupling across the choppers (``top_p`` to ``vg_p`` and
``vg_n`` about 11 fF each), and most of ``int1`` is the 20 pF bottom plate over the
substrate. The port nets carry only the block's own wiring, so the runs between blocks in the
top level still need their own estimate.

Not checked here: antennas, the block's LEF, and the tap spacing for latch-up, which no deck
on this machine flags. The drawn block has not yet replaced the schematic in the loop's
benches.

Verification
------------

.. code-block:: sh

   python3 layout/frontend.py                 # build/gds/frontend.gds
   signoff run signoff/frontend.toml
   python3 -m illorc.frontend_slope --corner slow --netlist build/extracted/frontend.spice
   python3 -m pytest -q tests/test_layout.py
   python3 layout/plot.py                     # doc/img/layout_frontend.png
