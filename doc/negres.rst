Negative resistance
===================

The crystal's motional arm sees the core, the load capacitors, the pins and C0 as one impedance Z between XIN and XOUT. The oscillation grows when -Re(Z) exceeds Rm, and the gain margin is -Re(Z)/Rm at the frequency where the arm resonates with that load. ``milcos predict`` computes Z from a small-signal model, and the ``nr`` bench measures it in ngspice.

Model
-----

The model has two nodes. XIN carries C1 (the MiM array, the pin and the core's gate capacitance to source and bulk), XOUT carries C2 (the MiM array, the pin, the core's drain junction and the mirror's drain), and between them sit the core's Cgd, the feedback resistor and C0. The core is a transconductance gm from XIN to XOUT, and XOUT sees the output conductance of both the core and the mirror. The operating point comes from the gm/ID tables (``milcos tables``). The mirror's reference fixes its VSG, XOUT sits at the core's VGS because the feedback resistor carries no DC current, and the mirror's output current is read at that drain voltage. The MiM capacitance comes from the PDK's own area and edge parameters at the corner's capacitor setting. The feedback resistance is the drawn sheet resistance of res_high_po with its two contacted ends, 204 kohm, which is 7 to 19 % below the 218 to 252 kohm that ngspice gives at the three corners of the core notes. The resistor is large against the load's reactance, so this error is part of the 2 % agreement below.

The core's bias and its pins come from the block as it is built. ``benches/ptat_out.sp`` holds the PTAT's IBIAS output at VDD minus the mirror diode's VSG, from 0.4 V to 0.1 V below VDD in 25 mV steps, and prints the output current at each step. The tool finds the reference current where this curve meets the mirror diode's VSG from the tables, so the PTAT's own spread over the corners reaches the core. Where ``build/extracted_merged`` holds the extracted PTAT and block, the sweep runs on the extracted PTAT, and every extracted capacitor from XIN or XOUT to another net is added to that pin (the one from XIN to XOUT to Cgd). The other nets are AC grounds, or nearly so. Without an extraction the sweep runs on the schematic and no wiring is added. ``milcos predict`` says which it used, and ``--reference`` sets the reference current by hand instead.

On 2026-12-20 the extraction gave 0.760 pF at XIN, 0.830 pF at XOUT and 9.9 fF between them, mostly the bottom plates of the MiM arrays. The PTAT gave 16.83 uA at typical, 12.54 uA at slow_low_cold and 24.88 uA at fast_high_hot, on the schematic and on the extracted PTAT alike. The table shows how each step moves the tool's margin for the design crystal, against the ``nr`` bench on the extracted block (``milcos predict`` and ``make proof`` on that day).

.. list-table::
   :header-rows: 1

   * - Corner
     - 20 uA, no wiring
     - PTAT, no wiring
     - PTAT and wiring
     - Extracted block
   * - typical
     - 8.67
     - 7.80
     - 7.33
     - 7.35
   * - slow_low_cold
     - 8.30
     - 6.03
     - 5.66
     - 5.68
   * - fast_high_hot
     - 8.44
     - 9.54
     - 9.02
     - 9.05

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
     - DC supply current, left unprinted when it is zero or less (see below)
   * - ``f_loaded_hz``
     - the loaded resonance frequency

Sign-off runs the bench on the extracted block, so the mirror's reference comes from the PTAT bias as it does on chip.

Sign-off passes a negative figure against a lone max, so a block that drives current back into VDD would pass the ``supply_current_rest`` rows. The bench therefore prints ``idd_ua`` only when the current is above zero, and otherwise a line such as ``no idd_ua: the block draws -300 uA from VDD at rest``, which leaves those rows without a value, so they fail. Its ``no_dc_current`` flag and zero margin for such a block are unchanged.

Load against the crystal's CL
-----------------------------

The crystal file gives the series resonance fs, and a crystal is cut to its rated frequency with its load CL in series, fs sqrt(1 + Cm / (C0 + CL)). ``milcos predict`` prints the load that the block presents against CL and the offset of the loaded resonance from that rated frequency, and warns when the load lies more than 10 % from CL. It refuses a crystal whose CL no array could give at its frequency, from no MiM at all to the largest array that the design keys allow: a 100 kHz crystal with the design crystal's other values sees 28.4 to 851 pF over that range, never 8 pF, and a gain margin of -3494, because the feedback resistor shunts the port there. The crystal file itself is refused when Cm is not below C0, or CL not above half of ``c_pin``. For the design crystal with equal 17.6 pF pins and no gain, the load is 8.8 pF, 10 % over CL, and the offset is -15.41 ppm by hand and in ``tests/test_block.py``. The design point presents 7.65 pF at typical (-4.4 %, +44 ppm), 8.56 pF at slow_low_cold and 6.72 pF at fast_high_hot, where the MiM corners alone move the load by more than 10 %. Sizing the arrays for another crystal's CL belongs to ``milcos size``, which is not built yet.

Agreement with ngspice
----------------------

``make proof`` compares the tool with ngspice for the design crystal (25 MHz, Rm 50 ohm, C0 3 pF, Cm 5 fF) and a second crystal from ``tests/cases`` (16 MHz, Rm 80 ohm, C0 2 pF, Cm 3 fF, CL 10 pF), or for the crystals given with ``--crystal``. It makes two comparisons at typical, slow_low_cold and fast_high_hot.

* On the core's schematic, the tool picks the reference current that puts gm at 0.5, 1, 2, 5 and 10 times gm_crit, and ngspice runs the ``nr`` bench with a testbench source at that current.
* On the extracted block, the tool predicts the design point as ``milcos predict`` does, and ngspice runs the ``nr`` bench as sign-off does, with the core's gm probed on its merged device. The bench's side of -Re(Z) is its gain margin times Rm, so a block that does not start reads zero.

Both comparisons run ngspice with the kit's own init (``libs.tech/ngspice/spinit``: HSPICE compatibility and no model checks), as sign-off runs its decks. Without it the block's figures sat 0.1 to 0.2 % from ``signoff sim``. With it, the block's gain margin and rest current on 2026-12-20 equalled those of sign-off's ``nr`` runs at the three corners to every printed digit (5.684329 and 223.0304 uA at slow_low_cold).

The tool's gm is held to the core's operating-point gm within 15 %, and its -Re(Z) to the bench's within 20 %. The bench's own ``gm_ratio`` is held to the tool's ratio within 15 %, and its ``cload_pf`` to the tool's load within 5 %, which checks the bench's two-port arithmetic against a second calculation. ``make proof`` fails on any point outside.

In ``make proof`` on 2026-12-20, all 36 points were within the tolerances. The largest errors were as follows.

.. list-table::
   :header-rows: 1

   * - Crystal
     - Corner
     - Bench on
     - gm
     - -Re(Z)
     - gm_ratio
     - Load
   * - design
     - typical
     - core
     - 0.3 %
     - 1.1 %
     - 0.7 %
     - 0.3 %
   * - design
     - slow_low_cold
     - core
     - 0.5 %
     - 1.0 %
     - 0.7 %
     - 0.2 %
   * - design
     - fast_high_hot
     - core
     - 0.2 %
     - 1.4 %
     - 0.9 %
     - 0.4 %
   * - second
     - typical
     - core
     - 0.3 %
     - 1.0 %
     - 0.4 %
     - 0.1 %
   * - second
     - slow_low_cold
     - core
     - 0.5 %
     - 1.8 %
     - 0.6 %
     - 0.1 %
   * - second
     - fast_high_hot
     - core
     - 0.2 %
     - 1.4 %
     - 0.7 %
     - 0.2 %
   * - design
     - typical
     - block
     - 0.0 %
     - 0.3 %
     - 0.1 %
     - 0.2 %
   * - design
     - slow_low_cold
     - block
     - 0.1 %
     - 0.4 %
     - 0.2 %
     - 0.2 %
   * - design
     - fast_high_hot
     - block
     - 0.2 %
     - 0.3 %
     - 0.1 %
     - 0.1 %
   * - second
     - typical
     - block
     - 0.0 %
     - 0.2 %
     - 0.3 %
     - 0.3 %
   * - second
     - slow_low_cold
     - block
     - 0.1 %
     - 0.4 %
     - 0.4 %
     - 0.3 %
   * - second
     - fast_high_hot
     - block
     - 0.2 %
     - 0.2 %
     - 0.1 %
     - 0.1 %

The tool reads -Re(Z) 0.2 to 0.4 % low on the block, so its margin of 5.66 at slow_low_cold stands against the bench's 5.68. Note that both sides use the same BSIM4 models, so the comparison checks the model's topology, the tables, the bias sweep and the wiring sum, not the models themselves. ``tests/test_proof.py`` runs both comparisons in CI, the block one also for a 40 MHz crystal with a 6 pF CL (within 0.4 % on -Re(Z)); a point outside the tolerance must be listed there as a known miss. ``make proof`` took 35 s of wall time on 8 cores, and 53 s with ``--jobs 2`` on 2026-12-20.

Steady amplitude
----------------

Once the oscillation has grown, the core no longer works as a small-signal transconductance. The swing drives it into cut-off and triode for part of each cycle, and its fundamental Gm falls until -Re(Z) has come down to Rm. ``milcos predict`` prints the swing where this happens in its ``amplitude`` line, and the ``osc`` testbench will call ``steady_amplitude(design, crystal, corner, point)`` to preset the crystal's Cm at the predicted voltage. At typical it reads:

.. code-block:: text

   amplitude    XIN 1.052 Vpp, XOUT 1.096 Vpp, arm 1.811 mA, Cm 2305 V, drive 82.0 uW
                gate bias 0.515 V, Gm 0.613 mS, core in triode 31% of the cycle, mirror headroom 0.55 V

The model is a describing function of the core. The gate sits at VG0 + A cos(theta) and the drain at VG0 - B cos(theta), because Rf holds the two DC levels equal and XOUT swings against XIN. For a given A, VG0 is found so that the core's drain current from the tables, averaged over 128 points of the cycle, equals the mirror's current at a drain of VG0. The mirror is a current source, so VG0 drops as A grows. Gm is the fundamental of the drain current divided by A. We evaluate it in its integrated-by-parts form, (1/pi) times the integral of (gm - gds B/A) sin^2(theta), because the tables' gm is ngspice's own derivative while the slope of the interpolated current is a few percent off between the 25 mV grid points, which showed up as about 3 % too much Gm at a 1 mV swing. Gm includes the drain swing, so the core's gds is taken out of go.

The tables cover VGS from 0 to 1.8 V and VDS from 50 mV to 2 V. A VGS outside that range is clamped to it, and a VDS above 2 V reads the 2 V row. Below 50 mV the channel is taken as a resistor, so the current falls linearly to zero at VDS = 0 and turns negative beyond it.

The steady point is found in three steps.

#. The Gm at which the small-signal model of the operating point gives -Re(Z) = Rm is found by bisection between zero and the small-signal gm.
#. At that Gm, the crystal's arm current is applied as a current into XIN and out of XOUT, and B/A is taken as the magnitude of V(XOUT)/V(XIN). XOUT is then treated as exactly in antiphase with XIN.
#. A is found by bisection where Gm(A) falls to the value of step 1. Gm falls steadily with A.

.. list-table::
   :header-rows: 1

   * - Field
     - Meaning
   * - ``xin_vpp``, ``xout_vpp``
     - fundamental swing of each pin, 2A and 2B
   * - ``arm_current``
     - peak current in the motional arm
   * - ``cm_voltage``
     - peak voltage across Cm, the arm current over 2 pi f Cm, which the ``osc`` testbench presets
   * - ``drive_uw``
     - power in Rm, Rm I^2 / 2, in uW
   * - ``gm_large``, ``gm_small``
     - Gm at the steady swing and the small-signal gm
   * - ``gate_bias``
     - VG0, the DC level of both pins while oscillating
   * - ``triode_fraction``
     - share of the cycle with VDS below the core's VDS,sat, estimated as 2 Id/gm and at least 4 kT/q
   * - ``mirror_headroom``, ``mirror_saturated``
     - VDD - VSD,sat - (VG0 + B), with VSD,sat estimated as 2 Id/gm of the mirror at VG0, and whether it is positive

A design whose small-signal margin is below 1 has no steady amplitude, and ``steady_amplitude`` raises an error that says so. ``milcos predict`` then prints ``amplitude none`` with the reason. When XOUT's peak reaches into the mirror's VSD,sat, the result is flagged and ``milcos predict`` warns, because the mirror then stops acting as a current source and the model overstates the swing. The design point keeps 0.51 to 0.55 V of headroom at the three corners below.

For a square-law device with its mean current held at I0 = k Vov^2 / 2, Gm equals gm sqrt(1 - A^2 / (2 Vov^2)) until cut-off begins at A = 0.82 Vov. Note that Gm falls below the rest gm even before cut-off, because VG0 drops to keep the mean current. At A = 2 Vov the device conducts half the cycle and Gm = 4 gm / (3 pi). ``tests/test_amplitude.py`` holds the describing function to both values within 1 %.

On 2026-12-20 we ran the extracted block at three corners in ngspice-45 (``ngspice -b`` with one thread) to check the prediction. The deck is built by ``milcos.sim.spice.corner_deck`` around ``build/extracted_merged/pierce_xo.spice``, with 1 pF on each pin, C0, and the motional arm preset by ``Vpreset m3 xout pwl(0 {cm_voltage} 1p 0)`` in series with Cm. EN rises from 0 V in 10 ns. The transient is trapezoidal, 40 us long with a 0.2 ns maximum step, and the swing is read over the last 20 cycles. Each run took 200,028 time points and 60 to 73 s of CPU. The deck is not kept in the repository, since the ``osc`` testbench will take its place. Where the swing still drifted at the model's preset, a second run was preset at 0.90 (slow_low_cold) or 1.15 (fast_high_hot) times the model's Cm voltage, and the settled swing was taken where the drift crosses zero. At slow_low_cold that point was interpolated between the two runs (-0.74 and +0.31 %), and at fast_high_hot the second run itself drifted only +0.01 %.

.. list-table::
   :header-rows: 1

   * - Corner
     - Model XIN / XOUT
     - ngspice at the model's preset
     - XIN drift in 20 us
     - ngspice settled
     - Model error XIN / XOUT
     - Triode, model / ngspice
   * - typical
     - 1.052 / 1.096 Vpp
     - 1.051 / 1.055 Vpp
     - -0.02 %
     - 1.05 / 1.06 Vpp
     - +0.1 % / +3.9 %
     - 31 % / 32 %
   * - slow_low_cold
     - 0.917 / 0.956 Vpp
     - 0.895 / 0.939 Vpp
     - -0.74 %
     - 0.84 / 0.90 Vpp
     - +9 % / +6 %
     - 27 % / 23 %
   * - fast_high_hot
     - 1.192 / 1.242 Vpp
     - 1.235 / 1.213 Vpp
     - +1.42 %
     - 1.39 / 1.29 Vpp
     - -14 % / -4 %
     - 36 % / 39 %

The ngspice swings are peak to peak, the model's error is taken against the settled swing, and the triode share is the time with V(XOUT) below the core's BSIM4 vdsat at the settled swing. The supply current moved by at most 0.6 % between rest and oscillation, which supports taking the mirror as a current source.

The model is within 4 % at typical, reads 9 % high on XIN at slow_low_cold and 14 % low on XIN at fast_high_hot. The error changes sign between the corners, so no single factor would correct it. The ``osc`` testbench will give the settled figures, and its preset only has to start near them. The model is weak in these places.

* XOUT is not in antiphase with XIN. ngspice shows XOUT 13 to 16 degrees away from it, so the drain's lowest point does not meet the gate's highest, where triode costs the most current. The model puts them together.
* XOUT carries harmonics that the model leaves out. At fast_high_hot the second and third are 10 and 12 % of the fundamental, and the peak-to-peak reads 6 % below twice the fundamental. The model's ``xout_vpp`` is twice the fundamental.
* In ngspice the ratio of XOUT's swing to XIN's moves from 1.08 at slow_low_cold to 0.93 at fast_high_hot peak to peak, and from 1.08 to 1.00 in the fundamentals. The two-node model gives 1.04 at every corner.
* In ngspice the gate's DC sits 10 to 28 mV above the drain's while oscillating (0.523 V against 0.502 V at typical), although Rf holds them equal at rest. We have not traced the cause. The model keeps them equal and puts VG0 between the two (0.515 V at typical).
