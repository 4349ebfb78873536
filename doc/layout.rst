Layout
======

``pierce_xo`` is laid out whole from the design point, 139.7 x 220.1 um (30,746 um2 in sign-off on 2026-12-20). The two load-cap arrays fill the lower part, the XIN array on the left and the XOUT array on the right, each over its own p+ tap ring. Above them sit ``ptat_bias`` on the left and ``pierce_core`` on the right. The core is placed where XIN and XOUT run equally far across to the arrays' metal3 tabs, so both pins see routes of equal length (34.3 um) and the same wiring. Where the PTAT is too wide for that, the core moves right of it and XOUT leaves the core's drain spine higher or lower to make up the difference. IBIAS runs on metal3 from the PTAT's sink to the core's mirror, and VDD on metal4.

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
     - 17 pfet units of two fingers, the reference unit in the centre, a dummy finger at each end tied to VDD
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

A p+ tap ring encloses the core's nfets and feedback resistor, and the core's pfets sit in an n-well with an n+ tap ring. The PTAT has the same pair of rings around its nfets and pfets. Its devices sit in two rows in each ring, so that the cell stays 46 um wide (94 um tall) and fits beside the core over the load caps. A tap bar runs across each ring between its two rows, drawn up to local interconnect only so that the rows' metal1 stubs cross it. Without it the middle of the nfet rows lay more than 15 um from a p+ tap, which Magic's latch-up rule (LU.2) refuses.

Layout checker
--------------

``milcos check-layout`` reads each cell's GDS and Magic's device extraction and checks what DRC and LVS do not: that the members of each matched group share their centroid within 0.1 um, that each matched row ends in a dummy on both sides, and that a closed p+ tap ring outside any n-well encloses the core's nfets and the PTAT's input pair, diode and sink. The groups are listed in ``signoff/layout_checks.toml`` by the nets of their devices, for ``pierce_core``, ``ptat_bias`` and the whole block. A row end counts only if the nearest device of the same kind beyond the group's outermost member, at the same height, lies within 1.5 um (outline to outline) and has every terminal on the supply. Units within a group are placed 1.08 um apart and groups 1.58 um apart, so a dummy of the next group never stands in for a missing one. On 2026-12-20 it found the members of every group at the same centroid to within 1 nm, in ``pierce_core``, ``ptat_bias`` and ``pierce_xo``. The centroid figure was compared with a hand calculation from the finger pitch (1.29 um for the mirror's pfets), which places both members 22.575 um right of the left dummy.

The planted ``guard_ring`` fault removes the core's p+ tap ring and keeps its metal1, and the checker then fails. The planted ``ptat_source_dummy`` fault leaves out the right-hand dummy of the PTAT's source row, and the checker then reports no device beyond that end, in ``ptat_bias`` and in ``pierce_xo``.

Merged extraction and mismatch
------------------------------

Sign-off simulates our own extraction, in which ext2spice merges parallel fingers into one instance with ``M=N``. The kit draws a fet's threshold mismatch once per instance and divides it by sqrt(W L mult), so a merged device with ``mult`` left at 1 gave all N fingers one draw with the spread of a single finger. ``milcos extract`` now writes ``mult=N`` beside every ``M=N``, fets and pnps alike, which gives the merged device the spread of N independent fingers. Netgen's sky130 setup ignores ``mult``, so LVS and sign-off's pex match are unchanged. ``tests/test_extract.py`` checks that each device's total ``mult`` equals its count of instances in Magic's per-finger netlist.

``make mismatch-spread SAMPLES=N`` runs the ``nr`` bench in N mismatch samples at slow_low_cold on the merged netlist and on Magic's per-finger netlist (the configuration with its ``extracted`` key taken out), and compares the sigmas. Because the two netlists number their devices differently, each sample draws other values in each, and only the sigmas can be compared. With 30 samples the estimate of each sigma scatters by about 13 %, so the 10 % criterion needs more samples to decide. On 2026-12-20, on the design point of these notes:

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
