Simulation budget
=================

Every bench is budgeted in ngspice time points, because the time points a run takes do not depend on the machine, while the rate at which they are computed does. The rate below was measured on the first extracted cell, and every budget here follows from it.

Measured rate
-------------

``make timing`` runs ``benches/timing_core.sp`` on the extracted ``pierce_core`` and ``load_caps``, with the design crystal's BVD model, a witness arm, a 20 uA testbench bias and 1 pF on each pin. It simulates 100 us at the typical corner with trapezoidal integration, on one thread, at a maximum step of 0.2 ns and of 0.1 ns. The crystal is preset through a source in series with Cm, which holds 1600 V and drops to 0 V at the first time point.

The figures below are from ``make timing`` on 2026-12-19, on this project's 8-core machine with ngspice 45, sky130A's combined model library and the design point of that day. The merged netlist is our own extraction (``milcos extract``), which sign-off simulates. The unmerged one is the same extraction with one instance per finger, as sign-off's own extraction writes it (``milcos extract --unmerged``).

.. list-table::
   :header-rows: 1

   * - Netlist
     - Maximum step
     - Time points
     - Model loading
     - Transient
     - Points per second
   * - merged (5 MOS instances)
     - 0.2 ns
     - 500,024
     - 0.2 s
     - 39.6 s
     - 12,600
   * - merged
     - 0.1 ns
     - 1,000,023
     - 0.4 s
     - 75.5 s
     - 13,300
   * - unmerged (54 MOS instances)
     - 0.2 ns
     - 500,024
     - 0.3 s
     - 282.5 s
     - 1,770
   * - unmerged
     - 0.1 ns
     - 1,000,023
     - 0.4 s
     - 508.8 s
     - 1,970

The two netlists differ only in how the fingers are written, so the factor of seven in rate comes from the number of BSIM4 instances. Every extra transistor of the whole block will therefore slow the benches. The plan assumed about 50,000 points a second, four times faster than the merged core alone.

Loading the models takes 0.4 s a run, because the decks include the model files of a corner directly, as sign-off's own decks do. Reading the same files through the combined library's ``.lib`` sections is many times slower, so the project's decks never use it.

The witness arm kept 0.7576 of its swing between the first 2 us and the window from 90 to 100 us at both steps. Its own Rm predicts exp(-90 us / 324 us) = 0.7575, so neither step adds visible damping.

Tables and short benches
------------------------

``make tables`` builds the gm/ID tables in seven ngspice runs, one for each process and temperature of the specification's corners, side by side. On 2026-12-19 it took 17.6 CPU seconds of ngspice and 2.3 s of Python, 4.4 s of wall time on this machine, within the 3 CPU minutes that the tables may take. The ``nr`` bench is a DC and AC run with a 20 us start-up transient, about 1.3 CPU seconds on the schematic, so its 43 sign-off runs take about a minute (``signoff sim signoff/pierce_xo.toml nr --schematic`` took 57 CPU seconds and 12 s of wall time on 2026-12-19). The proof of ``tests/test_proof.py`` runs 30 such benches on the core alone and spends most of its 40 s in the tool's own search for the bias points. Its block comparison runs nine benches and nine PTAT sweeps on the extracted block in 10 s (both on 8 cores, 2026-12-20).

Budget
------

CI must finish within 60 minutes on 2 cores, which is 120 CPU minutes. The whole extracted block computes about 3,400 time points a CPU second with the crystal oscillating, a quarter of the core's rate above, because its PTAT adds transistors. The ``osc`` row below is measured, and the other rows are budgets at that rate plus 0.4 s of loading a run. Runs are 13 corners and, for binding rows, 30 mismatch samples at the typical corner.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs in CI
     - Per run
     - CPU minutes
   * - ``nr`` (DC and AC)
     - 103, and 26 for two faults
     - 20 us start-up transient
     - 3
   * - ``stability`` (AC, loop broken at ``pgate``)
     - 103, and 13 for one fault
     - two AC sweeps of 500 points
     - 3
   * - ``osc`` settling (measured)
     - 43
     - two or three passes of 80,000 points, 49 to 100 CPU s
     - 51
   * - ``osc`` phase-noise injections (measured)
     - 1, at the typical corner
     - 1,380,000 points, 249 CPU s
     - 4
   * - ``startup`` (early stop, 1 ns step)
     - 13
     - 2,000,000 points
     - 128
   * - ``psrr``
     - 1
     - 1,500,000 points
     - 7

The ISF method needs six runs of 40 us in one session (1,200,000 points at 0.2 ns) and two AM to PM runs of 16 us (160,000 points), after ``osc`` has settled the block. ``signoff sim signoff/pierce_xo.toml osc --corner typical --samples 0`` on 2026-12-20 counted 1,382,300 points and 249 CPU s for them, against 29 CPU s for the settling itself, so the phase noise costs about nine times the steady figures. The 43 ``osc`` runs as budgeted before it had about 240,000 points a run left, so the ISF runs only at the typical corner in sign-off. Running it at all 43 would add about 180 CPU minutes. ``make isf ISF_CORNER=NAME`` runs it at any corner, and ``milcos isf --jobs 4`` at the typical corner took 727 CPU s and 4 min 16 s of wall time on 2026-12-20, since each of its four sessions repeats the 10 us bias settling.

Checks of the ISF
-----------------

``tests/test_isf_checks.py`` runs in CI and repeats the ISF at the typical corner in one session, then its transient noise runs and its DC current session side by side. On the design crystal that is about 1.2 million points for the ISF and 1.3 million for the checks (two 50 us noise runs and six 28 us DC runs). The low-Q crystal needs one 16 us ``osc`` pass, its ISF session and two 310 us noise runs, about 4.3 million points. Run alone on 2026-12-20 the test file took 1,283 CPU s (user and system) and 15 min 42 s of wall time on 8 cores shared with another run.

For the same circuit and band, the ISF prediction and the transient noise runs cost as follows. The ISF's cost includes the settling, its injection sessions and the AM to PM runs. The transient's cost is that of its noisy and quiet runs, which also need the ISF's steady preset.

.. list-table::
   :header-rows: 1

   * - Case
     - ISF
     - Transient noise
     - Transient over ISF
     - Transient against ISF
   * - low-Q crystal, 50 to 250 kHz, ``milcos isf-check --jobs 4``
     - 568 CPU s, 3.36 million points
     - 357 CPU s, 2.10 million points
     - 0.63
     - -0.21 dB
   * - design crystal, 650 Hz to 2.25 kHz, ``make isf-long JOBS=5`` (four 5 ms records)
     - 877 CPU s, 4.27 million points
     - 23,537 CPU s, 125 million points
     - 26.8
     - +3.10 dB

The ISF gives the whole curve from 100 Hz to 10 MHz, for every source of the block, at once. A transient record gives one band for one injected source, and the band's offset sets its length, so below a few kHz it costs tens of times the ISF.

With the ISF's checks added, ``.ci/run`` on a fresh clone on 2026-12-20 took 4,014 CPU seconds (67 CPU minutes, about 34 minutes on 2 cores) for ``make test``, of which the 43 ``osc`` runs took 1,864 CPU s and their ISF runs 250 CPU s. That run shared the machine's cores with ``make isf-long``, so its wall time of 1,804 s says little. Before the checks, with the ISF runs at the typical corner, ``make test`` took 3,106 CPU seconds (52 CPU minutes) and 596 s of wall time on 8 cores, of which the 43 ``osc`` runs took 2,371 CPU s and their ISF runs 311 CPU s. An earlier ``make test`` without the ISF took 69 CPU minutes on 2026-12-20, about 35 minutes on 2 cores. The 51 CPU minutes that it left, spread over the 43 ``osc`` runs, came to about 240,000 points a run for the 128 injections of the ISF method (32 phases, +q and -q, at XIN and XOUT), nine cycles an injection. That is why the injections fit the slow bias modes out instead of waiting for them, and why the ISF runs at the typical corner only. The ``startup`` bench as planned, 2,000,000 points at 1 ns in 13 runs, would take 128 CPU minutes alone at this rate, so it cannot run in CI whole. Until the benches fit, the 2-core overrun stands as an item in ``signoff/pending``.
