# Accuracy of the gm/ID tables

`probe.py` draws random biases, looks each one up in the built tables and compares it with an ngspice operating point of a device of the table's shape (four fingers of 5 um) at the same corner. Three kinds of draw are made for each device and corner: the table's lengths over the whole VDS range, lengths between the table's, and the table's lengths with VDS below 0.2 V. Biases whose current is below 10 nA/um are left out, because nothing is sized there. The last table compares other finger shapes at the biases of the hand check in `tests/test_tables.py`. Nothing here is a check, and CI does not run it.

    make tables
    build/venv/bin/python study/table_accuracy/probe.py --seed 11 --count 150

The figures below are the output of that command on 2026-12-19, with the tables of model hash 25ca9c0e3150c51d. Each column is the largest error of its row.

| device | corner | draw | points | id | gm | gds | cgg |
|---|---|---|---|---|---|---|---|
| sg13_hv_nmos | typical | table | 124 | 0.06% | 0.34% | 0.31% | 0.29% |
| sg13_hv_nmos | typical | between | 125 | 1.15% | 0.70% | 1.89% | 0.50% |
| sg13_hv_nmos | typical | table, low VDS | 115 | 0.50% | 0.51% | 0.45% | 0.14% |
| sg13_hv_nmos | slow_cold | table | 113 | 0.47% | 0.80% | 0.73% | 0.58% |
| sg13_hv_nmos | slow_cold | between | 121 | 1.65% | 2.03% | 2.03% | 0.50% |
| sg13_hv_nmos | slow_cold | table, low VDS | 120 | 0.50% | 0.50% | 0.64% | 0.45% |
| sg13_hv_nmos | fast_hot | table | 133 | 0.16% | 0.26% | 0.27% | 0.26% |
| sg13_hv_nmos | fast_hot | between | 130 | 1.42% | 1.30% | 1.67% | 0.46% |
| sg13_hv_nmos | fast_hot | table, low VDS | 131 | 0.49% | 0.49% | 0.28% | 0.20% |
| sg13_hv_pmos | typical | table | 104 | 0.21% | 0.42% | 0.63% | 0.19% |
| sg13_hv_pmos | typical | between | 106 | 0.34% | 0.34% | 1.53% | 0.43% |
| sg13_hv_pmos | typical | table, low VDS | 123 | 0.48% | 0.58% | 1.58% | 0.37% |
| sg13_hv_pmos | slow_cold | table | 100 | 0.36% | 0.43% | 0.43% | 0.44% |
| sg13_hv_pmos | slow_cold | between | 105 | 0.49% | 0.50% | 2.21% | 0.20% |
| sg13_hv_pmos | slow_cold | table, low VDS | 105 | 0.52% | 0.67% | 0.55% | 0.35% |
| sg13_hv_pmos | fast_hot | table | 109 | 0.05% | 0.09% | 0.55% | 0.05% |
| sg13_hv_pmos | fast_hot | between | 126 | 0.28% | 0.51% | 1.60% | 0.22% |
| sg13_hv_pmos | fast_hot | table, low VDS | 110 | 0.50% | 0.50% | 0.23% | 0.19% |

- sg13_hv_nmos at slow_cold: gm -2.0% at l 0.66, vgs 0.6589, vds 2.3214, vsb 0.0988
- sg13_hv_nmos at slow_cold: gds -2.0% at l 0.66, vgs 0.6589, vds 2.3214, vsb 0.0988
- sg13_hv_pmos at slow_cold: gds -2.2% at l 0.474, vgs 1.7606, vds 1.2025, vsb 0.7279

| device | W | fingers | id | gm | cgg |
|---|---|---|---|---|---|
| sg13_hv_nmos | 40 um | 8 | +0.04% | +0.06% | +1.04% |
| sg13_hv_nmos | 20 um | 2 | +3.61% | +3.26% | -2.26% |
| sg13_hv_nmos | 2 um | 1 | -13.96% | -12.82% | -4.74% |
| sg13_hv_pmos | 40 um | 8 | +0.01% | +0.01% | +0.00% |
| sg13_hv_pmos | 20 um | 2 | +1.88% | +1.93% | +0.32% |
| sg13_hv_pmos | 2 um | 1 | -4.56% | -4.34% | -0.97% |

At the table's lengths every quantity is within 1.6%, at low VDS too. The errors of about 0.5% in id and gm at low VDS come from the last step of the interpolation, which combines the four VDS points as logarithms where they are all positive, although the triode current grows in proportion to VDS. Between lengths the error reaches 2.2%, in gm and gds where the threshold rolls off below 0.7 um. The biases past 2% in this run, and one found with seed 12 on an earlier grid (PMOS typical, L 0.478 um, gds), are cases in `tests/test_tables.py`. Those still past 2% on this grid are listed misses in `signoff/pending`, and so are the finger shapes past 2%.

The same command with `--seed 12` gave:

| device | corner | draw | points | id | gm | gds | cgg |
|---|---|---|---|---|---|---|---|
| sg13_hv_nmos | typical | table | 129 | 0.35% | 0.60% | 0.57% | 0.52% |
| sg13_hv_nmos | typical | between | 109 | 1.26% | 1.14% | 1.80% | 0.45% |
| sg13_hv_nmos | typical | table, low VDS | 128 | 0.50% | 0.54% | 0.34% | 0.16% |
| sg13_hv_nmos | slow_cold | table | 119 | 0.46% | 0.86% | 0.97% | 0.75% |
| sg13_hv_nmos | slow_cold | between | 112 | 0.47% | 0.66% | 1.91% | 0.43% |
| sg13_hv_nmos | slow_cold | table, low VDS | 111 | 0.50% | 0.53% | 0.68% | 0.41% |
| sg13_hv_nmos | fast_hot | table | 129 | 0.22% | 0.34% | 0.34% | 0.32% |
| sg13_hv_nmos | fast_hot | between | 136 | 0.65% | 0.59% | 0.70% | 0.21% |
| sg13_hv_nmos | fast_hot | table, low VDS | 124 | 0.43% | 0.44% | 0.18% | 0.14% |
| sg13_hv_pmos | typical | table | 104 | 0.30% | 0.37% | 0.36% | 0.36% |
| sg13_hv_pmos | typical | between | 107 | 0.14% | 0.24% | 0.97% | 0.43% |
| sg13_hv_pmos | typical | table, low VDS | 115 | 0.50% | 0.50% | 1.00% | 0.39% |
| sg13_hv_pmos | slow_cold | table | 109 | 0.25% | 0.56% | 0.55% | 0.34% |
| sg13_hv_pmos | slow_cold | between | 110 | 0.32% | 0.28% | 1.11% | 0.36% |
| sg13_hv_pmos | slow_cold | table, low VDS | 103 | 0.43% | 0.57% | 1.18% | 0.47% |
| sg13_hv_pmos | fast_hot | table | 121 | 0.10% | 0.18% | 0.51% | 0.19% |
| sg13_hv_pmos | fast_hot | between | 115 | 0.19% | 0.27% | 1.73% | 0.22% |
| sg13_hv_pmos | fast_hot | table, low VDS | 123 | 0.49% | 0.49% | 0.16% | 0.09% |

Its largest error was 1.9%, in the NMOS gds between lengths at slow_cold, and no bias was past 2%.

Coarser grids were tried first with earlier forms of this probe, whose output was not kept. VSB in 0.25 V steps left the PMOS gm off by more than 2% near threshold, lengths of 0.45 (0.4), 0.5, 0.8, 1, 2, 4 and 8 um left the NMOS current off by tens of percent at 0.7 um, where the threshold rolls off, and VDS in 50 mV steps from 0 V left the current and gds off by several percent below 0.2 V.

Below 10 nA/um the PSP gm of the PMOS at high VSD turns small and even negative, so the lookup is far off there in relative terms. Those biases are left out above, and the tables are not meant for them. The inverse (VGS for a wanted gm/ID) leaves out grid points below 0.1 nA/um for the same reason.
