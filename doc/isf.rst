Phase noise by the ISF
======================

The phase noise of the block is predicted from its impulse sensitivity function (ISF), after Hajimiri and Lee. We inject small charge pulses into the oscillating block at XIN and at XOUT and read how far each pulse moves the crystal's phase for good. Every noise source of the block is then referred to one of those two pins and weighted by the ISF there. Until the clock buffer exists, the output is XOUT and the figures are named ``pn_xout_1k`` and ``pn_xout_1m``. The specification's ``phase_noise`` rows hold CLKOUT and stay pending.

``milcos isf`` runs the whole method on the extracted block (``make isf``). The ``osc`` bench runs it at the typical corner in sign-off and prints the two figures there.

Injections
----------

The block is first settled exactly as the ``osc`` bench settles it (the osc notes). The ISF runs then start from the settled preset. Each run raises EN at t = 0, lets the bias settle for 10 us and then takes 32 triangular current pulses of 0.4 ns base (1 % of a period) and 0.1 pC. That charge is about 1.2 % of the pins' charge swing C V at the typical corner. The pulses are spaced by a whole number of cycles near 0.5 us plus a thirty-second of a period, so together they visit 32 phases of the cycle. The record goes on for 14 us after the last pulse.

One ngspice session holds six runs that share every breakpoint, because the pulse sources stay in the deck and ``alterparam`` only changes their charge: +q and -q at XIN, +q and -q at XOUT, and two runs with no charge. Each step is half the difference of the +q and -q runs, so the part that grows with q squared drops out. The two zero-charge runs must agree within 1 fs at every window, and the apparent step of that pair must stay under 10 % of the smallest |Gamma| that the result uses. Gamma at a single phase crosses zero, so the smallest used is the lesser of the ISF's rms and the magnitude of its mean. Every run also carries a witness arm and fails on more than 2 % extra loss, as ``osc`` does. ``milcos isf --jobs N`` splits the 32 phases over N sessions that run side by side, one thread each. The shared ISF that every ``osc`` run scales (below) is measured in two sessions, and so is each run's own ISF under ``--full-isf``.

Reading the step
----------------

The phase of the crystal's motional current is demodulated over each whole cycle (the record times exp(-j w t), integrated on the record's own points) and compared with the zero-charge run window by window. After a pulse the crystal's phase moves in three parts.

.. list-table::
   :header-rows: 1

   * - Part
     - Cause
     - How it is read
   * - immediate step
     - the pulse's flux into the arm
     - fitted, one value a pulse
   * - step that builds up with the slow modes
     - the gate's DC level after the pulse, which relaxes through the feedback resistor in about 2.5 us
     - fitted, one value a pulse and mode, with one or two time constants chosen by the least residual
   * - drift while the amplitude recovers
     - the frequency's dependence on amplitude (AM to PM), over the envelope's time constant of about 180 us
     - K times the pulse's own amplitude step times the time constant

The pulses overlap in their slow tails, so all 32 are fitted together with windows of the pulse's own first two cycles left out. The fit refuses a mode at the edge of the searched range (0.2 to 20 us), and a record that runs less than three time constants of its slowest mode past the last pulse.

The number of slow modes is decided once for each pin, on the residuals of all its sessions pooled. A second mode is taken only where the best pair of time constants (one pair for all of the pin's sessions) leaves under half of the one-mode residual, lies at least 1.5 times apart, and fits better than one mode with the AM to PM drift's scale left free. Otherwise each session keeps its own single mode, as before. Two neighbouring grid points fit one off-grid mode better than either alone, which is what the separation rule is for. ``tests/test_isf_modes.py`` holds a synthetic record with modes of 1 and 4 us, whose steps one mode gets wrong by more than half of the largest step and two modes get within 1 %, and records with one mode at 2.0, 2.5 and 3.1 us, with and without noise, which get no second mode.

At slow_low_cold the old fit refused the unfiltered block with ``--jobs 1`` (one session of 32 pulses). With ``--jobs 3`` the 14 us record passed with either fit, at -121.16 and -135.19 dBc/Hz. Longer records there showed what one mode leaves behind: cut from 30 us to 18 us, the second time constant at XIN grew with the record (7.1 to 11.2 us) and XOUT's single mode from 3.85 to 5.68 us. A time constant that grows with the record is not a mode of the circuit, and the gates refuse such records. With the drift's scale left free in place of a second mode, the one-mode time constants stayed between 2.5 and 3.8 us, and the scale came out about 10 % above K at XIN, at both corners. That points at K, which comes from runs 5 % off the steady amplitude, rather than at the slow-mode fit. Across every fit and record tried at slow_low_cold the figures stayed within -121.16 to -121.23 dBc/Hz at 1 kHz and -135.18 to -135.19 dBc/Hz at 1 MHz (``milcos isf`` on copies of the unfiltered and the study blocks, 2026-12-20). The pair search costs 0.8 s a session and pin with 11 pulses and 5.4 s with 32. The amplitude's recovery takes far longer than any record, so it is measured apart: two runs preset 5 % above and below the steady amplitude give K, the change of angular frequency with ln(amplitude), and kappa, the same for XOUT's phase against the crystal's. Each part keeps its own low-pass in the noise sum, so the bias loop's part counts fully at 1 kHz and hardly at 1 MHz, and the AM to PM part counts 0.66 of its size at 1 kHz.

XOUT's own fundamental moves apart from the crystal's phase for a cycle or so after a pulse and comes back. The integral of that excursion over time (rad s/C) carries the noise at XOUT that the crystal never sees. It sets the far-out phase noise, and it is read from the same runs as the sum over the pulse's own windows, with its slow parts fitted out like the crystal's.

Noise sources
-------------

A noise bench holds the block at its DC operating point with EN high and ties XIN and XOUT to ground through 1 ohm and 1 F. The voltage across each 1-ohm resistor is the short-circuit noise current of that pin. ``.noise`` reads it at XIN, at XOUT and for their sum (which gives the correlation, for the feedback resistor between the pins) from 100 Hz to 10 MHz and at the oscillation frequency, with every device's generators apart. The bias chain reaches XOUT through the core's current source, and ``.noise`` applies that transfer, so no bias node is ever injected.

In oscillation each transistor's noise changes with its bias. Its density over the cycle is read from the gm/ID tables at the steady waveforms of XIN and XOUT and divided by its density at the operating point. Outside the tables' noise grid the nearest grid point is scaled by gm + gds for thermal noise and by the drain current squared for flicker. Noise from the bias chain follows the core current source's gm over the cycle.

Phase noise
-----------

For a source with one-sided density S at a pin, the phase at XOUT follows H = Gamma / (j w) + G, with Gamma the persistent step and G the short-term part, both per coulomb and with their slow parts low-passed. With alpha the source's modulation,

   L(w) = 1/2 [ S(w) |mean(H alpha)|^2 + S(carrier) ( mean(|H alpha|^2) - |mean(H alpha)|^2 ) ]

summed over sources, with the cross-spectrum of the two pins where a source reaches both. The mean over the cycle carries noise at the offset itself, which is how flicker noise reaches the close-in region, and the rest carries white noise from around the harmonics. For a white source at one pin this is Hajimiri and Lee's Gamma_rms^2 S / (2 q_max^2 w^2). ``tests/test_phasenoise.py`` holds the sum to that closed form, to the flicker term through the mean alone, to a source across both pins and to the additive floor.

Checks
------

The test oscillator of ``tests/cases/isf_lc.spice`` is a 25 MHz LC tank with Q = 16 and a tanh negative conductance, whose voltage is nearly a sinusoid. Its ISF at the tank node is -sin(theta) in closed form. The same injection code, through the same six runs, gave Gamma within 3.0 % rms of -sin(theta) with the right sign at both pins (``tests/test_isf.py``, 2026-12-20). Its limit is 10 %. The code's own tests cover a zero-charge step just over and just under its gate, two zero-charge runs 0.99 and 1.01 fs apart, a record too short for its slowest mode, a synthetic record whose steps and slow mode the fit must return, and missing or garbled waveforms and noise files.

Independent checks
------------------

Two calculations that share none of the ISF code hold its result. Both run on the extracted block at the typical corner, with the crystal preset from the steady state that the ISF used (``milcos isf-check``, ``tests/test_isf_checks.py``).

**Transient noise.** White noise current of a stated density is played into XOUT and the phase of XOUT's fundamental is demodulated over each cycle against a run without it, in separate ngspice runs that start alike. L(f) is the phase's one-sided density over 2, from a Hann-windowed transform, averaged over a band of offsets. The ISF predicts the same band for the same source, with a modulation of 1, and the two must agree within 2 dB. The density, 1e-19 A^2/Hz, is about 58 times the block's own noise at XOUT near the carrier, which keeps XOUT's phase excursion near 1 mrad and the response linear.

ngspice's ``trnoise`` source could not be used. Its every sample is a breakpoint, and each breakpoint restarts the integration with a backward-Euler step. A lone witness arm with a ``trnoise`` source elsewhere in the deck lost as much as 224, 80, 56, 23 and 20 ohm of extra ESR at sample times of 0.2, 1, 0.05, 0.02 and 4 ns over 20 us (2026-12-20), and at 0.02 ns it took 4.4 million points where 100,000 serve. The noise is therefore drawn in Python with a fixed seed, written to a file and played through XSPICE's ``filesource``, which sets no breakpoints. The witness arm kept 1.00002 of its predicted swing with it. Samples of variance s^2 every 0.2 ns, joined by straight lines, have a one-sided density of 2 s^2 h well below 5 GHz.

**DC current.** A current switched on 10 us after EN rises shifts the crystal's frequency by the mean of Gamma over the cycle. The current's step response follows the ISF's own parts, a + b (1 - exp(-t / tau_b)) + c (1 - exp(-t / tau_a)), so the shift predicted for the window from 10 to 18 us after the switch carries the bias loop's part in full and about a tenth of the AM to PM part. +I and -I runs, and two runs without current, share one session. The shift is half the difference of the +I and -I runs' phase slopes against a zero-current run, and must lie within 20 % of the prediction with the same sign. It must also carry at least ten times the phase by which the two zero-current runs disagree over the window, and at least 1 fs, or the check fails. The currents are 25 nA at XIN, which moves the gate's DC level by 5 mV through the feedback resistor, and 1 uA at XOUT.

.. list-table::
   :header-rows: 1

   * - Check
     - Band or current
     - Transient or measured
     - ISF
     - Apart
   * - design crystal, offsets near 1 MHz
     - 0.5 to 5 MHz, one 40 us record, 180 bins
     - -133.27 dBc/Hz
     - -132.65 dBc/Hz
     - -0.62 dB
   * - low-Q test crystal, inside its 1/f^2 region
     - 40 to 300 kHz, one 300 us record, 78 bins
     - -111.79 dBc/Hz
     - -111.89 dBc/Hz
     - +0.10 dB
   * - DC current at XIN
     - 25 nA
     - -30.95 rad/s
     - -30.01 rad/s
     - +3.1 %
   * - DC current at XOUT
     - 1 uA
     - 6.411 rad/s
     - 6.574 rad/s
     - -2.5 %

These figures are from ``pytest -s tests/test_isf_checks.py`` on 2026-12-20, which then measured the ISF in one session. Since 2026-12-21 it measures it in the ``osc`` bench's two sessions, because one session's fit refused its record on the filtered block with the ISF deck at the default tolerance (three errors in a ``.ci/run`` that day). Earlier runs of ``milcos isf-check`` with four sessions gave -0.92 dB over 0.5 to 2 MHz, -0.21 dB over 50 to 250 kHz on the low-Q crystal, and +4.0 and -0.1 % for the DC currents. The low-Q test crystal (``tests/cases/crystal_lowq.toml``) has Rm = 150 ohm and Cm = 1.2 pF, so Q is about 35 and it runs at 26.4 MHz. Its phase noise for white noise at XOUT falls from -105.8 dBc/Hz at 50 kHz to -116.9 dBc/Hz at 200 kHz by the ISF, well above its additive floor near -127 dBc/Hz at 1 MHz. Its arm decays within the ISF runs' own 10 us of settling, so its steady state comes from one ``osc`` pass, with 2 Lm / Rm standing for the envelope's time constant. Its witness arm takes a resistance of 2 Lm / 100 us, 0.68 ohm, so that it rings through the run; the design crystal's witness keeps its Rm, since 2 Lm / 100 us is 162 ohm there.

With a fixed seed each comparison is a single draw, so its bands are wide enough that chance alone would rarely move it by 2 dB. CI uses 0.5 to 5 MHz (180 bins of a 40 us record) on the design crystal and 40 to 300 kHz (78 bins of a 300 us record) on the low-Q crystal, where a band mean of that many bins scatters by about 0.4 and 0.6 dB.

The long comparison inside the design crystal's own 1/f^2 region runs through ``make isf-long`` and writes its own report, ``doc/isf_long.rst``. It plays four noisy records of 5 ms, each with its own seed, and one quiet record side by side, and compares 32 bins from 650 Hz to 2.25 kHz. On 2026-12-20 it took 92 minutes of wall time on 5 cores. The transient gave -125.18 dBc/Hz against -128.28 dBc/Hz from the ISF, 3.10 dB apart, outside the 2 dB allowed, so it stands as a listed miss in ``signoff/pending``. With 32 bins the band mean scatters by about 1 dB, so chance alone explains little of it.

The rerun on the filtered block (``make isf-long JOBS=5``, started 2026-12-21 at 00:55) was stopped unfinished at 04:42, after 3 h 47 min of wall time on a machine shared with other runs and, for the last 40 minutes, at lower priority. By then its ISF in five sessions was done, and each of its five 5 ms transient records (four noisy and one quiet) had taken about 2.3 CPU hours, against 78 CPU minutes each before the filter. The close-in comparison on the filtered block is therefore not made, and ``milcos:check:isf_close_in`` keeps the unfiltered block's 3.10 dB. That run's ISF sessions also ran with the deck at a tolerance of 1e-4, which spoils the fit (see the budget below), so its figure would have been read against a spoiled ISF.

In that band the ISF's mean at XOUT is the small difference of two larger parts. The immediate step has a mean of +9.9e6 rad/C and the AM to PM part -11.7e6 rad/C, and the envelope's low-pass weights the second by 0.80 to 0.36 across the band. The prediction is therefore sensitive to the AM to PM part. Without that part it reads -126.65 dBc/Hz, and with twice that part -126.24 dBc/Hz (both 2026-12-20, from the same saved ISF). The AM to PM coefficient comes from two runs 5 % off the steady amplitude, which is a large-signal difference, and the DC current check weights that part by only a tenth. Both are the likeliest places for the error, and neither was changed to meet the check.

Results
-------

``milcos isf --jobs 2`` on 2026-12-20, on the extracted block with the quiet-bias filter (the quiet-bias notes), gave these figures at the typical corner.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - slow modes
     - 2.67 us at XIN, 2.84 us at XOUT
   * - envelope time constant
     - 183.7 us
   * - K, kappa
     - -5,639 rad/s and 0.266 rad per ln(amplitude)
   * - Gamma at XIN, rms and mean
     - 0.00423 and -0.00422 (q_max 8.51 pC)
   * - Gamma at XOUT, rms and mean
     - 1.38e-4 and -4.5e-5 (q_max 8.84 pC)
   * - zero-charge runs
     - 3e-12 fs apart, apparent step 0.00 % of the smallest |Gamma|
   * - ``pn_xout_1k``
     - -137.6 dBc/Hz
   * - ``pn_xout_1m``
     - -165.0 dBc/Hz

Gamma at XIN is almost constant over the cycle. A charge on the gate shifts its DC level, which the feedback resistor drains in 2.7 us, and while it does the core's gm and with it the frequency are off. The amplitude then changes too, and the AM to PM drift undoes part of that step at low offsets. Gamma at XOUT is 30 times smaller. The crystal stores 3,000 times the pins' energy, so these are tiny by the measure of an LC oscillator.

The same command at three extremes gave the following. fast_high_hot needed a 20 us record (``--tail 20e-6``), because XIN's fit took a second mode of 5.0 us there.

.. list-table::
   :header-rows: 1

   * - Corner
     - Slow modes at XIN and XOUT (us)
     - ``pn_xout_1k`` (dBc/Hz)
     - ``pn_xout_1m`` (dBc/Hz)
     - Filter resistor at 1 kHz
     - Core source and core nfet at 1 MHz
     - CPU (s)
   * - typical
     - 2.67 and 2.84
     - -137.6
     - -165.0
     - 59 %
     - 75 and 24 %
     - 1,134
   * - slow_low_cold
     - 2.99 and 3.26
     - -139.1
     - -164.1
     - 61 %
     - 83 and 17 %
     - 1,116
   * - slow_high_cold
     - 2.99 and 2.72
     - -139.2
     - -164.2
     - 60 %
     - 82 and 17 %
     - 1,145
   * - fast_high_hot
     - 2.24 and 5.02, and 2.03
     - -133.7
     - -165.8
     - 63 %
     - 68 and 31 %
     - 1,383

Every corner holds the room that the buffer needs, at most -131 dBc/Hz at 1 kHz and -158 dBc/Hz at 1 MHz at XOUT. At 1 kHz the filter resistor's thermal noise leads (the kit models no flicker noise for poly resistors), then the core's pfet source, then the PTAT amplifier's input pair and nfet diode at about 4.5 % each. fast_high_hot is the worst corner at 1 kHz, because the resistor is smallest there (low sheet resistance at 125 C), which raises both its own noise at 1 kHz and the pole. At 1 MHz the bias chain is gone (0.1 % or less) and the core's own pfet source and nfet set the floor.

Before the filter, the same method gave -121.9 and -136.4 dBc/Hz at the typical corner, with the bias chain at 99.4 % and 99.9 %, -121.4 and -135.2 at slow_high_cold, -121.5 and -138.1 at fast_high_hot, and -121.2 and -135.2 at slow_low_cold (``milcos isf`` on the unfiltered block, 2026-12-20).

As a hand check of the filter, the bias chain's share without the resistor at the typical corner is 20.4 % of -137.6 dBc/Hz, or -144.5 dBc/Hz at 1 kHz. The unfiltered chain gave -121.9 dBc/Hz there, and a first-order pole at 80.1 Hz (``make quiet``) passes 21.9 dB less power at 1 kHz, which predicts -143.8 dBc/Hz, 0.7 dB from the ISF's figure.

Hand calculation at 1 MHz
-------------------------

This calculation was made on the block before the quiet-bias filter, where the bias chain set the figure at 1 MHz. At 1 MHz the crystal's phase carries noise 1/(w tau_b) and more below its part at low offset, so L(1 MHz) at XOUT is the additive part. We estimate it by hand in two pieces.

**Bias chain.** In the ideal Pierce the arm current i_m charges C1 and the core's large-signal transconductance G_m draws from C2, so V(XOUT) / i_m = -(1 + G_m / (j w C1)) / (j w C2). XOUT's phase against the arm current is therefore 90 degrees - atan(G_m / (w C1)), and a change of G_m moves it by -dG_m / (w C1) / (1 + (G_m / (w C1))^2). In steady oscillation G_m equals the critical transconductance. With the tool's pins at the typical corner (C1 = 15.8 pF, C2 = 15.6 pF) that is 0.580 mS, against w C1 = 2.48 mS. A current-limited core changes G_m in proportion to its current, faster than the amplitude can follow, so with the core's 269 uA

   dpsi / dI = -(0.234 / 1.055) / 269 uA = -825 rad/A.

The ISF runs gave a mean short-term part at XOUT of -746 rad s/C (the same unit), 10 % lower and with the same sign. With the bias chain's noise at XOUT at 1 MHz from ``.noise``, 355 pA/rtHz, L = (825 x 355 pA)^2 / 2 = 4.3e-14, or -133.7 dBc/Hz.

**Core at the carrier.** The core's channel noise near the carrier, 4 k T gamma gm with gm = 4.7 mS and gamma = 1, is 8.8 pA/rtHz. XOUT's impedance at 25 MHz is 1 / |j w C2 + G_m C0 / (C0 + C1)| = 408 ohm, and its amplitude is 0.552 V, so L = (8.8 pA x 408 ohm)^2 / 0.552^2 = 4.2e-17, or -163.7 dBc/Hz. The ISF method puts everything at the pins at 0.1 % of its total, -166 dBc/Hz.

The hand estimate is -133.7 dBc/Hz against -136.4 dBc/Hz from the ISF method, 2.7 dB apart, inside the 3 dB allowed. The hand estimate leaves out how the core source's gm, through which the bias noise arrives, changes over the cycle.

Every corner and sample
-----------------------

A full ISF costs about 1,400 CPU s on the filtered block (``milcos isf --jobs 2``, 2026-12-21), so 43 of them would take about 17 CPU hours, far past CI's budget. ``make isf-shared`` therefore measures it once, at the typical corner in two sessions, and saves it with the SHA-256 digest of the extracted block it was measured on (``build/isf/shared/isf.npz``). ``make``, ``make test`` and ``make mc-osc`` build it before sign-off. Every run of the ``osc`` bench, at each corner and in each sample, then takes:

- its own steady state: XIN's and XOUT's fundamental amplitudes over the last 20 cycles of the settled pass, the waveforms there on the grid of XOUT's phase, the carrier from the arm current, and the envelope's time constant from its passes;
- the shared ISF scaled to it: every part per coulomb (immediate, slow modes, AM to PM and the short-term parts) times the shared run's pin amplitude over this run's, and the AM to PM part also times this run's envelope time constant over the shared one's, since it is the frequency's shift integrated over the amplitude's recovery;
- its own noise bench at its corner or sample, with the switch open, and its own modulation of each source over the cycle from the tables.

``milcos isf --corner typical --jobs 2`` on 2026-12-21, the command that ``make isf-shared`` runs, run in a copy of the project with this ISF deck and saved as the shared ISF for the check below, gave -137.16 and -164.97 dBc/Hz at the typical corner from a preset of 2362.79 V, with the filter resistor at 59 % of 1 kHz and the core's pfet source and nfet at 75 and 24 % of 1 MHz (1,396 CPU s, 2.1 million time points). The bench refuses a shared ISF that is missing, was saved at another corner, or was measured on an extraction whose digest differs from ``build/extracted_merged/pierce_xo.spice``, and the run then fails. ``tests/test_shared_isf.py`` holds the scaling part by part, a white source's 6.02 dB for half the swing, and the file's refusals.

``make isf-shared-check`` holds the shared form to full ISFs: it runs the ``osc`` bench through ``signoff sim`` with ``--full-isf`` at slow_low_cold, slow_high_cold and fast_high_hot and in 5 samples at the typical corner, and writes its report, ``doc/isf_shared.rst``. It exits 2 where the two figures lie more than 0.5 dB apart at 1 kHz or 1 MHz.

Before the check was built, the same scaling was tried on the full ISFs that ``milcos isf`` had saved at the four corners of the results above (2026-12-20, default relative tolerance), each combined with that corner's own noise bench (a scratch script on the saved files, 2026-12-21). The typical ISF scaled by amplitude and carrier read as follows against each corner's own.

.. list-table::
   :header-rows: 1

   * - Corner
     - 1 kHz shared / full (dBc/Hz)
     - 1 MHz shared / full (dBc/Hz)
   * - slow_low_cold
     - -138.37 / -139.07
     - -165.39 / -164.08
   * - slow_high_cold
     - -138.39 / -139.15
     - -165.34 / -164.17
   * - fast_high_hot
     - -135.01 / -133.74
     - -163.99 / -165.83

Three forms were tried on those files, as attempts at a shared form within 0.5 dB:

1. Amplitude and carrier alone (the table): 0.7 to 1.3 dB off at 1 kHz and 1.2 to 1.8 dB at 1 MHz, in opposite senses at the slow and the fast corners.
2. The corner's own short-term parts in place of the scaled ones moved 1 MHz to within 0.13 dB (-163.97 against -164.08, -165.96 against -165.83), so the floor rests on XOUT's own response after a pulse, which does not scale with the swing. 1 kHz did not move.
3. The corner's own AM to PM coefficients K and kappa (K is -2,809 rad/s per ln(amplitude) at slow_low_cold, -6,798 at fast_high_hot and -5,639 at typical) made 1 kHz worse (-136.42 against -139.07 at slow_low_cold), and the corner's own immediate part alone overshot (-140.47). The close-in figure is the small difference of the immediate and the AM to PM parts (see the independent checks), so no simple scaling of one of them holds it.

The shared form therefore stays scaled by amplitude and carrier, and its error at each corner is what ``make isf-shared-check`` reports; where it misses, the miss stands in ``signoff/pending`` with its figures.

``make isf-shared-check`` on 2026-12-21, with the shared ISF above, gave the report below. At the typical corner and in all five samples the shared form lay within 0.45 dB of each run's own ISF at both offsets. At slow_high_cold and fast_high_hot it missed by 0.9 dB at 1 kHz and 1.2 to 1.7 dB at 1 MHz, as the saved files had foretold, and at slow_low_cold the full ISF refused its 14 us record, whose slowest mode was 4.74 us, so that corner gave nothing to compare. The shared form's figures at the extreme corners are therefore listed as ``milcos:check:isf_shared``. They are printed for what they are, and the rows that read them wait for CLKOUT anyway. The command stopped with an error when it read the failed run at slow_low_cold. It now reports such a run as a miss, and the report below was written from the nine runs' logs by its own report function after that change.

A first run of the check, with the ISF deck still at a tolerance of 1e-4, lost every run to sign-off's 30-minute limit on a machine shared with other runs, so the check's copy of the configuration now multiplies sign-off's time-outs by 4. A second run at that tolerance was stopped after its corners, once the deck's tolerance was found to spoil the fit (below).

The typical corner's own run scales the ISF by ratios near 1, so there the shared form is the full ISF.

.. include:: isf_shared.rst

Budget
------

The shared ISF costs one ``milcos isf --jobs 2`` at the typical corner in ``make test``, in place of the ISF sessions that the ``osc`` bench ran at that corner before. Each run's noise bench takes about 1 CPU s of ngspice (``noise_cpu_s``) and its combination about 3 CPU s of Python. One session of all 32 pulses fitted a slowest mode of 5.6 us on the filtered block, which its 14 us record cannot hold, while two sessions fit 2.7 and 2.8 us.

The ISF sessions run at ngspice's default relative tolerance, while the ``osc`` passes run at 1e-4 (the osc notes). The runs of a session must take the same time steps, so that their integration errors cancel in each step. With the sessions at 1e-4 (from 2026-12-20 to 2026-12-21) the step control parted the runs after the pulses: at the typical corner, from the same settled preset of 2362.79 V, the fit residual rose from 7.0e6 to 1.3e8 rad/C at XIN and from 1.3e5 to 1.2e8 rad/C at XOUT, XOUT lost its slow mode, K moved from -5,642 to -5,404 rad/s per ln(amplitude), and ``pn_xout_1k`` from -137.16 to -133.47 dBc/Hz (``milcos isf --corner typical --jobs 2``, 2026-12-21, once with each deck). 1 MHz moved by 0.13 dB. The ``osc`` bench's typical figures of 2026-12-20 at 1e-4 (-136.9 and -165.2 dBc/Hz, 1,403 CPU s) came from such sessions. The filtered gate drifts at the default tolerance (the osc notes), but it drifts alike in every run of a session, and the zero-charge pair still agreed within 1e-11 fs.

Limits of the method
--------------------

- The ISF of XIN is read as the mean of its sessions' slow modes, which differ by a few percent between sessions.
- At slow_low_cold the part that one mode leaves in long records grows with the record, which no mode of the circuit does, so the figures there rest on the 14 us record.
- Away from the typical corner the figures in sign-off come from the shared ISF, whose error there is what ``make isf-shared-check`` reports.
- The AM to PM coefficients come from runs 5 % off the steady amplitude. On the filtered block at the typical corner, runs 1 % and 2 % off gave K within 0.23 % of it (-5,651 and -5,646 against -5,639 rad/s per ln(amplitude), a scratch run of the same session deck on 2026-12-20), so the step's size does not move K.
- Noise from the harmonics of the carrier is taken at the carrier's own density.
- The short-term part's slow tails are fitted with the crystal's slowest mode. Their weight at 1 MHz is small.
- The transient noise check plays stationary white noise into XOUT alone, so it holds the ISF and the sum but not the devices' modulation over the cycle, which rests on the tables.
- The DC current check reads its window 10 to 18 us after the switch, so it weights the AM to PM part of the mean by about a tenth. That part rests on the two AM to PM runs.
- Inside the design crystal's 1/f^2 region the ISF reads 3.1 dB under transient noise (``make isf-long``), where the prediction rests on the AM to PM part.
