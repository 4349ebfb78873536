PTAT bias
=========

``ptat_bias`` sets the core current so that the core's gm holds over temperature. One pnp_05v5 and eight in parallel run at equal currents from three equal pfet sources, and a res_high_po_1p41 resistor of two 26.5 um segments sits above the eight. An nfet-input amplifier holds the top of the resistor (``ea``) at the single emitter's voltage (``e1``), so the resistor carries kT/q ln 8 and each branch carries that over R, 4.2 uA at the typical corner. The third pfet source feeds an nfet diode (``nd``), which biases the amplifier's tail and a sink of four diode units. The sink pulls the core mirror's reference (``ibias``), and the core carries 16 times that.

No pfet diode sits above a pnp. At slow_low_cold a pfet_01v8 needs a VSG near 1.2 V and the pnp a VEB near 0.8 V, so such a stack would need about 2 V. The amplifier drives the pfet gates (``pgate``) instead, and each pfet source only needs its saturation voltage.

.. list-table::
   :header-rows: 1

   * - Device
     - Size (W x L, um)
     - Drawn as
   * - pfet sources of e1, ea and nd
     - 16 x 4 each
     - two units of 8 x 4, in the order e1 nd ea ea nd e1 between two dummies
   * - amplifier input pair
     - 32 x 2 each
     - two units of 16 x 2, as ea e1 e1 ea on shared tail strips between two dummies
   * - amplifier load pair
     - 12 x 4 each
     - two units of 6 x 4, as diode, output, output, diode between two dummies
   * - nfet diode and sink
     - 8 x 4, and four units of 8 x 4
     - the diode in the centre of the four sink units, between two dummies
   * - amplifier tail
     - 4 x 4
     - beside the input pair
   * - compensation
     - MiM of 20 x 24, pgate to VDD
     -

The schematic writes each matched device as the layout's units, with ``m`` and ``mult`` both set to the unit count. The kit draws a fet's threshold mismatch once per instance and scales it by 1/sqrt(W L mult), so a device of m units then gets the spread of its whole area, as the drawn units do. Written as one wide device, the kit's width-dependent threshold terms also made the old schematic's sink carry 13 % more current than its four drawn units.

Loop and start-up
-----------------

The amplifier's diode-connected load sits on the resistor side, so a rise of ``ea`` above ``e1`` lifts ``pgate`` and lowers the current. The loop through the single emitter is positive and the one through the resistor negative. The resistor side has the larger incremental resistance, so the sum is negative. The MiM from ``pgate`` to VDD sets the dominant pole.

The cell has a zero-current state. A weak pfet (0.5 x 8 um, gate on VSS) pulls the start-up node ``su`` high while the nfet diode carries no current, and ``su`` then turns on a long nfet that pulls ``pgate`` down. Once the diode conducts, the detector (16 x 1 um, gate on ``nd``) pulls ``su`` low and the kick turns off. With EN low a pfet holds ``pgate`` at VDD, a second one holds ``ibias`` at VDD so that the core's mirror is off, an nfet shorts the diode and the kick is disconnected.

In the first version the detector was 2 x 1 um. At 1.98 V and -20 C the pull-up gives about 2.2 uA while the PTAT gives only 3.3 uA, so the detector saturated and ``su`` stood at 0.61 V at slow_high_cold. The kick then conducted 23 nA and joined the loop through the high-impedance ``su`` node, and the loop's phase margin fell to 31 degrees. The detector is now eight times as wide and sinks several times what the pull-up can give at every corner, so it sits deep in triode and ``su`` stays within a few millivolts of VSS. The kick's gate is then at its source, and the kick carries only its off current.

The cell also gives READY, which opens the quiet-bias filter's switch (the quiet-bias notes). While ``su`` is high an nfet holds the node ``delay`` at VSS. Once the detector pulls ``su`` low, a 1 x 8 um pfet on ``pgate`` charges two MiM units to VSS from 1/32 of a branch's current, and an inverter with a keeper snaps ``delay`` high and raises READY. The delay tracks the PTAT current, so it is longest at the slow corners, 4 to 9 us after EN in all (``make quiet``). These devices hang on ``pgate`` and ``su`` as gates only and carry no current once READY is high.

``make ptat-op`` solves the block's operating point on the schematic at every corner (``milcos ptat-op``). On 2026-12-20 it gave:

.. list-table::
   :header-rows: 1

   * - Corner
     - su (mV)
     - kick (nA)
     - pull-up (uA)
     - PTAT branch (uA)
     - supply at rest (uA)
   * - typical
     - 5.31
     - 3.3e-05
     - 1.59
     - 4.21
     - 301.8
   * - slow_low_cold
     - 3.29
     - 3.7e-07
     - 0.87
     - 3.19
     - 223.6
   * - slow_low_hot
     - 3.62
     - 0.0025
     - 1.00
     - 4.68
     - 333.0
   * - slow_high_cold
     - 8.43
     - 4.8e-07
     - 2.17
     - 3.21
     - 233.1
   * - slow_high_hot
     - 7.32
     - 0.0029
     - 2.00
     - 4.69
     - 342.1
   * - typical_low_cold
     - 3.30
     - 7.7e-07
     - 0.97
     - 3.60
     - 252.3
   * - typical_low_hot
     - 3.68
     - 0.0039
     - 1.13
     - 5.29
     - 375.9
   * - typical_high_cold
     - 8.32
     - 9.9e-07
     - 2.38
     - 3.62
     - 262.8
   * - typical_high_hot
     - 7.31
     - 0.0045
     - 2.21
     - 5.30
     - 386.0
   * - fast_low_cold
     - 3.21
     - 1.6e-06
     - 1.07
     - 4.18
     - 292.9
   * - fast_low_hot
     - 3.62
     - 0.0062
     - 1.25
     - 6.15
     - 436.8
   * - fast_high_cold
     - 7.97
     - 2.1e-06
     - 2.59
     - 4.21
     - 305.1
   * - fast_high_hot
     - 7.06
     - 0.0071
     - 2.42
     - 6.16
     - 448.4

In 30 mismatch samples (``milcos ptat-op --corner NAME --samples 30``, seeds 1 to 30 as sign-off uses them) ``su`` stayed at or below 8.95 mV at slow_high_cold and 8.46 mV at typical_high_cold. The same command on the first design point (its netlist written by today's generator and given with ``--netlist``) gave 608 mV and 23 nA at slow_high_cold and 331 mV at typical_high_cold. ``tests/test_ptat_op.py`` reads the kick and branch currents a second time through 0 V sources in series with the devices, and checks the resistor's voltage against kT/q ln 8.

The ``nr`` bench checks the start-up twice, from every node at 0 V. VDD ramps up with EN tied to it, and then, in a second run, EN rises on a steady supply. Each time the supply current must reach half of its DC value 20 us later, else the gain margin is reported as zero. A DC current of zero or less also gives a margin of zero and prints ``no_dc_current``. ``tests/test_startup.py`` removes the kick device from a copy of the block and shows the margin falling to zero, and runs the deck on stand-in blocks that start only on a VDD ramp, only on EN rising, at 45 % and 55 % of their DC current, with no DC current and with current driven back into VDD.

Mismatch
--------

The PTAT's current error is the amplifier's offset over kT/q ln 8 (45 mV at -20 C) plus the ratio errors of the pfet sources, of the diode against the sink and of the core mirror. ``milcos ptat-op --budget CORNER`` shifts the gate of every fet by 1 mV in turn and combines each shift of the supply current with the kit's threshold spread for that device. The kit's matching constants are 3.356 mV um (nfet_01v8) and 5.856 mV um (pfet_01v8). At slow_low_cold on 2026-12-20:

.. list-table::
   :header-rows: 1

   * - Device
     - First version: size, share of sigma
     - Now: size, share of sigma
   * - source of ea
     - 8 x 1, 4.70 %
     - 16 x 4, 1.35 %
   * - input pair, each side
     - 4 x 1, 4.28 %
     - 32 x 2, 0.92 %
   * - load pair, each side
     - 2 x 2, 3.5 %
     - 12 x 4, 1.16 %
   * - source of nd
     - 8 x 1, 3.12 %
     - 16 x 4, 0.90 %
   * - nfet diode
     - 4 x 2, 2.02 %
     - 8 x 4, 0.98 %
   * - core mirror reference
     - 16 x 1, 1.65 %
     - 16 x 1, 1.66 %
   * - source of e1
     - 8 x 1, 1.60 %
     - 16 x 4, 0.46 %
   * - sink
     - 16 x 2, 1.00 %
     - 32 x 4, 0.49 %
   * - total
     - 10.2 %
     - 3.37 %

The input pair's shift is 2.18 %/mV, within 2 % of 1/(kT/q ln 8), which is what an offset in series with the resistor's voltage must give. Thirty mismatch samples of the same schematics (``milcos ptat-op --corner slow_low_cold --samples 30``) gave a current sigma of 9.07 % for the first version and 3.16 % now, so the budget holds to within 12 %. The core mirror's reference is now the largest single term. Lengthening the core's pfet source to 2 um halves it, but it widens ``pierce_core`` by 34 um, so it was left as it is.

The attempts, each on the extracted block in sign-off's 30 samples (``signoff sim signoff/pierce_xo.toml nr --corner NAME --samples 30``, on 2026-12-20), with the merged extraction carrying its finger counts (see the layout notes):

.. list-table::
   :header-rows: 1

   * - Attempt
     - Margin, nominal and over 30 samples
     - Rest current at fast_high_hot, nominal and largest of 30
   * - as first built
     - 5.63, 4.40 to 6.44 (sigma 0.472), 3 samples under 5
     - 455.0 uA, not run with the finger counts carried (528 uA without them)
   * - detector widened only (start-up fix)
     - unchanged, because the detector sits outside the current's path
     - unchanged
   * - matched devices enlarged and drawn in common-centroid rows
     - 5.56, 5.39 to 5.91
     - 448.9 uA, 471.0 uA
   * - as above, PTAT resistor shortened to 2 x 24.5 um
     - 5.87, 5.58 to 6.24
     - 483.1 uA, 507.4 uA

The third attempt met the row with 0.39 to spare, and we kept it. Its samples move by a few hundredths whenever the layout moves, because Magic then numbers the devices differently and each draws other values (an earlier layout of the same design point gave 5.32 to 5.87). The fourth raised the margin by moving every corner's current up by 8 %, which the regulator and the clock buffer still have to fit under (about 70 uA at rest by the budget), so it was not kept. A larger emitter ratio (1:24 in a 5 x 5 array) would divide the amplifier's and the sources' terms by 1.53 but not the mirrors'. By the budget above it would bring the total from 3.37 % to about 2.9 %, and it was not built.

Headroom at slow_low_cold
-------------------------

``make headroom`` solves the block's operating point at ss, -20 C, 1.62 V with high resistors and capacitors. Every device stays in saturation.

.. list-table::
   :header-rows: 1

   * - Stack
     - Voltages
     - Saturation voltage
   * - pfet source over the single pnp
     - VSD 0.823 V, VEB 0.797 V
     - 0.130 V
   * - pfet source over the resistor and the eight pnps
     - VSD 0.824 V, 45 mV across the resistor, VEB 0.751 V
     - 0.130 V
   * - pfet source over the nfet diode
     - VSD 0.936 V, VGS 0.684 V
     -
   * - amplifier, diode side
     - load VSG 1.165 V, input VDS 0.252 V, tail VDS 0.202 V
     - input 0.039 V, tail 0.092 V
   * - amplifier, output side
     - load VSD 1.252 V, input VDS 0.165 V
     - input 0.039 V
   * - core mirror reference over the sink
     - VSG 1.225 V, sink VDS 0.395 V
     - sink 0.096 V
   * - core over its pfet source
     - VGS 0.702 V, source VSD 0.918 V at rest
     - source 0.133 V

The output side of the amplifier has the least margin now, 0.126 V above the input device's saturation voltage. The tail keeps 0.11 V. The core's source keeps 0.79 V of margin at rest, which the XOUT swing of the oscillating block will use.

After extraction
----------------

``signoff run signoff/pierce_xo.toml`` on 2026-12-20 met every row that the ``nr`` and ``stability`` benches measure, on our merged extraction with the finger counts carried:

.. list-table::
   :header-rows: 1

   * - Corner
     - Gain margin
     - Supply at rest (uA)
     - Bias loop phase margin (deg)
   * - typical
     - 7.17
     - 301.9
     - 71.2
   * - slow_low_cold
     - 5.56
     - 223.3
     - 72.2
   * - slow_low_hot
     - 5.68
     - 332.6
     - 74.4
   * - slow_high_cold
     - 5.73
     - 232.7
     - 71.7
   * - slow_high_hot
     - 5.79
     - 341.7
     - 74.3
   * - typical_low_cold
     - 6.92
     - 252.3
     - 71.7
   * - typical_low_hot
     - 7.03
     - 375.9
     - 73.9
   * - typical_high_cold
     - 7.11
     - 262.8
     - 71.0
   * - typical_high_hot
     - 7.16
     - 386.0
     - 73.8
   * - fast_low_cold
     - 8.58
     - 293.4
     - 71.3
   * - fast_low_hot
     - 8.66
     - 437.2
     - 73.6
   * - fast_high_cold
     - 8.78
     - 305.6
     - 70.5
   * - fast_high_hot
     - 8.80
     - 448.9
     - 73.4

In 30 mismatch samples the margin lay between 7.01 and 7.49 at the typical corner and between 5.39 and 5.91 at slow_low_cold, and the rest current between 292 and 322 uA at the typical corner and between 438 and 471 uA at fast_high_hot. The bias loop's phase margin lay between 70.95 and 71.71 degrees in the samples at the typical corner and between 70.64 and 72.26 degrees in those at slow_high_cold and typical_high_cold.

The current spreads 2.01 times from fast_high_hot to slow_low_cold. The layout adds about 0.75 pF of wiring to each pin, which raises gm_crit, so the margin is lower than on the schematic (5.99 at slow_low_cold in ``signoff sim signoff/pierce_xo.toml nr --schematic``).

The ``stability`` bench splits ``pgate`` into the amplifier's side (every drain and source on it: the amplifier's output pair, the kick and the EN switch) and the load side (the pfet gates, the MiM and the wiring capacitance), joins them with a 0 V source and combines a voltage and a current injection after Middlebrook. The loop gain is 31 to 38 dB and crosses over between 0.66 and 1.05 MHz. ``tests/test_stability.py`` holds the method to an ideal three-pole loop within 0.01 degree of its closed form, and the ``bias_loop_margin`` fault (compensation cut to 2 x 2 um and the sources to 10 x 2.5 um) gives 28.2 to 36.8 degrees at the 13 corners, which fails the row.
