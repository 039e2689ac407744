Cells of the receive TIA
========================

Feedback bank ``tia_fb``
------------------------

The bank holds the four feedback branches of the TIA between the sensor node ``in`` and
the output ``out``. Branch k is a resistor of 1, 2, 4 or 8 rppd units of 6.25 kOhm in
parallel with its feedback capacitor, in series with a transmission gate on the ``out``
side. The gates are selected one-hot, and each select drives the NMOS gate directly and
the PMOS gate through a local inverter. The selects come from the gain decoder
``tia_dec``.

.. list-table::
   :header-rows: 1

   * - pin
     - kind
     - function
   * - ``in``
     - analog
     - sensor node, top plates of the feedback capacitors
   * - ``out``
     - analog
     - amplifier output
   * - ``s0`` to ``s3``
     - digital inputs
     - branch select, active high, 3.3 V logic (6.25, 12.5, 25 and 50 kOhm)
   * - ``vdd``, ``vss``
     - supplies
     - 3.3 V and ground, also the bodies of the rppd units

.. list-table::
   :header-rows: 1

   * - device
     - size in ``design/tia.toml``
     - basis
   * - rppd unit
     - 1 x 24.045 um, 6.25 kOhm at typical
     - the kit's rppd model in ngspice (``tests/test_bank_sizes.py``)
   * - feedback capacitors
     - 2.96, 1.48, 0.91 and 0.60 pF, cap_cmim squares of at most 30 um, the two larger
       as three and two units
     - the smallest that keeps 58 degrees of margin in the loop model at every corner
       (design review R1, ``doc/sizing.rst``)
   * - switch NMOS, PMOS
     - 24/0.45 um in 4 fingers, 96/0.4 um in 8 fingers
     - at most 125 Ohm from 0.3 V to 2.3 V at slow_cold
   * - inverter NMOS, PMOS
     - 2/0.45 um, 4/0.4 um
     - static selects

The 15 resistor units and one dummy at each end are drawn as one interdigitated row in
``layout/tia_fb.tcl``, so the gain steps follow unit matching. The dummies have both ends
on ``vss``.

Amplifier ``tia_amp``
---------------------

The amplifier is an NMOS-input folded cascode with a single-ended output and an NMOS
source follower. The sensor node ``in`` drives ``MI1``, and ``vref`` drives ``MI2``. The
PMOS sources ``MPS1`` and ``MPS2`` fold the input currents into the PMOS cascodes, and a
stacked NMOS cascode mirror (``MNC1``, ``MNC2``, ``MNM1``, ``MNM2``) with its diode on the
``vref`` side returns the ``vref`` half to the high-impedance node ``hi``. A rise of
``in`` pulls ``hi`` down, so the loop through ``tia_fb`` is negative. ``cc`` from ``hi``
to ``vss`` sets the dominant pole, and the follower ``MF`` with its sink ``MFS`` drives
``out``.

The transimpedance, bandwidth and phase margins given for the TIA are small-signal figures
about the quiescent output at ``vref``. ``out`` stays linear only up to the headroom of the
follower, well below the 2.3 V to which the switches of ``tia_fb`` are sized, so the echo
amplitude must not be planned from the range of the switches.

.. list-table::
   :header-rows: 1

   * - pin
     - kind
     - function
   * - ``in``
     - analog input
     - sensor node, gate of ``MI1``
   * - ``vref``
     - analog input
     - reference voltage, gate of ``MI2``
   * - ``out``
     - analog output
     - follower output, drives 2 pF and ``tia_fb``
   * - ``pd``
     - digital input
     - power-down, active high: pulls ``out`` and ``hi`` to ``vss``
   * - ``vbn``
     - bias input
     - gate line of the tail and the follower sink, from an NMOS diode of one finger
   * - ``vbp``
     - bias input
     - gate line of the PMOS sources, from a PMOS diode of one finger
   * - ``vcp``
     - bias input
     - gate of the PMOS cascodes
   * - ``vdd``, ``vss``
     - supplies
     - 3.3 V and ground

The bias inputs come from ``tia_bias``. The reference finger currents of ``vbn`` and
``vbp`` (13.2 and 7.6 uA at typical) follow the constant-gm rule at the other corners, and
``vcp`` holds the PMOS sources 0.1 V above their saturation edge. In power-down,
``tia_bias`` pulls ``vbn`` to ``vss`` and ``vbp`` to ``vdd``, so every current source and
the follower are off, and the two pull-down devices of this cell hold ``out`` and ``hi``
at ``vss``.

.. list-table::
   :header-rows: 1

   * - device
     - size (W/L in um, fingers)
     - role
   * - ``MI1``, ``MI2``
     - 60/1, 12
     - input pair, gm/ID 12.9 at typical
   * - ``MT``
     - 40/1, 8
     - tail, on ``vbn``
   * - ``MPS1``, ``MPS2``
     - 80/1, 16
     - PMOS sources, on ``vbp``, strong inversion for low noise
   * - ``MPC1``, ``MPC2``
     - 125/0.5, 25
     - PMOS cascodes, on ``vcp``
   * - ``MNC1``, ``MNC2``
     - 25/0.5, 5
     - NMOS cascodes of the mirror
   * - ``MNM1``, ``MNM2``
     - 15/1, 3
     - mirror, strong inversion
   * - ``MF``
     - 35/0.45, 7
     - follower
   * - ``MFS``
     - 105/1, 21
     - follower sink, on ``vbn``
   * - ``MPD``, ``MPH``
     - 5/0.45, 1
     - pull-downs of ``out`` and ``hi``
   * - ``CC``
     - 2 x 22.115 um square, 1.47 pF
     - dominant pole

Every finger is 5 um wide, as in the gm/ID tables. The sizes and the figures each was
sized for are written by ``make size`` (``doc/sizing.rst``).

Layout of ``tia_amp``
~~~~~~~~~~~~~~~~~~~~~

``layout/tia_amp.tcl`` draws the cell in Magic from the sizes of ``design/tia.toml``,
which ``make schematic`` writes into ``build/layout/tia_amp.params.tcl``. Every device is
drawn as units of a few fingers, and netgen adds the parallel units back into one device.
From the bottom, the rows are:

* the follower sink ``MFS``, the follower ``MF`` and the pull-downs ``MPD`` and ``MPH``;
* the tail ``MT``, then ``MNM1``/``MNM2`` and ``MNC1``/``MNC2`` interleaved one finger at a
  time (AB BA AB), each pair with a dummy finger at both ends;
* ``MI1`` and ``MI2`` in two rows, ABBA over BAAB in units of three fingers, with a dummy
  finger at each end of each row, inside a closed p+ ring on ``vss``;
* ``MPS1``/``MPS2`` in units of four fingers and ``MPC1``/``MPC2`` in units of five,
  interleaved with end dummies, in one n-well inside an n+ ring on ``vdd``.

The dummies have gate, source and drain on their rail. Each unit takes its even source
and drain columns up and its odd columns down on Metal3 to Metal4 tracks beside its row,
and the tracks run left to a channel of Metal3 columns, one per net. ``cc`` sits left of
the channel, with its bottom plate on ``vss`` and its top plate on ``hi``. An outer p+
ring on ``vss`` surrounds the whole cell. The pins are labelled on the channel columns.

``in`` reaches only the gates of ``MI1``, on tracks of the pair's own rows and the last
column of the channel. Its column neighbours only ``vref``, and no track of ``out`` or
``hi`` runs beside it. In the extracted netlist ``in`` carries 34.6 fF of wiring in
``tia_amp`` and 33.9 fF in ``tia_fb``, 68.5 fF in all against the 0.3 pF that the plan
gives the feedback bank and the wiring in its Cin budget. It has no coupling to ``out`` or
``hi``. The figures are the sums of the capacitors on ``in`` in the netlists of the loop
bench at typical, from the local run of ``make signoff`` on commit 46a134c.

.. list-table::
   :header-rows: 1

   * - cell
     - width
     - height
     - area
   * - ``tia_amp``
     - 107.1 um
     - 85.1 um
     - 9118 um2

The width and height are those of the GDS bounding box, whose area signoff reports as
``tia_amp.area_um2``.

.. image:: pictures/tia_amp.png
   :width: 100%

The picture is drawn from the built GDS by ``layout/picture.py`` (``make pictures``).

``layout/guard_ring.py`` is our own check of the pair's ring, in KLayout Python. It finds
the gates on ``in`` and ``vref`` through the connectivity of the flattened cell, and it
passes only when every one of them lies in the hole of one closed ring of contacted p+
tap, with no point of the ring more than 1 um from a contact, on a net labelled ``vss``,
and holding no gate but those of the pair and of devices on ``vss``. The outer ring of the
cell therefore cannot stand in for it. signoff runs it as the command bench ``guard`` and
judges its figure in the row ``guard_ring_amp``. Given the extracted netlist, it also
requires as many MOS devices on each gate net as it found gates.

Bias and power-down ``tia_bias``
--------------------------------

``tia_bias`` holds the constant-gm reference that sets every current of the TIA, the
reference voltage ``vref`` with its held filter, the ready detector and delay chain that
time the vref window, and the power-down switches.

The core is a weak-inversion constant-gm pair, ``MN1`` and ``MN2`` at 1 to 4, with the
rppd resistor ``RS`` in the source of ``MN2`` and the PMOS mirror ``MP1``, ``MP2``. Its
NMOS line ``na`` and PMOS line ``pb`` feed the amplifier's lines: ``vbn`` from the diode
``MBN``, ``vbp`` from the diode ``MBP`` with ``vcp`` below it across ``RC``, and the stack
feed ``MPS``. The start-up device ``MSU`` is a source follower from ``vdd`` into ``na``.
Its gate ``su`` is pulled up by the weak ``MSP`` and pulled down by ``MSS`` as soon as
``na`` carries the core's current, so the start-up current is gone once the reference
runs (B1). ``MSH`` holds ``na`` down while ``su`` is low, which keeps the core dead when
the start-up device cannot lift it. The ready detector copies the core current from
``pb`` through ``MPR`` into the rppd load ``RR``, a branch that ``MSU`` does not drive,
and a skewed inverter turns its voltage into ``ready``.

``vref`` is the top plate of the filter capacitor ``CF``. The stack ``RT``, ``MB`` and
the replica switch ``MR`` sit on the feed ``MPS``, and ``RF`` (1 MOhm) with the hold switch
``MH`` connects the stack to ``CF``. In the window, the boost current ``MPB`` flows through
``MBS`` into the parallel units ``RTX``, ``MBX`` with their switch ``MU`` on the ``vss``
side, at the ratio of the boost to the feed, and the bypass ``MBY`` connects the units'
node ``vbx`` to ``vref``. Outside the window ``vbx`` is held at ``vss`` by ``MXD1`` on
``d1b`` and ``MXD2`` on ``d2s``, so the clamp lets go before the boost comes on.

The units match the stack only as well as the boost matches the feed, so ``MPS``, ``MPB``
and the diode ``MPK`` that sets their gate line ``pk`` carry rppd in their sources (``RSF``,
``RB`` and ``RK``), which drop 1 V at typical. ``RB`` is eight copies of ``RSF`` in
parallel, so the ratio rests mostly on rppd matching (``doc/sizing.rst``). The boost flows
in active mode too: outside the window ``MBD`` steers it to ``vss``, because switching
``MPB`` itself would move its source by 1 V and kick ``pk`` through its 1 pF of gate, and
with the source resistors ``pk`` recovers slowly. In a first try without ``MBD`` the boost
edges took 15 mV off vref at fast_hot and the wake-up at fast_hot grew to 2.3 us. ``MBD``
and ``MBS`` are NMOS switches on ``boostb`` and ``boost``, so they overlap at each edge
and ``bd`` always has a path. With a PMOS on ``boost`` in place of ``MBD``, which left
``bd`` on the current source alone for part of each edge, 7 of the 43 wake runs and two
of the three start-up runs stopped in ngspice.

Four rppd and cap_cmim delays, each reset by ``pd``, time the window: ``start`` from
``ready`` to ``d1``, ``lead`` from ``d1`` to ``d1s``, ``window`` from ``d1s`` to ``d2``
and ``skew`` from ``d2`` to ``d2s``. The gates are ``boost = NOR(d1b, d2s, pd)``,
``bypass = NOR(d1sb, d2, pd)`` and ``hold = NOR(d1sb, pd)``. ``pd`` has its own input on
each gate, because the four delays reset at different rates, and without it the bypass
closed for a few ns at the assertion of ``pd`` and took 66 mV off the held capacitor.

.. list-table::
   :header-rows: 1

   * - pin
     - kind
     - function
   * - ``pd``
     - digital input
     - power-down, active high
   * - ``vbn``, ``vbp``, ``vcp``
     - bias outputs
     - gate lines of ``tia_amp``
   * - ``vref``
     - analog output
     - reference voltage, the top plate of ``CF``
   * - ``vdd``, ``vss``
     - supplies
     - 3.3 V and ground

The events after a release of ``pd``, with the delays at typical, are:

.. list-table::
   :header-rows: 1

   * - event
     - cause
     - state after it
   * - ``pd`` released
     - input
     - ``MSU`` lifts ``na``, the reference restarts
   * - reference established
     - ``MSS`` pulls ``su`` down
     - start-up device off
   * - ``ready`` high
     - ``RR`` above the inverter threshold
     - start delay runs
   * - ``d1``, 0.3 us after ready
     - start delay
     - boost steered from ``MBD`` into the units, ``MXD`` off, ``vbx`` charges to the
       stack voltage
   * - ``d1s``, 0.25 us later
     - lead delay
     - hold switch and bypass closed, window delay runs
   * - ``d2``, 0.3 us later
     - window delay
     - bypass open
   * - ``d2s``, 35 ns later
     - skew delay
     - boost steered back to ``MBD``, units off, ``MXD`` on

Asserting ``pd`` pulls ``na`` and ``vbn`` to ``vss`` and ``pb``, ``pk`` and ``vbp`` to
``vdd``, opens the hold switch, the bypass and the boost, and resets the four delays, so
every release gets a full window. ``CF`` keeps its charge through power-down.

The start delay is 0.3 us rather than the plan's 0.1 us, because with 0.1 us the window of
a 1 us supply ramp with ``pd`` low ended while the reference was still settling from the
ramp, and vref was left 20 to 30 mV high at fast_hot. The lead delay is 0.25 us, because
the boost dumps the charge of the ``MPB`` drain into ``vbx`` and lifts it by about 0.4 V,
and the bypass must wait until ``vbx`` is back at the stack voltage.

.. list-table::
   :header-rows: 1

   * - device
     - size in ``design/tia.toml`` at ``make size``
     - sized for
   * - ``MN1``, ``MN2``, ``RS``
     - 80/2 um in 16 fingers, 320/2 um in 64, 4.5 kOhm
     - the amplifier's finger currents at typical
   * - ``MSU``
     - 0.3/5 um
     - a start-up current of about 15 uA at half of ``na``, off once the core runs
   * - ``RT``, ``MB``
     - 54.1 kOhm of 2 um wide rppd, 320/1 um in 64 fingers
     - vref of 1.30 V at typical, and the narrowest rppd of 1, 2, 3 or 4 um that holds the
       mismatch estimate of vref after the window within 1.0 mV at every corner
   * - ``RK``, ``RSF``, ``RB``
     - 73.5 kOhm of 2 um wide rppd each, ``RB`` as eight in parallel
     - 1 V across each at typical
   * - ``RF``, ``CF``
     - 1 MOhm, four 29.8 um squares (5.3 pF)
     - 5.4 nV/rtHz of vref noise at 2 MHz and fast_hot
   * - ``MPB``, units
     - 8 times the feed and the stack
     - precharge of ``CF`` from 0 V to within 5 mV of vref in the window, with 1.25 in hand
   * - ``MBD``
     - 20/0.45 um NMOS, as ``MBS``
     - sinks the boost outside the window
   * - ``MU``
     - 70/0.45 um in 14 fingers
     - at most 20 Ohm at slow_cold
   * - delays
     - rppd and cap_cmim, 1.9 pF each except the 0.34 pF skew
     - 0.3, 0.25, 0.3 and 0.035 us at typical
   * - logic
     - 2/0.45 um NMOS, 4/0.4 um PMOS inverters, NOR gates with 8/0.4 and 12/0.4 um PMOS
     - static levels and edges of a few ns

Layout of ``tia_bias``
~~~~~~~~~~~~~~~~~~~~~~

``layout/tia_bias.tcl`` draws the cell in Magic from the sizes of ``design/tia.toml``,
which ``make schematic`` writes into ``build/layout/tia_bias.params.tcl``. It uses the row,
track, channel and ring procedures of ``layout/rows.tcl``, which ``tia_amp`` uses too.
From the bottom, the rows are:

* the logic NMOS, the switches of the window and the ready detector's NMOS, and the
  start-up devices with ``MNP`` and ``MBN``;
* ``MN1``, ``MN2`` and ``MNK`` in two rows of units of four fingers, BBABBKKBBABB in each,
  so the core ratio of 1 to 4 and the stack feed follow unit matching;
* ``MB`` among its units ``MBX`` in eight rows of units of four fingers, XXXXTXXXXXXXXTXXXX
  in each, 1 to 8 in every row;
* in the n-well, ``MPK``, ``MPS`` and ``MPB`` in units of two fingers,
  BBBBKSBBBBBBBBSKBBBB, then ``MP1``, ``MP2``, ``MPN`` and ``MPR`` one finger at a time
  (ACNRNCA) and the logic PMOS;
* ``RT`` in the middle of its eight units ``RTX``, each as six straight segments of
  69.6 um, with the delay capacitors ``C1`` to ``C4`` over them;
* ``RK`` and ``RSF`` in the middle of the eight parts of ``RB``, each part of ``RB`` as six
  straight segments of 94.5 um and ``RK`` and ``RSF`` as two halves of three, placed
  K S S K so that the three share one centroid, with ``CF`` over them as two columns of two
  squares;
* ``RF``, ``RR``, ``R1`` to ``R4``, ``RS`` and ``RC``, each as straight segments of about
  50 um.

Every matched row has a dummy finger or a dummy segment at each end. A dummy MOS has gate,
source and drain on its rail, and a dummy segment is shorted along its length and tied to
``vss``, so LVS drops both. The segments of one resistor are adjacent and joined in series
on Metal2 at their ends, top and bottom in turn, and no resistor is bent. The two halves of
``RK`` and of ``RSF`` meet at their top ends through a net of their own (``kj``, ``sj``)
on the tracks and the channel. A resistor of N
segments has 2(N - 1) more contact ends than the schematic's single body. The kit's model
gives each end 35 Ohm um over the width, so a resistor gains at most 0.5% (``RF``), and the
stack and its units gain the same 0.3%, which keeps their ratio. The
NMOS rows sit inside a p+ ring on ``vss`` with a p+ tap between every two rows, because the
block is taller than the 20 um from any device to a tap that LU.b allows. The PMOS rows sit
in one n-well inside an n+ ring on ``vdd``, and an outer p+ ring on ``vss`` surrounds the
cell.

Devices under 1.5 um wide, such as ``MSU``, ``MSH``, ``MSP``, ``MRP`` and the reset
switches, have no room for Metal2 straps between their gate bars, so their source and
drain are led out on Metal1 to pads beyond the bars. The tracks and the channel lanes of
this cell are 0.3 um wires at a 0.6 um pitch, and nets whose reaches are apart share a
lane. Every lane carries a label with the name of its net, a pin for a port and a plain
label for an inner net, so that our own checks can find the devices by their nets.

Magic names a generated device by a six-letter hash of its parameters and draws into an
existing cell of that name. The 2/0.4 um PMOS and the 6/0.4 um PMOS of two fingers share
one name, so the first draft merged the pull-ups and the NOR gates into one cell, which DRC
found. ``layout/draw.tcl`` now draws a device whose name is taken into a cell of its own,
and ``tests/test_layout.py`` holds that case.

.. list-table::
   :header-rows: 1

   * - cell
     - width
     - height
     - area
   * - ``tia_bias``
     - 190.1 um
     - 474.8 um
     - 90274 um2

.. list-table::
   :header-rows: 1

   * - part of ``tia_bias``
     - area
   * - rppd bodies, the dummy segments included
     - 21589 um2
   * - cap_cmim plates, all over the resistor arrays
     - 7527 um2
   * - MOS gates, the dummies included
     - 4798 um2
   * - the rest: contacts and heads of the segments, spaces, tracks, channel and rings
     - 63887 um2

The figures come from ``layout/area.py`` on the GDS that ``make layout`` builds from commit
1f3cf4d. ``tests/test_area.py`` holds the rppd and cap_cmim areas to the sums of the
design file.

``tia_bias`` alone is more than twice the 0.04 mm2 of the stretch row ``area`` of the whole
TIA, so that row will be missed. The resistors set it. Their bodies alone are 21589 um2,
most of it in ``RB`` (8 x 2 x 567 um, 9074 um2), the units ``RTX`` (8 x 2 x 418 um,
6682 um2) and ``RK`` with ``RSF`` (2269 um2), which are 2 um wide for the mismatch estimate
of vref after the window (``RT``, ``MB`` in the table above). The largest MOS device is
``MBX`` with 2560 um2 of gate. The wiring takes 71% of the box. Every net runs on tracks
beside its row to one channel on the left, and the logic rows need a track for each of
their 20 to 30 nets. A layout that wires the logic locally and the arrays through shared
bands of tracks would take much of that back.

.. image:: pictures/tia_bias.png
   :width: 40%

Gain decoder ``tia_dec``
------------------------

``tia_dec`` turns ``g1 g0`` into the one-hot selects of ``tia_fb``: 00 selects ``s0``
(6.25 kOhm), 01 ``s1``, 10 ``s2`` and 11 ``s3`` (50 kOhm). Each select is a three-input
NOR of the true or inverted gain bits and ``pd``, so every select is low, and every gain
switch open, while ``pd`` is high.

.. list-table::
   :header-rows: 1

   * - pin
     - kind
     - function
   * - ``g0``, ``g1``
     - digital inputs
     - gain code, 3.3 V logic
   * - ``pd``
     - digital input
     - power-down, active high
   * - ``s0`` to ``s3``
     - digital outputs
     - selects of ``tia_fb``
   * - ``vdd``, ``vss``
     - supplies
     - 3.3 V and ground

Layout of ``tia_dec``
~~~~~~~~~~~~~~~~~~~~~

``layout/tia_dec.tcl`` draws the decoder from the sizes of ``design/tia.toml`` with the
row procedures of ``layout/rows.tcl``. The NMOS row sits in a p+ ring on ``vss`` and the
PMOS row in an n-well with an n+ ring on ``vdd``, inside an outer p+ ring. Devices on one
input are placed side by side and share its gate bar: the two inverters, then the NOR
inputs on ``g1``, ``g1b``, ``g0``, ``g0b`` and ``pd`` in turn. The PMOS stacks of the NORs
are wired in series through their inner nets ``a0`` to ``a3`` and ``b0`` to ``b3`` on the
tracks and the channel.

.. list-table::
   :header-rows: 1

   * - cell
     - width
     - height
     - area
   * - ``tia_dec``
     - 56.9 um
     - 44.5 um
     - 2534 um2

.. image:: pictures/tia_dec.png
   :width: 60%

Matched groups of the drawn cells
---------------------------------

``layout/matching.py`` is our own check of the matched groups, in KLayout Python. It
extracts the MOS fingers and the rppd segments of the flattened cell with their nets,
named by the labels on the metal, and finds each member of a group by its nets: a MOS
member by the net of its gates and one net of its sources or drains, a resistor member by
the two nets at the ends of its series chains. A net that joins exactly two segment ends
and nothing else lies inside a chain. A table in the check names the groups of each cell:

.. list-table::
   :header-rows: 1

   * - cell
     - groups
     - limit of the centroid offset
   * - ``tia_amp``
     - ``MI1``/``MI2``
     - 0.01 um in x and in y
   * - ``tia_amp``
     - ``MNM1``/``MNM2``, ``MNC1``/``MNC2``, ``MPS1``/``MPS2``, ``MPC1``/``MPC2``
     - half the unit pitch
   * - ``tia_fb``
     - the four branches
     - 0.01 um in x and in y
   * - ``tia_bias``
     - ``MN1``/``MN2``/``MNK``, ``MB``/``MBX``, ``MPK``/``MPS``/``MPB``,
       ``MP1``/``MP2``/``MPN``/``MPR``, ``RT``/``RTX``, ``RK``/``RSF``/``RB``
     - half the unit pitch

A unit is one diffusion of MOS fingers or one rppd segment, and the unit pitch is the
median distance between neighbouring units of the group in a row. Every row of a group
must end at both sides in a dummy, a device whose every terminal is on the group's rail.
Given the extracted netlist, each MOS member must hold as many devices there as fingers
in the layout. The check fails on a group whose devices it cannot find, and on a missing
or unreadable GDS or netlist. signoff runs it on the built GDS of each cell as the command
benches ``matching_amp``, ``matching_fb`` and ``matching_bias``, judged in the rows of the
same names. ``tests/test_matching.py`` holds it to cases drawn by
``tests/cases/matching/draw.py``, whose centroids are worked by hand: an AABB pair, AB AB
pairs, a row without its end dummies, a case just inside and one just past each limit, a
group of three whose furthest pair is found in either order, one whose furthest pair lies on
a diagonal while another pair is further apart in x, resistor chains side by side, and a
group with no devices.

On the built cells every offset of a ``tia_bias`` group and of the input pair, the
branches, ``MPS1``/``MPS2`` is 0.000 um. The AB BA AB pairs of ``tia_amp`` with an odd
count of units a member are off by a third of their pitch: 0.760 um of 2.280 um for the
mirror, 0.356 um of 1.780 um for the NMOS cascodes and 1.060 um of 5.300 um for the PMOS
cascodes. The fault ``pair_not_centroid`` draws the pair AABB over AABB, which puts the two
centroids 11.080 um apart, and must fail ``matching_amp``.

Top cell ``tia``
----------------

``tia`` contains ``tia_amp``, ``tia_fb``, ``tia_bias`` and ``tia_dec``. Its symbol is
``xschem/tia.sym``.

.. list-table::
   :header-rows: 1

   * - pin
     - kind
     - function
   * - ``in``
     - analog input
     - sensor node
   * - ``out``
     - analog output
     - transimpedance output, at vss in power-down
   * - ``pd``
     - digital input
     - power-down, active high
   * - ``g0``, ``g1``
     - digital inputs
     - gain code
   * - ``vdd``, ``vss``
     - supplies
     - 3.3 V and ground

Layout of ``tia``
~~~~~~~~~~~~~~~~~

``layout/tia.tcl`` reads the four built subcells from their GDS and wires them as
``xschem/tia.sch`` does. Magic keeps the first of two subcells of one name that two GDS
files share; they are the devices of the kit's generator, and one drawn differently under
a shared name would fail the LVS of ``tia``.

Every port of a subcell leaves at its bottom edge, below its outer ring, on a Metal3
column: its lane in ``tia_amp``, ``tia_bias`` and ``tia_dec`` runs on past the ring, and
``tia_fb`` leads ``out``, ``vdd`` and ``vss`` down its left side and ``in`` down the right
side of its resistor row. Each generator writes these exits to
``build/layout/CELL.exits.tcl``, with the place of each inner net's label. The one port
that leaves at a top edge is ``in`` of ``tia_amp``, so that the extended lane of ``in``
crosses the tracks of the PMOS rows, not those of ``out`` in the output row.

.. image:: pictures/tia.png
   :width: 480

The floorplan, from the left:

- a column of ``tia_amp`` at the bottom, ``tia_fb`` drawn mirrored above it, and
  ``tia_dec`` above ``tia_fb``;
- a spine of Metal3 trunks for ``out``, ``g1``, ``g0``, ``s3`` to ``s0``, ``pd``, ``vdd``
  and ``vss``;
- ``tia_bias``, whose channel faces the spine.

Below each cell of the column a band of Metal4 tracks takes its exits to the trunks. The
band under ``tia_amp`` also takes the exits of ``tia_bias``, so that ``vbn``, ``vbp``,
``vcp`` and ``vref`` run on one track each from one cell to the other. In that band
``vss`` lies between the bias lines and ``pd``, and inside ``tia_bias`` the lane of
``vdd`` lies between ``pd`` and the bias lines; with ``pd`` beside ``vbn`` the first
drawing coupled 52 fF between them.

``in`` takes no track. ``tia_fb`` is mirrored so that its exit of ``in`` sits over that
of ``tia_amp``, and one Metal3 column joins them across the band under ``tia_fb``, whose
other exits all lie to its right and run right. The column is labelled ``in``. In the
extracted ``tia`` of commit 6874ba0 (``build/extracted/tia.spice``, signoff's extraction), ``in``
carries 76.9 fF of wiring, against 68.5 fF in the two subcells alone before the top cell
existed and the 0.3 pF that the plan's Cin budget gives the bank and its wiring. Of it,
32.4 fF go to ``vss``, none to ``out`` or to any net of ``tia_bias``, and 0.44 fF in all to
``pd``, ``g0``, ``g1`` and the four selects. The figures are the sums of the extracted
capacitors on ``in``.

The ports ``out``, ``pd``, ``g0``, ``g1``, ``vdd`` and ``vss`` are labelled at the bottom
ends of their trunks, on the cell's lower edge, and ``in`` on its column. ``vref`` is
labelled on its track, and the bypass gate of the vref window on a patch of its lane in
``tia_bias`` as ``xbias_bypass``, so that both keep their names in a netlist extracted
under a layout fault.

The supplies run on 4 um trunks and tracks, joined by arrays of vias. At the kit's
high-end sheet resistance of Metal3 and Metal4, 103 mOhm a square
(``ihp-sg13g2-extract.tech`` of the kit's Magic set-up), the path from the pin to the exit
of each subcell is, by hand from the drawn lengths:

.. list-table::
   :header-rows: 1

   * - subcell
     - ``vss``
     - ``vdd``
     - drop at 1.5 mA
   * - ``tia_amp``
     - 2.9 Ohm (25.9 squares of track, 2.4 of trunk)
     - 2.6 Ohm (24.2 and 0.9)
     - 4.4 mV
   * - ``tia_bias``
     - 1.0 Ohm (7.3 and 2.4)
     - 1.0 Ohm (9.2 and 0.9)
     - 1.6 mV
   * - ``tia_fb``
     - 3.4 Ohm (4.5 and 28.2)
     - 3.1 Ohm (3.5 and 27.0)
     - 5.1 mV
   * - ``tia_dec``
     - 7.6 Ohm (15.8 and 58.3)
     - 7.6 Ohm (14.5 and 59.5)
     - 11.5 mV

The drop column takes the whole 1.5 mA of the limit through each path. ``tia_dec`` and
``tia_fb`` draw only leakage and switching charge, so only the first two rows carry
current, and together they carry the whole supply current: at most 4.4 mV on either rail.
Inside ``tia_amp`` the 0.3 um lanes of ``vdd`` and ``vss`` are about 280 squares long, ten
times the top cell's path; neither is in the extracted netlist, which holds capacitance
only.

The cell is 327.3 by 490.7 um, 160,610 um2, against the 40,000 um2 of the stretch row
``area``. ``tia_bias`` alone is 90,451 um2, and the column beside it leaves about 200 um of
its height empty.

ngspice stops at the delay edges
--------------------------------

On a part of the wake runs ngspice stopped with "timestep too small" at the edges of the
vref window, each time naming another node. We traced it with the failing run of mismatch
sample 9 of the old wake bench:

* With ``set ngdebug``, ngspice reported every retried step as NaN ("node x6k25.xamp.f1
  is nan"). The node it names is the first free node of the matrix, not the cause.
* ``show all`` after the stop put every NaN inside one copy of ``tia``. A DC operating
  point of each device of that copy alone, at its voltages of the last accepted point and
  with its own mismatch values, gave none.
* Copies of the kit's ``psp103.va`` and ``r3_cmc.va`` with a check that prints the
  instance and its node voltages when a current or charge is not finite, built with
  openvaf outside the project, put the first NaN in the drain junction current of a PMOS
  at drain voltages of thousands of volts (2.7e3 to 8.4e4 V in magnitude), inside a
  Newton iteration that did not converge.
* A dump of the node voltages at each iteration showed the iteration running away from an
  RC node of the delay chain as it crossed the threshold of its inverter. In sample 9,
  ``n2`` of the window delay at 1.3 V sent ``d2b`` (inverter ``MI3``) to -1.8 V and
  ``d2`` to +24 V, and in sample 23 the same trip took the stack node ``g2b`` of the
  bypass gate to -1171 V. With the kit's own models, sample 23 stopped where the lead
  delay ``n3`` crossed the threshold of ``MI5``.

The RC node ramps slowly, so the step control takes 20 to 70 ns steps across the
threshold. In one iteration the linearised inverter moves its 25 fF output by its gm
times the input change over C/dt, about 13 V for 0.2 V, and each gate behind it adds to
the error, most on the series nodes of the NOR stacks, which carry only junction
capacitance and have no DC path while both their neighbours are off. PSP103 and r3_cmc
have no voltage limiting, and ngspice retries the shorter step from the diverged iterate,
so a run whose junction current has overflowed does not recover.

The two other cases named for this fault behave as follows:

* A gain change from 00 to 11 while active did not stop in 38 runs (three corners, 1 and
  10 ns edges, either bit first, both directions, Gear and trapezoidal steps). The break
  between branches lasts about 0.5 ns and moves ``in`` by less than 20 mV.
  ``tests/test_benches.py`` keeps the change at typical as a case.
* With the NOR2 PMOS at 2 um instead of 8 um, the old wake bench at fast_hot had stopped
  at the assertion of ``pd``, naming ``su``, the gate of the start-up device. The old
  bench was not run again. On the present bench with 100 ns ``pd`` edges the same sizes
  stopped at the window, 0.38 us after the release, and with 1 ns edges they ran through.
  We read it as the same runaway: a 100 ns edge holds every gate with a ``pd`` input in
  its high-gain region at once, and the node ngspice names is wherever the diverged
  iterate is first found.

These changes were tried against it on the wake bench, with 100 ns ``pd`` edges unless
the table says otherwise. Free steps means no step limit, and the runs are the three
corners or the first mismatch samples to finish.

.. list-table::
   :header-rows: 1

   * - change
     - steps
     - result
   * - a weak 0.3/20 um inverter after each RC node
     - free
     - typical stopped at the bypass gate behind it, and ``t_ready`` rose by 0.3 us
   * - the weak inverter and a 1/1 um inverter before the original one
     - 20 ns, 1 ns ``pd`` edges
     - 4 of the first 9 samples stopped
   * - a Schmitt trigger at each RC node
     - free
     - all three corners stopped
   * - logic gates of 1 um against 0.45 um
     - 20 ns
     - 4 and 3 stops in about the first 18 runs of each
   * - 1 pF of cap_cmim on each delay's first inverter output (``d1b``, ``d2b``,
       ``d1sb``, ``d2sb``)
     - 20 ns, 1 ns ``pd`` edges
     - 2 stops in the first 20 runs
   * - the end clamp ``MXD2`` closed only after the boost is off
     - 20 ns
     - 8 stops in the first 28 runs
   * - 10 fF from every node to ground (``cshunt``, a simulator option)
     - 20 ns
     - 3 stops in the first 30 runs
   * - ``pd`` edges of 1 ns instead of 100 ns, as a logic pin drives them
     - 20 ns
     - no stop at the ``pd`` edges, 2 of 43 runs stopped at the window
   * - the same 1 ns edges
     - free
     - 8 stops in the first 25 runs
   * - a 5 MHz sine on a lone capacitor, which holds the steps near 20 ns through its
       truncation error from the release on and leaves the power-down free
     - free in power-down
     - 4 of 43 stopped at the window and 2 at the assertion of ``pd``; with a damped second
       sine across the assertion, 10 of 43 stopped
   * - ``itl4`` of 6 and of 30, ``gmin`` of 1e-10 (simulator options), samples 11 and 38
     - 20 ns
     - both stopped at the same time point with the same iteration count as before
   * - trapezoidal integration instead of Gear (a simulator option), typical only
     - free in power-down
     - stopped at the window, 11.2 us, naming ``x6k25.xbias.d2s``
   * - a control block that runs a stopped run again from the start with a 14 ns limit
     - 20 ns, then 14 ns
     - samples 11 and 38 finished on the second run, but signoff voids every run whose log
       holds an ngspice error, so a stop cannot be run round inside the deck
   * - one copy stepped through the four gain codes, a transient from its own operating
       point for each code (the plan's one copy per bench)
     - free in power-down
     - 17 of 43 runs stopped, slow_cold among them, each in one of its four transients
       at 0.3 to 1.0 us after the release, naming ``xtia.xamp.f1``
   * - the same, with a 10 MHz sine from the release on
     - free in power-down
     - 2 of the 15 samples that had stopped in a first run of the stepped copy stopped
       again, and a run took about 30 s against about 20 s
   * - the same, with the 10 MHz sine cancelled 1.2 us after the release by a second one
     - free in power-down
     - 4 of those 15 samples stopped, and the typical corner in two of its transients

No change of the circuit removed the runaway, and an RC delay read by an inverter is
sound on silicon. The logic is back at the sizes of its function, since the 1 um gates
made no difference. In the sign-off run of 2026-12-20, 2 of the 43 wake runs stopped
(mismatch samples 11 and 38, at the window), and with a 10 ns limit 4 did. With the
source resistors and the boost steering of commit 373dc86, 5 of the 43 stopped (samples 8,
22, 29, 35 and 40), three at the window and two at the assertion of ``pd``.

Why a run does not recover
~~~~~~~~~~~~~~~~~~~~~~~~~~

The runaway alone would cost only a rejected step. When a Newton solve fails, ngspice cuts
the step by eight and solves again, and its built-in models start that solve from voltages
that they predict from the accepted time points. The OSDI interface of ngspice-45 has no
such prediction: ``osdiload.c`` hands every OSDI model the last iterate of the failed solve
(``prev_solve`` is ``CKTrhsOld``), and PSP103 and r3_cmc have no limiting of their own. A run
whose junction current has overflowed is therefore evaluated at the same diverged voltages
at every shorter step until the step falls below its minimum. This is a property of the
simulator that signoff runs, together with the kit's models, and not of the circuit, so the
pending rows of the stopped runs start with ``tool:``.

Which samples stop depends on where the time points fall. The same five samples finished
at step limits of 14, 10 and 5 ns, while the present bench (free steps through power-down,
below) stops on 4 other samples of 43 (3, 17, 21 and 30). Because signoff voids every run
whose log holds an ngspice error, our own check stands in for those runs:
``kakrxsizer rerun wake``, which ``make signoff`` calls after the sign-off run. It requires
a run of every sample, each either stopped or measured by signoff's post script, and a stop
that falls in the logic edges after the assertion or the release of ``pd``. It runs each
stopped run's own deck again with a step limit of 14 ns, then 10 ns, then 5 ns, until one
finishes, checks that the rerun is the same sample (the same operating point, and each
vref within 0.5 mV of the stopped run's until 50 ns before the stop), measures it with
``benches/settle.py`` and holds it to the rows over mismatch samples. It also runs the
finished sample nearest to a limit again at 14 ns, which must give its own figures back
within 2% and 0.2 mV. Anything else fails the build. ``tests/test_rerun.py`` covers each
of these, and ``tests/test_wake.py`` compares a run at 14 ns with the bench at typical.
The design review rows W1 to W8 hold the reasons.

The wake bench keeps the steps near 20 ns from the release on and across the assertion of
``pd`` with the truncation error of a 5 MHz sine on a lone capacitor, damped across the
assertion, and takes free steps through the 10 us of power-down. In ``rusage`` of the
typical deck that ``signoff sim`` wrote on 2026-12-20, this cut a run from 4133 to 3823
Newton iterations. Most of the rest is spent in the two cascades of logic edges, 0.2 to
0.5 us after the assertion of ``pd`` (640 iterations) and the first 1.3 us after the
release (2300 to 2800), where the steps fall to 20 ps across edges of up to 22 V/ns. The
counts come from runs of the deck, with and without the pacers, that end at times between
0.5 and 13.3 us.

The wake bench keeps four copies of ``tia`` side by side, although the plan asks every
bench for one copy that steps through the gain codes and the other benches do so. One
copy costs far less per Newton iteration (1.1 ms against 5.3 ms on the typical deck, one
run alone), and a run of the stepped copy took about 20 s against about 35 s. But each of
its four transients crosses the delay edges on its own, with longer steps than four copies
whose edges fall at different times allow, and in the local run of 2026-12-21 on the work
tree 17 of the 43 runs stopped, slow_cold among them (table above). signoff leaves every
row of a stopped corner run unmeasured, and our own rerun stands in only for mismatch
samples, so the stepped wake deck would fail the sign-off run. Each transient of the
stepped copy wrote its own file, so the settling measure would have been unchanged.

Rules for the OTA
-----------------

These rules come from the second review of the plan (``doc/design_review.rst``, S3) and
hold for the charge-pump OTA when it is built.

* The cascode and mirror poles lie at least 2.1 and 2.7 times above the GBW with the
  1 pF load.
* The project's own configuration checks the unity-gain phase margin, at least 50 degrees
  with 1 pF over vcm from 0.9 V to 3.0 V at every corner, with one closed-loop step as its
  comparison.
