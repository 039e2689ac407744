Results of the TIA on its schematic
===================================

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
