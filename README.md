# giasplitsar

giasplitsar is a 10-bit, 500 kS/s pseudo-differential SAR ADC for a general-purpose
microcontroller on SKY130 (sky130A). Each input spans 0 to 1.5 V against a 1.5 V reference, so
one LSB is 1.465 mV, and the converter runs from a 6.5 MHz clock, 13 cycles a conversion, at
1.62 to 1.98 V and -40 to 125 C.

INP and INN are sampled on the bottom plates of two identical split capacitor DACs, while both
top plates are held at INN. The P side then runs the binary search and the N side holds code
512, and a StrongARM comparator decides between the two top plates. Each DAC has a five-bit
MSB array and a five-bit LSB array of 31 units of 50 fF with no termination unit, joined by a
bridge capacitor drawn above its ideal value. A four-bit bank of switched capacitors on the
LSB-array node lowers the LSB array's weight in steps of about 0.2 LSB (scale-down trim). A
production tester sets the TRIM pins from the converter's own codes, by the search in
`model/trim.py`.

Each sampling switch is a transmission gate whose NMOS gate a bootstrap lifts to the input plus
about 0.94 VDD. A standard-Vt gate on plain VDD and VSS has a dead zone near mid-range at ss,
-40 C, 1.62 V, where the input is too high for the NMOS, whose threshold rises with body effect,
and too low for the PMOS. The bootstrap keeps the NMOS overdrive nearly constant at every level,
so one switch a capacitor unit gives a flat resistance over 0 to 1.5 V and every group tracks
with the same time constant. The minimum PMOS half takes the complementary phase from a buffer
on VREF, so it is off at VREF rather than VDD. It adds conductance near the top of the range and
opposes the NMOS charge on the plates at turn-off. The top-plate reset is a standard-Vt NMOS on a
bootstrapped gate too, whose leakage stays low at 125 C. There is one sampling switch a capacitor
unit, behind a 10 kOhm poly resistor a bank, and one bootstrap for each bank and one for both
top-plate resets. The plate drivers run from VREF, gates included, and are repeated in
proportion to their plates. The
CDAC unit array is drawn (`layout/cdac_array.tcl`), and every converter bench simulates its
extracted netlist.

```
 INP ── 10k ── sample_switch x32 ──┐              VREF ── plate_driver x19 ──┐
        bootstrap ─────────────────┤                                        v
     ┌── P: MSB 16 8 4 2 1, S ── YP ── Cb ── XP ── LSB 16 8 4 2 1, trim bank ── trim_switch x4 ── TRIM[3:0]
     │    top_reset (bootstrapped): YP to INN, XP to VSS │
INN ─┤                          comparator (StrongARM and SR latch) ── sar_ctrl ── DATA[9:0], VALID
     │    top_reset (bootstrapped): YN to INN, XN to VSS │                │ phases, P code
     └── N: same array, code 512 ───── YN ─┘                            │
 INN ── 10k ── sample_switch x32 ──┘              CLK, RST_N, EN ───────┘
```

## Ports

| Port | Direction | Range | Function |
|---|---|---|---|
| INP, INN | analog in | 0 to 1.5 V | inputs; INN also resets both top plates; source impedance at most 1 kOhm (INP) and 2 kOhm (INN) |
| VREF | supply in | 1.5 V | reference, supplies the plate drivers |
| VDD, VSS | supply | 1.62 to 1.98 V, 0 V | analog and logic supply, ground |
| CLK | in | VDD logic | 6.5 MHz (13 MHz for 1 MS/s). It must run from power-up, because until the first edge of reset the phases are unknown and can load INP and INN through the 10 kOhm resistors. It may stop only while the plates hold (EN low after a conversion, or after the silent conversion of a reset). Without a clock the phases and the code keep their state, RST_N clears only DATA and VALID, and the reset runs its steps once the clock is back |
| RST_N | in | VDD logic | reset, active low. DATA and VALID clear at once. The converter itself resets at edges of CLK, from the first edge that finds RST_N low or the first after a shorter pulse, with the steps of a conversion's tracking: the first closes top_reset while the drivers hold the code, then lets the drivers go and closes the sampling switches, and the next sets the code to 512, which moves only the LSB plates. The plates track while RST_N stays low. The first edge after the release samples as r3 does, and a silent conversion of that sample follows at the next nine edges, which decides every bit and publishes nothing. The plates then hold its code with both switches open, as after any conversion, so the bootstraps charge and no input pair leaves its first trial on the top plates. A request during the silent conversion or the hold starts again from the first step, the steps run to the sample even if RST_N rises earlier, and no conversion starts before the silent one ends. Each step follows from the phases and the code alone, so the same sequence runs from any power-up state of the flip-flops. After power-up RST_N must stay low over at least two edges: low at edges 1 and 2 and high at edge 3, it samples at edge 3, the silent conversion decides at edges 4 to 12, and EN high at edge 13 starts the first conversion. Both edges of RST_N need setup 5 ns and hold 0 ns to the rising edge of CLK |
| EN | in | VDD logic | sampled at the start of each conversion (r0): high commits a whole conversion, tracking included, and low holds the plates with both switches open, so the bootstraps stay charged. Setup 5 ns and hold 0 ns to the rising edge of CLK |
| TRIM[3:0] | in | static | scale-down trim code, the same on both sides |
| DATA[9:0] | out | VDD logic | last result, offset binary: 512 + (INP - INN) / LSB |
| VALID | out | VDD logic | high for one cycle after each completed conversion |

EN and RST_N are not synchronised inside the converter, so they must come from logic clocked by
CLK. Each of them reaches several phase flip-flops, and an edge inside the setup and hold window
could leave track and top_reset apart for a cycle. The routed sar_ctrl needs 3.7 ns (EN) and
4.6 ns (RST_N) of setup at its slow corner and no hold at either corner, at the CLK pin
(`bash flow/run_flow.sh` prints this window). A synchroniser was not added because it would move
the start of every conversion and the end of every reset by an edge.

Each input may take any level from 0 to 1.5 V, and any pair is a valid operating point. Full
accuracy holds for abs(INP - INN) up to 0.75 V. Beyond it the code clips to 0 or 1023 and the
next in-range conversion is exact: in the overrange bench (`signoff sim signoff/giasplitsar.toml overrange` on commit 58b0fe0, the
front end of the sign-off run; schematic front end, extracted array)
INN = 0 V with INP = 1.5 V reads 1023 and the reverse reads 0, and an in-range pair converted
after them and a two-cycle idle hold reads the same code as the same pair converted again, at
tt, ss_cold and ff_hot. For the one cycle from r3 to r4 of an over-range conversion the P top
plate sits at about (1 - α) V(INN) + α (0.75 V - (V(INP) - V(INN))), near -0.68 V or 2.18 V at
the extremes, and the comparator's input pair then sees up to 2.15 V and top_reset up to 2.18 V
(overrange bench, worst of the three corners). Each later trial halves the excursion. The reset
and idle holds keep a converted code, so no pair leaves its first trial on the top plates while
the converter waits.

## Results

Every figure below comes from the spec stage of the whole `signoff run signoff/giasplitsar.toml`
of `.ci/run` on a clean clone of commit 15a6410 (the fault stage of that run stopped on a planted
patch that no longer applied to the RTL, and the rerun is in the design notes, CI time). The analog
front end is simulated from its schematic (kit transistors and MIM capacitors, with estimated wire
loads outside the array), the CDAC array from its Magic extraction, and the logic as RTL in
ngspice's d_cosim behind kit buffers, except in the supply bench, where it is the synthesised
netlist of kit cells. The sign-off tool labels the converter rows "on the schematic" even where
they simulate the extracted array. The model rows run 20 fixed mismatch seeds at each corner.

| Figure | Limit | tt | ss_cold | ff_hot | Bench, source |
|---|---|---|---|---|---|
| Error of eight DC codes (INN = 0 to 1.5 V) after offset and gain removal | 1 LSB (tt), 2 LSB | 0.58 LSB | 0.31 LSB | 0.57 LSB | codes, schematic front end, extracted array |
| The same at 1 MS/s (stretch) | 2 LSB | 1.14 LSB | 3.71 LSB (missed) | 1.34 LSB | codes_1msps, the same |
| Model codes against transistor codes | 1 LSB | 1 | 1 | 1 | codes, model against the same |
| DAC step at the MSB transitions, searched trim | 0.5 to 1.5 LSB | 0.957 to 1.254 | 0.939 to 1.201 | 0.856 to 1.209 | dacstep, extracted array |
| Supply current at 500 kS/s, 1.8 V (VDD and VREF), worst of a code near 430 at INN = 1.5 V, 0 at 0.75 V and 1023 at 0 | 30 uA | 11.4 uA | | | supply, schematic; kit cells as their schematic netlists, with no junction areas or cell wiring, so the figure is a lower bound |
| Trim code against the best code, 20 seeds | 1 step | 0 | 0 | 0 | trimsearch, model from block simulations |
| SNDR at -1 dBFS after trim, worst of 20 seeds | 57 dB | 59.2 dB | 59.7 dB | 58.3 dB | model, with .noise estimates |
| Largest DNL after trim, worst of 20 seeds | 0.75 LSB | 0.43 LSB | 0.43 LSB | 0.64 LSB | model |
| Converter offset, 20 seeds, worse of INN = 0 and 1.5 V (reported) | none | -11.2 to 4.1 LSB | | | model |
| CDAC array area (reported) | none | 18308 um2 | | | layout |
| Lowest node voltage while converting (project row) | -0.2 V | -0.186 V | -0.186 V | -0.190 V | codes, the same |
| Highest node voltage above VDD (project row) | 0.2 V | -0.163 V | 0.016 V | -0.326 V | codes, the same |
| Nodes with RST_N asserted in cycle 12 (project rows) | -0.2 V, VDD + 0.2 V | -0.136 V, VDD - 0.203 V | | | reset_conversion, the same |
| Over-range pairs that do not clip to 1023 and 0, in-range code after them against the same pair again (project rows) | 0, 0 LSB | 0, 0 | 0, 0 | 0, 0 | overrange, the same |
| Logic testbench failures, unknown outputs after reset | 0 | 0, 0 | | | logic, logic_reset (RTL in Icarus) |
| Routed sar_ctrl: slack slow, slack fast, violations | 0 ns, 0 ns, 0 | 0.76 ns, 0.26 ns, 0 | | | flow (stock OpenROAD flow) |

The array alone (signoff/cdac_array.toml, kind analog) has zero DRC errors, an LVS match and MSB
steps within 0.15 LSB of 1 LSB at its best trim code on the extracted netlist. The codes pairs
sit a quarter LSB from a transition, so a converter without error reads 0.31 LSB. The stretch row
at 1 MS/s is missed at ss_cold and gates nothing. The comparator noise in the SNDR row is an
estimate from .noise (ngspice has no periodic noise analysis), the sampling noise is still kT/C of a
fixed 1.75 pF, and the SNDR tone of the model is not near Nyquist yet. Transistor sines near Nyquist (noise-free, schematic front end
with the NMOS switches, extracted array) gave 59.4 dB at tt, 61.3 dB at ss_cold and 61.5 dB at
ff_hot against the model's 60.9, 60.8 and 60.8 dB, and the first transmission-gate build gave
61.4 dB at ss_cold (Transistor sine, recorded runs). The crossings have not been run again on the present front end (Crossings, recorded runs).
The voltage across every device is not yet within 1.98 V at ff_hot (device_stress and
bootstrap_stress in `signoff/pending`). The clean-clone run of commit b8d3d1f took 27.2 minutes and 148.6 minutes of CPU on 8 cores:
within the 30 minutes, but over the 120 minutes of CPU that CI may spend (ci_time in `signoff/pending`;
CI time, design notes).
Open findings and parts not built yet are listed in `signoff/pending` and in
`doc/design_review.rst`.

## Sign-off

The project needs `signoff`, the sign-off tool installed on the build machine, besides ngspice,
Icarus Verilog, Yosys and the SKY130 PDK under `$PDK_ROOT`. Its configuration is
`signoff/giasplitsar.toml`, which includes the locked limits in `signoff/giasplitsar.limits.toml`.
The last line of `signoff run` is the verdict, and only SIGNOFF PASS is signed off. Every figure
that is not met yet, and every part of the specification that is not built yet, stands in
`signoff/pending` with its reason.

## Use

    make typ         # the whole converter on transistors, eight DC conversions, typical corner
    make corners     # the same at the slow and fast corners
    make layout      # the CDAC unit array in Magic Tcl, DRC, LVS, extraction, dacstep on it
    make model       # the model's SNDR, DNL and offset over 20 mismatch seeds at every corner
    make trimsearch  # the tester's trim search over the same seeds
    make test        # the Python and logic tests

`make dacstep`, `make supply`, `make switches`, `make edges` and `make comparator` run the other
benches, and `make signoff` runs the whole sign-off as CI does (`.ci/run`). These targets run
outside CI and are recorded in doc/: `make crossings` (doc/crossings.md), `make sine`
(doc/sine.md), `make droop` and `make draws` (what each block's mismatch draw moves in the model,
doc/design_notes.md). `python3 bench/run_time.py build/signoff/giasplitsar/spec` sums the CPU time
of a sign-off run by bench. `make datasheet` is not built yet.

## Layout of the repository

| Folder | Contents |
|---|---|
| circuit/ | hand-written SPICE subcircuits, one block a file; `cdac_array.spice` is written by `make_cdac_array.py` |
| rtl/ | the SAR logic in SystemVerilog |
| layout/ | the Magic Tcl script of the CDAC unit array, its plot and the comparison of its two sides |
| flow/ | synthesis of the logic to kit cells and its SPICE netlist, and the stock OpenROAD flow of the logic |
| bench/ | ngspice decks and the bench scripts that signoff runs |
| model/ | the Python model, the tester's trim search and the offset and gain fit |
| tests/ | pytest tests, the logic testbenches, test inputs in tests/cases/ and planted faults in tests/faults/ |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | the design review table, the design notes, the recorded crossings and sine runs, and the layout plot |
