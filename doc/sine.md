# Transistor sine

The model's SNDR row holds only if the transistor converter adds no distortion that the model lacks. The sine bench checks that on the whole converter: giasplitsar with the RTL in d_cosim, every analog block on transistors, converting a coherent tone near Nyquist back to back. The same sampling instants are then converted by the model of the same corner and trim code, and both records are judged alike. Every ngspice transient is free of noise, so the transistor SNDR is compared with the model's noise-free figure, and it should lie within 1 dB of it.

## Bench

| Condition | Value |
|---|---|
| INP | sine through 1 kOhm, -1 dBFS (0.668 V peak) about 0.75 V |
| INN | 0.75 V through 2 kOhm |
| Clock | 6.5 MHz, 500 kS/s, EN high throughout |
| Record | 64 conversions holding 29 periods (226.56 kHz), after one conversion that is not recorded |
| Trim | the tester's search on the model of the corner |
| Model input | the source voltage at each r3 edge, where top_reset opens |

The bench prints the SNDR of both records (sndr_db, model_sndr_db), their gap, the second to fifth harmonics of both in dBc (h2_dbc to h5_dbc, model_h2_dbc to model_h5_dbc, folded about Nyquist), and the largest code difference between them. The transistor codes trail the model's by the delay of the tracking loop and of the r3 edge, which shifts the tone's phase and costs no SNDR, so the bench also fits that delay (lag_ns) and prints the largest difference left after it (model_error_after_lag_lsb). A harmonic that folds onto DC or onto the tone is refused. A shorter record is chosen with `--points` and `--cycles`, which must be coprime.

`make sine` runs tt, ss_cold and ff_hot and keeps the printed figures in build/sine/CORNER.txt. A full record takes about an hour and a half a corner on one core.

## Recorded runs

All figures are from the schematic.

| Run | Tone | sndr_db | model_sndr_db | h2 | h3 | h4 | h5 |
|---|---|---|---|---|---|---|---|
| tt, 16 points, 7 periods | 218.75 kHz | 60.6 | 64.9 | -63.6 | -67.6 | -71.2 | -70.1 |

Command: `signoff sim bench/long_runs.toml sine_short --corner tt` (bench/sine.py --points 16 --cycles 7), trim code 8, 20 minutes. The model's harmonics were -68.0 dBc (third) and -73.2 dBc (fifth), with no even harmonic in so short a record. Sixteen points resolve neither the SNDR nor the harmonics to better than a few dB, so this run only shows that the bench works. The transistor codes lay up to 3 codes from the model's, with the sign of the tone's slope. The fitted delay was 5.1 ns (lag_ns), and it left at most 0.63 LSB between them (model_error_after_lag_lsb).

The full records at tt, ss_cold and ff_hot have not been run yet. They wait for the new front end (sample_tg sized with its groups, top_reset and the tracking edges).
