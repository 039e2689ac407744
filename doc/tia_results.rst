Results of the TIA
==================

On the extracted TIA
--------------------

These are the figures of the local run of ``make signoff`` on commit 6874ba0 on
2026-12-21, six cores, where every bench but ``loop`` runs on the extracted ``tia``
(``build/extracted/tia.merged.spice``) and ``loop`` on the extracted ``tia_amp``,
``tia_fb`` and ``tia_bias``. The schematic's figures beside them are those of
``signoff sim`` of the same benches with ``--schematic`` on the same commit, two cores, with
a copy of ``signoff/tia.toml`` without KLU (``build/tia_schematic.toml``), because the
schematic's nodesets stop KLU. The table was printed by
``build/venv/bin/python study/tia_results/table.py`` from the two runs' ``values.csv``. A
row over mismatch samples gives the range of its samples at typical. Where ngspice stopped
one sample's run, the row is read from the finished runs' ``post.log``: sample 19 of the
extracted wake runs, and samples 3, 17, 21 and 30 of the schematic's (``doc/cells.rst``).
The change is the worst value of the extracted run less that of the schematic.

.. list-table::
   :header-rows: 1

   * - row
     - typical
     - slow_cold
     - fast_hot
     - worst
     - limit
     - margin
     - schematic worst
     - change
   * - ``tz_6k25`` (kOhm)
     - 6.344
     - 6.939
     - 5.785
     - 6.939
     - at least 4.6875, at most 7.8125
     - 0.874
     - 6.937
     - +0.00176
   * - ``tz_6k25_mc`` (kOhm), 40 samples
     - 6.286 to 6.406
     -
     -
     - 6.406
     - at least 4.6875, at most 7.8125
     - 1.41
     - 6.392
     - +0.014
   * - ``tz_12k5`` (kOhm)
     - 12.59
     - 13.78
     - 11.47
     - 13.78
     - at least 9.375, at most 15.625
     - 1.85
     - 13.77
     - +0.00339
   * - ``tz_12k5_mc`` (kOhm), 40 samples
     - 12.55 to 12.67
     -
     -
     - 12.67
     - at least 9.375, at most 15.625
     - 2.95
     - 12.67
     - +0.00139
   * - ``tz_25k`` (kOhm)
     - 25.09
     - 27.45
     - 22.85
     - 27.45
     - at least 18.75, at most 31.25
     - 3.8
     - 27.44
     - +0.00649
   * - ``tz_25k_mc`` (kOhm), 40 samples
     - 25.01 to 25.21
     -
     -
     - 25.21
     - at least 18.75, at most 31.25
     - 6.04
     - 25.2
     - +0.0114
   * - ``tz_50k`` (kOhm)
     - 50.08
     - 54.8
     - 45.6
     - 54.8
     - at least 37.5, at most 62.5
     - 7.7
     - 54.79
     - +0.0119
   * - ``tz_50k_mc`` (kOhm), 40 samples
     - 50.02 to 50.26
     -
     -
     - 50.26
     - at least 37.5, at most 62.5
     - 12.2
     - 50.3
     - -0.0452
   * - ``bw_50k`` (MHz)
     - 6.797
     - 5.624
     - 8.266
     - 5.624
     - at least 5
     - 0.624
     - 6.076
     - -0.452
   * - ``bw_50k_mc`` (MHz), 40 samples
     - 6.748 to 6.819
     -
     -
     - 6.748
     - at least 5
     - 1.75
     - 7.291
     - -0.543
   * - ``pm_6k25`` (deg)
     - 59.11
     - 61.03
     - 56.69
     - 56.69
     - at least 50
     - 6.69
     - 57.32
     - -0.626
   * - ``pm_6k25_mc`` (deg), 40 samples
     - 58.58 to 59.47
     -
     -
     - 58.58
     - at least 50
     - 8.58
     - 59.4
     - -0.811
   * - ``pm_12k5`` (deg)
     - 58.62
     - 60.59
     - 56.09
     - 56.09
     - at least 50
     - 6.09
     - 56.7
     - -0.613
   * - ``pm_12k5_mc`` (deg), 40 samples
     - 57.95 to 59.01
     -
     -
     - 57.95
     - at least 50
     - 7.95
     - 58.79
     - -0.844
   * - ``pm_25k`` (deg)
     - 58.98
     - 60.91
     - 56.52
     - 56.52
     - at least 50
     - 6.52
     - 56.57
     - -0.052
   * - ``pm_25k_mc`` (deg), 40 samples
     - 58.21 to 59.48
     -
     -
     - 58.21
     - at least 50
     - 8.21
     - 58.55
     - -0.337
   * - ``pm_50k`` (deg)
     - 59.8
     - 61.62
     - 57.47
     - 57.47
     - at least 50
     - 7.47
     - 56.51
     - +0.959
   * - ``pm_50k_mc`` (deg), 40 samples
     - 58.9 to 60.42
     -
     -
     - 58.9
     - at least 50
     - 8.9
     - 58.41
     - +0.489
   * - ``noise_50k`` (pA/rtHz)
     - 0.9081
     - 0.8704
     - 0.9998
     - 0.9998
     - at most 1.2
     - 0.2
     - 0.9875
     - +0.0123
   * - ``noise_50k_mc`` (pA/rtHz), 40 samples
     - 0.8847 to 0.9373
     -
     -
     - 0.9373
     - at most 1.2
     - 0.263
     - 0.9245
     - +0.0128
   * - ``idd_active`` (mA)
     - 0.7324
     - 0.6109
     - 0.9463
     - 0.9463
     - at most 1.5
     - 0.554
     - 0.9467
     - -0.000375
   * - ``idd_active_mc`` (mA), 40 samples
     - 0.683 to 0.7922
     -
     -
     - 0.7922
     - at most 1.5
     - 0.708
     - 0.7925
     - -0.00029
   * - ``wake_6k25`` (us)
     - 0.6114
     - 0.6757
     - 1.317
     - 1.317
     - at most 2
     - 0.683
     - 0.3775
     - +0.94
   * - ``wake_6k25_mc`` (us), 39 of 40 samples
     - 0.6028 to 1.5
     -
     -
     - 1.5
     - at most 2
     - 0.5
     - 0.3337
     - +1.17
   * - ``wake_12k5`` (us)
     - 1.498
     - 1.725
     - 1.331
     - 1.725
     - at most 2
     - 0.275
     - 0.4026
     - +1.32
   * - ``wake_12k5_mc`` (us), 39 of 40 samples
     - 1.482 to 1.519
     -
     -
     - 1.519
     - at most 2
     - 0.481
     - 0.3683
     - +1.15
   * - ``wake_25k`` (us)
     - 1.518
     - 1.753
     - 1.347
     - 1.753
     - at most 2
     - 0.247
     - 0.4704
     - +1.28
   * - ``wake_25k_mc`` (us), 39 of 40 samples
     - 1.503 to 1.535
     -
     -
     - 1.535
     - at most 2
     - 0.465
     - 0.4216
     - +1.11
   * - ``wake_50k`` (us)
     - 1.535
     - 1.776
     - 1.36
     - 1.776
     - at most 2
     - 0.224
     - 0.5606
     - +1.22
   * - ``wake_50k_mc`` (us), 39 of 40 samples
     - 1.523 to 1.557
     -
     -
     - 1.557
     - at most 2
     - 0.443
     - 0.5028
     - +1.05
   * - ``startup_ready`` (us)
     - 1.524
     - 1.764
     - 1.35
     - 1.764
     - at most 2
     - 0.236
     - 1.222
     - +0.542
   * - ``startup_alive`` (mA)
     - 0.7323
     - 0.6109
     - 0.9462
     - 0.6109
     - at least 0.05
     - 0.561
     - 0.6111
     - -0.000192
   * - ``dv_vref_mv`` (mV)
     - 7.533
     - 6.834
     - 8.8
     - 8.8
     - at most 4
     - -4.8
     - 1.398
     - +7.4
   * - ``dv_vref_mv_mc`` (mV), 39 of 40 samples
     - 7.35 to 9.808
     -
     -
     - 9.808
     - at most 4
     - -5.81
     - 3.65
     - +6.16
   * - ``t_ready_ramp`` (us)
     - 1.81
     - 2.088
     - 1.534
     - 2.088
     - at most 3
     - 0.912
     - 1.892
     - +0.196
   * - ``guard_ring_amp`` ()
     - 1
     - 1
     - 1
     - 1
     - at least 1
     - 0
     - not measured
     -
   * - ``matching_amp`` ()
     - 1
     - 1
     - 1
     - 1
     - at least 1
     - 0
     - not measured
     -
   * - ``matching_fb`` ()
     - 1
     - 1
     - 1
     - 1
     - at least 1
     - 0
     - not measured
     -
   * - ``matching_bias`` ()
     - 1
     - 1
     - 1
     - 1
     - at least 1
     - 0
     - not measured
     -

Every row but ``dv_vref_mv`` holds on the extracted TIA. signoff passes all of them but
the four wake rows over samples, which lack sample 19, and ``dv_vref_mv`` and
``dv_vref_mv_mc``, which miss. ``kakrxsizer rerun`` made sample 19 again at a 14 ns step
limit: ``t_wake`` 1.49 to 1.54 us and ``dv_vref_mv`` 8.53 mV. Sample 10, made again at
14 ns as its check, gave its own figures back within 2% and 0.2 mV.

The largest changes are in the wake-up. ``t_wake_12k5`` to ``t_wake_50k`` grow from 0.4 to
0.6 us to 1.5 to 1.8 us, still inside the 2 us, and ``dv_vref_mv`` from 1.4 to 8.8 mV,
against 4. Both come from the wiring of ``tia_bias``, as the section below shows. The
small-signal rows move little: ``bw_50k`` falls 7% at slow_cold, the least margins at
fast_hot move by under 1 degree, and ``tz`` by under 0.1%. The noise at 50 kOhm and fast_hot grows 1.2%, from 0.988
to 1.000 pA/rtHz against 1.2.

The stretch row ``idd_pd`` reads 63 uA at slow_cold, against 1.3 pA on the schematic.
That operating point, with ``pd`` asserted, converged only by ngspice's transient fallback
after gmin and source stepping failed, so the figure is of a circuit that had not settled.
The earlier run with every finger merged read 1.2 pA there. A transient that holds ``pd``
until the supply current settles would measure it; it is listed under ``misses:`` in
``signoff/pending``.

Every fault was caught by its figure in this run, on the extracted netlist of the patched
build:

.. list-table::
   :header-rows: 1

   * - fault
     - caught by
     - figure
   * - ``weak_startup_wake``
     - ``wake_50k``
     - 3.10 us at every corner, the whole run after the release (the bias never starts)
   * - ``weak_startup_alive``
     - ``startup_alive``
     - 0.81 uA at fast_hot
   * - ``r50k_halved``
     - ``tz_50k``
     - 23.1 kOhm at fast_hot
   * - ``cc_removed``
     - ``pm_50k``
     - 44.8 degrees at slow_cold
   * - ``cc_removed_6k25``
     - ``pm_6k25``
     - 6.4 degrees at slow_cold
   * - ``input_half_width``
     - ``lvs``
     - ``XMI1`` 30 um wide in the layout of ``tia`` and of ``tia_amp`` against 60 um
   * - ``guard_ring_deleted``
     - ``guard_ring_amp``
     - 0
   * - ``pair_not_centroid``
     - ``matching_amp``
     - 0

Loop margins against the closed loop
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The ``loop`` bench opens the loop between the three extracted subcells, without the wiring
of the top cell. Its margins at fast_hot are compared below with the closed loop of the
``ac`` bench on the whole extracted ``tia`` of the same run, printed by
``build/venv/bin/python study/tia_results/peaking.py``. The transimpedance over the
setting's ``Rf`` and ``CF`` at fast_hot is the closed loop H. Its quality factor q gives a
margin through the second-order relation q = sqrt(cos(pm)) / sin(pm), and the loop gain
H / (1 - H), read where it falls through 1, gives one that assumes no order.

.. list-table::
   :header-rows: 1

   * - setting
     - Rf (kOhm)
     - CF (pF)
     - q of the closed loop
     - margin from q (deg)
     - margin of H / (1 - H) (deg)
     - loop bench (deg)
     - q against the loop bench (deg)
   * - 6k25
     - 5.688
     - 2.658
     - 0.896
     - 56.3
     - 54.1
     - 56.7
     - -0.4
   * - 12k5
     - 11.377
     - 1.329
     - 0.706
     - 65.6
     - 56.4
     - 56.1
     - +9.5
   * - 25k
     - 22.753
     - 0.8208
     - 0.599
     - 71.2
     - 57.7
     - 56.5
     - +14.7
   * - 50k
     - 45.506
     - 0.539
     - 0.512
     - 75.8
     - 59.1
     - 57.5
     - +18.3

At 6.25 kOhm the second-order relation reads 0.4 degrees below the loop bench. At the
higher settings it reads 9 to 18 degrees high, because the feedback network adds a pole
and a zero to the loop gain and the closed loop is no longer of two poles, which the
relation assumes. The reading of H / (1 - H) agrees with the loop bench within
2.6 degrees at every setting, and the schematic run gives the same pattern (54.0, 56.1,
56.5 and 56.4 degrees against 57.3, 56.7, 56.6 and 56.5). The top cell's wiring thus costs
no margin that the loop bench misses.

The wake-up on the extracted TIA
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

On the extracted ``tia`` the wake runs finish later and leave ``vref`` further from its
value before power-down than on the schematic. The traces below are of the wake deck at
typical, run alone on the working tree of this change before commit 6874ba0, with the
extracted netlist of its first drawing (``pd`` beside ``vbn``) and a probe on each node
named; the other runs of this section changed only what each says.

.. list-table::
   :header-rows: 1

   * - at typical, 50 kOhm copy
     - schematic
     - extracted
   * - core line ``na`` 0.15 us after the release
     - 0.56 V
     - 0.08 V
   * - bypass of the window closed
     - 0.69 to 0.96 us after the release
     - 1.13 to 1.46 us after the release
   * - ``dv_vref_mv``, the largest departure of ``vref`` after the window
     - 1.08 mV
     - 7.51 mV

The wiring of ``tia_bias`` carries it. Its lanes run the height of the cell, 475 um, from
the logic and the core at the bottom to the delay resistors and capacitors at the top, so
the delay nodes ``n1`` to ``n4`` carry 190 to 255 fF of wiring each, against delay
capacitors of 1.88 pF and, for the skew, 0.34 pF; the core's ``na`` carries 616 fF and the
units' ``midx`` 1.8 pF. Each row of the table below is one wake run at typical with the
extracted netlist changed as it says (the capacitors taken out are the extracted wiring
capacitors on the nets named, to any other net):

.. list-table::
   :header-rows: 1

   * - extracted netlist
     - t_wake, 6.25 to 50 kOhm (us)
     - dv_vref_mv
   * - as extracted, first drawing
     - 0.62, 1.49, 1.52, 1.53
     - 7.51
   * - every wiring capacitor taken out
     - 0.31, 0.34, 0.39, 0.47
     - 0.64
   * - the wiring of the top cell's bias lines (``vref``, ``vbn``, ``vbp``, ``vcp``, ``pd``) taken out
     - 0.54, 1.16, 1.18, 1.55
     - 6.04
   * - the wiring of the delay and logic nets of ``tia_bias`` taken out
     - 0.40, 0.81, 0.83, 1.11
     - 5.69
   * - the wiring of every inner net of ``tia_bias`` taken out
     - 0.34, 0.38, 0.43, 0.44
     - 23.6
   * - as extracted, second drawing (``pd`` apart from the bias lines)
     - 0.61, 1.50, 1.52, 1.54
     - 7.55
   * - the couplings of ``vref`` to the window's logic taken out
     - 1.19, 1.21, 1.23, 1.60
     - 6.22
   * - the window twice as long (two more 25 um units on ``n2``)
     - 0.61, 1.76, 1.78, 1.80
     - 5.55
   * - the window twice as long and those couplings taken out
     - 1.19, 1.21, 1.23, 1.85
     - 4.35

The top cell's own wiring is not the cause: without it ``dv_vref_mv`` reads 6.0 mV. The
first drawing put ``pd`` beside ``vbn`` for 130 um in the band under ``tia_amp`` and along
the lanes of ``tia_bias``, 52 fF, and the falling ``pd`` pulled ``vbn`` 0.2 V below
ground at the release; the second drawing keeps ``vss`` and ``vdd`` between them, which
left the figures where they were. Even with the window doubled and the couplings of
``vref`` to the window's logic gone, the run reads 4.35 mV against the 4 mV of the row, and
a window twice as long brings ``t_wake_50k`` to 1.80 us. With every inner wiring capacitor
of ``tia_bias`` taken out the figure grows to 23.6 mV; the trace of that run was not read,
so its cause is not given here. The figure depends on how the delays of the
window stand to the settling of the core and the units, which the wiring moves, so the
remedy lies in the sizing of ``tia_bias`` with the wiring of its nodes, or in a floorplan
that keeps the logic beside the delay resistors and capacitors, not in this top cell.
``dv_vref_mv`` and ``dv_vref_mv_mc`` stay in ``signoff/pending`` as missed.

**The step limit.** The same typical run at a 14 ns step limit, the first limit of
``kakrxsizer rerun``, never opens the window: its bypass stays below 0.1 V in all four
copies, ``t_wake`` reads 0.61 to 0.81 us and ``dv_vref_mv`` 30.9 mV. At a 5 ns limit the
window opens and the figures are those of the 1 us limit within 0.02 us and 0.02 mV. With
the wiring of ``n4``, the skew node, taken out, the 14 ns run opens the window too
(7.35 mV). The skew delay, 35 ns at typical by design, has 224 fF of wiring beside its
0.34 pF capacitor, and whether the window opens at all depends on where the time points
fall. The window of the extracted ``tia_bias`` is marginal, and the wake figures of any
single run can move with the step limit.

**Where ngspice stops.** Which run stops moves with the netlist. With every finger merged,
the first merge tried in this change, ngspice stopped the fast_hot wake run at 10.97 us,
0.77 us after the release, naming ``x6k25.xbias_midx``, and every mismatch sample finished.
Made again, that run gave ``t_wake`` 1.32 to 1.36 us at 14 ns and at 5 ns, and
``dv_vref_mv`` 8.80 and 8.84 mV. With the fingers of ``tia_amp`` left as extracted
(commit 6874ba0) the fast_hot run finished with the same figures, and sample 19 stopped at
11.28 us naming ``x6k25.xbias_d2``. Both are the stops that ``doc/cells.rst`` traced on the
schematic's mismatch samples.

Results on the schematic
------------------------

These are the figures of the local run of ``make signoff`` on 2026-12-20 on commit 2bbf28f,
eight cores. Only ``tia_fb`` is laid out, so signoff gives its extracted netlist to the
``loop`` bench, which instantiates it, and the schematic of ``tia``, with the schematic of
``tia_fb`` inside, to the others. The table was printed by ``study/tia_results/table.py``
from that run's ``build/signoff/tia/spec/values.csv`` and the limits. Each row of the
specification is given at the three corners, and a row over mismatch samples gives the
range of its 40 samples at typical in the first column. The margin is the distance to the
nearer limit, in the row's unit.

.. list-table::
   :header-rows: 1

   * - row
     - typical
     - slow_cold
     - fast_hot
     - worst
     - limit
     - margin
   * - ``tz_6k25`` (kOhm)
     - 6.343
     - 6.937
     - 5.784
     - 6.937
     - at least 4.6875, at most 7.8125
     - 0.876
   * - ``tz_6k25_mc`` (kOhm), 40 samples
     - 6.307 to 6.392
     -
     -
     - 6.392
     - at least 4.6875, at most 7.8125
     - 1.42
   * - ``tz_12k5`` (kOhm)
     - 12.59
     - 13.77
     - 11.47
     - 13.77
     - at least 9.375, at most 15.625
     - 1.85
   * - ``tz_12k5_mc`` (kOhm), 40 samples
     - 12.52 to 12.67
     -
     -
     - 12.67
     - at least 9.375, at most 15.625
     - 2.96
   * - ``tz_25k`` (kOhm)
     - 25.08
     - 27.44
     - 22.84
     - 27.44
     - at least 18.75, at most 31.25
     - 3.81
   * - ``tz_25k_mc`` (kOhm), 40 samples
     - 25.06 to 25.24
     -
     -
     - 25.24
     - at least 18.75, at most 31.25
     - 6.01
   * - ``tz_50k`` (kOhm)
     - 50.06
     - 54.79
     - 45.59
     - 54.79
     - at least 37.5, at most 62.5
     - 7.71
   * - ``tz_50k_mc`` (kOhm), 40 samples
     - 49.99 to 50.24
     -
     -
     - 50.24
     - at least 37.5, at most 62.5
     - 12.3
   * - ``bw_50k`` (MHz)
     - 7.358
     - 6.076
     - 8.992
     - 6.076
     - at least 5
     - 1.08
   * - ``bw_50k_mc`` (MHz), 40 samples
     - 7.301 to 7.42
     -
     -
     - 7.301
     - at least 5
     - 2.3
   * - ``pm_6k25`` (deg)
     - 60.09
     - 62.06
     - 57.65
     - 57.65
     - at least 50
     - 7.65
   * - ``pm_6k25_mc`` (deg), 40 samples
     - 59.47 to 60.45
     -
     -
     - 59.47
     - at least 50
     - 9.47
   * - ``pm_12k5`` (deg)
     - 60.03
     - 61.98
     - 57.56
     - 57.56
     - at least 50
     - 7.56
   * - ``pm_12k5_mc`` (deg), 40 samples
     - 59.46 to 60.58
     -
     -
     - 59.46
     - at least 50
     - 9.46
   * - ``pm_25k`` (deg)
     - 60.58
     - 62.44
     - 58.2
     - 58.2
     - at least 50
     - 8.2
   * - ``pm_25k_mc`` (deg), 40 samples
     - 59.84 to 61.18
     -
     -
     - 59.84
     - at least 50
     - 9.84
   * - ``pm_50k`` (deg)
     - 61.41
     - 63.15
     - 59.18
     - 59.18
     - at least 50
     - 9.18
   * - ``pm_50k_mc`` (deg), 40 samples
     - 60.43 to 62.09
     -
     -
     - 60.43
     - at least 50
     - 10.4
   * - ``noise_50k`` (pA/rtHz)
     - 0.8991
     - 0.8635
     - 0.9875
     - 0.9875
     - at most 1.2
     - 0.212
   * - ``noise_50k_mc`` (pA/rtHz), 40 samples
     - 0.8803 to 0.9245
     -
     -
     - 0.9245
     - at most 1.2
     - 0.275
   * - ``idd_active`` (mA)
     - 0.7327
     - 0.6111
     - 0.9467
     - 0.9467
     - at most 1.5
     - 0.553
   * - ``idd_active_mc`` (mA), 40 samples
     - 0.7152 to 0.7963
     -
     -
     - 0.7963
     - at most 1.5
     - 0.704
   * - ``wake_6k25`` (us)
     - 0.3288
     - 0.3775
     - 0.2958
     - 0.3775
     - at most 2
     - 1.62
   * - ``wake_12k5`` (us)
     - 0.3607
     - 0.4026
     - 0.332
     - 0.4026
     - at most 2
     - 1.6
   * - ``wake_25k`` (us)
     - 0.4146
     - 0.4704
     - 0.3803
     - 0.4704
     - at most 2
     - 1.53
   * - ``wake_50k`` (us)
     - 0.4929
     - 0.5606
     - 0.4529
     - 0.5606
     - at most 2
     - 1.44
   * - ``startup_ready`` (us)
     - 1.041
     - 1.222
     - 0.9023
     - 1.222
     - at most 2
     - 0.778
   * - ``startup_alive`` (mA)
     - 0.7327
     - 0.6111
     - 0.9466
     - 0.6111
     - at least 0.05
     - 0.561
   * - ``dv_vref_mv`` (mV)
     - 1.078
     - 0.8266
     - 1.398
     - 1.398
     - at most 4
     - 2.6
   * - ``t_ready_ramp`` (us)
     - 1.692
     - 1.892
     - 1.518
     - 1.892
     - at most 3
     - 1.11

Every row that the run measured is met. The least margins are the 6.25 kOhm transimpedance
at slow_cold (0.88 kOhm to its upper limit, from the corner's high rppd), the bandwidth at
50 kOhm and slow_cold (1.08 MHz) and the phase margin at fast_hot (7.6 to 9.2 degrees). The
sizing had targeted 58 degrees at every setting in its loop model. With the schematic of
``tia_fb`` in place of the extracted one, the loop bench reads 56.5 to 57.3 degrees at
fast_hot (``signoff sim signoff/tia.toml loop --schematic`` on the same sources).

``wake_*_mc`` and ``dv_vref_mv_mc`` are not in the table. ngspice stopped on 4 of the 40
wake samples (3, 17, 21 and 30), so signoff measured neither row (``doc/cells.rst``). On
the 36 samples that finished, ``t_wake`` was at most 0.503 us and ``dv_vref_mv`` at most
3.65 mV. ``kakrxsizer rerun`` ran the four stopped samples again at a 14 ns step limit,
and gave at most 0.499 us and 3.37 mV.

The five faults were caught in the same run: ``r50k_halved`` at 23.1 kOhm at fast_hot,
``cc_removed`` at 26.5 degrees at 50 kOhm, ``cc_removed_6k25`` at -10.5 degrees at 6.25
kOhm, which only an unwrapped phase reads as below zero, and the weak start-up device by
``wake_50k`` (3.10 us) and ``startup_alive`` (0.0008 mA). The ``r50k_halved`` patch draws
every unit of the bank half as long, because the design file gives one unit for all four
branches, so all four settings halve and not only 50 kOhm.

The sizing tool's bandwidth and margin of every setting are within 20% of the ac and loop
benches at every corner, and the 6.25 kOhm margin of the loop bench agrees with the one
that the closed loop of the ac bench implies within 7.5 degrees (``tests/test_small_signal.py``).
The noise at 50 kOhm and fast_hot is within 20% of the tool's, and the feedback resistor's
noise current at 85 C is 4kT/R within 2%.

Phase margins with the extracted amplifier
------------------------------------------

Since ``tia_amp`` is laid out, signoff gives the ``loop`` bench the extracted netlists of
``tia_amp`` and ``tia_fb``, with the schematic of ``tia_bias``. The table sets the margins
of the local run of ``make signoff`` on commit 46a134c (six cores, 2026-12-21) beside those
of the run on 2bbf28f above, which had the schematic of ``tia_amp``. The design file and
the bench are the same in both. The last line gives the least margin over the 40 samples.

.. list-table::
   :header-rows: 1

   * - corner
     - 6.25 kOhm (deg)
     - 12.5 kOhm (deg)
     - 25 kOhm (deg)
     - 50 kOhm (deg)
   * - typical
     - 60.09 to 58.99
     - 60.03 to 58.55
     - 60.58 to 58.97
     - 61.41 to 59.84
   * - slow_cold
     - 62.06 to 60.91
     - 61.98 to 60.53
     - 62.44 to 60.90
     - 63.15 to 61.66
   * - fast_hot
     - 57.65 to 56.57
     - 57.56 to 56.01
     - 58.20 to 56.50
     - 59.18 to 57.50
   * - 40 samples, least
     - 59.47 to 58.35
     - 59.46 to 58.12
     - 59.84 to 58.50
     - 60.43 to 59.01

Every margin stays above the 50 degrees of the specification, by 6.0 degrees at least
(12.5 kOhm, fast_hot). The extraction costs 1.1 to 1.7 degrees, most at 25 and 50 kOhm.
The largest change is at 25 kOhm and fast_hot, 58.20 to 56.50 degrees. The extracted
netlist of ``tia_amp`` adds 108.7 fF on ``hi`` (21.4 fF of it to ``mir``, 13.7 fF to ``f1``
and 8.2 fF to ``out``), 37.8 fF on ``out`` and 34.6 fF on ``in``. With the capacitors on
those three nets taken out of the extracted netlist, and the deck of that run otherwise
unchanged, the margin at 25 kOhm and fast_hot is 58.18 degrees, the schematic's figure
within 0.02 degrees. Taken out one net at a time, ``hi`` gives back 1.01 degrees, ``out``
0.52 and ``in`` 0.16. The wiring of ``mir`` and of ``f1`` and ``f2`` costs about 0.9 and
0.5 degrees more, and the source and drain areas of the drawn fingers give it back, since
the extracted netlist with every wiring capacitor taken out reads 58.97 degrees. These
runs were made with ngspice on copies of the run's folder at fast_hot
(``build/signoff/tia/spec/loop/fast_hot``), with ``benches/margin.py`` reading each.


The same run caught all seven faults. ``input_half_width`` failed LVS (``XMI1`` drawn at
30 um against the schematic's 60 um) and ``guard_ring_deleted`` failed ``guard_ring_amp``.
The two ``cc_removed`` entries now draw ``cc`` as one 1.7 um cap_cmim, because Magic's
generator gives a smaller one no Vmim and leaves its top plate open, and they rebuild the
layout, since the loop bench reads the extracted ``tia_amp``. They read 8.0 degrees at
6.25 kOhm and 46.3 degrees at 50 kOhm, both at slow_cold. The 50 kOhm entry is caught by
3.7 degrees only, because the wiring of ``hi`` (108.7 fF) and the 5 fF cap still
compensate the loop at the lowest crossover. The other three faults read as in the run on
2bbf28f.

Phase margins on three extracted cells
--------------------------------------

Since ``tia_bias`` is laid out, signoff gives the ``loop`` bench the extracted netlists of
all three cells, and the eight ``pm_*`` rows are signed off. The table sets the margins of
``signoff sim signoff/tia.toml loop --samples 40`` on commit d4fdedc (2026-12-21) beside
those of the same bench with ``tia_bias`` on its schematic, from a copy of the
configuration with no layout for that cell, run on the same commit. ``tia_amp`` and
``tia_fb`` are extracted in both. The last line gives the least margin over the 40 samples.

.. list-table::
   :header-rows: 1

   * - corner
     - 6.25 kOhm (deg)
     - 12.5 kOhm (deg)
     - 25 kOhm (deg)
     - 50 kOhm (deg)
   * - typical
     - 58.99 to 59.20
     - 58.55 to 58.76
     - 58.97 to 59.14
     - 59.84 to 59.95
   * - slow_cold
     - 60.91 to 61.12
     - 60.53 to 60.72
     - 60.90 to 61.05
     - 61.66 to 61.75
   * - fast_hot
     - 56.57 to 56.79
     - 56.01 to 56.25
     - 56.50 to 56.69
     - 57.50 to 57.63
   * - 40 samples, least
     - 58.35 to 58.68
     - 58.04 to 58.11
     - 58.39 to 58.33
     - 58.99 to 59.01

Every margin is above the 50 degrees of the specification, by 6.2 degrees at least
(12.5 kOhm, fast_hot). The extracted ``tia_bias`` raises the corner margins by 0.1 to 0.2
degrees. With every wiring capacitor of ``tia_bias`` taken out of the extracted netlist,
the margins at fast_hot come back to those of the schematic within 0.01 degrees, so the
wiring and not the bias point makes the change, although vref sits 2.3 mV higher. Most of
it is the 132.5 fF on ``vbn``, which holds the gates of the amplifier's NMOS current
sources quieter: taken out alone, it brings the 6.25 kOhm margin back from 56.79 to 56.51
degrees. The 163.1 fF on ``vcp`` accounts for about 0.07 degrees at 25 and 50 kOhm. These
runs were made with ngspice on copies of the run's folder at fast_hot, with
``benches/margin.py`` reading each.

In the local run of ``make signoff`` on commit 2153567, the first drawing of ``tia_bias``
(2026-12-21, eight cores), the rows read 56.70, 56.11, 56.55 and 57.50 degrees at
fast_hot, all seven faults were caught, and ``cc_removed`` read 45.65 degrees at 50 kOhm
and ``cc_removed_6k25`` 7.21 degrees at 6.25 kOhm, both at slow_cold, with ``cc`` drawn as
one 1.7 um cap_cmim.

The two ``cc_removed`` entries now take ``cc`` out of the schematic and out of the layout,
with no instance and nothing drawn. In the local run of ``.ci/run`` on commit 1f3cf4d
(2026-12-21, six cores) the loop bench read 44.56 degrees at 50 kOhm (44.56 to 45.88 over
the corners) and 5.77 degrees at 6.25 kOhm (5.77 to 6.65), both least at slow_cold. The
wiring of ``hi`` still compensates the loop a little at the lowest crossover, so the 50 kOhm
entry is caught by 5.4 degrees. The same run caught all eight faults, ``pair_not_centroid``
by ``matching_amp``, and read the ``pm_*`` rows at 56.79, 56.25, 56.69 and 57.63 degrees at
fast_hot and at least 58.69, 58.10, 58.36 and 59.04 degrees over the 40 samples.

One copy stepped through the gain codes
---------------------------------------

The ``op``, ``ac``, ``loop`` and ``noise`` benches now hold one copy of ``tia`` (or of its
three cells) and step it through the four gain codes, where they held four copies side by
side (``doc/sizing.rst``). The local run of ``make signoff`` on 2026-12-21 on the work tree
of that change, six cores, gave every corner figure of the CI run on e86a3c4 back within
1e-4 of its value but one, and the same wake runs stopped (samples 3, 17, 21 and 30). The
exception is the supply with ``pd`` asserted, which is now read at 50 kOhm only and moved
from 1.281 to 1.276 pA at slow_cold.

The mismatch figures of 12.5, 25 and 50 kOhm changed, because a sample now holds one
chip for all four codes, where the four copies each drew their own devices. The 6.25 kOhm
figures and the noise, whose copy drew first in both decks, are the same.

.. list-table::
   :header-rows: 1

   * - row
     - four copies (e86a3c4)
     - one copy stepped
   * - ``tz_12k5_mc`` (kOhm)
     - 12.52 to 12.67
     - 12.54 to 12.67
   * - ``tz_25k_mc`` (kOhm)
     - 25.06 to 25.24
     - 24.97 to 25.20
   * - ``tz_50k_mc`` (kOhm)
     - 49.99 to 50.24
     - 49.99 to 50.30
   * - ``bw_50k_mc`` (MHz), least
     - 7.30
     - 7.29
   * - ``pm_12k5_mc`` (deg), least
     - 58.12
     - 58.04
   * - ``pm_25k_mc`` (deg), least
     - 58.50
     - 58.39
   * - ``pm_50k_mc`` (deg), least
     - 59.01
     - 58.99
   * - ``idd_active_mc`` (mA), greatest
     - 0.80
     - 0.79
   * - ``offset_sigma`` (mV)
     - 2.62
     - 2.95

All seven faults were caught in that run, with the figures given above.
