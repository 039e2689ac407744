Sizing of the receive TIA
=========================

``make size`` sizes ``tia_amp`` and the four feedback capacitors of ``tia_fb`` from the
gm/ID tables and writes ``build/design/tia.toml``. ``make size-commit`` copies that file
to ``design/tia.toml``, the single source of sizes, and a ``[[rebuilt]]`` entry of
``signoff/tia.toml`` holds the two equal in every sign-off run. The run is deterministic:
widths are whole 5 um fingers, lengths and capacitor sides lie on the 5 nm grid, and the
figures are written to four significant digits.

Loop model
----------

``kakrxsizer.loop`` solves the small-signal network at four nodes: ``in`` with the 3 pF
sensor, the input device and the open branches of the bank, the node between the selected
branch and its switch, ``out`` with the 2 pF load and the junctions of the four switches,
and the high-impedance node ``hi`` with ``cc``. The input pair drives ``hi`` through the
fold pole, and half of its current also through the mirror pole. The follower is a
transconductance with its own output conductance, loaded by the real network at ``out``
rather than by an assumed pole. The loop gain is the return ratio of the input pair, and
its phase is unwrapped from 1 kHz before the margin is read, so a loop that lags past
180 degrees gives a negative margin. The same network driven by a current into ``in``
gives the transimpedance, its -3 dB frequency against the 100 kHz value, and the peaking.

Every device value comes from the tables at the device's own bias at each corner:
gm, gmb, gds, and the capacitances for the poles, the switch resistance at
``out`` = ``vref`` and the junctions. ``kakrxsizer.noise`` adds the feedback resistor at
the corner's resistance and temperature, the input pair, the PMOS sources and the mirror
(thermal and flicker at 2 MHz) through ``|1/Rf + j 2 pi f Ct|``, and 5.4 nV/rtHz for
``vref`` until ``tia_bias`` is sized.

The bias currents follow a constant-gm reference in weak inversion, in proportion to
T / R of the rppd. With the rppd and cap_cmim of each corner from one ngspice run, the
currents are 0.83 times the typical ones at slow_cold and 1.31 times at fast_hot.

Procedure
---------

The targets are the limits of ``signoff/tia.limits.toml`` with the design's own margins.

.. list-table::
   :header-rows: 1

   * - figure
     - limit
     - target
     - where
   * - phase margin, every setting
     - 50 degrees
     - 58 degrees
     - every corner
   * - 50 kOhm bandwidth
     - 5 MHz
     - 6 MHz
     - slow_cold
   * - noise at 2 MHz, 50 kOhm
     - 1.2 pA/rtHz
     - 1.0 pA/rtHz
     - fast_hot
   * - supply current, 0.09 mA of ``tia_bias`` included
     - 1.5 mA
     - 1.35 mA
     - fast_hot

The device lengths and the gm/ID of each role are fixed choices (``kakrxsizer/tia.py``).
The input pair is sized for gm/ID 12 at 1 um (12.9 once its width is rounded to an even
number of fingers), and the sources and the mirror sit in strong inversion, which holds
the drain noise of each near the pair's. The search then takes, in order:

#. the fewest tail fingers whose input pair meets the noise target;
#. the largest ``cc`` that still gives 6 MHz at 50 kOhm and slow_cold;
#. the fewest follower sink fingers with which the 6.25 kOhm setting can reach
   58 degrees, because that setting crosses highest;
#. the smallest feedback capacitor of each setting that holds 58 degrees at every corner.

Capacitors are rounded up to the grid, ``cc`` down, and every figure is computed again on
the rounded sizes.

Result
------

These figures are from the ``make size`` run that wrote the committed ``design/tia.toml``
on 2026-12-20, with ``tia_bias`` sized in the same run.

.. list-table::
   :header-rows: 1

   * - figure
     - typical
     - slow_cold
     - fast_hot
   * - supply current with ``tia_bias`` (mA)
     - 0.733
     - 0.611
     - 0.947
   * - input pair gm (mS)
     - 0.653
     - 0.594
     - 0.712
   * - amplifier fu into 2 pF (MHz)
     - 54.3
     - 45.5
     - 64.4
   * - least margin over the settings (degrees)
     - 60.5
     - 62.4
     - 58.0
   * - 50 kOhm bandwidth (MHz)
     - 7.27
     - 6.00
     - 8.89
   * - noise at 2 MHz, 50 kOhm (pA/rtHz)
     - 0.886
     - 0.849
     - 0.975

At fast_hot the noise is 0.66 pA/rtHz from the resistor, 0.67 from the amplifier
(12.6 nV/rtHz) and 0.26 from ``vref`` (4.8 nV/rtHz from ``.noise`` of ``tia_bias``). The
feedback capacitors came out at 2.95, 1.48, 0.91 and 0.60 pF, close to the plan's values
except at 6.25 kOhm, where the smaller follower current needs more.

Bias and wake-up
----------------

``kakrxsizer.bias`` sizes ``tia_bias`` first, because its currents, vref and vref noise at
each corner feed the amplifier. Each step runs ngspice on the cell alone
(``build/design/runs/bias/``):

#. ``RS`` of the core for the amplifier's NMOS finger current at typical;
#. the ``vbp`` copy and the ``vcp`` resistor for the PMOS finger current and the
   amplifier's own ``vcp``, held within 50 mV at every corner;
#. ``RK``, ``RSF`` and ``RB`` in the sources of the stack feed, its gate diode and the
   boost, for 1 V at the feed current at typical;
#. ``RT`` of the stack for vref of 1.3 V at typical, and the ready load for 1.4 V;
#. the fewest 29.8 um cap_cmim squares of ``CF`` that keep vref noise at 2 MHz and
   fast_hot under 5.4 nV/rtHz, with ``RF`` at 1 MOhm;
#. the boost ratio, the fewest units whose current precharges ``CF`` from 0 V to within
   5 mV of vref while the bypass is closed, with 1.25 in hand at every corner. Above the
   diode's knee the units load the node like a resistor, so the last part of the charge
   is an exponential approach, and the units' own gates are charged too
   (``bias.precharge_time``);
#. the unit switch for 20 Ohm at slow_cold from the table's ``gds``, and the replica
   switch in the stack at the same drop.

These steps run for each width of ``RT`` and the units, 1, 2, 3 and 4 um, until the
mismatch estimate of vref after the window is at most 1.0 mV at every corner (below).
The run on 2026-12-20 took 2 um and gave a ratio of 8 (108 uA of boost at typical, 140 uA
at fast_hot), 5.3 pF of ``CF``, vref of 1.300, 1.300 and 1.331 V and a ``tia_bias`` supply
of 204, 172 and 260 uA at typical, slow_cold and fast_hot, the boost included, which
now flows in active mode too.

``kakrxsizer.wake`` estimates the wake-up from the charge on each line and the current
that moves it: ``MSU`` lifts ``na``, the core pulls ``pb`` down, the amplifier's lines
follow, and ``hi`` climbs on the PMOS source current into ``cc``. After a burst vref is
held, so the window does not enter the estimate, but the input node does. The release
closes the gain switch onto an ``out`` that power-down left at vss, so ``in`` shares its
charge with ``out`` through Rf, and the follower's sink then holds ``out`` at vss until
``hi`` has climbed, while ``in`` falls further with Rf times its capacitance. Then ``out``
sits at the follower's rail, one gate-source drop below vdd, until ``in`` is back at vref,
which takes Rf times the input capacitance times ln((rail - dip) / (rail - vref)). Last,
the loop settles to 1%, as a two-pole loop with the setting's closed-loop bandwidth and
phase margin: about 60 degrees gives a damping of 0.62, and the envelope of its ringing
needs about twice the time of a single pole of the same bandwidth. From cold, the window
and the precharge come before the loop can settle.

``make size`` stops with the terms of every case that misses the specification's wake
limit of 2 us after a burst at any corner, 2 us from cold at 50 kOhm, or the design's own
goal of 1 us after a burst at slow_cold (``WAKE_GOAL`` in ``kakrxsizer/tia.py``).
``tests/test_wake.py`` makes the committed estimate fail with a start-up device a tenth as
strong and with a window delay 1.5 us too long. The committed estimate gives 0.37 to 0.51 us
after a burst at typical, at most 0.59 us at slow_cold, and 1.06 to 1.12 us from cold at
typical.

The estimate is held to the wake bench in all twelve burst cases and to the start-up bench
at the three corners (``tests/test_wake.py``), within 20% in each. The table compares its
terms with the events of one wake run at typical and 50 kOhm (``study/wake_events``, run on
2026-12-20 on the sizes committed with this table), in us from the release of ``pd``.

.. list-table::
   :header-rows: 1

   * - event
     - bench
     - estimate
   * - ``vbn`` at 90%, core and lines
     - 0.196
     - 0.175
   * - ready edge
     - 0.188
     - 0.139
   * - ``hi`` at half its value, core, lines and half the slew
     - 0.240
     - 0.199
   * - lowest ``in``, V
     - 0.605
     - 0.564
   * - ``in`` back within 10 mV of vref
     - 0.346
     - 0.318
   * - bypass closes, the window
     - 0.687
     - 0.689
   * - ``out`` in its 1% band
     - 0.493
     - 0.510

The ready term is 26% short. The estimate counts only the time for the ready copy's current
to charge the detector's gates once the core runs (1 ns), but the edge comes 8 ns before
``vbn`` reaches 90%, while the core's current is still rising, which the estimate does not
model. It enters only the cold case, through the window, and there the two delays after it
land the bypass edge within 2 ns. At 6.25 and 12.5 kOhm the lowest ``in`` is 0.22 and
0.34 V against 0.07 and 0.23 V, because ``in`` follows ``out`` within 21 and 41 ns there, and
``out`` does not reach vss before ``hi`` takes it over. The recovery at those settings is
17 and 31 ns in the estimate, so the error moves the wake-up by little. The whole estimate
is 13% long at 6.25 kOhm and within 4% at 12.5 to 50 kOhm at typical.

Mismatch of vref after the window
---------------------------------

After a burst the window joins the held ``CF`` to the units, so vref leaves the window at
the units' voltage, which differs from the stack's by three device pairs.
``kakrxsizer.mismatch`` estimates each from the kit's own mismatch parameters: the
threshold and mobility terms of the hv MOS over the root of their area and their 3 nm
width and length errors, and the sheet, width and length terms of r3_cmc for rppd. The
current ratio of the boost source to the stack feed is multiplied by the stack's
I dV/dI, the resistor's drop plus 1/(gm/ID) of the diode. cap_cmim has no term, because its
mismatch moves no DC voltage of the stack or the units.

``tests/test_mismatch.py`` holds the formulas to hand-worked values at one point, among them
0.129% for the 1 by 192.675 um stack resistor, and to the kit's own draws: 200 rppd in one
operating point spread by 0.142%, 200 of them as ten in parallel (``m=10``) by 0.045%
against the estimate's 0.041%, and 100 pairs of the feed and boost PMOS by 0.50% against
the estimate's 0.50%. With 1 V across rppd in their sources the same pairs spread by
0.078% against the estimate's 0.085%.

Before the source resistors the estimate at typical was 3.80 mV for the boost against the
feed, 0.99 mV for the resistors and 0.44 mV for the diodes, 3.95 mV in all, against 4.10 mV
over 152 copies of 38 mismatch samples of a wake run (``study/vref_mismatch``). Area alone
could not bring the first term to a fraction of a millivolt, because the 20/2 um feed
source would need tens of times its area, and the boost eight to ten times that on ``pk``.
With gm R of 6 the sources' own errors are divided by 7, and the ratio rests on ``RSF``
against ``RB``. The estimate of the committed sizes is 0.91, 0.87 and 0.99 mV at typical,
slow_cold and fast_hot (``vref_sigma_mv`` in ``design/tia.toml``), about 0.66 mV of it from
the sources, 0.44 mV from the 2 um stack resistors and 0.45 mV from the diodes. Over the
140 copies of the 35 samples that ngspice finished in a local run on 2026-12-20, vref at the
bypass edge spread by 0.93 mV about a mean of -0.98 mV, and ``dv_vref_mv`` came to 1.35 to
3.66 mV (``study/vref_mismatch``).

The repair costs about 17,000 um2 of rppd more, most of it in ``RB`` and the wider units,
and 0.14 mA of supply at fast_hot (0.95 against 0.81 mA), because the boost now flows in
active mode. The wake-up at the corners did not move (0.56 us at slow_cold and 50 kOhm).
On the samples that ngspice finished it fell from up to 1.11 us to at most 0.50 us, because
vref no longer leaves the window millivolts away from its value.

Operating point of the benches
------------------------------

Every bench starts from a DC operating point. The ``op``, ``ac``, ``loop`` and ``noise``
benches hold one copy of ``tia`` (the loop bench one copy of its three cells), named
``xtia``, and step it through the four gain codes by ``alter`` of the sources on ``g0`` and
``g1`` (or on the selects) between analyses. The wake bench keeps four copies side by
side, one per code, for the reason given in ``doc/cells.rst``. ``make netlist`` writes the
node guesses of both from the typical figures of ``design/tia.toml`` (``kakrxsizer
nodeset``):

* ``build/benches/tia.nodeset`` for the four copies of the wake bench, with the reference
  lines, the amplifier's nodes, the logic of ``tia_bias`` at its level with the window
  closed, and the decoder and switch drivers at each copy's own gain code;
* ``build/benches/xtia.nodeset`` for the stepped copy, with the same nodes but no decoder
  or switch driver, since one guess must serve all four codes, and every node of the
  feedback bank at vref instead;
* ``build/benches/xloop.nodeset`` for the copy ``xloop`` of the loop bench, the same but
  for the series nodes between the rppd units of the bank. The loop bench always gets the
  extracted ``tia_fb``, whose series nodes have other names, and ngspice-45 stopped its KLU
  solve with "doAnalyses: out of memory" at every sweep of the schematic deck in pytest
  while those guesses were in it, and ran it through with them left out.

The bank's nodes are guessed because, left free, the operating point of mismatch sample 8
at 50 kOhm, just after the switch to that code, met a singular matrix at a series node of
the selected branch and went on through gmin stepping. The build stops when a deck finds
a node of one of its copies missing from the file it includes, a value that is not a
number, or a copy that the file does not cover (``tests/test_nodeset.py``). The core's NMOS
line ``na`` is left out: set to its typical 0.64 V, 57 mV from its slow_cold value in weak
inversion, it sent the operating point at slow_cold through every fallback of ngspice to a
transient one that had not settled, and that point read 0.540 mA of supply against 0.523
mA. The ``op`` bench reads the supply with ``pd`` asserted from one further operating point
at 50 kOhm, since the decoder holds every select low in power-down. That point takes a few
hundred iterations, because ``in`` and ``vref`` are held only by leakage then.

The per-run times below are taken from the deck's writing to the last line of its log.
The plan gives no budget per bench run, only the 35 minutes of the whole sign-off run of
the TIA on two cores. The ``op``, ``ac``, ``loop`` and ``noise`` rows are from
``signoff sim signoff/tia.toml BENCH --corner typical,slow_cold --samples 0`` on
2026-12-21, on the one-copy decks of this change, two runs at once held to two cores
(``taskset -c 2,3``). ``op``, ``ac`` and ``noise`` ran on the schematic, and ``loop`` on the
extracted ``tia_amp`` and ``tia_fb``, as in sign-off. The ``wake`` and ``startup`` rows are
from ``signoff sim signoff/tia.toml op wake startup --schematic --corner
typical,slow_cold --samples 0`` on 2026-12-20 on the sizes of commit 373dc86, six runs at
once on eight cores (the wake row from the wake bench alone, two runs at once). Both decks
are unchanged since.

.. list-table::
   :header-rows: 1

   * - bench
     - typical
     - slow_cold
   * - ``op``
     - 2.2 s
     - 3.3 s
   * - ``wake``
     - 43 s
     - 41 s
   * - ``startup``
     - 15 s
     - 19 s
   * - ``ac``
     - 2.1 s
     - 2.2 s
   * - ``loop``
     - 3.8 s
     - 4.3 s
   * - ``noise``
     - 1.0 s
     - 0.7 s

With four copies side by side, the same benches took 9 to 10 s (``op``), 6 s (``ac``) and 4
to 6 s (``loop``) a run, in the runs of the earlier table. One copy stepped through the
codes costs about a fifth as much per Newton iteration as four, and its netlist is parsed
and expanded in about 0.6 s against 3 to 4 s. The ``op`` bench spends most of the rest on
its operating point with ``pd`` asserted, and the ``loop`` bench on the operating point that
ngspice solves again before each of its eight sweeps.

A wake run at typical takes about 770 time points at 5 Newton iterations each, most of
them in the logic edges after the assertion and after the release (``doc/cells.rst``).
Device evaluation of PSP103 takes most of each iteration. The pacers of the wake deck save
about 8% against the old 20 ns limit through power-down: the same two wake decks took 47
s each with that limit, four runs at once, against 43 s.

Time of the sign-off run
~~~~~~~~~~~~~~~~~~~~~~~~

We ran ``make signoff`` on commit 154a873 on 2026-12-21, held to two cores
(``taskset -c 2,3``). ``signoff run signoff/tia.toml`` took 1265 s, of which the spec group
took 1165 s, the faults 98 s and DRC, LVS and extraction 26 s. The table sums the run times
of each bench in ``build/signoff/tia/spec``, from the writing of each deck to the last line
of its log, with two runs at once.

.. list-table::
   :header-rows: 1

   * - bench
     - runs
     - run time summed
     - median per run
   * - ``wake``
     - 43
     - 1653 s
     - 37.3 s
   * - ``loop``
     - 43
     - 181 s
     - 4.0 s
   * - ``ac``
     - 43
     - 173 s
     - 3.0 s
   * - ``op``
     - 43
     - 167 s
     - 3.3 s
   * - ``noise``
     - 43
     - 61 s
     - 1.1 s
   * - ``startup``
     - 3
     - 49 s
     - 17.4 s

The wake bench takes 72% of the run time. Without it, the other benches, the faults and
the layout checks of this run add up to about 440 s on two cores. The wake run of
mismatch sample 1 at typical, run alone on one core with ``rusage all`` (the deck that
``signoff sim signoff/tia.toml wake --corner typical --schematic`` wrote on 2026-12-21),
spends 29 of its 33 s in the transient (4559 Newton iterations) and 23 s of it in loading
the matrix, which is device evaluation of the 520 PSP103 and 120 r3_cmc instances
of the four copies through OSDI. The netlist is parsed and expanded in 2 s. The sparse
solver takes 4.8 s of the transient, and KLU (``.options klu``) cut that to 3.4 s on the
same deck, run beside a sign-off run on other cores, about 4% of the run, while it moved the iteration count by 10%, so the deck
keeps the default solver. One copy stepped through the four codes needs about as many
iterations per code as four copies need together (``doc/cells.rst``), so the wake bench
cannot fall below about 20 s a run with this circuit and this simulator, and the sign-off
run below about 15 minutes on two cores. The plan's budget for the whole run is 35 minutes
on two cores, within which this run and those of CI fall.

In the CI run of ``.ci/run`` on commit 1fffdad, on a clean clone held to two cores
(``taskset -c 0,1``, 2026-12-21), ``signoff run signoff/tia.toml`` took 1735 s, of which the
spec group took 1579 s and the faults 155 s, and the whole ``.ci/run`` took 2439 s, within
the plan's 35 and 60 minutes. Summed over the runs of each bench, as in the table above:

.. list-table::
   :header-rows: 1

   * - bench
     - runs
     - run time summed
     - median per run
   * - ``wake``
     - 43
     - 1837 s
     - 45.0 s
   * - ``loop``
     - 43
     - 859 s
     - 21.1 s
   * - ``ac``
     - 43
     - 179 s
     - 2.4 s
   * - ``op``
     - 43
     - 152 s
     - 3.1 s
   * - ``noise``
     - 43
     - 61 s
     - 1.2 s
   * - ``startup``
     - 3
     - 44 s
     - 15.0 s

On commit fe39a09, with the layout of ``tia_dec``, the matching benches and one more fault,
the same run held to ``taskset -c 2,3`` took 1835 s for ``signoff run signoff/tia.toml``
(spec group 1681 s, faults 152 s) and 2614 s for the whole ``.ci/run``.

With ``tia_bias`` laid out, the ``loop`` bench runs on three extracted cells. The extracted
``tia_bias`` holds one device for each of its 855 MOS fingers and 199 rppd segments, and
about 3300 coupling capacitors, so the loop deck grew to 9153 circuit equations. Run alone
on one core at typical (the deck of ``signoff sim signoff/tia.toml loop --samples 40`` on
commit d4fdedc), it took 84 s, most of it in the factorisation of the AC matrix (5.5 of the
8.8 s of one sweep with its operating point). With the parallel fingers merged into one
device each, the same sweep took 6.5 s, because the capacitors and not the devices fill
the matrix. With ``.options klu`` the whole deck took 16.4 s, and ``benches/margin.py``
read the same four margins to four decimals (59.2016, 58.7612, 59.1351 and 59.9447
degrees), so the loop deck uses KLU. With the schematic of ``tia_bias`` the deck took 5.1 s.

With ``tia`` laid out, every bench but ``loop`` runs on the extracted top cell. Magic's
netlist of it holds one device for each of its 1123 MOS fingers, 216 rppd segments and
3846 wiring capacitors. On the working tree of commit 6874ba0 before it was committed, the
wake deck at typical, run alone on one core with signoff's extraction, did not finish in
9 minutes with the default solver and took 218 s with KLU (``.options klu``). With the
fingers of every MOS merged (``layout/fingers.py``) it took 47.5 s with KLU, and gave
``t_wake`` within 1 ns and ``dv_vref_mv`` within 0.013 mV of the unmerged run. In a sign-off run on eight cores with the default
solver the ac runs took 25 to 40 s each; the typical ac deck of that run took 5.5 s with
KLU, with ``tz_50k`` equal to six digits and ``bw_50k`` within 0.02%. So signoff solves every run with KLU (``[spice]`` of
``signoff/tia.toml``), and the noise deck, which ngspice cannot run under KLU, takes the
default solver back with ``.options sparse``.

Merged, the fingers of ``tia_amp`` raise the input noise at 50 kOhm and fast_hot from
0.9992 to 1.0161 pA/rtHz, 1.7%, while the drain current of a case of four fingers moves
by 0.04% (``tests/test_fingers.py``). Merging every finger but those on ``in``, ``f1`` and
``f2`` (the input pair, the PMOS sources and their cascodes) read 1.0017 pA/rtHz, and every
finger but those of ``tia_amp`` 0.9998 pA/rtHz, so the rise comes from the devices on the
fold nodes, where the model takes a device of ng fingers otherwise than ng devices of one.
Why was not traced.

So ``make extracted`` merges every finger but those on ``in`` or an inner net of
``tia_amp``, 985 fingers into 129 devices.

The CI run of ``.ci/run`` on commit 7745f4f, on a clean clone held to two cores
(``taskset -c 0,1``, 2026-12-21), took 3419 s in all, of which ``make tables`` took 142 s,
pytest 266 s, ``signoff run signoff/tia.toml`` 2796 s (spec group 2477 s, faults 318 s)
and the stopped wake runs made again 106 s. Summed over the runs of each bench:

.. list-table::
   :header-rows: 1

   * - bench
     - runs
     - run time summed
     - median per run
   * - ``wake``
     - 43
     - 3020 s
     - 69.1 s
   * - ``loop``
     - 43
     - 708 s
     - 16.0 s
   * - ``noise``
     - 43
     - 442 s
     - 9.0 s
   * - ``op``
     - 43
     - 284 s
     - 6.2 s
   * - ``ac``
     - 43
     - 243 s
     - 5.2 s
   * - ``startup``
     - 3
     - 133 s
     - 45.3 s

That left three minutes of the 60. A wake run at typical took 55.9 s alone on one core
on this netlist and 41.5 s with every finger merged. Commit 4b15e46 merged every finger to
win that time, and its local ``make signoff`` failed in ``kakrxsizer rerun``: ngspice
stopped the fast_hot wake run, and sample 37, made again at 14 ns as the check of the
shorter step, gave ``t_wake_6k25`` 0.61 us against the 1.19 us that signoff measured, the
window of ``doc/tia_results.rst`` that does not open. That change was taken back.

The loop bench instantiates ``tia_bias`` apart, and signoff gave it Magic's netlist of
that cell, with its 855 fingers. With them merged into 81 devices
(``build/extracted/tia_bias.merged.spice``, the ``extracted`` of ``tia_bias``) the loop
deck at typical took 6.4 s against 21.3 s alone on one core, and read the four margins
within 0.0004 degrees. The margins at fast_hot of ``signoff sim`` on the merged cell
(56.69, 56.09, 56.52 and 57.47 degrees) are those of the run of commit 6874ba0 to four
digits. The matching check counts the fingers of a merged device by its ``ng``.

On the netlist of commit 6874ba0, the figures of the ac, op and noise benches from its
``make signoff`` run and those on Magic's netlist of the same layout, from
``signoff sim -D tia_netlist=build/extracted/tia.spice signoff/tia.toml ac op noise`` on
that commit, agree at the three corners within 0.008% in ``bw_50k``, 0.06% in
``noise_50k`` (0.9998 against 0.9992 pA/rtHz at fast_hot) and 0.005% in ``idd_active``,
and to the printed digits in ``tz`` and the gain steps. Over the 40 samples the means
agree within 0.1%. The spreads differ more, because the merged netlist draws one mismatch
sample for a merged device where Magic's draws one for each finger: the standard deviation
of ``tz_6k25`` is 28.7 against 16.4 Ohm, of ``noise_50k`` 10.9 against 9.5 fA/rtHz, and the
offset 2.36 against 2.50 mV. The kit scales the mismatch of a device with its whole area,
so both spread as the devices of the schematic would, over different draws of 40.

Checks
------

``tests/test_loop.py`` holds the solver to the hand-worked case of design review R1
(52.2 degrees, and 49.6 with a 600 MHz fold pole) and to a second-order case by hand, and
tests the margin measure just either side of 0 and 180 degrees. ``tests/test_noise.py``
holds the resistor term to 4kT/R by hand. ``kakrxsizer predict`` (``tests/test_predict.py``)
simulates ``tia_amp`` at each corner with ``tia_fb`` at 6.25 kOhm and ideal bias sources in
the testbench, and compares the input pair and follower gm, fu, the supply current and
the node voltages with the design file. In the run on the committed sizes every figure
was within 4% (fu 3.3% low), against a tolerance of 20%.
``tests/test_small_signal.py`` runs the ac and loop benches at each corner on the
schematic and holds the model's closed-loop bandwidth and phase margin of every setting
to them within 20%, and the noise at 50 kOhm and fast_hot to the bench within 20%. In the
run before the commit that added it, the bandwidth at 50 kOhm was 7.36 MHz at typical
against 7.27 MHz predicted, and the margin at 6.25 kOhm 59.8 degrees against 60.6.

``study/loop_check`` compares the model with a loop-gain probe and the closed loop in
ngspice. The bandwidth agreed within 1.5%. The probe's margin lay between 0.4 degrees
above and 1.7 degrees below the model's, lowest at 50 kOhm, where fast_hot gave
56.3 degrees against the model's 58.0. Most of the difference lies in the transfer from
``in`` to ``hi`` once ``hi`` swings, likely through the gate-drain capacitance of ``MNC1``
into the mirror node, which the model leaves out (``study/loop_check``). The
8 degrees that the target keeps above the limit are meant for mismatch and extraction,
so about a fifth of them is spent on the model.
