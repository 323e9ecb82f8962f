Drawn core
==========

The analog core of the column is drawn as one cell, ``core``: both input branches, the reference path, the mirror and the two buckets, with every capacitor in one common-centroid array.
``layout/core.tcl`` draws it in Magic from the kit's device generators and writes ``build/gds/core.gds`` (``make layout``, about 2 s).
The GDS is never committed.
The schematic that the layout is checked against is ``cells/core.spice``, which instantiates the four leaf cells.

.. image:: core_layout.png

The picture is the core on its side, the lower capacitor block on the left (``make doc/core_layout.png`` renders it from the GDS with ``scripts/layout_png.py``).

Floor plan
----------

The core is 24.9 um wide and 395.12 um tall (9,839 um2).
The column width is set by the capacitor array, three units on an 8.3 um pitch, so the arrays of neighbouring columns continue the same pitch and the sides of a column carry no dummies.
A band of transistor cells sits between two capacitor blocks of 140.25 um each.

.. list-table::
   :header-rows: 1

   * - From the bottom
     - Cell
     - Height (um)
     - Content
   * - lower block
     - ``capacitors_lower``
     - 140.25
     - dummy row, 18 bucket rows, the row MB R X2 next to the band
   * - band
     - ``reference_unit`` MB, ``branch`` R, ``reference_unit`` X2
     - 10, 9, 10
     - the units whose capacitors are in the lower block
   * -
     - ``bucket_switches``
     - 8.3
     - exchange and reset switches
   * -
     - ``mirror``
     - 31.22
     - pair, cascodes, switches and standing sources
   * -
     - ``reference_logic``
     - 12.1
     - the two NOR gates and the transfer inverter of the reference path
   * -
     - ``reference_unit`` X1, ``branch`` L, ``reference_unit`` MA
     - 10, 9, 10
     - the units whose capacitors are in the upper block
   * - upper block
     - ``capacitors_upper``
     - 140.25
     - the row X1 L MA next to the band, 18 bucket rows, dummy row

Cells in the band are stacked 0.5 um apart, and every cell keeps its wells and diffusions 1 um inside its outline, so neighbouring n-wells stay 2 um apart.
Each cell is a proc of its own file (``layout/units.tcl``, ``layout/mirror.tcl``, ``layout/capacitors.tcl``), and ``layout/core.tcl`` places them and wires the band.

Matching
--------

- Bucket rows run A B B A A B B A A B B A A B B A A B away from the band in both blocks, each row on one net, so both buckets have their centroid at the centre of the array. Each bucket holds 54 units of 4.85 um (2.7 pF), 27 in each block.
- The six packet capacitors sit in the two rows next to the band, X1 L MA above and MB R X2 below (4.29 um for L and R, 4.68 um for the reference units). X1 and X2, and MA and MB, are point-symmetric about the centre of the array, and L and R are symmetric about its centre line.
- A dummy row closes each end of the array, with its top plates on vss. All bottom plates share one m3 plane on vss.
- The reference units contain the ``branch`` cell of the input branches as a subcell, so the precharge switch, transfer gate and follower of every packet are drawn identically. Each follower has an n-well of its own, tied to its source by one tap strip on the source side instead of a full guard ring, which halves the well's area and its capacitance on the source node.
- The mirror pair is one device of eight fingers of 4.5/2 with drains in the order A A B B B B A A and all sources on vss. The cascodes, the two PMOS standing-source stacks and the two switch sets are drawn side by side in the same orientation.

Wiring
------

Every net that joins band cells runs on a vertical m4 track, reached from each cell's m2 pad by a via2, an m3 stub and a via3.
Nets that leave the core at a single cell (gate_l, gate_r, phi1, phi3, phi4, select_m, select_m_b, orient, orient_b, vcasc, vbp, vb, reset, exchange, exchange_b and r) are labelled on that cell's pad.
The feeds from the rest of the column to these pads are not drawn.

- The top plate of each packet capacitor reaches its unit through an m4 wire that runs from the band's edge across its whole group of three units, whatever the height of its own unit, so the six wires have the same length.
- The neighbours of a top-plate wire and of mirror_in are tracks that are quiet during the transfers (supplies, references, steer) or free space.
- x runs on its own track at the right edge, at least 2.7 um from any other m4.
- The bucket buses run on m5 through the band from one block to the other, and drop to the switches through via4 and via3.

Extracted capacitance
---------------------

Magic extracts capacitance only (``parasitics = "c"``). The figures are the sums of each net's extracted wiring capacitance to all other nets, from ``signoff extract signoff/core.toml core`` on the scripts of commit ce7af04. Junction capacitance comes on top, through the device parameters.

.. list-table::
   :header-rows: 1

   * - Net
     - Extracted (fF)
     - Budget (fF)
   * - x
     - 22.7
     - 26
   * - r
     - 1.9
     - 5
   * - each follower source, with its n-well
     - 5.4 to 5.7
     - 8
   * - each packet capacitor's top plate
     - 11.9 to 12.4
     -
   * - mirror_in
     - 38.2
     -
   * - each bucket top plate
     - 358 to 359
     -
   * - all wiring of the core
     - 1,128
     -

The top-plate wiring of about 12 fF is a quarter of C. With the capacitors of the schematic (4.85 um input, 5.24 um reference) it lowered the ratio of the reference to the input packets, and the core's gain read +2.7 to +4.0 % against the ratio of 1.15 that the estimate takes.
The packet capacitors are now sized with the wiring included: 4.29 um for L and R, so that C stays about 53 fF, and 4.68 um for the reference units, which brings the core's gain error to 0.001 / 0.28 / 0.03 % (typical / slow / fast, clean-clone CI run of ce7af04).
The offset sigma at fast met its limit on the extracted core only with larger buckets (design failure notes), so each bucket holds 54 units instead of 42.

The n-well of a follower is extracted as wiring on its source net, but Magic does not extract the n-well to substrate junction as a diode, so the 7 fF estimate of the schematic is gone and nothing stands in for its voltage dependence.

Checks
------

``signoff run signoff/core.toml`` runs the kit's KLayout deck and Magic's full rules (zero errors), matches the extracted netlist against ``cells/core.spice`` with Netgen, and simulates the core's own row on the extracted netlist at every corner.
The core bench (``benches/core_gain.sp``) drives the core from sources with real edges and the bias block, holds x and r at 0.75 V, and reads the charge into x in every cycle over two 32-cycle stretches at u = +0.5 V and -0.5 V on the follower gates.
A decision pattern in which every pair of present and previous decision occurs equally often in each orientation of the mirror gives the reference difference, and the two stretches give the input slope.
The gain is 2 slope C_REF/C over the reference difference per volt of the span, and the row holds its error within 2 %.

The planted layout fault leaves out the top-plate wire of X2, as a designer could when listing the wires, so X2 delivers only the charge of its own wiring.
