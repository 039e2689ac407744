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

At the table's lengths every quantity is within 1.6%, at low VDS too. Between lengths the error reaches 2.2%, in gm and gds where the threshold rolls off below 0.7 um. The biases past 2% in this run and in the runs on earlier grids are cases in `tests/test_tables.py`. Those still past 2% on this grid are listed misses in `signoff/pending`, and so are the finger shapes past 2%. The same command with `--seed 12` found no bias past 2%, and its largest error was 1.9% (NMOS gds between lengths at slow_cold).

Coarser grids were tried with earlier forms of this probe before this grid was chosen:

- VSB in 0.25 V steps left the PMOS gm 2.3% to 2.7% off near threshold.
- Lengths of 0.45 (0.4), 0.5, 0.8, 1, 2, 4 and 8 um gave up to 40% error in the NMOS current at 0.7 um, where the threshold rolls off between 0.5 and 0.8 um.
- VDS in 50 mV steps from 0 V left the current up to 4% off in weak inversion below 0.1 V.
- With 12.5 mV steps to 0.1 V and 50 mV steps above, gds was still up to 4.4% off between 0.1 and 0.2 V.

Below 10 nA/um the PSP gm of the PMOS at high VSD turns small and even negative, so the lookup is far off there in relative terms. Those biases are left out above, and the tables are not meant for them.
