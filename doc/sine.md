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

All figures are from the schematic front end. The first run below used the first build's front end (one low-Vt transmission gate a group); the second used the bootstrapped front end and the extracted array.

| Run | Tone | sndr_db | model_sndr_db | h2 | h3 | h4 | h5 |
|---|---|---|---|---|---|---|---|
| tt, 16 points, 7 periods, first build | 218.75 kHz | 60.6 | 64.9 | -63.6 | -67.6 | -71.2 | -70.1 |
| tt, 64 points, 29 periods | 226.56 kHz | 59.4 | 60.9 | -73.8 | -74.8 | -72.0 | -86.7 |
| ss_cold, 64 points, 29 periods | 226.56 kHz | 61.3 | 60.8 | -81.8 | -75.9 | -81.3 | -71.8 |
| ff_hot, 64 points, 29 periods | 226.56 kHz | 61.5 | 60.8 | -82.4 | -70.6 | -85.6 | -76.1 |
| ss_cold, 64 points, 29 periods, transmission gates | | 61.4 | 60.8 | -83.3 | -75.4 | -83.3 | -92.7 |
| ss_cold, 16 points, 7 periods, transmission gates | | 62.7 | 64.9 | -71.2 | -79.8 | -71.2 | -67.4 |

First run: `signoff sim bench/long_runs.toml sine_short --corner tt` (bench/sine.py --points 16 --cycles 7), trim code 8, 20 minutes. Sixteen points resolve neither the SNDR nor the harmonics to better than a few dB, so this run only shows that the bench works.

Second run: `signoff sim bench/long_runs.toml sine --corner tt --out build/sine/tt` on commit 388b332, trim code 11, 2 hours 26 minutes on one core. The transistor harmonics lie at or below -72 dBc, so the tracking network no longer limits the SNDR. The transistor SNDR is 1.6 dB below the model's noise-free 60.9 dB, which misses the aim of 1 dB. The model's harmonics (-69.6 to -75.7 dBc) are those of its own quantization in a 64-point record. The fitted delay was 24.0 ns (lag_ns), which is the tracking loop's time constant at tt. The codes differ from the model's by up to 7.4 LSB after that delay (model_error_after_lag_lsb), because this commit's sampling-edge deck still held for 30 ns and tracked for 150 ns and gave the model an offset of 7.4 mV at INN = 0.75 V (the deck now reads 0.0 mV there; see the design notes). An offset moves neither the SNDR nor the harmonics. The array of this commit still had its two sides 0.84% apart, which at a fixed INN is also an offset.

A run at ss_cold on commit 103a590 was stopped before it finished, to free the cores for the sign-off run.

Third and fourth runs: `signoff sim bench/long_runs.toml sine --corner ss_cold --out build/sine/ss_cold` and the same with `--corner ff_hot`, on commit 5917c7f (the front end and extracted array of the sign-off run of commit 95cd646), about 2.5 hours each on one core. At ss_cold the transistor converter gave 61.3 dB noise-free, which holds the 60 dB that the noise needs, and 0.4 dB above the model's 60.8 dB. At ff_hot it gave 61.5 dB against 60.8 dB. Both gaps lie within 1 dB, and every transistor harmonic lies at or below -70.6 dBc. The fitted delays were 28.5 ns (ss_cold) and 20.0 ns (ff_hot), and the codes differ from the model's by at most 1.6 and 1.5 LSB after that delay. The trim codes were 4 and 6.

Fifth and sixth runs: `signoff sim bench/long_runs.toml sine --corner ss_cold` and `sine_short --corner ss_cold`, on the first build with transmission-gate sampling switches (the NMOS halves as before, minimum PMOS halves on a VREF phase, before the plate drivers moved to VREF), about 80 minutes for the whole run on one core. The transistor converter gave 61.4 dB noise-free against the model's 60.8 dB, so the transmission gates hold the 60 dB that the noise needs at ss_cold. The fitted delay was 28.8 ns, the codes differ from the model's by at most 1.5 LSB after it, and the short run gave the same figures on the later buffer timing. The whole run has not been repeated on the present front end, whose plate drivers and comparator changed after it.
