Quiet bias
==========

Before this filter, 99 % of the phase noise at XOUT came from the bias chain (the ISF notes). The PTAT amplifier's input pair and its nfet diode reach the core current through a current gain of 64, flicker noise at 1 kHz and white noise at 1 MHz, and the block gave -121.8 and -136.4 dBc/Hz at XOUT at the typical corner against the CLKOUT limits of -125 and -148. ``quiet_bias`` therefore low-passes the core source's gate. The mirror's diode (``ibias``) stays where it was, and the source's 16 units now take their gate from ``filtered_gate`` through a resistor, with the filter capacitor from that gate to VDD.

.. list-table::
   :header-rows: 1

   * - Device
     - Size
     - Purpose
   * - filter resistor
     - res_xhigh_po_0p35, 5400 um as one device snaked over 40 bars of 135 um, about 40 Mohm at the typical corner
     - from ``ibias`` to ``filtered_gate``, its body on VSS
   * - filter capacitor
     - pfet MOS capacitor of 60 units of 10 x 10 um, with eight cap_mim_m3_1 units of 25 x 25 um over it
     - from ``filtered_gate`` to VDD
   * - bypass switch
     - nfet and pfet of 6 x 0.5 um
     - shorts the resistor while READY is low
   * - pull-ups
     - two pfets of 1 x 0.5 um in series, gates on EN
     - hold ``filtered_gate`` at VDD while EN is low

The capacitor goes to VDD so that the source's VSG ignores supply ripple above the pole. The MOS capacitor is a pfet in inversion, with its source, drain and well on VDD. Its gate sits 1 V or more below VDD at every corner, well past threshold. The MiM over it adds about a fifth. The resistor is the high-sheet poly, 2000 ohm per square against 320 for res_high_po, because the pole at a given capacitance falls with R, and the resistor's own noise at offsets above the pole falls as 4kT / (R (2 pi f C)^2), so a large R is quieter as well as smaller. It is drawn as one snaked device. The kit's res_xhigh_po is a voltage-dependent resistor, and when it was drawn as 40 separate bars, the 40 instances made every transient of the block 5.2 times slower (4 us of the osc deck took 40 CPU s against 7.7 s with one instance).

Start-up and shut-down
----------------------

A 2 ms time constant cannot be waited out at start-up. A transmission gate therefore shorts the resistor until the PTAT's READY output rises, and the sink then charges the capacitor directly. When EN rises on a settled supply, or when EN is tied high and the supply ramps as fast as the 10 us of ``make quiet``, the core current comes within 10 % in 2 to 3.6 us.

EN should rise only once VDD has settled. With EN tied high on a slower supply ramp, READY rises as soon as the bias runs and opens the switch while VDD is still rising. The filter capacitor goes to VDD, so from then on the filtered gate follows the supply and keeps the core source's VSG of that moment, which lies below its final value. Only the filter resistor corrects it, with the filter's 2 ms time constant, and the crystal hardly grows until it has. Such a start-up waits out the filter and misses the stretch figure of 90 % of the final amplitude within 2 ms.

READY rises a fixed delay after the PTAT's start-up detector releases. While ``su`` is high (EN low, or the bias not yet running) an nfet holds the node ``delay`` at VSS. Once ``su`` falls, a 1 x 8 um pfet on ``pgate`` charges two MiM units of 1.4 pF in all from 1/32 of a PTAT branch's current, and an inverter with a keeper snaps ``delay`` to VDD as it passes the trip point. READY then rises 3.1 to 7.2 us after EN.

The delay follows the PTAT current, so it is longest at the slow corners, while the gate's charging varies much less, and the delay is therefore set by two ends. At fast_low_hot it must outlast the charging, and with a 2 x 0.5 um switch it did not, so the gate was left 1.9 % of the core current off the diode (``make quiet`` on 2026-12-20). At slow_high_cold READY must rise well before the ``osc`` bench's first measured window at 10 us. The wider switch (6 x 0.5 um) finishes the charging sooner, and the step at opening is now under 0.6 % at every corner.

READY does not follow the regulator's threshold, because at the slow corners the regulator will not act. Nor is it timed from EN alone, because with EN tied high the bias starts only once the supply passes about 1.2 V, and a delay counted from EN would open the switch before the bias ran at all. Timing READY from the start-up detector does not make EN tied high safe on a slow ramp, as explained at the start of this section. EN low pulls ``filtered_gate`` to VDD directly, so that the filter's charge cannot keep the core running after EN falls.

The delay capacitor goes to VSS. In the first version it was a pfet MOS capacitor to VDD, and during a 10 us supply ramp with EN tied high that capacitor carried ``delay`` up with the supply. READY then rose while the supply was still ramping, before the sink had pulled the gate down, and the gate was left 72 mV from the diode in a study run (the extracted block with the filter spliced in), which the filter would have taken milliseconds to remove.

``make quiet`` (``milcos quiet``) runs each corner on the extracted block. It solves the operating point with EN high, reads the filter's pole from an AC run, raises EN at 1 us and lowers it at 71 us, and in a second transient ramps VDD and EN together from 0 V in 10 us. The core current is read from the filtered gate through a DC sweep of that gate with a testbench source (supply current against the source's VSG, less the current at VSG = 0). ``tests/test_quiet.py`` holds this to the core source's own drain current on the schematic within 2 %. The limits are the following:

* the filter's pole at or below 300 Hz;
* the core current within 10 % of its final value 50 us after EN rises, and 50 us after the supply passes 1.62 V;
* the core current under 1 % of its final value 5 us after EN falls;
* the leakage into the filtered gate at the operating point, and the filtered gate against the diode 2 us after READY rises, each moving the core current by less than 2 %.

.. include:: quiet_bias_corners.rst

Phase noise
-----------

``milcos isf --jobs 2`` on the extracted block on 2026-12-20 gave the following at XOUT (the ISF notes have the contributors and the method).

.. list-table::
   :header-rows: 1

   * - Corner
     - ``pn_xout_1k`` (dBc/Hz)
     - ``pn_xout_1m`` (dBc/Hz)
     - Filter resistor's share at 1 kHz
   * - typical
     - -137.6
     - -165.0
     - 59 %
   * - slow_low_cold
     - -139.1
     - -164.1
     - 61 %
   * - slow_high_cold
     - -139.2
     - -164.2
     - 60 %
   * - fast_high_hot
     - -133.7
     - -165.8
     - 63 %

Without the filter the same method gave -121.9 and -136.4 dBc/Hz at the typical corner. The buffer gets room at every corner under the -131 and -158 dBc/Hz that we set for XOUT. At 1 MHz the core's own pfet source and nfet now set the floor. At 1 kHz the filter resistor's thermal noise leads with about 60 %, the core source follows with 10 to 15 % and the PTAT amplifier with about 4.5 % for each of its input devices and its diode. The resistor's noise at 1 kHz falls as 4kT / (R (2 pi f C)^2), so more capacitance would lower it fastest.

The ``osc`` and ISF benches hold ``filtered_gate`` through a testbench source until READY has opened the switch and 100 ns more, so that their passes do not wait out the filter (the osc notes). The noise bench (``.noise``) runs at the operating point with EN high, where READY is high and the switch is open, and it fails otherwise.

The kit's res_xhigh_po body is a resistor whose value depends on its own voltage, and ngspice makes such a resistor noiseless. A lone 100 um device gave 1.85e-15 V/rtHz from its heads alone where its 735 kohm should give 1.50e-13. The noise bench therefore wraps every res_xhigh_po instance with a plain resistor of the body's value at the corner and temperature (the kit's own equations at zero bias) and a noiseless resistor of the opposite sign, so that the body's 4kT/R is counted and the conductance is unchanged. ``tests/test_sources.py`` holds the wrapped device's density to 4kT/R of its resistance from an operating point within 1 %. The kit models no flicker noise for its poly resistors, so the resistor's part of the figures below is thermal only.
