Design review
=============

The plan was reviewed twice before the blocks were built. In the first review three
reviewers worked concrete cases by hand, with small loop models and short ngspice runs on
the kit's hv models (R1 to R6). The second review read the plan and the specification
only, and we ran the shortest simulation that shows each of its cases
(S1 to S3, runs in ``study/second_review``).

Every row names the test or run that covers it. A row whose part is not built yet says
so, names the step of the plan that adds the cover, and has an ``unbuilt:`` row in
``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - At 6.25 kOhm the follower drives 2 pF plus Cf in series with Cin, so its pole
       sits near 90 MHz against a 27 MHz crossover. With Cf chosen for Q, the margin is
       52 degrees with that pole alone, 49.5 degrees with a 600 MHz fold pole and about
       45 degrees at fast_hot.
     - high
     - Cf of each setting is chosen for at least 58 degrees in the loop model at
       fast_hot, with the follower pole under its real load, the fold and mirror poles
       and the switch resistance. The follower is sized against the 6.25 kOhm crossover.
       The plan put Cf at 2.2, 1.4, 0.9 and 0.57 pF. The sizing tool gives 2.96, 1.48,
       0.91 and 0.60 pF with a smaller follower current (``doc/sizing.rst``).
     - ``tests/test_loop.py`` holds the solver to the hand-worked case (52.2 degrees,
       49.6 with the 600 MHz fold pole) within 1 degree. ``make size`` sizes every
       setting for 58 degrees at every corner in the model, and
       ``tests/test_sizing.py`` checks the committed figures. The ``pm_6k25`` rows at
       three corners and 40 samples come with the loop bench (step 6).
   * - R2
     - vref reaches the input as strongly as the amplifier noise. An unfiltered diode
       stack gives 12 to 20 nV/rtHz against the 5.4 nV/rtHz allowed, so the 50 kOhm
       noise fails. A 40 pF filter meets noise but recharges too slowly for wake-up and
       start-up.
     - high
     - The filter capacitor is held through power-down by a series switch, and a
       start-up window precharges it after a cold start. It is sized for noise at
       fast_hot with the stack, its mirror and the reference core. S1 and S2 change how
       the window is started and fed.
     - Partly covered. ``kakrxsizer.noise`` carries a vref term through
       ``|1/Rf + j 2 pi f Ct|`` with the 5.4 nV/rtHz share, and the sizing meets its noise
       target with it (``tests/test_noise.py``, ``doc/sizing.rst``). The ``noise_50k``
       and ``startup_ready`` rows and a schematic run of vref recovery come with
       ``tia_bias`` (step 4).
   * - R3
     - A start-up device too weak to restart the reference still passes the wake row,
       because ``out`` holds its value through power-down and the final value equals the
       held one. A mismatch sample whose bias never restarts passes the same way.
     - high
     - ``pd`` pulls ``out`` to vss. The wake figure is measured against the value
       settled before power-down, and a run that never settles reports its whole
       remaining time. A second fault entry for the weak start-up device must fail
       ``startup_alive``.
     - Not yet covered. The two start-up fault entries and a test of the settling
       measure on a waveform that never settles come with the wake bench (step 4).
   * - R4
     - A fault patched into ``design/tia.toml`` is undone when the fault build re-sizes.
       If it does not re-size, the layout moves and the schematic does not, so LVS
       fails before the named row is reached.
     - high
     - ``make schematic`` writes the schematic parameters and the layout generator's
       input from ``design/tia.toml`` and never re-sizes. ``make size`` writes
       ``build/design/`` only, and a ``[[rebuilt]]`` entry holds the committed file
       equal to the freshly sized one. Fault builds run
       ``make schematic netlist layout``.
     - ``tests/test_schematic.py``: a changed size reaches ``xschem/tia_fb.sch``,
       ``xschem/tia_amp.sch`` and ``build/layout/tia_fb.params.tcl``, the design file is
       left as it was, and a missing, garbled or mistyped design file stops
       ``make schematic``. The ``[[rebuilt]]`` entry of ``signoff/tia.toml`` runs in
       every sign-off run. The fault entries come with their benches.
   * - R5
     - The capacitor fault names ``spec:pm_*``, which is no row. Without ``cc`` the
       6.25 kOhm margin is about -7 degrees, which a phase read in (-180, 180] reports
       as 353 degrees, so it passes.
     - medium
     - The fault names ``spec:pm_50k`` (18 to 25 degrees without ``cc``). The loop bench
       unwraps the phase before it reads the margin, and a second entry for
       ``spec:pm_6k25`` comes with it.
     - ``tests/test_loop.py`` tests the margin measure of the solver with loops just
       either side of 0 and of 180 degrees of margin, and one that lags by 187 degrees
       and must read -7. The loop bench and the two fault entries come in step 6.
   * - R6
     - The ``tia`` sign-off run was estimated at 55 core-minutes, because the wake bench
       simulates four copies on 40 samples.
     - medium
     - Each bench has a time budget per run, the wake bench takes no fixed maximum step
       through power-down, and CI prints the time of the whole run.
     - ``make signoff`` prints the time of ``signoff run signoff/tia.toml``, which
       ``.ci/run`` shows. The benches and their budgets come in steps 3 to 6.
   * - S1
     - The vref window opens at the release of ``pd``, but the reference that feeds the
       stack restarts only 0.5 us later. After a burst, the bypass puts the held
       capacitor on an unfed stack, which drains it by 97 to 122 mV in 0.3 us against
       a 13 mV band, and vref is ready after 1.84 to 2.08 us. From cold, the window does
       nothing and vref is ready after 3.3 to 4.7 us.
     - high
     - The window and the closing of the hold switch start from a signal that the
       reference current is established, never from ``pd``. The hold switch closes
       about 0.1 us after the stack has settled, and a held capacitor reconnects
       through the filter resistor without the bypass. With this order vref was ready
       0.53 to 0.54 us after release.
     - Not yet covered. The rule belongs to ``tia_bias`` (step 4), where the wake and
       start-up benches check the order of events at all three corners.
   * - S2
     - Charging 20 pF in 0.3 us needs about five times the normal stack current, and
       the same two devices then sit 165 to 202 mV above the final vref. Through a
       0.5 us filter that error takes about 1.3 us to settle into 13 mV, on every
       wake-up. With the stack widened, 87 uA is still too little because the worst
       case needs 107 uA, and vref was ready only after 1.5 to 3.5 us.
     - high
     - During the window, parallel stack units are switched in at the ratio of the added
       current, so the stack voltage stays at its final value. The boost current is sized
       for slow_cold (the highest vref and the largest capacitor) with a factor of two in
       hand. A widened stack at 200 uA was ready after 0.69 to 0.77 us.
     - Not yet covered. The rule belongs to ``tia_bias`` (step 4).
   * - S3
     - The charge-pump OTA works as a unity-gain follower, but no row or bench checks
       its stability. With 100 uS into 1 pF and internal poles at 16 and 20 MHz, the
       loop crosses at 11.3 MHz with 26 degrees of margin, and every OTA row still
       passes.
     - high
     - The cascode and mirror poles are placed at least 2.1 and 2.7 times above the GBW
       with 1 pF. The project's own configuration gets a check of the unity-gain phase
       margin, at least 50 degrees with 1 pF over vcm from 0.9 V to 3.0 V at every
       corner, with one closed-loop step as its comparison.
     - Not yet covered. The check comes with the OTA sizing (step 7).
