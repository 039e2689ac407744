# Second review of the plan: short runs

These runs test three cases that were raised against the plan by reading it. The vref parts and the OTA are not built yet, so the runs use stand-ins: an ideal 15 uA feed, ideal switches (500 Ohm), a stack of two diode-connected `sg13_hv_nmos` (340/1 um, 1.30 V at 15 uA at typical), a 20 pF `cap_cmim` (115.5 um square) and a 25 kOhm `rppd` filter (0.5 us). Nothing here is a check, and CI does not run it. The figures in `doc/design_review.rst` come from these files as run on 2026-12-19.

To run them, copy the kit's `.spiceinit` here, set `PDK=ihp-sg13g2`, and substitute a corner name (typical, slow_cold, fast_hot) for `CORNER` in `drain.sp` and `boost.sp`:

    sed s/CORNER/typical/ drain.sp > drain_typical.sp && ngspice -b drain_typical.sp
    python3 run.py                # wake sequences, all cases and corners
    python3 ota_loop.py           # OTA loop model
    ngspice -b ota_loop.sp        # the same loop with ideal elements

## Held capacitor on an unfed stack (`drain.sp`)

The capacitor starts at the stack voltage and sits on the stack with no feed for 0.3 us.

| corner | stack at 15 uA | drop in 0.3 us |
|---|---|---|
| typical | 1.300 V | 106 mV |
| slow_cold | 1.460 V | 97 mV |
| fast_hot | 1.059 V | 122 mV |

The drop is about ten times the 13 mV settling band. A hand estimate agrees in size: the stack at 1.3 V draws 15 uA, which alone takes 20 pF down by 0.23 V in 0.3 us, and the current falls as the voltage drops.

## Stack voltage at the boost current (`boost.sp`)

| corner | rise at 87 uA, same devices | rise at 87 uA, devices widened by 87/15 |
|---|---|---|
| typical | 175 mV | below 1 uV |
| slow_cold | 165 mV | below 1 uV |
| fast_hot | 202 mV | below 1 uV |

## Wake sequences (`wake.sp`, `run.py`)

`run.py` writes one deck per case and corner from `wake.sp`, and reports the time from release until vref stays within 13 mV of its final value. The feed comes back 0.5 us after release in every case, as the plan's bias restart does.

| case | typical | slow_cold | fast_hot |
|---|---|---|---|
| after a burst, window from `pd` as planned (`burst_plan`) | 1.93 us | 2.08 us | 1.84 us |
| after a burst, hold switch closed 0.1 us after the feed returns, no bypass (`burst_fix`) | 0.53 us | 0.53 us | 0.54 us |
| from cold, window from `pd` as planned (`cold_plan`) | 3.99 us | 4.71 us | 3.29 us |
| from cold, window after the feed returns, 87 uA, stack not widened (`cold_fix_plain`) | 1.74 us | 3.15 us | 2.06 us |
| from cold, window after the feed returns, 87 uA, stack widened (`cold_fix_wide`) | 2.62 us | 3.51 us | 1.49 us |
| from cold, window after the feed returns, 200 uA, stack widened (`cold_fix_wide200`) | 0.73 us | 0.77 us | 0.69 us |

With 87 uA the capacitor is still far from vref when the window closes, because the worst case needs 22 pF x 1.46 V / 0.3 us = 107 uA before the stack takes its share. Closing the hold switch at the moment the feed returns (`burst_fix_nodelay`) overshoots by 13 to 17 mV.

## OTA follower loop (`ota_loop.py`, `ota_loop.sp`)

The model is one dominant pole at GBW (100 uS into 1 pF, 15.9 MHz) and two non-dominant poles at 15.9 MHz (50 uS on 0.5 pF) and 19.9 MHz (50 uS on 0.4 pF).

| model | crossover | phase margin |
|---|---|---|
| numpy, A0 = 100 | 11.29 MHz | 25.9 deg |
| numpy, A0 = 1000 | 11.29 MHz | 25.2 deg |
| ngspice with ideal elements, A0 = 100 | 11.29 MHz | 25.9 deg |
| both poles moved up by 2.13 (2.1 and 2.7 times GBW) | 13.97 MHz | 50.0 deg |
| both poles moved up by 3.05 | 14.79 MHz | 60.0 deg |
