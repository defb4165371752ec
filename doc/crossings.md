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
| edges | sar_analog | node extremes and device stress at the r0 and r3 edges for four (INN, INP) pairs |
| codes | the whole converter | the eight pairs at INN = 0, 0.4, 0.75 and 1.5 V, and the node extremes |

`make crossings` runs all six benches at all five crossings on two cores and keeps the printed figures in build/crossings/CROSSING.txt. The codes bench takes about 25 minutes a crossing on one core.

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

### Switches and DAC steps at every crossing

Command: `make crossings CROSSING_BENCHES="switches dacstep" LONG="signoff sim bench/long_runs.toml -j 1"`, on the bootstrapped front end and the extracted array (commit 95cd646). The switches bench is on the schematic; dacstep simulates the extracted array inside the schematic sar_analog.

| Crossing | Loop, worst | Loop time constant | Its spread over 0 to 1.5 V | Group spread | top_reset over sampling bank | top_reset leakage | YP less YN leakage | XP leakage |
|---|---|---|---|---|---|---|---|---|
| ss_cold_1v98 | 14.2 kOhm | 22.0 ns | 0.023 ns | 0.026 ns | 21.6 | 0.001 nA | 0.001 nA | 0.007 nA |
| ff_hot_1v62 | 13.6 kOhm | 19.8 ns | 0.037 ns | 0.043 ns | 7.8 | 0.120 nA | 0.113 nA | 1.68 nA |
| tt_125c_1v62 | 14.8 kOhm | 21.8 ns | 0.047 ns | 0.053 ns | 8.9 | 0.096 nA | 0.090 nA | 1.12 nA |
| ss_rlow | 11.8 kOhm | 17.8 ns | 0.052 ns | 0.059 ns | 12.2 | 0.001 nA | 0.001 nA | 0.007 nA |
| ff_rhigh | 16.3 kOhm | 24.7 ns | 0.019 ns | 0.022 ns | 14.0 | 0.121 nA | 0.114 nA | 1.68 nA |

| Crossing | Smallest DAC step | Largest DAC step | Searched trim code |
|---|---|---|---|
| ss_cold_1v98 | 0.940 LSB | 1.195 LSB | 4 |
| ff_hot_1v62 | 0.857 LSB | 1.201 LSB | 6 |
| tt_125c_1v62 | 0.964 LSB | 1.263 LSB | 5 |
| ss_rlow | 0.928 LSB | 1.257 LSB | 6 |
| ff_rhigh | 0.886 LSB | 1.150 LSB | 4 |

Every figure holds its budget (loop 34 kOhm, top_reset at least five times the bank, 0.15 nA between the sides, 4.6 nA on XP) and the DAC steps hold the specification's 1 +- 0.5 LSB at every crossing.

### Edges, droop and codes at every crossing

Command: `signoff sim bench/long_runs.toml edges droop codes -j 1` with the options of each crossing above and `--out build/crossings/CROSSING`, on commit 5917c7f (bootstrapped front end, extracted array). The edges and droop benches are on the schematic; codes simulates the extracted array inside the schematic converter.

| Crossing | codes max error | model against transistors | node_low (codes) | node over VDD (codes) | edges node_low | edges device_max_v | droop, worst INN |
|---|---|---|---|---|---|---|---|
| ss_cold_1v98 | 0.31 LSB | 1 code | **-0.218 V** | -0.372 V | -0.267 V | 2.235 V | -0.7 uV |
| ff_hot_1v62 | **2.30 LSB** | **6 codes** | **-0.347 V** | -0.010 V | -0.125 V | 1.881 V | -83.2 uV (1.5 V) |
| tt_125c_1v62 | 0.34 LSB | 1 code | **-0.365 V** | -0.010 V | -0.127 V | 1.896 V | -54.7 uV (1.5 V) |
| ss_rlow | 0.46 LSB | 0 codes | -0.198 V | -0.035 V | -0.115 V | 1.942 V | -0.9 uV |
| ff_rhigh | 0.31 LSB | 1 code | **-0.200 V** | -0.328 V | -0.199 V | 2.287 V | -65.1 uV (1.5 V) |

Figures in bold miss their limit (codes error 1 LSB at the typical corner and 2 LSB at the corners, model agreement 1 code, nodes at least -0.2 V). The droop holds the 146 uV budget at every crossing on the present front end.

- At 1.62 V and 125 C (ff_hot_1v62, tt_125c_1v62) YP and YN of the codes bench were at -0.35 and -0.36 V at the first r0, after a power-up reset that the RTL simulation started from unknown sequence flip-flops. The reset now reaches its hold from any start state (next section).
- At ff_hot_1v62 the codes are off by 2.30 LSB after the fit and by 6 codes from the model, because the plate drivers' output PMOS, held off by only 0.12 V, leaks about 1.1 uA a bank into the tracking plates. A high-Vt pull-up gave 0.46 LSB and 0 codes there, and was not kept (design notes).
- At 1.98 V (ss_cold_1v98, ff_rhigh) the lowest node is -0.218 and -0.200 V, 18 and 0.4 mV past the limit.
- device_max_v above 1.98 V at 1.98 V is the bootstrap stress that the design notes describe.

### Codes after the power-up reset rework, at 125 C and 1.62 V

Command: `signoff sim bench/long_runs.toml codes --corner tt --at temp=125 --at vdd=1.62` and `--corner ff_hot --at vdd=1.62`, on the reset that takes its steps from the phases and the code (commit 149f66b; schematic front end, extracted array, RTL in d_cosim).

| Crossing | codes max error | model against transistors | node_low (codes), node | node over VDD (codes) |
|---|---|---|---|---|
| ff_hot_1v62 | **2.30 LSB** | **6 codes** | **-0.2015 V**, YP | -0.010 V |
| tt_125c_1v62 | 0.34 LSB | 1 code | -0.197 V, YP | -0.010 V |

The power-up excursion is gone at both crossings. The lowest node is now YP at the sampling edge of the pair where INN steps from 0.4 to 0 V after code 999 (the kick through the INN source), which misses the -0.2 V row by 1.5 mV at ff_hot_1v62. The codes miss there is the drivers' pull-up leakage described above. Both stay listed.


### Plate drivers on VREF at ff, 125 C, 1.62 V

Command: `signoff sim signoff/giasplitsar.toml codes --corner ff_hot --at vdd=1.62` on commit d7ba11c with the plate driver that commit a40f416 carries (high-Vt pull-up, gates on VREF), before the transmission-gate switches and the comparator cascodes were added; schematic front end, extracted array, RTL in d_cosim.

| Crossing | codes max error | model against transistors | node_low (codes) |
|---|---|---|---|
| ff_hot_1v62 | 0.465 LSB | 0 codes | **-0.2016 V** |

The leakage miss is closed: the codes read 249 960 119 899 449 999 600 59, the model's codes. The lowest node still misses the row by 1.6 mV. The five crossings have not been run again on the present front end (listed as crossings).
