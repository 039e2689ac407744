# Accuracy of the gm/ID tables

`probe.py` draws random biases, looks each one up in the built tables and compares it with an ngspice operating point of a device of the table's shape (four fingers of 5 um) at the same corner. Half of the draws use the table's lengths and half use lengths between them. Biases whose current is below 10 nA/um are left out, because nothing is sized there. The last table compares other finger shapes at the biases of the hand check in `tests/test_tables.py`. Nothing here is a check, and CI does not run it.

    make tables
    build/venv/bin/python study/table_accuracy/probe.py --seed 11 --count 150

The figures below are the output of that command on 2026-12-19, with the tables of model hash 955020df505425e2 (VGS in 50 mV steps, VDS in 50 mV steps to 0.6 V and 0.1 V above, VSB in 0.125 V steps). Each column is the largest error of its row.

| device | corner | lengths | points | id | gm | gds | cgg |
|---|---|---|---|---|---|---|---|
| sg13_hv_nmos | typical | table | 124 | 0.61% | 0.62% | 0.62% | 0.29% |
| sg13_hv_nmos | typical | between | 125 | 1.15% | 0.70% | 1.89% | 0.42% |
| sg13_hv_nmos | slow_cold | table | 111 | 0.31% | 0.28% | 0.31% | 0.66% |
| sg13_hv_nmos | slow_cold | between | 122 | 2.19% | 2.09% | 0.92% | 0.64% |
| sg13_hv_nmos | fast_hot | table | 126 | 0.50% | 0.53% | 0.19% | 0.14% |
| sg13_hv_nmos | fast_hot | between | 135 | 0.60% | 0.38% | 2.00% | 0.22% |
| sg13_hv_pmos | typical | table | 109 | 0.06% | 0.08% | 0.33% | 0.05% |
| sg13_hv_pmos | typical | between | 115 | 2.49% | 1.89% | 3.03% | 0.26% |
| sg13_hv_pmos | slow_cold | table | 108 | 0.52% | 0.73% | 0.66% | 0.46% |
| sg13_hv_pmos | slow_cold | between | 106 | 0.49% | 0.88% | 2.69% | 0.38% |
| sg13_hv_pmos | fast_hot | table | 125 | 0.38% | 0.38% | 0.83% | 0.21% |
| sg13_hv_pmos | fast_hot | between | 124 | 0.38% | 0.38% | 1.57% | 0.23% |

- sg13_hv_nmos at slow_cold: id +2.2% at l 6.967, vgs 1.4807, vds 0.0428, vsb 0.8704
- sg13_hv_nmos at slow_cold: gm +2.1% at l 6.967, vgs 1.4807, vds 0.0428, vsb 0.8704
- sg13_hv_pmos at typical: gds +3.0% at l 0.432, vgs 1.818, vds 1.7367, vsb 0.1369
- sg13_hv_pmos at typical: id +2.5% at l 6.429, vgs 1.5531, vds 0.058, vsb 0.6654
- sg13_hv_pmos at typical: gds +2.3% at l 0.42, vgs 1.6032, vds 1.1368, vsb 0.8417
- sg13_hv_pmos at slow_cold: gds +2.7% at l 0.438, vgs 1.8079, vds 1.9459, vsb 0.1387

| device | W | fingers | id | gm | cgg |
|---|---|---|---|---|---|
| sg13_hv_nmos | 40 um | 8 | +0.04% | +0.06% | +1.04% |
| sg13_hv_nmos | 20 um | 2 | +3.61% | +3.26% | -2.26% |
| sg13_hv_nmos | 2 um | 1 | -13.96% | -12.82% | -4.74% |
| sg13_hv_pmos | 40 um | 8 | +0.01% | +0.01% | +0.00% |
| sg13_hv_pmos | 20 um | 2 | +1.88% | +1.93% | +0.32% |
| sg13_hv_pmos | 2 um | 1 | -4.56% | -4.34% | -0.97% |

At the table's lengths every quantity is within 0.9%. Between lengths the error grows to 3% in two places: in the triode region of long devices, where the 4 to 8 um step is wide, and in gds of the PMOS between 0.4 and 0.5 um. The points past 2% are cases in `tests/test_tables.py` and listed misses in `signoff/pending`, and so are the finger shapes past 2%.

Two coarser grids were tried with an earlier form of this probe before this grid was chosen. VSB in 0.25 V steps left the PMOS gm 2.3% to 2.7% off near threshold, and lengths of 0.45 (0.4), 0.5, 0.8, 1, 2, 4 and 8 um gave up to 40% error in the NMOS current at 0.7 um, where the threshold rolls off between 0.5 and 0.8 um.

Below 10 nA/um the PSP gm of the PMOS at high VSD turns small and even negative, so the lookup is far off there in relative terms. Those biases are left out above, and the tables are not meant for them.
