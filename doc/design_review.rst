Design review
=============

The plan was reviewed before any design work by reviewers who had only the requirements and the plan. Each finding below is a failing case that they worked through, with the fix that went into the plan. Findings 13 to 17 came from a second reading of the plan, without simulation. A finding whose part is not built yet says so in its last column, and its case stands in ``signoff/pending`` until the part exists.

.. list-table::
   :header-rows: 1
   :widths: 4 38 8 28 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The crystal preset by ``.ic`` on its inner nodes. The motional arm is a DC short, so the bias solution drags XIN and XOUT towards the 2 kV Cm voltage and every ``osc`` figure is void.
     - high
     - A PWL source in series with Cm holds the predicted voltage at DC and drops to 0 V at the first time point. The first window must lie within 10 % of the preset.
     - The ``osc`` bench presets this way and fails a pass whose first 0.5 us lies more than 10 % from the preset (``tests/test_osc.py`` at 9 % and 11 % either side). In sign-off on 2026-12-20 every run's first window lay within 0.18 % of its preset (the osc notes).
   * - 2
     - ISF steps read from CLKOUT edges 20 cycles after a kick. The feedback resistor's bias loop still moves the edge by 2 to 3 ps against a 15 fs step.
     - high
     - Persistent step from the motional current's phase over whole cycles, injection spacing from the slowest measured mode, +q/-q pairs and a zero-charge gate.
     - ``milcos isf`` and the ``osc`` bench at the typical corner read the step from the arm current's phase, demodulated over whole cycles, and fit the bias loop's mode (2.5 to 2.7 us, chosen by least residual) out of pulses 0.5 us apart instead of waiting for it. The amplitude's slower recovery is carried by an AM to PM coefficient from two runs 5 % either side of steady. Each step is half a +q and -q pair, and two zero-charge runs in the same session must agree within 1 fs with an apparent step under 10 % of the smallest |Gamma| used. ``tests/test_isf.py`` holds the code to a test oscillator whose ISF is -sin(theta) (3.0 % rms on 2026-12-20), to a record too short for its slowest mode and to both gates (the ISF notes). The trnoise comparison waits for the next issue.
   * - 3
     - Numerical warp of a Q of 25,000. Trapezoidal integration at 0.2 ns slows 25 MHz by 82 ppm, Gear damps the arm like 20 ohm of ESR, and breakpoints bias small steps.
     - high
     - Trapezoidal only, a witness arm in every transient deck, frequency against the witness, a zero-amplitude reference in the same session.
     - Every ``osc`` pass and every ISF run carries a witness arm. Its frequency corrects the oscillation's, and a pass fails when the witness keeps less than 98 % of what its Rm predicts. ``tests/test_witness.py`` runs a lone arm in ngspice and finds -82.23 and -20.56 ppm against -(omega h)^2/12 of -82.25 and -20.56 ppm at 0.2 and 0.1 ns, and Gear at 0.2 ns failing the witness. Gear at 0.1 ns loses only 0.3 % in the test's 20 us and passes, which stays a listed miss there. The ISF runs keep their pulse sources in every run of a session and set the charge by ``alterparam``, so the zero-charge reference shares every breakpoint. Its two runs agreed within 1e-12 fs at the typical corner on 2026-12-20.
   * - 4
     - A self-biased buffer under a clipped input holds its input at the output's mean, so a trip point 0.15 V low gives 45 % duty.
     - high
     - First stage biased from a replica inverter whose input is tied to its output.
     - Not covered yet (``clock_buffer`` is not built).
   * - 5
     - Every self-biased buffer stage sits at its trip point at rest, so the block draws 911 uA at fast_high_hot.
     - high
     - Both states budgeted at fast_high_hot, buffer stages current-limited, supply current held at rest and in oscillation.
     - Not covered yet (the ``supply_current_rest`` and ``supply_current`` rows wait for the block).
   * - 6
     - A self-biased PTAT mirror needs about 1.96 V at slow_low_cold and cannot conduct at 1.62 V.
     - high
     - Emitters equalised by an nfet-input amplifier driving pfet sources, every stack checked at slow_low_cold.
     - ``make headroom`` and the PTAT notes: every stack of the block is in saturation at slow_low_cold. Sign-off meets the ``gain_margin`` rows on the extracted block at every corner, with 5.56 at slow_low_cold as the worst (2026-12-20).
   * - 7
     - No binding check starts from rest, so a block that never starts can pass ``nr`` and ``osc``.
     - high
     - ``.nodeset`` of the PTAT's zero-current state in ``nr``, ``osc`` raises EN from a solved EN-low point, ``startup`` gives no figure below 0.8 Vpp.
     - Partly. A DC solution with ``.nodeset`` alone turned out not to show this, because ngspice's gmin stepping found the biased state with the start-up device removed. The ``nr`` bench therefore also runs two transients from every node at 0 V (VDD ramping with EN tied to it, and EN rising on a steady supply) and reports a margin of zero when the bias does not come up, or when the block draws no DC current. ``tests/test_startup.py`` removes the kick device from a copy and shows the margin at zero. It also runs the deck on stand-in blocks that start only on a VDD ramp or only on EN rising (margin zero either way), at 45 % and 55 % of their DC current (zero and 6.21), with no DC current and with current driven back into VDD (zero, with ``no_dc_current`` printed). ``osc`` and ``startup`` are not built.
   * - 8
     - A margin of 5 needs about 3.8 mS at the slow corners while the PTAT current falls 1.94 times from fast_high_hot to slow_low_cold. The drive level left out C0.
     - medium
     - Core budget of 430 uA at rest at fast_high_hot, VGS of 0.6 V or more, drive level corrected.
     - Sign-off's ``gain_margin`` and ``supply_current_rest`` rows on the extracted block: at least 5.56 at every corner, 7.01 in 30 samples at the typical corner and 5.39 in 30 at slow_low_cold, and at most 449 uA at rest over the corners and 471 uA in 30 samples at fast_high_hot (2026-12-20). ``tests/test_proof.py`` holds the tool's gm and -Re(Z) to ngspice (the negative-resistance notes). ``milcos size`` is not built.
   * - 9
     - CI run time of 120 to 145 CPU minutes against a 60-minute limit on 2 cores.
     - high
     - Budgets in time points measured on the first extracted cell, ``startup`` with an early stop, rest current from ``nr``, CI prints its times.
     - ``make timing`` and the simulation budget. CI's per-bench printout waits for the benches.
   * - 10
     - The 1/f^2 trnoise comparison needs a 10 to 20 ms record, which CI cannot afford.
     - medium
     - CI compares at 1 MHz, and the 1/f^2 comparison runs through make with its run time stated.
     - ``tests/test_isf_checks.py`` compares the ISF with transient noise at 0.5 to 5 MHz on the design crystal in CI. ``make isf-long`` compares them inside the design crystal's 1/f^2 region with four 5 ms records and writes ``doc/isf_long.rst`` with its run time. On 2026-12-20 it took 92 minutes on 5 cores and found the ISF 3.10 dB under the transient, outside the 2 dB allowed, which stands as a listed miss. ``trnoise`` itself damped a witness arm by 20 to 224 ohm at every sample time tried, so the noise plays from a file through XSPICE's ``filesource``, which sets no breakpoints (the ISF notes).
   * - 11
     - The MiM corners move the load by about +1 and -0.9 pF, a 39 ppm spread against 30 ppm.
     - medium
     - Recorded as out of reach by analysis. The stretch row stays printed as unmet with its best figure until a trimmable load bank exists.
     - The ``osc`` bench measures the row. In ``make test`` on 2026-12-20 the corners ran from -11.0 ppm (slow_high_hot) to +21.0 ppm (fast_low_cold), a 32 ppm spread, and the row stands in ``signoff/pending`` with these figures.
   * - 12
     - The shortened PTAT resistor may stop ``osc`` from settling, which voids a run instead of failing it, and a checker that accepts any closed loop passes with the p+ ring deleted.
     - medium
     - The resistor fault fails ``supply_current_rest`` at the DC point, and the checker requires a closed p+ tap ring around the core's nfets.
     - The ``ptat_resistor`` fault fails ``supply_current_rest`` at the DC point (1.56 mA at fast_high_hot on the extracted block on 2026-12-20). The layout checker accepts only a closed p+ tap ring outside any n-well, ``tests/test_layout_checker.py`` shows an n+ ring in an n-well alone failing, and the ``guard_ring`` fault fails ``make check-layout``. All six faults are caught in sign-off.
   * - 13
     - Flicker noise of the clock buffer's first inverter and its replica moves the switching threshold but hardly disturbs the crystal, so an ISF read from the motional current misses it. With 0.25 mS per inverter and a flicker level 1000 times the white one at 1 kHz, this alone gives about -124 dBc/Hz on a CLKOUT edge.
     - high
     - The phase noise at every offset from 1 kHz up adds the transfer from each buffer, replica and bias-resistor noise source, flicker included, to the CLKOUT edge.
     - ``make review-flicker`` shows that the case holds. A self-biased inverter of 0.24 mS at tt refers 1.46e-13 V^2/Hz to its input at 1 kHz, which is -123.4 dBc/Hz on the rising edge of a 0.4 V sine, from this inverter alone. The fix is not built yet (``clock_buffer`` and the phase-noise method do not exist).
   * - 14
     - With the regulator out of range, the envelope settles with 2 Lm / Rm = 324 us. A preset of 0.815 Vpp against a true final swing of 0.76 Vpp drifts only 0.41 % in 20 us, so it passes the 0.5 % steadiness test and the swing row passes falsely.
     - high
     - The bench bounds the remaining error, not the drift per window. It estimates the final amplitude from the measured drift and the envelope's time constant, corrects the preset and repeats until the estimated error is under 0.5 %.
     - The ``osc`` bench fits the envelope's growth rate in each pass, takes the time constant from two passes, and stops only when the remaining error, growth rate times time constant, is under 0.5 %. ``tests/test_envelope.py`` holds that limit at 0.49 % and 0.51 %, and ``tests/test_osc_limiter.py`` settles an ideal limiter to its describing-function amplitude within 3 %.
   * - 15
     - Start-up with EN tied high while VDD ramps has no gated figure. A regulator with a second stable state that holds the core off would pass every binding row.
     - high
     - The ``startup`` bench fails at any corner where either case (EN rising, VDD ramping) does not reach a steady 0.8 Vpp. The 2 ms time stays a stretch figure.
     - Partly. The ``nr`` bench gates the bias start-up for both cases at every corner and sample through the binding ``gain_margin`` rows. Reaching a steady 0.8 Vpp waits for the ``startup`` bench and the regulator.
   * - 16
     - The CI check of the ISF at 1 MHz cannot see the ISF's mean, because crystal-borne noise is about 66 dB below the additive noise there. A factor of 2 or a sign error in the mean would pass and give a false 1 kHz figure.
     - high
     - CI also applies a small DC current at XOUT and compares the frequency shift with the ISF's mean, and runs the trnoise comparison on a low-Q test crystal inside its 1/f^2 region.
     - The case holds by calculation, since (491 Hz / 1 MHz)^2 is -66 dB. ``tests/test_isf_checks.py`` switches on 1 uA into XOUT and 25 nA into XIN at the typical corner and holds the crystal's frequency shift within 20 % of the ISF's mean with the same sign, and fails a shift that the two zero-current runs cannot resolve. It also compares the ISF with transient noise inside the 1/f^2 region of a low-Q test crystal (Q of about 35). On 2026-12-20 the shifts came within 3.1 and 2.5 % and the low-Q comparison within 0.10 dB (the ISF notes). The DC window weights the AM to PM part of the mean by about a tenth.
   * - 17
     - Injecting 32 phases at ten node pairs with 50 cycles of settling each takes 6.4 M time points an ``osc`` run, about 75 minutes of CI on 2 cores.
     - high
     - Inject only at XIN and XOUT, refer bias and regulator noise to those nodes by small-signal transfer, treat the regulator's slow mode analytically, and budget from the measured rate.
     - The ISF runs inject only at XIN and XOUT. The noise bench reads every device's short-circuit noise current at those pins with ``.noise``, which carries the bias chain's transfer. At the typical corner one session takes 1.38 million time points and 249 CPU s after ``osc`` has settled (the simulation budget). The regulator is not built.

Review of the first built block
-------------------------------

The block as first built (core, load caps and PTAT bias, laid out whole) was reviewed by simulation on the extracted netlist, by running the tool on crystals it had never seen, by bad inputs and by random faults. Findings 20 and 22 belong to parts that are not built yet.

.. list-table::
   :header-rows: 1
   :widths: 4 38 8 28 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 18
     - The PTAT start-up circuit stays partly on at 1.98 V and -20 C. Its 2 x 1 um detector cannot sink what the pull-up gives, so ``su`` sits at 0.61 V at slow_high_cold and the kick joins the bias loop. The loop's phase margin falls to 31 degrees there, and below zero in some mismatch samples.
     - high
     - The detector is 16 x 1 um and sinks several times the pull-up's current at every corner, so ``su`` stays within 9 mV of VSS and the kick carries only its off current. A ``stability`` bench breaks the loop at ``pgate`` by double injection at every corner and sample.
     - The rows ``bias_loop_phase_margin``, ``bias_loop_phase_margin_mismatch`` and ``bias_loop_phase_margin_mismatch_cold`` in sign-off (70.5 to 74.4 degrees over the corners and at least 70.3 degrees in 30 samples at typical, slow_high_cold and typical_high_cold on 2026-12-20). ``make ptat-op`` gives ``su`` and the kick current at every corner. ``tests/test_stability.py`` holds the method to a three-pole loop in closed form and to a 30-degree loop. The ``bias_loop_margin`` fault (compensation cut, smaller sources, 28 to 37 degrees) fails the row.
   * - 19
     - Mismatch at the corner of least margin. The PTAT amplifier's offset (about 3 mV sigma against 45 mV across the resistor) gave a margin of 4.00 in 30 samples at slow_low_cold.
     - high
     - The matched PTAT devices are enlarged and drawn in common-centroid rows (sources 16 x 4, input pair 32 x 2, load pair 12 x 4, diode and sink units 8 x 4 um), which cuts the current's sigma from 10.2 % to 3.4 % by the mismatch budget. The 1:8 emitter ratio and the current were kept.
     - The rows ``gain_margin_mismatch_slow`` and ``supply_current_rest_mismatch_fast`` in sign-off. ``milcos ptat-op --budget`` lists every device's share. The layout checker holds the centroid and end dummies of every PTAT group. The attempts are recorded in the PTAT notes.
   * - 20
     - Free oscillation is current-limited at the slow corners, 0.90 Vpp at slow_low_cold and 0.79 Vpp in one mismatch sample.
     - high
     - The regulator and the bias must leave the slow corner above 0.8 Vpp with margin in mismatch.
     - The ``xout_swing`` rows on the extracted block, met with 0.908 Vpp at slow_low_cold, and ``make mc-osc``, whose 30 samples at slow_low_cold gave at least 0.878 Vpp on 2026-12-20 (the osc notes). The review's 0.79 Vpp sample came with the earlier PTAT, whose current spread was about three times larger. The regulator is not built.
   * - 21
     - Bias-chain noise gives 92 % of the crystal port's noise at 25 MHz, unfiltered through a current gain of 64.
     - high
     - Filter the core mirror's gate, and carry bias noise to XIN and XOUT in the ISF method.
     - Partly. The ISF method carries every bias device's noise to XOUT by ``.noise`` and weights it by the core source's gm over the cycle. The mirror gate's filter is built (finding 25), and with it the bias chain gives 0.1 % or less of the phase noise at XOUT at 1 MHz and about 20 % at 1 kHz, where the filter resistor leads. The ``phase_noise`` rows hold CLKOUT and stay pending until the buffer.
   * - 22
     - The tool's margin reads 16 to 22 % above the extracted block, because it leaves out the pin wiring and takes a fixed reference instead of the PTAT's current.
     - high
     - Predict from the PTAT's current by corner and the layout's pin capacitance, and use the crystal's load.
     - ``make proof`` and ``tests/test_proof.py`` hold the tool to the ``nr`` bench on the extracted block at typical, slow_low_cold and fast_high_hot for the design crystal, the second crystal and a 40 MHz crystal with a 6 pF CL. On 2026-12-20, with the bench run under the kit's ngspice init as sign-off runs it, the tool read -Re(Z) 0.2 to 0.4 % low (the negative-resistance notes). ``milcos predict`` prints the load against CL and warns beyond 10 %. Sizing the arrays for CL waits for ``milcos size``.
   * - 23
     - The merged extraction wrote ``M=`` on merged devices, so all fingers shared one mismatch draw, and its spread was about 1.35 times that of Magic's own netlist.
     - medium
     - Every merged device also carries ``mult`` equal to its finger count, which the kit's mismatch divides by.
     - ``tests/test_extract.py``, and ``make mismatch-spread``, which compares the two netlists in the ``nr`` bench at slow_low_cold (figures in the layout notes).
   * - 24
     - A random fault that drops the end dummy of a PTAT row passes every check, because the layout checker held only the core's groups. Unknown keys in a design or crystal file (``finger_widht``) were ignored.
     - medium
     - Checker rules for every matched PTAT group, in ``ptat_bias`` and in the whole block, and unknown keys refused with the key named.
     - The ``ptat_source_dummy`` fault fails ``make check-layout``. ``tests/test_layout_checker.py`` holds the dummy reach at 1.49 and 1.51 um and picks the nearest device in either order. ``tests/test_design.py`` refuses ``finger_widht`` and an unknown section.

Second review of the built block
--------------------------------

The block after the bias and tool repairs, the ``osc`` bench and the ISF method was probed again from outside: a noise study on copies of the extracted netlist, crystals it had never seen, bad inputs, random faults and mutations of the checking code. The plan's next parts (quiet bias, regulator, buffer, ``startup``, ``psrr``, phase noise at every corner, budget) were then reviewed once against the requirements, and the plan was fixed. Findings 29 to 32 belong to parts that are not built yet.

.. list-table::
   :header-rows: 1
   :widths: 4 38 8 28 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 25
     - Phase noise at XOUT at the typical corner, -121.8 dBc/Hz at 1 kHz and -136.4 at 1 MHz, 99 % from the bias chain. Any plain RC on the mirror's gate at 10 kHz or below failed the start-up gate of ``nr``.
     - high
     - ``quiet_bias``, a low-pass on the core source's gate: one res_xhigh_po_0p35 of 5400 um (about 40 Mohm) and a pfet MOS capacitor with MiM over it to VDD, about 50 pF, a pole of 67 to 98 Hz over the corners. A switch bypasses the resistor until the PTAT's READY. The noise bench adds the res_xhigh_po body's thermal noise, which the kit's model leaves out in ngspice.
     - ``milcos isf`` on the extracted block on 2026-12-20: -137.6 and -165.0 dBc/Hz at typical, -139.1 and -164.1 at slow_low_cold, -139.2 and -164.2 at slow_high_cold and -133.7 and -165.8 at fast_high_hot, each under the -131 and -158 dBc/Hz that leave room for the buffer (the ISF notes). ``tests/test_sources.py`` holds the wrapped resistor's noise to 4kT/R. The CLKOUT rows wait for the buffer.
   * - 26
     - Sign-off passes a negative supply current. On a copy whose ``nr`` deck printed ``idd_ua = -300``, ``signoff run`` gave ``supply_current_rest`` as a pass at -300 uA against its max of 600 uA, and the same for both mismatch rows, although its help says that a figure meeting a lone max only by being negative fails.
     - medium
     - The ``nr`` deck and the ``osc`` bench print no ``idd_ua`` when the supply current is zero or less, and a line starting ``no idd_ua:`` with the current in its place, so that the rows fail for want of a value. The gap in sign-off stands in ``signoff/pending`` as ``milcos:tool:negative_max``.
     - ``tests/test_supply_current.py`` runs the ``nr`` deck on a stand-in that drives 300 uA back into VDD, and the ``osc`` bench on a limiting stand-in that oscillates with the same source (-282 uA in all), and neither prints ``idd_ua``. It holds the ``nr`` deck at -1 nA, 0 and +1 nA and the ``osc`` bench's figures at zero, nan and 1e-6 uA. ``tests/test_startup.py`` reads the refused current of its stand-ins from that line. On 2026-12-20 ``signoff sim`` at the typical corner, with the deck's current shifted 600 uA below zero (-298.3 uA), gave ``supply_current_rest`` as met under the old rule and as not measured under the new one.
   * - 27
     - A random fault moved the body of one feedback segment from VSS to XIN in the schematic generator. LVS passed, because it does not compare resistor bodies, and no figure moved only because sign-off simulates the extracted netlist.
     - medium
     - Every schematic netlist is flattened and each body terminal is held to its rail: res_high_po and res_xhigh_po bodies and the pnp collectors on VSS, nfet bodies on VSS and pfet bodies on VDD. A device without a known rail fails.
     - ``tests/test_schematic.py``, whose checker is itself held to a body on XIN, on VDD and on an inner net, to an unknown device and to garbled netlists. The mutation ``feedback_body_on_xin`` plants the fault, and ``tests/test_mutations.py`` requires ``test_every_body_sits_on_its_rail`` to fail on it.
   * - 28
     - A bypass opened by the regulator's detector never opens at the slow corners. Opened by a timer from EN, it opens before a slowly ramped VDD has started the bias. With the switch open, the filter keeps the core running about 1 ms after EN falls.
     - high
     - The switch is closed while EN is low or the PTAT's start-up detector holds, and opens a fixed delay (3.1 to 7.2 us after EN) once it releases. EN low pulls the filtered gate to VDD. ``.noise`` runs with the switch open, and ``osc`` checks it open in every measured window.
     - ``make quiet`` at every corner on 2026-12-20: the core current within 10 % at most 3.6 us after EN rises and 2.5 us after a 10 us supply ramp passes 1.62 V with EN tied high, stopped at most 0.52 us after EN falls, leakage at most 0.19 % and the step at opening at most 0.57 % of the core current (the quiet-bias notes). The ``nr`` start-up gate in sign-off. ``tests/test_quiet.py``, ``tests/test_osc.py`` and ``tests/test_sources.py`` hold the checks just past their limits. Slower supply ramps with EN tied high remain a limitation, because READY then opens the switch before VDD settles and start-up waits out the filter (the quiet-bias notes).
   * - 33
     - The ``osc`` bench against two 1 ms runs at the typical corner read the arm current 0.66 % high and the swing 0.45 % high, while its remaining-error estimate said about 0.1 %. The growth rate came from the last 6 us alone, where the feedback resistor's bias mode (about 2.6 us) still held the amplitude up.
     - medium
     - The growth rate is fitted from READY's rise to the pass's end with the bias's own mode and the envelope's curvature taken out (the osc notes). ``make osc-long`` runs the bench's last pass for 1 ms from presets 20 % either side.
     - ``make osc-long`` on 2026-12-21 at the typical corner and at slow_low_cold: every figure within 0.27 % of both long runs against the 0.5 % limit (``doc/osc_long_typical.rst``, ``doc/osc_long_slow_low_cold.rst``). ``tests/test_osc.py`` holds a synthetic pass whose bias mode hides a 1 % excess, which the last window alone reads as settled and the fit does not, and ``tests/test_osc_long.py`` the comparison just past its limit and in both orders.
