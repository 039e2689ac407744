Design review
=============

The plan was reviewed twice before the blocks were built. In the first review three
reviewers worked concrete cases by hand, with small loop models and short ngspice runs on
the kit's hv models (R1 to R6). The second review read the plan and the specification
only, and we ran the shortest simulation that shows each of its cases
(S1 to S3, runs in ``study/second_review``). The bias section of the plan was
changed after it, and a review of that change gave B1 to B3. Two repairs of vref over
mismatch were reviewed each by a fresh reviewer who read the specification, the plan and
the proposal: a window that runs only for an empty capacitor (V1 to V8, not built) and
rppd in the sources of the stack feed and the boost (D1 to D7, built). The own check that
runs the wake runs stopped by ngspice again, and the free steps of the wake bench through
power-down, were reviewed the same way (W1 to W8). So was the sign-off of the extracted top
cell, with its merged-finger netlist, KLU, the builds of the faults and the stand-in for a
stopped corner run (T1 to T8).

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
       ``tests/test_sizing.py`` checks the committed figures. ``benches/loop.sp`` measures
       the ``pm_*`` rows at three corners and on 40 samples (``doc/tia_results.rst``), and
       ``tests/test_small_signal.py`` holds the model's margin and bandwidth of every
       setting to the benches within 20% and the 6.25 kOhm margin to the closed loop of
       the ac bench within 7.5 degrees.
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
     - Partly covered. ``kakrxsizer.bias`` sizes ``CF`` for 5.4 nV/rtHz of vref noise at
       2 MHz and fast_hot from ``.noise`` of ``tia_bias``, and ``kakrxsizer.noise``
       carries that figure through ``|1/Rf + j 2 pi f Ct|`` (``tests/test_noise.py``,
       ``doc/sizing.rst``). The ``startup_ready`` row runs on the schematic of ``tia``
       at three corners. The ``noise_50k`` rows come with the noise bench (issue 9).
   * - R3
     - A start-up device too weak to restart the reference still passes the wake row,
       because ``out`` holds its value through power-down and the final value equals the
       held one. A mismatch sample whose bias never restarts passes the same way.
     - high
     - ``pd`` pulls ``out`` to vss. The wake figure is measured against the value
       settled before power-down, and a run that never settles reports its whole
       remaining time. A second fault entry for the weak start-up device must fail
       ``startup_alive``.
     - ``benches/settle.py`` measures against the value settled before power-down and
       gives a waveform that never settles its remaining time
       (``tests/test_settle.py``). The fault entries ``weak_startup_wake`` and
       ``weak_startup_alive`` of ``signoff/tia.toml`` plant a start-up device 20 times
       longer than sized and must fail ``wake_50k`` and ``startup_alive``.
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
       and must read -7. ``benches/margin.py`` unwraps the loop bench's phase, and
       ``tests/test_margin.py`` holds it to a loop that lags by 181 degrees at its
       crossing (-1 degree). The fault entries ``cc_removed`` (``spec:pm_50k``) and
       ``cc_removed_6k25`` (``spec:pm_6k25``) run in every sign-off run.
   * - R6
     - The ``tia`` sign-off run was estimated at 55 core-minutes, because the wake bench
       simulates four copies on 40 samples.
     - medium
     - Each bench has a time budget per run, the wake bench takes no fixed maximum step
       through power-down, and CI prints the time of the whole run.
     - ``make signoff`` prints the time of ``signoff run signoff/tia.toml``, which
       ``.ci/run`` shows. The benches now start from a guided DC operating point, with
       no settling lead-in, and take 9, 51 and 24 to 28 s a run (``op``, ``wake``,
       ``startup``, ``doc/sizing.rst``) against their 1, 10 and 10 s. The wake bench
       holds its steps to 20 ns through power-down too, because ngspice applies one
       step limit to the whole run (``doc/cells.rst``). The plan has since replaced the
       budgets per run by the measured costs and 35 minutes on two cores for the whole
       sign-off run of the TIA, and the run times of ``doc/sizing.rst`` fall within it.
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
     - The window starts from ``ready``, which ``tia_bias`` takes from a copy of the
       reference current, through a reset delay of 0.3 us (``doc/cells.rst``). The wake
       and start-up benches check the order of events at three corners, and the wake
       bench on 40 samples.
   * - S2
     - Charging 20 pF in 0.3 us needs about five times the normal stack current, and
       the same two devices then sit 165 to 202 mV above the final vref. Through a
       0.5 us filter that error takes about 1.3 us to settle into 13 mV, on every
       wake-up. With the stack widened, 87 uA is still too little because the worst
       case needs 107 uA, and vref was ready only after 1.5 to 3.5 us.
     - high
     - During the window, parallel stack units are switched in at the ratio of the added
       current, so the stack voltage stays at its final value. The boost current is sized
       at every corner for a precharge from 0 V to within 5 mV of vref, the exponential
       approach above the units' knee included, with 1.25 in hand in time. A widened
       stack at 200 uA was ready after 0.69 to 0.77 us.
     - The units are switched in at the ratio of the boost, and the ratio is sized to
       precharge the capacitor within 5 mV of vref in the window at every corner
       (``kakrxsizer.bias``, ``tests/test_wake.py``). The ``dv_vref_mv`` rows check the
       held case on the wake bench, and ``t_ready_ramp`` and ``startup_ready`` the cold
       case on the start-up bench.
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
   * - B1
     - The start-up device stayed on through the window and raised every mirrored
       current by about 1.7 times, so the stack sat about 44 mV high, and the window pulled
       the held capacitor onto it. The ready copy also carried the start-up current, so
       ready could fire before the core ran.
     - high
     - ``MSU`` is a follower from ``vdd`` into ``na`` whose gate is pulled down by
       ``MSS`` once ``na`` carries the core's current, so it turns itself off as the
       reference comes up, and ``MSH`` keeps the core dead without it. The ready copy
       ``MPR`` mirrors ``pb``, which ``MSU`` does not drive. The window opens 0.55 us
       after ready. The rows ``dv_vref_mv`` and ``dv_vref_mv_mc`` of ``signoff/tia.toml``
       hold vref at the end of the window within 4 mV of its value before power-down.
     - The ``dv_vref_mv`` rows (see B2 for the mismatch samples), the ``wake`` rows, and
       the two weak start-up fault entries, which both fail as they must in the sign-off
       run of 2026-12-20.
   * - B2
     - Skew between the boost and the bypass moves a held capacitor by 12 mV for 2 ns.
       A unit switch of 200 Ohm leaves the boosted stack 34 mV high.
     - medium
     - The boost and the units come on at ``d1``, and the hold switch and the bypass close
       at ``d1s``, 0.25 us later, because the boost dumps the charge on the drain of
       ``MPB`` into ``vbx`` and lifts it by about 0.4 V. The bypass opens at ``d2`` and the
       boost and the units go at ``d2s``, 35 ns later at typical and 29 ns at fast_hot.
       The unit switch ``MU`` sits on the ``vss`` side with 19.5 Ohm at slow_cold from
       the tables (``make size``).
     - Partly covered. The ``dv_vref_mv`` row is met at three corners (1.46 mV at most in
       a local run of 2026-12-20, read from the end of the window on). On the mismatch
       samples the window sets vref to the units, whose error came mostly from the boost
       against the stack feed (3.95 mV standard deviation estimated, 4.10 mV over the
       samples). With the source resistors of D1 to D7 the 35 samples that ngspice
       finished held 1.35 to 3.66 mV. The row stays in ``signoff/pending`` while five
       samples stop in ngspice.
   * - B3
     - The start-up case with ``pd`` low during the supply ramp, measured from the end of
       the ramp, can give a negative figure at fast_hot.
     - medium
     - ``t_ready_ramp`` is measured from the start of the 1 us ramp and has its own row
       with a maximum of 3 us. With a start delay of 0.1 us the window of that case ended
       while the reference still settled from the ramp, vref was left 20 to 30 mV high
       at fast_hot, and the figure came to 3.3 to 5.4 us in schematic runs. The start
       delay is therefore 0.3 us.
     - The ``t_ready_ramp`` row at three corners on the start-up bench, met with 1.90 us
       at most in the sign-off run of 2026-12-20.
   * - V1
     - A held vref between the detector's threshold (about 0.8 V) and 1.3 V latches
       "charged", no window runs, and vref recovers only through ``RF`` times ``CF``
       (6.7 us). A ``pd`` pulse inside a cold window or leakage over a long power-down
       lead there.
     - high
     - Not built. The window stays on every release, and the units were brought to the
       stack by source resistors instead (D1 to D7).
     - None, the detector was not built.
   * - V2
     - With no window, the charge of the amplifier's input, of the hold switch and of
       the filter resistor's node lands on the held vref with nothing to correct it.
     - high
     - Not built, as V1.
     - None.
   * - V3
     - A ``pd`` pulse shorter than the delays' reset inside a cold window flips the latch
       and aborts the window for good.
     - medium
     - Not built, as V1.
     - None.
   * - V4
     - The latch is bistable at the DC operating point of the benches.
     - medium
     - Not built, as V1. In a trial netlist the operating point of the cell alone failed
       with guesses for the latch alone, and converged with every logic node guessed.
     - None.
   * - V5
     - In the ramp with ``pd`` low the weak pull-up may not lift the detector's output
       before the start delay ends at slow_cold, so an empty capacitor is taken for a
       charged one.
     - medium
     - Not built, as V1.
     - None.
   * - V6 to V8
     - Contention of the reset with the keeper, a slower fourth series PMOS in the boost
       and bypass gates, and a threshold that moves with corner and mismatch.
     - low
     - Not built, as V1.
     - None.
   * - D1
     - ``pk`` now falls 2.35 V after the release through 1/gm plus R of its diode, so the
       feed may not have settled when the window closes, first at slow_cold.
     - high
     - The ready delay and the start and lead delays stay as they were; the benches
       decide.
     - The ``dv_vref_mv`` rows and the ``wake`` rows on the schematic at three corners
       and 40 samples, and ``t_ready_ramp``.
   * - D2
     - Switching ``MPB`` moves its source by 1 V and kicks ``pk`` through its gate, and
       ``pk`` recovers slowly, so every sample sees the same shift of vref.
     - high
     - ``MPB`` stays on, and the NMOS ``MBD`` on ``boostb`` steers its current to
       ``vss`` outside the window, overlapping ``MBS`` at each edge. Without it the first
       run took 15 mV off vref and gave 2.3 us of wake-up at fast_hot.
     - The same rows as D1.
   * - D3
     - In the 1 us ramp with ``pd`` low the feed reaches its current only near 2.8 V of
       supply at slow_cold, so the window can end with ``CF`` low.
     - medium
     - None beyond D1.
     - ``t_ready_ramp`` at three corners.
   * - D4
     - The headroom of the degenerated sources was given at typical only.
     - medium
     - Checked at the operating point of ``tia_bias`` at each corner: ``MPS`` keeps 0.80
       to 1.10 V from drain to source against a saturation voltage of 0.22 to 0.31 V,
       ``MPB`` 2.1 to 2.4 V outside the window, and the ``pk`` sink ``MNK`` 0.76 to 1.01 V
       against 0.12 to 0.16 V. In the window the drain of ``MPB`` follows ``vbx`` to about
       vref, about 1 V below its source, which was not simulated apart.
     - A run of the cell outside the benches on 2026-12-20; no check of our own holds it.
   * - D5
     - The estimate covers random error only, and 0.99 mV at fast_hot leaves no margin.
     - medium
     - The tool sizes for 1.0 mV at every corner as the specification's repair asks; the
       systematic part is what ``dv_vref_mv`` measures at the corners.
     - The ``dv_vref_mv`` rows, and ``study/vref_mismatch`` for mean and spread apart.
   * - D6
     - ``RSF`` adds noise of its own, and the smaller ``CF`` lets more of the stack's
       through.
     - low
     - ``make size`` sizes ``CF`` from ``.noise`` of the whole cell, source resistors
       included: 3.3 nV/rtHz at 2 MHz and fast_hot against 5.4.
     - ``make size`` and the noise bench (issue 9).
   * - D7
     - About 14,000 um2 of rppd is added against the area row.
     - low
     - Left to the floorplan of step 5. The committed sizes add about 17,000 um2 of rppd
       and remove one cap_cmim square of 888 um2.
     - The stretch area row once ``tia`` is laid out.
   * - W1
     - The stopped runs are found by the text of the stop, so a sample that signoff voided
       for another reason, or whose log is cut short, would be neither measured nor run
       again, and a row would rest on fewer than 40 samples.
     - high
     - ``kakrxsizer rerun`` requires a run of every sample from 1 to 40, and each must
       either hold the stop or the post script's figure for every row. A run that is
       neither, any other failure line and a stop in a corner run fail the build.
     - ``tests/test_rerun.py``: a missing sample, a finished run without figures or with
       one figure only, a failure line, a stopped corner run.
   * - W2
     - The reruns take a hard step limit where the finished samples took the bench's steps,
       and ``dv_vref_mv`` of the worst finished sample is 3.65 mV against 4 mV, so a step
       bias of a few tenths of a millivolt matters.
     - high
     - Every rerun also runs the finished sample nearest to a limit again at 14 ns and
       fails unless it gives its own figures back within 2% and 0.2 mV. In the local run
       of 2026-12-20 on commit 2bbf28f this was sample 11, at 3.650 mV in signoff and
       3.662 mV at 14 ns. The limits of 10 and 5 ns are not held to a finished sample,
       because no stop has needed them yet.
     - ``tests/test_rerun.py``: the nearest sample in either order, and a figure just inside
       and just past each agreement.
   * - W3
     - An equal first row proves only the parts that set the operating point. Mismatch of
       the switches and the window, which set ``t_wake`` and ``dv_vref``, does not show in
       it.
     - medium
     - The rerun deck is signoff's own with only the step limit changed, and the vref of
       each copy must agree with the stopped run's within 0.5 mV up to 50 ns before the
       stop. The four reruns of that run agreed within 0.25 mV. A run stopped at the
       assertion of ``pd`` has only its operating point to compare.
     - ``tests/test_rerun.py``: a vref just under and just over 0.5 mV away.
   * - W4
     - Every later stop with the same text would be booked against the simulator, including
       one that a real fault causes, such as a logic node that chatters.
     - medium
     - The rows keep their keys, and only their reasons start with ``tool:``, as the
       project's rules ask. The check fails a stop that falls outside 0.5 us after the
       assertion and 1.5 us after the release of ``pd``, where the traced stops fall. The
       node that ngspice names is not checked, because it is the first free node of the
       matrix and not the cause (``doc/cells.rst``).
     - ``tests/test_rerun.py``: a stop in the hold, a log without a time, and stops in
       both edges.
   * - W5
     - A stand-in is only needed if no setting of the deck lets signoff's own run finish.
     - medium
     - Tried in the deck: Gear and trapezoidal integration (trapezoidal stopped at typical on
       2026-12-20), ``itl4`` of 6 and 30, ``gmin`` of 1e-10, 10 fF from every node, limits
       of 10, 14 and 20 ns, free steps and two kinds of pacing (``doc/cells.rst``). Looser
       tolerances were not tried, because the issue rules out simulator tolerances as the
       fix. The check reads its limits from the limits file and our configuration.
     - The table of attempts in ``doc/cells.rst``.
   * - W6
     - Nothing showed that the stand-in fails on a miss, another sample or a missing one.
     - medium
     - Each is a test with planted run folders.
     - ``tests/test_rerun.py``.
   * - W7
     - The rerun figures are printed only, and a datasheet built from signoff's figures
       would give the worst of 36 samples without saying so.
     - medium
     - ``doc/tia_results.rst`` gives the rerun figures of its run. The datasheet is not
       built yet, and its pending row says that it must mark these two rows.
     - ``unbuilt:view:datasheet`` in ``signoff/pending`` (step 8).
   * - W8
     - The stop rate and the margins were measured before the free steps, and the reruns
       appear in no time budget.
     - low
     - Both were measured again with the free steps: 4 stops in 40 samples and at most
       0.503 us and 3.65 mV on the 36 that finished, in the sign-off runs of commits
       6470dd4 and 2bbf28f. The reruns took 81 s of the CI run of commit 6470dd4 on two
       cores, inside ``make signoff``, whose time ``.ci/run`` prints. The step sizes were
       counted at typical only.
     - The time of ``signoff run signoff/tia.toml`` that ``.ci/run`` prints, against the
       plan's 35 minutes on two cores.
   * - T1
     - The stand-in first tried a 14 ns step limit, at which the typical wake run of the
       extracted ``tia`` never opens the vref window (``t_wake`` 0.61 to 0.81 us,
       ``dv_vref_mv`` 30.9 mV), and a failed check of the step could have been excused by
       the pending list.
     - high
     - A check that does not give its own figures back always fails, whatever the pending
       list holds, so a shorter step that takes another path fails the build. A ladder
       from 5 ns was tried on commit 6874ba0: sample 19 made again at 5 ns parted from its
       stopped run by 0.505 mV of ``vref_12k5`` at 10.78 us, past the 0.5 mV that tells
       two samples apart, so the ladder stays at 14, 10 and 5 ns until that test is set
       for the extracted netlist. In the run of that commit, sample 10 made again at 14 ns
       gave its own figures back. A figure of the times the bypass opens and closes,
       against which a stand-in's events could be held, is not built.
     - ``test_a_check_that_misses_fails_whatever_the_pending_list_holds`` in
       ``tests/test_rerun.py``, the runs in ``doc/tia_results.rst``, and
       ``unbuilt:case:window_events`` in ``signoff/pending`` (step 8).
   * - T2
     - A miss of a row that ``signoff/pending`` holds fails nothing, so a later change that
       made a held row worse would pass.
     - high
     - Only rows held by exact name are excused. Holding the recorded figure of each held
       row and failing when it grows is not built.
     - ``test_command_fails_on_a_miss`` and ``test_a_miss_of_a_row_in_the_pending_list_fails_nothing``
       in ``tests/test_rerun.py``, and ``unbuilt:case:held_figures`` in
       ``signoff/pending`` (step 8).
   * - T3
     - Our stand-in judges the rows of a stopped corner run, which is signoff's check.
     - high
     - The stand-in signs nothing off. A row it stands in for stays in
       ``signoff/pending`` under a ``tool:`` reason, and its figures are printed only. In
       the run of commit 6874ba0 no corner stopped.
     - ``test_a_stopped_corner_run_is_judged_by_the_rows_at_the_corners`` in
       ``tests/test_rerun.py``.
   * - T4
     - The merge was shown on one current and the nominal wake figures only, while merging
       the fingers of ``tia_amp`` moved the noise by 1.7% for a reason not traced.
     - medium
     - The fingers of ``tia_amp`` are not merged; the rise was placed on its devices of the
       fold nodes. The ac, op and noise figures at the three corners and over 40 samples
       were compared between the merged netlist and Magic's (``doc/sizing.rst``). The
       kit's mismatch of a device scales with its whole area, as the schematic's devices
       of ng fingers do.
     - The comparison run in ``doc/sizing.rst`` and ``tests/test_fingers.py``.
   * - T5
     - The geometry faults build the layout only, so the merged netlist is the one of the
       last full build.
     - medium
     - Those faults are judged by ``lvs`` and by our checks of the GDS, and signoff
       simulates no row for them. The faults that change sizes build the merged netlist
       again.
     - The faults of the run of commit 6874ba0 in ``doc/tia_results.rst``.
   * - T6
     - The extracted netlist, the reruns and the faults' extractions have no time budget.
     - medium
     - The CI run on two cores times each part: 3419 s in all on commit 7745f4f, 3020 s of
       it summed over the wake runs. Merging every finger of ``tia`` to win time made the
       check of the shorter step fail, and was taken back. The loop bench takes
       ``tia_bias`` with its fingers merged, three times as fast.
     - The table of run times in ``doc/sizing.rst``.
   * - T7
     - The tests never use KLU, and the noise deck relies on its ``.options sparse``
       winning over the configuration's KLU.
     - medium
     - The noise runs of the sign-off run name SPARSE 1.3 as their solver and the others
       KLU. Tests under KLU are not built, because the schematic's nodesets stop it.
     - The run logs of ``build/signoff/tia/spec``.
   * - T8
     - signoff asks for half of Magic's capacitance only, so a merge that lost capacitors
       could pass.
     - low
     - The merged netlist keeps every line but the MOS, and the same summed widths and
       junction areas.
     - ``test_the_merged_tia_keeps_every_capacitor_resistor_and_width`` in
       ``tests/test_fingers.py``.
