PTAT bias
=========

``ptat_bias`` sets the core current so that the core's gm holds over temperature. One pnp_05v5 and eight in parallel run at equal currents from three equal pfet sources, and a res_high_po_1p41 resistor of two 26.5 um segments sits above the eight. An nfet-input amplifier holds the top of the resistor (``ea``) at the single emitter's voltage (``e1``), so the resistor carries kT/q ln 8 and each branch carries that over R. The third pfet source feeds an nfet diode (``nd``), which biases the amplifier's tail and a sink of four diode units. The sink pulls the core mirror's reference (``ibias``), and the core carries 16 times that.

No pfet diode sits above a pnp. At slow_low_cold a pfet_01v8 needs a VSG near 1.2 V and the pnp a VEB near 0.8 V, so such a stack would need about 2 V. The amplifier drives the pfet gates (``pgate``) instead, and each pfet source only needs its saturation voltage.

Loop and start-up
-----------------

The amplifier's diode-connected load sits on the resistor side, so a rise of ``ea`` above ``e1`` lifts ``pgate`` and lowers the current. The loop through the single emitter is positive and the one through the resistor negative; the resistor side has the larger incremental resistance, so the sum is negative. A 1 pF MiM cap from ``pgate`` to VDD sets the dominant pole. No AC loop analysis has been run yet; the start-up transients below settle to the DC current at every corner.

The cell has a zero-current state. A weak pfet pulls the start-up node ``su`` high while the nfet diode carries no current, and ``su`` then turns on a long nfet that pulls ``pgate`` down. Once the diode conducts, the detector pulls ``su`` low and the kick turns off. With EN low a pfet holds ``pgate`` at VDD, a second one holds ``ibias`` at VDD so that the core's mirror is off, an nfet shorts the diode and the kick is disconnected.

The ``nr`` bench checks the start-up twice, from every node at 0 V. VDD ramps up with EN tied to it, and then, in a second run, EN rises on a steady supply. Each time the supply current must reach half of its DC value 20 us later, else the gain margin is reported as zero. ``tests/test_startup.py`` removes the kick device from a copy of the block and shows the margin falling to zero, while the intact block starts. In ``signoff sim signoff/pierce_xo.toml nr --schematic`` on 2026-12-19 the ratio ``started`` was 1.000 at all 13 corners and in all 30 mismatch samples.

Headroom at slow_low_cold
-------------------------

``make headroom`` solves the block's operating point at ss, -20 C, 1.62 V with high resistors and capacitors. Every device stays in saturation.

.. list-table::
   :header-rows: 1

   * - Stack
     - Voltages
     - Saturation voltage
   * - pfet source over the single pnp
     - VSD 0.822 V, VEB 0.798 V
     - 0.102 V
   * - pfet source over the resistor and the eight pnps
     - VSD 0.822 V, 46 mV across the resistor, VEB 0.752 V
     - 0.102 V
   * - pfet source over the nfet diode
     - VSD 0.912 V, VGS 0.708 V
     -
   * - amplifier, diode side
     - load VSG 1.197 V, input VDS 0.278 V, tail VDS 0.145 V
     - input 0.049 V, tail 0.094 V
   * - amplifier, output side
     - load VSD 1.180 V, input VDS 0.295 V
     - input 0.049 V
   * - core mirror reference over the sink
     - VSG 1.238 V, sink VDS 0.382 V
     - sink 0.102 V
   * - core over its pfet source
     - VGS 0.710 V, source VSD 0.910 V at rest
     - source 0.142 V

The tail has the least margin, 51 mV above its saturation voltage. The core's source keeps 0.77 V of margin at rest, which the XOUT swing of the oscillating block will use.

Currents over the corners
-------------------------

``signoff sim signoff/pierce_xo.toml nr --schematic`` on 2026-12-19 gave a rest current of 261 uA at slow_low_cold, 341 uA at the typical corner and 480 uA at fast_high_hot, with gain margins from 6.57 (slow_low_hot) to 9.99. The current spreads 1.84 times from fast_high_hot to slow_low_cold, a little less than the 1.94 of the hand analysis. In 30 mismatch samples at the typical corner the current lay between 285 and 389 uA and the margin between 7.44 and 9.03. The amplifier's offset appears directly across the 46 mV of the resistor, so a few millivolts of offset move the current by several percent.

After extraction, sign-off on 2026-12-19 met the rest-current rows with 227 to 455 uA over the corners (fast_high_hot the highest) and 219 to 373 uA in 30 samples, and the gain-margin rows with 5.63 to 8.90 over the corners (slow_low_cold the lowest) and 5.68 to 8.24 in the samples. The layout adds about 0.75 pF of wiring to each pin (sign-off's pex figure for load_caps is 1488 fF for both), which raises gm_crit, and the margin is correspondingly lower than on the schematic.
