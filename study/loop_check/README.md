# Loop model against ngspice

`run.py` takes the sizes and bias of `design/tia.toml` and the netlists of `tia_amp` and `tia_fb` from `make netlist`, and simulates each gain setting at each corner twice in ngspice: with a Middlebrook double-injection probe (voltage and current) between the amplifier output and the feedback bank, and as a closed loop driven by a current into the 3 pF sensor model. The bias lines come from ideal currents into diodes of one finger and an ideal `vcp`, as in the prediction check. The margin and the bandwidth are read with `kakrxsizer.loop.margin` and `kakrxsizer.loop.bandwidth`, the same measures as the model's. Nothing here is a check, and CI does not run it.

    make size netlist
    build/venv/bin/python study/loop_check/run.py

The deck sets `.options rshunt=1e15`, because the open branches of `tia_fb` make ngspice start the operating point at fast_hot with a singular matrix, which it leaves by gmin stepping, and the project's runner refuses a log with that warning. At typical and slow_cold, where the deck also runs without the shunt, the table below came out the same with and without it.

The table below is the output of that command on 2026-12-19, on the sizes of the first commit that holds this file. Margins are in degrees, frequencies in MHz.

| corner | setting | margin, probe | margin, model | crossover, probe | crossover, model | bandwidth, ngspice | bandwidth, model |
|---|---|---|---|---|---|---|---|
| typical | 6k25 | 70.4 | 60.5 | 22.9 | 26.2 | 10.90 | 10.98 |
| typical | 12k5 | 64.9 | 60.5 | 17.1 | 18.6 | 11.64 | 11.67 |
| typical | 25k | 62.0 | 60.5 | 12.7 | 13.5 | 9.57 | 9.52 |
| typical | 50k | 60.1 | 60.4 | 9.4 | 9.8 | 7.36 | 7.27 |
| slow_cold | 6k25 | 72.2 | 62.5 | 20.0 | 22.9 | 8.85 | 8.89 |
| slow_cold | 12k5 | 66.8 | 62.5 | 15.0 | 16.3 | 9.46 | 9.46 |
| slow_cold | 25k | 64.0 | 62.4 | 11.3 | 11.9 | 7.85 | 7.80 |
| slow_cold | 50k | 62.1 | 62.3 | 8.3 | 8.7 | 6.07 | 6.00 |
| fast_hot | 6k25 | 68.1 | 58.0 | 26.1 | 29.8 | 13.73 | 13.92 |
| fast_hot | 12k5 | 62.4 | 58.0 | 19.3 | 21.0 | 14.55 | 14.63 |
| fast_hot | 25k | 59.5 | 58.0 | 14.3 | 15.2 | 11.80 | 11.75 |
| fast_hot | 50k | 57.6 | 58.0 | 10.5 | 11.0 | 8.98 | 8.88 |

The closed-loop bandwidth agrees within 1.5% everywhere. The probe's margin is 4 to 10 degrees above the model's at the two low settings and within 0.5 degrees at 50 kOhm, where the model is slightly optimistic. The model's crossover lies 5 to 15% above the probe's. The two do not measure the same quantity: the model's loop gain is the return ratio of the input pair, and the probe breaks the loop at `out`, where the follower's output resistance and the load meet the feedback network. The loop bench of the specification uses a probe at the same place, so the 50 kOhm setting at fast_hot is the one to watch, with 7.6 degrees above the limit of 50 in this run.
