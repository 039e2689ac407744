gm/ID tables
============

The sizing tool takes device behaviour from tables that it sweeps itself in ngspice, one
table for each hv device at each corner of ``signoff/tia.limits.toml``. ``make tables``
builds them into ``build/tables`` and draws a gm/ID chart of each into ``build/plots``.
Nothing of either folder is committed.

Sweep
-----

Each table is swept on one device of four 5 um fingers (W = 20 um), with the source
grounded and every voltage given as a magnitude, so that VGS, VDS and VSB of the PMOS
stand for VSG, VSD and VBS. The lengths are dense below 1 um, where the threshold rolls
off, and VDS is dense where the device leaves the triode region.

.. list-table::
   :header-rows: 1

   * - axis
     - points
   * - L of ``sg13_hv_nmos``
     - 0.45, 0.5, 0.6, 0.7, 0.8, 1, 1.4, 2, 2.8, 4, 5.6, 8 um
   * - L of ``sg13_hv_pmos``
     - 0.4, 0.45, 0.5, 0.6, 0.7, 0.8, 1, 1.4, 2, 2.8, 4, 5.6, 8 um
   * - VGS
     - 0 to 3.3 V in 50 mV steps
   * - VDS
     - 12.5 mV steps to 0.1 V, 25 mV to 0.3 V, 50 mV to 0.6 V and 0.1 V to 3.3 V
   * - VSB
     - 0 to 2 V in 0.125 V steps

One ngspice run covers one device, corner and length, with nested DC sweeps of VGS and
VDS for each VSB. The run loads the corner's sections of ``cornerMOShv.lib``,
``cornerRES.lib`` and ``cornerCAP.lib`` with the corner's temperature, and reads the PSP
operating-point values of every bias point from the raw files.

.. list-table::
   :header-rows: 1

   * - quantity
     - unit
     - taken from PSP
   * - ``id``
     - A/um
     - channel current ``ids``
   * - ``gm``, ``gds``, ``gmb``
     - S/um
     - ``gm``, ``gds``, ``gmb``
   * - ``cgg``
     - F/um
     - ``cgg + cgsol + cgdol``
   * - ``cgs``
     - F/um
     - ``cgs + cgsol``
   * - ``cgd``
     - F/um
     - ``cgd + cgdol``
   * - ``cdd``
     - F/um
     - ``cdd + cgdol + cjd``
   * - ``vth``
     - V
     - ``vth``
   * - ``sth``
     - A\ :sup:`2`/Hz/um
     - white drain current noise ``sid``
   * - ``sfl_100k``, ``sfl_2meg``
     - A\ :sup:`2`/Hz/um
     - flicker drain current noise ``sfl / f^EF`` at 100 kHz and 2 MHz

PSP reports intrinsic capacitances, so the overlap and drain junction parts are added to
give the capacitance at the terminals. ``sfl`` is the flicker density at 1 Hz, and its
exponent EF is read from the model in each run (1.0 for the NMOS, 1.152 for the PMOS).

Every quantity except ``vth`` is stored per um of width. Devices sized from the tables
keep fingers of 5 um, because the hv narrow-width effect moves the current at other
finger widths, and the NMOS overlap capacitance has a part that does not grow with the
finger count.

Lookup
------

``kakrxsizer.tables.load(device, corner)`` returns the table, and the table is called
with a quantity, L, VDS, VSB and either VGS or gm/ID, and optionally the width W in um:

.. code-block:: python

   nmos = tables.load("sg13_hv_nmos", "fast_hot")
   gm = nmos("gm", l=1.0, vds=1.2, vsb=0.3, gm_id=15.0, w=80.0)
   vgs, id_w = nmos.bias_for(15.0, l=1.0, vds=1.2, vsb=0.3)

Besides the stored quantities, ``gm_id`` (1/V), ``id_w`` (A/um), ``ft`` (Hz) and
``gm_gds`` are derived. Each axis is interpolated by a cubic through the four grid points
around the request, with L on a log scale. L, VSB and VGS are interpolated first at each
of the four VDS points, and VDS last, because the current and gm vanish at VDS = 0.
Each of these steps combines its points as logarithms where they are all positive,
which follows the exponential current in weak inversion, and as values elsewhere. A
wanted gm/ID is found on the branch above the weak-inversion peak, from the same point
lookups, over the grid points that carry at least 0.1 nA/um. Further down, the PMOS gm
turns negative at high VSD and its ratio to the current means nothing. A request
outside the table, or a gm/ID that the device does not reach at that bias, raises an
error that gives the range.

Storage
-------

A table is stored as ``build/tables/CORNER-DEVICE-KEY.npz``. The key is a hash of the MOS
model files, the compiled PSP model, the kit's ``.spiceinit``, the ngspice version, the
sweep grid, and the MOS section and temperature of the corner, so a change of any of
them makes ``make tables`` sweep again and removes the old file. The noise densities are stored in
double precision, because they fall below the range of single precision in deep weak
inversion, and the other quantities in single precision. The runs use one thread each and one folder each under
``build/tables/runs``, and ``make tables JOBS=N`` sets how many run at once.

Checks
------

The tests in ``tests/test_tables.py`` compare the tables with separate ngspice runs
that name the corner sections themselves, so a swapped corner mapping fails them.

* Looked-up ``id``, ``gm`` and ``cgg`` against an operating point at an unrounded bias
  between grid points, NMOS and PMOS, every corner, within 2%. At typical every other
  stored quantity is compared too.
* ``cgg``, ``cgd`` and ``cdd`` against the currents of an AC run, within 2%, and ``sth``
  plus the flicker term against ``.noise`` at 100 kHz and 2 MHz, within 3%.
* Eight fingers of 5 um against the table scaled by W, within 2%.
* The inverse at a PMOS bias where the table holds gm of 0 or below at low VSG, against
  the gm/ID of an operating point at the VSG it finds, within 2%, and a gm/ID above the
  weak-inversion limit, which must fail.
* Lookups at VDS of 8, 20 and 30 mV in weak and strong inversion, within 2%.
* gm/ID peaks at 1/(n kT/q) with n between 1.05 and 1.8 at each corner, falls with VGS
  from 0.1 V above the peak, and its peak falls from slow_cold to fast_hot. At VGS of
  0.9 and 1.2 V the slow_cold current is below the typical one and that below fast_hot.

``study/table_accuracy`` compares lookups with operating points at 150 random biases for
each device, corner and kind of draw (run of 2026-12-19, seed 11, tables of model hash
25ca9c0e3150c51d). At the table's lengths the largest error of ``id``, ``gm``, ``gds``
and ``cgg`` was 1.6%, with VDS below 0.2 V included. Between lengths it was 2.2%, in gm
and gds where the threshold rolls off below 0.7 um. Lengths are best taken from the
table.

The following cases fail and are listed under ``misses:tables:`` in ``signoff/pending``:

* finger widths other than 5 um, where the narrow-width effect moves the NMOS current
  by 3.6% at 10 um and 14% at 2 um, and the PMOS current by 4.6% at 2 um;
* three biases between table lengths, with errors of 2.0% to 2.2%, two from the run
  above and one from a run of the study on an earlier grid.

On two cores (``taskset -c 0,1`` and ``--jobs 2``) the 75 sweeps of the three corners
took 190 s on 2026-12-19, with the tables written and the charts drawn.
