# Crossings

The three sign-off corners take every range to the same end together: ss_cold is slow transistors at -40 C and 1.62 V with high resistance and capacitance, and ff_hot is fast transistors at 125 C and 1.98 V with low resistance and capacitance. The crossings pull these apart, because several failures of the first build only showed with one range at each end (a leaky switch at 125 C and low supply, a slow switch at high supply). They run outside CI and are recorded here with the command that made each figure, failures included.

## Crossings and benches

| Crossing | Process | Temperature | VDD | R and C | Reached by |
|---|---|---|---|---|---|
| ss_cold_1v98 | ss | -40 C | 1.98 V | high | `--corner ss_cold --at vdd=1.98` |
| ff_hot_1v62 | ff | 125 C | 1.62 V | low | `--corner ff_hot --at vdd=1.62` |
| tt_125c_1v62 | tt | 125 C | 1.62 V | typical | `--corner tt --at temp=125 --at vdd=1.62` |
| ss_rlow | ss | -40 C | 1.62 V | low | `--corner ss_rlow` |
| ff_rhigh | ff | 125 C | 1.98 V | high | `--corner ff_rhigh` |

`--at` sets only the supply, the temperature and parameters, so the passives against the opposite transistor corner need corners of their own. They are defined in bench/long_runs.toml, which includes the sign-off configuration and is only run by `signoff sim`.

Each crossing runs the shortest bench of each block and the codes bench:

| Bench | Blocks | What it shows at a crossing |
|---|---|---|
| comparator | comparator | decision time at 0.68 and 0.82 V common mode, offset, kickback |
| switches | sample_switch, sample_resistor, bootstrap, top_reset | switch resistance, time constants and leakage over 0 to 1.5 V |
| dacstep | plate_driver, cdac_array, trim_switch | DAC steps at the 31 MSB transitions with the searched trim |
| droop | top_reset, trim_switch, the model path | droop of YP - YN at INN = 0, 0.75 and 1.5 V, and the sampling-edge offset at each INN |
| codes | the whole converter | the eight pairs at INN = 0, 0.4, 0.75 and 1.5 V, and the node extremes |

`make crossings` runs all five benches at all five crossings on two cores and keeps the printed figures in build/crossings/CROSSING.txt. The codes bench takes about 12 minutes a crossing.

## Recorded runs

All figures are from the schematic.

### Comparator at every crossing

Command: `make crossings CROSSING_BENCHES=comparator LONG="signoff sim bench/long_runs.toml -j 1"`

| Crossing | t_decide_cm068_ns | t_decide_cm082_ns | offset_cm068_uv | kick_peak_mv | sign_errors |
|---|---|---|---|---|---|
| ss_cold_1v98 | 7.63 | 3.67 | -0.02 | 1.56 | 0 |
| ff_hot_1v62 | 3.96 | 2.88 | -0.02 | 1.28 | 0 |
| tt_125c_1v62 | 5.31 | 3.75 | 0.02 | 1.14 | 0 |
| ss_rlow | 7.33 | 3.67 | 0.02 | 1.34 | 0 |
| ff_rhigh | 4.29 | 3.01 | 0.02 | 1.68 | 0 |

Every decision lies well within the 20 ns budget.

### Droop at ff_hot and at ff, 125 C, 1.62 V

Command: `make droop LONG="signoff sim bench/long_runs.toml -j 1"`

The droop deck holds code 511 on the P side (every LSB plate at VREF, so XP at its highest) and 512 on the N side after sampling INP = INN - LSB/2, which puts YP next to YN as at every late decision. The figure is the change of YP - YN over 1.5 us.

| Run | INN = 0 | INN = 0.75 V | INN = 1.5 V | Model takes |
|---|---|---|---|---|
| ff_hot (1.98 V) | -110.7 uV | -123.8 uV | -134.4 uV | -134.4 uV |
| ff_hot --at vdd=1.62 | -110.4 uV | -123.4 uV | 1103.7 uV | 1103.7 uV |

The budget is 146 uV (0.1 LSB). At 1.98 V every INN level lies within it, by a small margin. At 1.62 V and INN = 1.5 V the low-Vt PMOS of top_reset is held off by only 0.12 V. Its leakage lifts both top plates by 0.55 V over a conversion (from the 0.82 V decision common mode to about 1.37 V), and the difference between the two sides moves YP - YN by 0.75 LSB. At INN = 0 both top plates fall by 9 mV at either supply, which the two sides share. The model takes only the difference, so a common-mode drift of this size is seen by the codes bench alone.

The same runs gave a sampling-edge offset (YP - YN at code 512 after sampling INP = INN) of 18.7 mV at INN = 1.5 V and 1.98 V, and 43.2 mV (about 29 LSB) at 1.62 V. Both failures belong to the top_reset of the first build.

### Not run yet

The switches, dacstep and codes benches have not been run at any crossing, and the droop bench only at the two runs above. They wait for the new front end (top_reset, sample_tg and the tracking edges), on which the figures would mean something.
