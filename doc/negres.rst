Negative resistance
===================

The crystal's motional arm sees the core, the load capacitors, the pins and C0 as one impedance Z between XIN and XOUT. The oscillation grows when -Re(Z) exceeds Rm, and the gain margin is -Re(Z)/Rm at the frequency where the arm resonates with that load. ``milcos predict`` computes Z from a small-signal model, and the ``nr`` bench measures it in ngspice.

Model
-----

The model has two nodes. XIN carries C1 (the MiM array, the pin and the core's gate capacitance to source and bulk), XOUT carries C2 (the MiM array, the pin, the core's drain junction and the mirror's drain), and between them sit the core's Cgd, the feedback resistor and C0. The core is a transconductance gm from XIN to XOUT, and XOUT sees the output conductance of both the core and the mirror. The operating point comes from the gm/ID tables (``milcos tables``). The mirror's reference fixes its VSG, XOUT sits at the core's VGS because the feedback resistor carries no DC current, and the mirror's output current is read at that drain voltage. The MiM capacitance comes from the PDK's own area and edge parameters at the corner's capacitor setting. The feedback resistance is the drawn sheet resistance of res_high_po with its two contacted ends, 204 kohm, which is 7 to 19 % below the 218 to 252 kohm that ngspice gives at the three corners of ``doc/core.rst``. The resistor is large against the load's reactance, so this error is part of the 2 % agreement below.

The loaded resonance is found by solving w Lm - 1/(w Cm) + Im(Z(w)) = 0 a few times over. For the ideal Pierce with C1 = C2 = 16 pF and the design crystal, the model gives gm_crit = 0.597 mS and -Re(Z) of 50, 100, 244, 453 and 704 ohm at 1, 2, 5, 10 and 20 gm_crit, with a largest value of 772 ohm near 18.4 mS, as the hand analysis does (``tests/test_negres.py``).

The ``nr`` bench
----------------

``benches/nr.sp`` solves the DC operating point and then drives a test current into XIN and out of XOUT with C0 and the pins in place. Three AC passes find the loaded resonance, and two single-ended passes give the two-port, from which it takes gm and the capacitance of each pin to ground. It prints:

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
   * - ``gain_margin``
     - -Re(Z)/Rm at the loaded resonance
   * - ``rneg_ohm``
     - -Re(Z) in ohm
   * - ``gm_ratio``
     - gm from the two-port over gm_crit from the measured C1 and C2
   * - ``cload_pf``
     - load capacitance that the arm sees besides C0
   * - ``idd_ua``
     - DC supply current
   * - ``f_loaded_hz``
     - the loaded resonance frequency

The bench runs the whole block, so the mirror's reference comes from the PTAT bias as it does on chip.

Agreement with ngspice
----------------------

``make proof`` compares the tool with ngspice on the schematic netlist, for the design crystal (25 MHz, Rm 50 ohm, C0 3 pF, Cm 5 fF) and a second crystal from ``tests/cases`` (16 MHz, Rm 80 ohm, C0 2 pF, Cm 3 fF, CL 10 pF). At each corner the tool picks the reference current that puts gm at 0.5, 1, 2, 5 and 10 times gm_crit, and ngspice then runs the ``nr`` bench at that current. The tool's gm is held to the core's operating-point gm within 15 %, and its -Re(Z) to the bench's within 20 %. The bench's own ``gm_ratio`` is held to the ratio the tool aimed at within 15 %, and its ``cload_pf`` to the tool's load capacitance within 5 %, which checks the bench's two-port arithmetic against a second calculation.

In ``make proof`` on 2026-12-19, all 30 points were within the tolerances. The bench's ``gm_ratio`` differed from the tool's by 0.9 % at most and its load capacitance by 0.4 % at most. The largest errors in gm and -Re(Z) were as follows.

.. list-table::
   :header-rows: 1

   * - Crystal
     - Corner
     - Largest gm error
     - Largest -Re(Z) error
   * - design
     - typical
     - 0.3 %
     - 1.1 %
   * - design
     - slow_low_cold
     - 0.5 %
     - 1.0 %
   * - design
     - fast_high_hot
     - 0.2 %
     - 1.4 %
   * - second
     - typical
     - 0.3 %
     - 1.0 %
   * - second
     - slow_low_cold
     - 0.5 %
     - 1.8 %
   * - second
     - fast_high_hot
     - 0.2 %
     - 1.4 %

Note that both sides use the same BSIM4 models on the schematic, so this comparison checks the model's topology and the tables, not the layout. The layout adds about 0.74 pF of bottom-plate wiring to each pin, which the tool leaves out, and the extracted block's margin comes from sign-off's runs. The same comparison runs in CI as ``tests/test_proof.py``, where a point outside the tolerance must be listed as a known miss.
