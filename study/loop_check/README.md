# Loop model against ngspice

`run.py` takes the sizes and bias of `design/tia.toml` and the netlists of `tia_amp` and `tia_fb` from `make netlist`, and simulates each gain setting at each corner twice in ngspice: with a Middlebrook double-injection probe (voltage and current) between the amplifier output and the feedback bank, and as a closed loop driven by a current into the 3 pF sensor model. The bias lines come from ideal currents into diodes of one finger and an ideal `vcp`, as in the prediction check. The margin and the bandwidth are read with `kakrxsizer.loop.margin` and `kakrxsizer.loop.bandwidth`, the same measures as the model's. Nothing here is a check, and CI does not run it.

    make size netlist
    build/venv/bin/python study/loop_check/run.py

The deck sets `.options rshunt=1e15`, because the open branches of `tia_fb` make ngspice start the operating point at fast_hot with a singular matrix, which it leaves by gmin stepping, and the project's runner refuses a log with that warning. At typical and slow_cold, where the deck also runs without the shunt, the table below came out the same with and without it.

The table below is the output of that command on 2026-12-19, on the sizes of the first commit that holds this file. Margins are in degrees, frequencies in MHz.

| corner | setting | margin, probe | margin, model | crossover, probe | crossover, model | bandwidth, ngspice | bandwidth, model |
|---|---|---|---|---|---|---|---|
| typical | 6k25 | 60.8 | 60.5 | 25.9 | 26.5 | 10.58 | 10.65 |
| typical | 12k5 | 60.3 | 60.5 | 18.2 | 18.6 | 11.58 | 11.62 |
| typical | 25k | 59.6 | 60.5 | 13.2 | 13.6 | 9.56 | 9.51 |
| typical | 50k | 58.8 | 60.4 | 9.6 | 9.8 | 7.36 | 7.27 |
| slow_cold | 6k25 | 62.9 | 62.5 | 22.6 | 23.1 | 8.61 | 8.63 |
| slow_cold | 12k5 | 62.3 | 62.5 | 16.0 | 16.4 | 9.41 | 9.42 |
| slow_cold | 25k | 61.6 | 62.4 | 11.7 | 12.0 | 7.84 | 7.79 |
| slow_cold | 50k | 60.8 | 62.3 | 8.5 | 8.7 | 6.07 | 6.00 |
| fast_hot | 6k25 | 58.3 | 58.0 | 29.5 | 30.2 | 13.32 | 13.49 |
| fast_hot | 12k5 | 57.8 | 58.0 | 20.6 | 21.1 | 14.48 | 14.58 |
| fast_hot | 25k | 57.1 | 58.0 | 14.9 | 15.3 | 11.78 | 11.75 |
| fast_hot | 50k | 56.3 | 58.0 | 10.8 | 11.0 | 8.98 | 8.88 |

The closed-loop bandwidth agrees within 1.5% everywhere. The probe's margin lies between 0.4 degrees above and 1.7 degrees below the model's, and is lowest at 50 kOhm. The model's crossover lies 2 to 4% above the probe's.

Where the difference comes from was looked at on the open-loop copy of the prediction deck at typical. At 25 MHz the transfer from `in` to `hi` lags the model by 1.15 degrees and the follower by 0.37 degrees more. An AC current driven into the mirror node `mir` of that copy, where `hi` is free to swing, sees 199 fF at 10 MHz and 166 fF at 25 MHz, while the model counts 120 fF from the table capacitances of the devices on the node. Each of those devices agrees with its ngspice operating point within 12%, so the rest is likely the gate-drain capacitance of `MNC1`, which couples the swing of `hi` back into `mir` and which the model leaves out. With `hi` held at AC ground, a run outside this study found the fold and mirror paths within 0.3 degrees of the model at 30 MHz, which fits that reading. The amplifier's fu is 3.3% low in ngspice (`kakrxsizer predict`).
