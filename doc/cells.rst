Cells of the receive TIA
========================

Feedback bank ``tia_fb``
------------------------

The bank holds the four feedback branches of the TIA between the sensor node ``in`` and
the output ``out``. Branch k is a resistor of 1, 2, 4 or 8 rppd units of 6.25 kOhm in
parallel with its feedback capacitor, in series with a transmission gate on the ``out``
side. The gates are selected one-hot, and each select drives the NMOS gate directly and
the PMOS gate through a local inverter. The gain decoder from ``g0`` and ``g1`` is not
part of the cell yet.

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

The bias inputs come from pins until ``tia_bias`` is built. The reference finger currents
of ``vbn`` and ``vbp`` (13.21 and 7.44 uA at typical) follow the constant-gm rule of the
sizing tool at the other corners, and ``vcp`` holds the PMOS sources 0.1 V above their
saturation edge. Both are listed per corner in ``design/tia.toml``. In power-down,
``tia_bias`` will pull ``vbn`` to ``vss`` and ``vbp`` to ``vdd``, so every current
source and the follower are off, and the two pull-down devices of this cell hold
``out`` and ``hi`` at ``vss``.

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
sized for are written by ``make size`` (``doc/sizing.rst``). The input pair is drawn
common-centroid with dummies when the cell is laid out.

Rules for cells not built yet
-----------------------------

These rules come from the second review of the plan (``doc/design_review.rst``, S1 to S3)
and hold for the cells when they are built.

``tia_bias``
   * The vref start-up window and the closing of the hold switch start from a signal that
     the reference current is established, never from the release of ``pd``.
   * The hold switch closes about 0.1 us after the stack node has settled, and a held
     capacitor reconnects through the filter resistor without the bypass.
   * During the window, parallel stack units are switched in at the ratio of the added
     current, so the stack voltage stays at its final value. The boost current is sized
     at slow_cold, where vref and the filter capacitor are largest, with a factor of two
     in hand.
   * The wake and start-up benches check this order of events at all three corners.

``ota``
   * The cascode and mirror poles lie at least 2.1 and 2.7 times above the GBW with the
     1 pF load.
   * The project's own configuration checks the unity-gain phase margin, at least
     50 degrees with 1 pF over vcm from 0.9 V to 3.0 V at every corner, with one
     closed-loop step as its comparison.
