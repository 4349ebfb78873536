Layout
======

``pierce_xo`` is laid out whole from the design point, 139.7 x 205.8 um (28,741 um2 in sign-off on 2026-12-20). The two load-cap arrays fill the lower part, the XIN array on the left and the XOUT array on the right, each over its own p+ tap ring. Above them sit ``ptat_bias`` on the left and ``pierce_core`` on the right. XIN and XOUT run from the core to the arrays' metal3 tabs on routes of equal length (35.4 um), so both pins see the same wiring. IBIAS runs on metal3 from the PTAT's sink to the core's mirror, and VDD on metal4.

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

A p+ tap ring encloses the core's nfets and feedback resistor, and the core's pfets sit in an n-well with an n+ tap ring. The PTAT has the same pair of rings around its nfets and pfets. Its devices sit in two rows in each ring, so that the cell stays 46 um wide and fits beside the core over the load caps. A tap bar runs across each ring between its two rows, drawn up to local interconnect only so that the rows' metal1 stubs cross it. Without it the middle of the nfet rows lay more than 15 um from a p+ tap, which Magic's latch-up rule (LU.2) refuses.

Layout checker
--------------

``milcos check-layout`` reads each cell's GDS and Magic's device extraction and checks what DRC and LVS do not: that the members of each matched group share their centroid within 0.1 um, that each matched row ends in a dummy on both sides, and that a closed p+ tap ring outside any n-well encloses the core's nfets and the PTAT's input pair, diode and sink. The groups are listed in ``signoff/layout_checks.toml`` by the nets of their devices, for ``pierce_core``, ``ptat_bias`` and the whole block. A row end counts only if the nearest device of the same kind beyond the group's outermost member, at the same height, lies within 1.5 um (outline to outline) and has every terminal on the supply. Units within a group are placed 1.08 um apart and groups 1.58 um apart, so a dummy of the next group never stands in for a missing one. On 2026-12-20 it found the members of every group at the same centroid to within 1 nm, in ``pierce_core``, ``ptat_bias`` and ``pierce_xo``. The centroid figure was compared with a hand calculation from the finger pitch (1.29 um for the mirror's pfets), which places both members 22.575 um right of the left dummy.

The planted ``guard_ring`` fault removes the core's p+ tap ring and keeps its metal1, and the checker then fails. The planted ``ptat_source_dummy`` fault leaves out the right-hand dummy of the PTAT's source row, and the checker then reports no device beyond that end, in ``ptat_bias`` and in ``pierce_xo``.
