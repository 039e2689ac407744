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
     - 1 x 24.05 um, 6.25 kOhm at typical
     - the kit's rppd model in ngspice (``tests/test_bank_sizes.py``)
   * - feedback capacitors
     - 2.2, 1.4, 0.9 and 0.57 pF, cap_cmim squares, the two larger as two units
     - phase margin of the 6.25 kOhm setting (design review R1)
   * - switch NMOS, PMOS
     - 24/0.45 um in 4 fingers, 96/0.4 um in 8 fingers
     - at most 125 Ohm from 0.3 V to 2.3 V at slow_cold
   * - inverter NMOS, PMOS
     - 2/0.45 um, 4/0.4 um
     - static selects

The 15 resistor units and one dummy at each end are drawn as one interdigitated row in
``layout/tia_fb.tcl``, so the gain steps follow unit matching. The dummies have both ends
on ``vss``.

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
