Steady oscillation
==================

The ``osc`` bench brings the extracted block to steady oscillation and measures what does not need CLKOUT: the supply current, the swing at XIN and XOUT, the frequency and the drive level. It is a sign-off command bench (``milcos/bench/osc.py``) that writes ``benches/osc.sp`` once for each pass, with sign-off's header and netlist of the corner or sample.

How a run settles
-----------------

The crystal's Q of 25,000 gives the envelope a time constant near 180 us, so waiting for the steady swing would take a millisecond a run. The bench instead estimates where the envelope is heading and starts the crystal there.

1. Each pass solves the operating point with EN low and raises EN in 10 ns at t = 0. The crystal starts from a PWL source in series with Cm, which holds the preset Cm voltage at DC and drops to 0 V at the first time point. We never use ``.ic`` on the arm's inner nodes, because the arm is a DC short and would drag XIN and XOUT towards the kilovolt Cm voltage.
2. A pass runs 16 us with trapezoidal integration at a 0.2 ns maximum step. The bench fits the growth rate r of the arm current's envelope from 3 us, or from 0.6 us after READY rises where that is later, to the pass's end, with the bias's own settling fitted out as one mode: ln a = c + r t + s t^2 + b exp(-t / tau_b), with tau_b searched from 0.4 to 8 us and taken where it leaves half or less of the residual without it and lies inside that range. The square term takes the envelope's own curvature. The amplitude a is the fit's at the middle of the last 6 us (150 cycles).
3. Near the steady amplitude the envelope obeys r a = (a_inf - a) / tau. Two passes give a_inf and tau, and the next pass starts where the window should land on a_inf. The first pass starts from the tool's steady amplitude (``milcos predict``), and the second from a 250 us guess of tau.
4. The run ends when the last pass's remaining error, r tau, is under 0.5 %. After six passes without that, the run fails.

The quiet-bias filter on the core source's gate has a time constant of about 2 ms, which no pass could wait out. Before its passes the bench therefore solves the block's operating point with EN high (``benches/osc_op.sp``), where READY must be high, and takes the filtered gate's level there. Each pass holds ``filtered_gate`` at that level through a testbench source of 0.1 S until READY has risen and 100 ns more, so the gate starts where the filter would settle. The bench then checks, in every pass, that READY is high through the whole measured window and that the window's mean filtered gate lies within 1 mV of the mirror diode's (``ibias``). A wrong level fails the pass rather than biasing the figures. The ISF and transient-noise decks hold the gate the same way. The passes and the transient-noise decks run at a relative tolerance of 1e-4; the ISF sessions keep ngspice's default, so that their runs share their time steps (the ISF notes). At ngspice's default of 1e-3 the filtered gate, 50 pF on 40 Mohm with nothing to restore it within the run, drifted 1.4 mV in 9 us at fast_low_hot from integration error alone (0.19 mV at 1e-4, for 12 % more CPU), and the first sign-off run with the filter failed that corner's 1 mV check. The first pass's level comes from the operating point, and each later pass holds the gate at the last window's mean diode level plus the operating point's drop across the filter resistor, because oscillation moves the diode's mean.

A pass also fails when the arm current in its first 0.5 us lies more than 10 % from the preset, or when the witness keeps less than 98 % of the amplitude that its own Rm predicts. The witness is a second motional arm, preset alike and connected to nothing, that shares every time step. A crystal whose own Rm would damp it within 100 us gives its witness a resistance of 2 Lm / 100 us instead, so that it rings through the run; for the design crystal that limit is 162 ohm, so its witness keeps its 50 ohm. Trapezoidal integration slows a 25 MHz oscillation by (omega h)^2 / 12, 82 ppm at 0.2 ns, so the bench scales the measured frequency by the witness's own error.

Figures
-------

All figures come from the last 20 cycles of the settled pass.

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
   * - ``idd_ua``
     - mean supply current over the 20 cycles
   * - ``xout_vpp``
     - least peak-to-peak swing of XOUT in one cycle
   * - ``freq_ppm``
     - frequency, corrected by the witness, against the crystal's resonance with exactly 8 pF of load
   * - ``xin_vpp``
     - least peak-to-peak swing of XIN
   * - ``drive_uw``
     - power in Rm, Rm I^2 / 2
   * - ``arm_ma``
     - peak arm current
   * - ``settle_error_pct``, ``passes``
     - remaining error of the amplitude and the passes it took; each pass's line also names the bias mode fitted out
   * - ``pn_xout_1k``, ``pn_xout_1m``
     - phase noise at XOUT at 1 kHz and 1 MHz by the ISF method, from the shared ISF scaled to the run (the ISF notes)
   * - ``noise_cpu_s``
     - CPU time of the run's noise bench
   * - ``full_pn_xout_1k``, ``full_pn_xout_1m``, ``isf_cpu_s``, ``isf_points``
     - with ``--full-isf`` only (``make isf-shared-check``): the same figures from the run's own ISF, and that ISF's CPU time and time points
   * - ``cpu_s``
     - CPU time of the run's ngspice passes, and of the ISF runs where they ran

Results
-------

Sign-off in ``make test`` on 2026-12-20 gave the figures below on the extracted block. Every run settled, in two or three passes, with a remaining error of at most 0.34 %. Every first window lay within 0.18 % of its preset.

.. list-table::
   :header-rows: 1

   * - Corner
     - Supply (uA)
     - XOUT (Vpp)
     - XIN (Vpp)
     - Frequency (ppm)
     - Drive (uW)
     - tau (us)
   * - typical
     - 302.9
     - 1.059
     - 1.056
     - +4.7
     - 81.6
     - 182
   * - slow_low_cold
     - 224.5
     - 0.908
     - 0.842
     - -9.1
     - 61.2
     - 183
   * - slow_low_hot
     - 333.4
     - 1.061
     - 1.032
     - -10.8
     - 91.0
     - 172
   * - slow_high_cold
     - 233.8
     - 0.921
     - 0.859
     - -9.1
     - 63.6
     - 183
   * - slow_high_hot
     - 342.4
     - 1.058
     - 1.033
     - -11.0
     - 91.1
     - 185
   * - typical_low_cold
     - 253.5
     - 0.992
     - 0.964
     - +6.1
     - 68.4
     - 175
   * - typical_low_hot
     - 376.3
     - 1.160
     - 1.180
     - +3.1
     - 101.4
     - 189
   * - typical_high_cold
     - 263.9
     - 1.010
     - 0.987
     - +5.9
     - 71.6
     - 189
   * - typical_high_hot
     - 386.6
     - 1.161
     - 1.189
     - +2.7
     - 102.8
     - 188
   * - fast_low_cold
     - 294.5
     - 1.096
     - 1.129
     - +21.0
     - 79.4
     - 190
   * - fast_low_hot
     - 436.8
     - 1.287
     - 1.384
     - +17.2
     - 118.2
     - 188
   * - fast_high_cold
     - 306.6
     - 1.118
     - 1.158
     - +20.7
     - 83.5
     - 192
   * - fast_high_hot
     - 449.0
     - 1.299
     - 1.404
     - +16.8
     - 121.4
     - 182

In 30 mismatch samples at the typical corner, XOUT swung 1.032 to 1.081 Vpp, the supply drew 286.7 to 316.9 uA and the frequency stayed within +4.3 to +5.2 ppm. The ``supply_current`` and ``xout_swing`` rows and their mismatch twins are met, with 0.908 Vpp at slow_low_cold as the least swing. The supply current differs from the one at rest (``nr``) by at most 0.56 % at any corner, because the mirror feeds the core a fixed current.

The ``frequency_error`` stretch row is missed at the four fast corners, by up to +21.0 ppm at fast_low_cold, and the corners span 32 ppm against the row's 30. The fast corners take the MiM's low corner and the slow ones its high corner, and the typical corners sit between +2.7 and +6.1 ppm, so the spread follows the fixed load arrays, which the design review found out of reach until a trimmable bank exists.

Mismatch at the extreme corners
-------------------------------

The swing is least at slow_low_cold, where the core is current-limited and the design review found XOUT at 0 V for about a quarter of the cycle. ``make mc-osc`` runs the bench in mismatch samples at a corner (``CORNER``, by default slow_low_cold, and ``SAMPLES``, by default 30) through ``signoff sim`` and writes the table below. A sample under the 0.8 Vpp of the ``xout_swing`` row stays a listed miss until the regulator and the bias are reworked.

.. include:: osc_mismatch_slow_low_cold.rst

The supply current is greatest at fast_high_hot, so ``make mc-osc CORNER=fast_high_hot`` runs the same samples there.

.. include:: osc_mismatch_fast_high_hot.rst

The tool's steady amplitude
---------------------------

``milcos predict`` gives the steady amplitude from a describing function of the core (the negative-resistance notes, section Steady amplitude), and the bench starts its first pass there. Against the bench's settled figures of 2026-12-20 the tool reads as follows.

.. list-table::
   :header-rows: 1

   * - Corner
     - Tool XIN / XOUT (Vpp)
     - Bench XIN / XOUT (Vpp)
     - Tool arm current (mA)
     - Bench arm current (mA)
   * - typical
     - 1.052 / 1.096
     - 1.056 / 1.059
     - 1.811
     - 1.807
   * - slow_low_cold
     - 0.917 / 0.956
     - 0.842 / 0.908
     - 1.698
     - 1.565
   * - fast_high_hot
     - 1.192 / 1.242
     - 1.404 / 1.299
     - 1.905
     - 2.203

The arm current is within 0.2 % at typical, 8.5 % high at slow_low_cold and 13.5 % low at fast_high_hot. The bench needs the tool only to start near the answer, and its first correction removes the error.

Held to brute force
-------------------

``make osc-long CORNER=NAME`` (``milcos osc-long``, ``milcos/bench/osclong.py``) runs the bench as sign-off runs it, and then its last pass's deck for 1 ms, at the same step and tolerance, from presets 20 % below and 20 % above the bench's final one, both side by side. Each long run writes out only its last 2 us and is measured over its last 20 cycles, as the bench measures its window. Its witness is held to the preset's arm current decayed by its Rm, and READY must be high. The long runs hold the filtered gate at the bench's last hold level throughout: released, the gate drifted -8.7 uV/us at the typical corner at a relative tolerance of 1e-4 (-18.7 at 1e-3 and -0.5 at 1e-5, 30 us runs of the bench's last pass, 2026-12-21), an integration error on the 50 pF, 40 Mohm node that over a millisecond would move the core current by several percent, while a filter of 2 ms would hardly move in a real one. The command writes ``doc/osc_long_NAME.rst`` and exits 2 where the bench differs from either long run by more than the 0.5 % settling limit in arm current, swing or supply current, or in frequency as a fraction of the frequency.

The design review found the bench 0.66 % high in arm current and 0.45 % high in swing against such runs at the typical corner, while its remaining-error estimate said about 0.1 % (shared design-review finding 33). A 60 us run of the bench's last pass at the typical corner (2026-12-21) showed why. XIN's mean was still rising through the window, 0.5218 V at 10 us and 0.5306 V at 16 us, and settled at 0.5316 V from 22 us on, with the feedback resistor's mode of about 2.6 us. That held the arm current flat in the window (a fit of the window alone read -2.2 /s), while it fell at -18 /s once the mode had gone. The growth fit now takes that mode out over the whole pass after READY (step 2 above), and read -20.4 to -24.0 /s from the first 16 us of the same run, depending on where the fit starts. On a pass at slow_low_cold it read -15.8 /s where the window alone read +3.1 /s and the pass went on at -11 to -8 /s from 16 to 40 us.

On 2026-12-21 both corners agreed within the limit (the reports below, ``doc/osc_long_typical.rst`` and ``doc/osc_long_slow_low_cold.rst``). The bench's arm current lay 0.16 % under the farther long run at the typical corner and 0.27 % under it at slow_low_cold, its swing 0.14 and 0.08 % over, its supply current 0.12 and 0.09 % over, and its frequency 0.6 and 0.1 ppm from them. The long runs bracket the bench's arm current at typical (1.8622 and 1.8661 mA against 1.8631) and lie within 0.21 % of each other at slow_low_cold. Each corner's two long runs took 5,891 and 5,607 CPU s, 47 to 49 CPU minutes a run, and 98 and 94 minutes of wall time on a machine shared with other runs.

Both the bench and its long runs use a relative tolerance of 1e-4, so this comparison holds the settling and not the integration. Runs of the bench's last pass at the typical corner at other tolerances (2026-12-21, 30 to 60 us each) point at a steady arm current of about 1.845 mA at 1e-3, 1.864 mA at 1e-4 and 1.887 mA at 1e-5, each the fitted amplitude carried forward by its growth rate over 183 us, and XIN's mean settled at 0.540, 0.532 and 0.544 V. The steady swing therefore moves by about 1 % for each decade of tolerance, more than the 0.5 % settling limit; the supply current 10 us after EN lay within 0.1 % at all three. The witness arm cannot see this, because it is linear. It stands in ``signoff/pending`` as ``milcos:check:osc_tolerance`` until a run at 1e-5 or with a finer step shows where the figures converge. The least swing, 0.935 Vpp at slow_low_cold, lies 17 % above the 0.8 Vpp of the ``xout_swing`` row.

.. include:: osc_long_typical.rst

.. include:: osc_long_slow_low_cold.rst


Checks of the bench
-------------------

* ``tests/test_envelope.py`` holds the estimator on synthetic envelopes: a remaining error of 0.49 % settles and 0.51 % does not, rising and falling envelopes give the same steady amplitude, and short, garbled or non-rising records fail.
* ``tests/test_osc.py`` runs the pass loop on closed-form envelopes, from 40 % below and 30 % above the steady amplitude, holds the first window at 9 and 11 % from the preset and the witness at 1 and 3 % extra loss, and checks the figures and the witness correction against the closed form.
* ``tests/test_osc_limiter.py`` runs the whole bench in ngspice on a limiting negative conductance across the crystal port. Its steady amplitude, from the describing function of tanh, is 0.2507 mA of arm current and 0.4563 V across the port, and the bench must land within 3 % (it gives 0.2508 mA and 0.4564 Vpp at XOUT in four passes). The test also holds the corrected frequency within 3 ppm of the hand figure (it gives +487.2 against +486.7 ppm), which catches a witness correction of the wrong sign, worth 164 ppm.
* ``tests/test_witness.py`` runs a lone arm in ngspice and finds the trapezoidal frequency error within 0.1 % of (omega h)^2 / 12 at 0.2 and 0.1 ns, where the test allows 15 %. Gear at 0.2 ns fails the witness. Gear at 0.1 ns loses only 0.3 % more than Rm in the test's 20 us, passes, and stays a listed miss.

Run time
--------

The whole extracted block computes about 3,400 time points a CPU second, against 12,600 for the core alone (the simulation budget). A pass is 80,000 points, so a run of two or three passes took 49 to 100 CPU seconds. The 43 runs of sign-off took 3,052 CPU seconds of ngspice in ``make test`` on 2026-12-20, 51 CPU minutes, and CI prints this sum after each run. Every run now adds its noise bench, about 1 CPU s of ngspice and 3 of Python, to scale the shared ISF (the ISF notes); the ISF itself is measured once, by ``make isf-shared`` before sign-off.
