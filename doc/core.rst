Core and load capacitors
========================

The core is one nfet_01v8 of 16 fingers, 10 um wide and 0.5 um long, with its gate on XIN and its drain on XOUT. A pfet_01v8 mirror feeds the drain. Its reference is one unit and its output 16 units, each unit two fingers of 8 um at L = 1 um, so the core carries 16 times the reference current. Sixteen res_high_po_0p35 segments of 13.5 um in series bias the gate from the drain. Each crystal pin is loaded by eight cap_mim_m3_1 units of 30 x 28 um.

The sizes are in ``design/pierce_xo.toml``, which the schematic and layout generators both read.

Sizing
------

The plan asks for about 3.8 mS at the slow corners and a VGS of 0.6 V or more, with 430 uA at fast_high_hot. The PTAT current spreads about 1.94 times from fast_high_hot to slow_low_cold, so the reference was taken as 27 uA hot and 13.75 uA cold. In these runs the reference comes from a testbench source in place of ``ptat_bias``. The table comes from ``make core-op``, which runs ``benches/core_op.sp`` on the schematic netlist at each corner.

.. list-table::
   :header-rows: 1

   * - Corner
     - Reference
     - Supply current
     - Core gm
     - VGS (XIN and XOUT at DC)
     - Mirror VSG
     - Feedback resistor
   * - ss, -20 C, 1.62 V
     - 13.75 uA
     - 232 uA
     - 4.39 mS
     - 0.706 V
     - 1.232 V
     - 218 kohm
   * - tt, 27 C, 1.8 V
     - 20 uA
     - 339 uA
     - 5.40 mS
     - 0.684 V
     - 1.189 V
     - 230 kohm
   * - ff, 125 C, 1.98 V
     - 27 uA
     - 461 uA
     - 5.67 mS
     - 0.644 V
     - 1.081 V
     - 252 kohm

The core has about 15 % more gm than the slow corners need, and VGS stays above 0.6 V everywhere. The mirror's VSG of 1.23 V at slow_low_cold leaves 0.39 V for the PTAT's current sink below it. Note that these runs take the kit's process sections only, so the resistor and MiM corners of the specification are not applied here.

Each MiM array gives 13.6 pF at 25 MHz in the same runs. Sign-off's extraction adds about 0.74 pF of bottom-plate wiring on each pin, and the pin itself brings 1 pF, so each pin sees about 16 pF with the core's own capacitance. That is the C1 = C2 = 16 pF of the hand analysis.

Layout
------

``pierce_core`` places two rows. The nfet row holds the 16 core fingers between two dummy fingers, whose gates and diffusions are tied to VSS. The pfet row holds the 17 mirror units with the reference unit in the centre, so both devices share one centroid, and a dummy finger at each end tied to VDD. Both rows are drawn by Magic's sky130 device procedures and wired by the generator on metal1 and metal2. A p+ tap ring encloses the nfet row and the feedback resistor, and the pfet row sits in an n-well with its own n+ tap ring.

``load_caps`` places the XIN array and the XOUT array side by side, each over its own p+ tap ring. The bottom plates (metal3) carry the pins and the top plates (metal4) go to VSS. Each unit's top plate is contacted by its own via3.

For simulation we use Magic's extraction with parallel fingers merged into one instance (``milcos extract``), which sign-off reads through the ``extracted`` key. It carries the same capacitances as sign-off's own extraction and runs several times faster (see the budget).
