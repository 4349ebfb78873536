Layout
======

``pierce_xo`` is laid out whole from the design point, 139.7 x 314.2 um (43,892 um2 in ``signoff run signoff/pierce_xo.toml --only drc,lvs,pex`` on 2026-12-20, where DRC, LVS and extraction passed for every cell). The benches were not part of that run. The two load-cap arrays fill the lower part, the XIN array on the left and the XOUT array on the right, each over its own p+ tap ring. Above them sit ``ptat_bias`` on the left and ``pierce_core`` on the right, and ``quiet_bias`` sits over the core, right of the PTAT, and sets the block's height. The core is placed where XIN and XOUT run equally far across to the arrays' metal3 tabs, so both pins see routes of equal length (34.3 um) and the same wiring. Where the PTAT is too wide for that, the core moves right of it and XOUT leaves the core's drain spine higher or lower to make up the difference.

.. list-table::
   :header-rows: 1

   * - Cell
     - Place
     - Size (um)
   * - ``load_caps``
     - bottom, the block's full width
     - 139.7 x 122.9
   * - ``ptat_bias``
     - over the load caps, at the left edge
     - 45.9 x 129.5
   * - ``pierce_core``
     - over the load caps, 2 um right of the PTAT or further
     - 52.5 x 37.8
   * - ``quiet_bias``
     - 2 um over the core and 2 um right of the PTAT
     - 91.6 x 148.5

IBIAS runs on metal3 from the PTAT's right edge down the 2 um gap beside the core, then along the gap between the core and the filter to the core's reference tab and up to the filter's resistor. GATE drops on metal2 from the bottom of the filter straight onto the bridge over the core's source gates, 4.8 um above the top of XOUT's drain spine, while XOUT leaves that spine lower down on metal3, so GATE and XOUT share no layer at block level. READY and EN cross on metal2 from the PTAT's right edge to the filter's metal3 spines. VDD runs on metal4 from the PTAT to the core's n+ ring, and two metal1 straps take it on to the filter's. VSS reaches the filter by a metal1 strap down the same gap to the load caps' top tap strip. The amplitude regulator and the clock buffer can go above the PTAT (46 x 59 um free) or right of the core (38 x 38 um).

Every cell is drawn by its own generator in ``milcos/layout``, which writes Magic Tcl and runs batch Magic with the PDK's magicrc. Single devices come from Magic's sky130 device procedures, and the generators wire them on metal1 to metal4. Only the cells that a generator draws are saved, so that the kit's own fixed cells (the pnp's) are never written back.

Matching
--------

.. list-table::
   :header-rows: 1

   * - Group
     - Arrangement
   * - core nfet
     - 16 fingers in one row with a dummy finger at each end, tied to VSS
   * - core mirror
     - 17 pfet units of two fingers, the reference unit in the centre, a dummy finger at each end tied to VDD, the gate bus cut at the reference unit's outer strips
   * - PTAT pnps
     - a 3 x 3 array with the single device in the centre and the eight around it
   * - PTAT pfet sources
     - six units in the order e1 nd ea ea nd e1, with a dummy at each end
   * - PTAT amplifier input pair
     - four fingers as ea e1 e1 ea on shared tail strips, with a dummy at each end
   * - PTAT amplifier load pair
     - four fingers as diode, output, output, diode about shared VDD strips, with a dummy at each end
   * - PTAT diode and sink
     - the diode between two pairs of sink units, with a dummy at each end

A p+ tap ring encloses the core's nfets and feedback resistor, and the core's pfets sit in an n-well with an n+ tap ring. The mirror's gate bus over the pfet row's top pads is split in three. The reference unit's part is on IBIAS, joined to its drain strips and led up past the bridge to a metal3 tab, the core's IBIAS pin. The source units' parts either side are on GATE and are joined by a metal2 bridge over the reference part, which is the core's GATE pin. The bus is cut where the gate pads stop, 0.165 um either side of a strip, so the parts stand 0.33 um apart.

The PTAT has the same pair of rings around its nfets and pfets. Its devices sit in two rows in the p+ ring and three in the n-well, so that the cell stays 46 um wide (129.5 um tall) and fits beside the core over the load caps. The nfets of READY's delay (the reset and the two inverters' nfets) extend the second nfet row, and its pfets (the charge source, the keeper and the inverters' pfets) fill the third pfet row. None of them stands at the end of a matched row. A tap bar runs across each ring between two rows, drawn up to local interconnect only so that the rows' metal1 stubs cross it. Without it the middle of the nfet rows lay more than 15 um from a p+ tap, which Magic's latch-up rule (LU.2) refuses. The delay capacitor's two cap_mim_m3_1 units sit side by side over the compensation MiM and the pnp array, their bottom plates in one metal3 sheet on VSS that lands on the pnp array's ring. Their top plates are joined on metal4 and reach the delay spine through a via3 under the band. The design point gives them as 19.6 x 22.5 um, the same area as two 21 um squares, because two squares do not fit across the cell.

Quiet-bias filter
-----------------

``quiet_bias`` holds the low-pass between IBIAS and the core's source gates in two columns. The left column is the res_xhigh_po_0p35 resistor, over the substrate inside a p+ tap ring. Magic's procedure snakes it as one device of 40 bars of 135 um, 0.83 um apart and joined in poly, so that the extraction holds a single resistor like the schematic (5406 um long against 5400 um, within LVS's 1 %). With an even number of bars both end contacts hang under the bars at the ends, IBIAS under the first and GATE under the last. An odd number would leave GATE at the top and is refused. The procedure stops the contacts at local interconnect, so the generator adds the mcon and metal1 that its straight resistors carry. The bypass nfet and the inverter's nfet sit in the same ring, under the resistor.

The right column is an n-well with its n+ tap ring. The MOS capacitor is drawn as pairs of rows of 10 x 10 um fingers, the lower row with its gate pads on top and the upper row with them below, so that both share one metal1 gate bus. An n+ tap bar runs under each pair, so every diffusion lies within 11 um of a tap, and the sources and drains run down and up to the bars on metal1. The generator takes the fewest fingers a row whose column is no taller than the resistor's, which gives six pairs of five fingers for the 60 units. A metal2 strap over the rows joins the gate buses. The bypass pfet, the inverter's pfet and the two pull-ups sit in a row under the capacitor, sharing their metal2 tracks with the two nfets across the rings' walls.

The eight 25 x 25 um cap_mim_m3_1 units sit in a 2 x 4 array over the capacitor rows. Their bottom plates form one metal3 sheet on VDD, stacked down to the n+ ring's right side, and their top plates are joined on metal4 up each column and across a bar above the array, where a via stack meets the gate strap. The array starts 1.34 um (capm.11) above the metal3 hop that takes the gate strap over the switch row's tracks.

.. list-table::
   :header-rows: 1

   * - Port
     - Pin
   * - VDD
     - metal1, bottom side of the n+ ring
   * - VSS
     - metal1, bottom side of the p+ ring
   * - EN
     - metal3 spine over the resistor's first bars, from the switch row to the resistor's middle
   * - READY
     - metal3 spine beside EN's
   * - IBIAS
     - metal3, bottom edge, under the resistor's first bar
   * - GATE
     - metal2, bottom edge, under the resistor's last bar

Layout checker
--------------

``milcos check-layout`` reads each cell's GDS and Magic's device extraction and checks what DRC and LVS do not: that the members of each matched group share their centroid within 0.1 um, that each matched row ends in a dummy on both sides, and that a closed p+ tap ring outside any n-well encloses the core's nfets, the PTAT's input pair, diode and sink, and the filter's bypass and inverter nfets. The groups are listed in ``signoff/layout_checks.toml`` by the nets of their devices, for ``pierce_core``, ``ptat_bias``, ``quiet_bias`` and the whole block. The filter matches nothing, so its two nfets form single-member groups that only the ring check uses. A row end counts only if the nearest device of the same kind beyond the group's outermost member, at the same height, lies within 1.5 um (outline to outline) and has every terminal on the supply. Units within a group are placed 1.08 um apart and groups 1.58 um apart, so a dummy of the next group never stands in for a missing one. On 2026-12-20 it found the members of every group at the same centroid to within 1 nm, in ``pierce_core``, ``ptat_bias`` and ``pierce_xo``, and both of the filter's nfets inside its p+ ring. The centroid figure was compared with a hand calculation from the finger pitch (1.29 um for the mirror's pfets), which places both members 22.575 um right of the left dummy.

The planted ``guard_ring`` fault removes the core's p+ tap ring and keeps its metal1, and the checker then fails. The planted ``ptat_source_dummy`` fault leaves out the right-hand dummy of the PTAT's source row, and the checker then reports no device beyond that end, in ``ptat_bias`` and in ``pierce_xo``.

Merged extraction and mismatch
------------------------------

Sign-off simulates our own extraction, in which ext2spice merges parallel fingers into one instance with ``M=N``. The kit draws a fet's threshold mismatch once per instance and divides it by sqrt(W L mult), so a merged device with ``mult`` left at 1 gave all N fingers one draw with the spread of a single finger. ``milcos extract`` now writes ``mult=N`` beside every ``M=N``, fets and pnps alike, which gives the merged device the spread of N independent fingers. Netgen's sky130 setup ignores ``mult``, so LVS and sign-off's pex match are unchanged. ``tests/test_extract.py`` checks that each device's total ``mult`` equals its count of instances in Magic's per-finger netlist.

``make mismatch-spread SAMPLES=N`` runs the ``nr`` bench in N mismatch samples at slow_low_cold on the merged netlist and on Magic's per-finger netlist (the configuration with its ``extracted`` key taken out), and compares the sigmas. Because the two netlists number their devices differently, each sample draws other values in each, and only the sigmas can be compared. With 30 samples the estimate of each sigma scatters by about 13 %, so the 10 % criterion needs more samples to decide. On 2026-12-20, on the design point before the quiet-bias filter:

.. list-table::
   :header-rows: 1

   * - Samples
     - Gain margin sigma, merged and Magic
     - Ratio
     - Rest current sigma (uA), merged and Magic
     - Ratio
     - Run time (wall, 8 cores)
   * - 30
     - 0.147 and 0.118
     - 1.245
     - 7.57 and 6.22
     - 1.216
     - 62 s
   * - 200
     - 0.151 and 0.130
     - 1.161
     - 7.81 and 6.70
     - 1.165
     - 3.6 min
   * - 600
     - 0.150 and 0.145
     - 1.033
     - 7.70 and 7.47
     - 1.031
     - 9.5 min

Only the 600-sample run meets the 10 % criterion. The 30 and 200-sample runs stand as misses of the comparison, which we read as sampling scatter because the ratio falls towards 1 with more samples. On the first design point, with the PTAT amplifier's larger offset, the 30-sample run gave 0.472 against 0.458 (1.031), while the merged netlist without ``mult`` had given 0.611 (1.335).
