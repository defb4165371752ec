Design review
=============

The plan was reviewed before design work by reviewers who had no part in it. They worked
cases by hand from the kit's model parameters. The first built sequence was read again (R16 to
R18), and so was the first build, with short simulations (R19 to R25). A second reading of the
plan raised three cases, which are the same as R19, R24 and R25 and are entered there. B1 was
found while the front end was rebuilt, and B2 to B6 by a reading of the reset and idle states
that followed it. The multi-INN build was read once more with short runs (R26 to R32), and the
findings taken so far are entered here. The table keeps each finding, the fix and the test or run
that covers it now. Anything not built yet stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - A top-plate reset to a 1.0 V VCM through a long-channel pfet_01v8 sat below threshold at ss, -40 C; back-to-back DC inputs left 11 LSB on YP.
     - Serious
     - No VCM. Both top plates reset to INN. top_reset is a standard-Vt NMOS whose gate a bootstrap lifts to about INN + 0.94 VDD, and every sampling switch is bootstrapped the same way.
     - ``switches`` bench at ss_cold and ff_hot, 1.62 V and 1.98 V, over 0 to 1.5 V (results below); ``codes`` converts back to back at INN = 0, 0.4, 0.75 and 1.5 V.
   * - R2
     - Each input step kicked the VCM divider out of the comparator's window.
     - Serious
     - The decision common mode is (1 - alpha) V(INN) + alpha 0.75 V, and the comparator has a low-Vt input pair.
     - ``codes`` orders its pairs so that INP and INP - INN both step by 0.3 V or more before every conversion. The comparator bench measures the decision time at 0.68 V and 0.82 V at every corner and at the five crossings (doc/crossings.md).
   * - R3
     - Tracking of 1.5 cycles with two time constants in series left 3 LSB after a full-scale step.
     - Serious
     - Tracking is three cycles from r0. The loop (sources, the 10 kOhm sampling resistor, the switches and top_reset) is budgeted as one.
     - ``switches`` bench (loop at most 14.4 kOhm against 34 kOhm); ``codes`` and ``codes_1msps`` with stepped inputs.
   * - R4
     - Comparator noise rises 1.5 times from 27 C to 125 C at the fast corner.
     - Serious
     - The comparator is budgeted at 0.40 mV rms at 125 C.
     - ``comparator_noise`` bench (a .noise estimate) at every corner; the ``model`` bench runs the same estimate at its corner and feeds it to the SNDR row.
   * - R5
     - INN = 0 or 1.5 V took YP above the well or the common mode below the comparator's range.
     - Serious
     - The top plates reset to INN, so YP and the common mode stay in range for any INN.
     - ``codes`` converts pairs at INN = 0 and 1.5 V at every corner with the node rows; the crossings run the same bench at ss, -40 C, 1.98 V and ff, 125 C, 1.62 V (doc/crossings.md).
   * - R6
     - Leakage of 0.5 nA on YP and 10 nA on XP moved the MSB transitions by 0.5 LSB, and the model could not see it.
     - Serious
     - Leakage budgets of 0.15 nA (YP less YN) and 4.6 nA (XP); a droop term in the model.
     - ``droop`` deck (bench/droop.py) at INN = 0, 0.75 and 1.5 V inside the model path of every converter bench, at every corner; the model takes the worst INN. ``switches`` prints each switch's leakage.
   * - R7
     - The supply budget left out reference charge and the flip-flops' clock pins.
     - Minor
     - Budget of 19 uA.
     - ``supply`` bench with the logic as kit transistors.
   * - R8
     - The CI estimate left out fault reruns.
     - Minor
     - Faults aim at the shortest rows.
     - ``.ci/run`` prints its elapsed time. The planted faults rerun ``logic``, ``dacstep``, ``trimsearch`` and the LVS of the drawn array.
   * - R9
     - A sign-only binary search always stops on the heavy side of zero (code 7 at +0.16 LSB where code 8 gives -0.06 LSB).
     - Minor
     - The model sets the averaging count, and the search ends by comparing codes t and t + 1.
     - pytest of the search on synthetic codes whose best code is one above the sign-search result; the ``trimsearch`` row over 20 mismatch seeds at every corner.
   * - R10
     - The first frame after reset published a conversion that never ran.
     - Minor
     - A flag for a completed conversion; VALID once after each completed conversion.
     - ``logic`` bench and ``logic_reset`` test, on the RTL, and the reset test on the synthesised netlist.
   * - R11
     - A straight-wired driver inverted the code and drove X to -1.3 V at code 1023.
     - Minor
     - d = 1 drives the plate to VREF, and the LSB plates sit at VSS during tracking.
     - ``dacstep`` reads YP, XP and the plate levels at codes 0 and 1023.
   * - R12
     - Releasing the plates at r0 drove floating plates to -0.73 V and 2.22 V.
     - Serious
     - top_reset closes while every driver still holds the code. The MSB and S drivers let go about 30 ns later, once both top plates have reached INN, and the sampling switches close 5 ns after that. top_reset is 7.8 to 21.7 times as conductive as the sampling bank.
     - ``codes`` prints the lowest voltage and the highest above VDD on YP, YN and every bottom plate, and the project's rows ``node_low`` and ``node_high`` hold them within -0.2 V and VDD + 0.2 V at every corner and every INN of its pairs. ``edges`` covers the tracking edges at four input pairs.
   * - R13
     - A 5 kOhm INN source left 1.07 LSB at 1 MS/s.
     - Minor
     - The loop is budgeted at 34 kOhm, with INN at 2 kOhm or less and INP at 1 kOhm or less.
     - ``codes`` and ``codes_1msps`` drive INN through 2 kOhm and INP through 1 kOhm.
   * - R14
     - Top-plate leakage depends on INN, while the benches held INN at 0.75 V.
     - Minor
     - A standard-Vt top_reset switch (0.12 nA at ff, 125 C); the model's droop term from the worst INN.
     - ``droop`` deck at INN = 0, 0.75 and 1.5 V at every corner, and ``make droop`` at ff, 125 C, 1.62 V (doc/crossings.md).
   * - R15
     - Pairs with abs(INP - INN) near 1.5 V overstress the comparator input.
     - Minor
     - abs(INP - INN) above 1.1 V is outside the operating conditions.
     - The README states the condition. The datasheet is not written yet (listed in the pending list).
   * - R16
     - Review of the built sequence. Bit 9 took its plate one delay before the other MSB drivers at r3 while their plates floated, and lifted YP to 1.86 V (INN 0.75 V, INP 0) and 2.08 V (INN 1.5 V, INP 0.75 V).
     - Serious
     - At r3 top_reset opens first, then the sampling switches, and every MSB and S driver takes its plate at once about 5 ns later, so no plate floats while another moves. The pull-downs take their enable three gates after the pull-ups, because the NAND of the pull-up side is slower than the NOR of the pull-down side.
     - ``edges`` bench of sar_analog at (INN, INP) = (0.75, 0), (0.75, 1.5), (1.5, 0.75) and (0, 0.75), at ss_cold and ff, 125 C, 1.62 V (``make edges``); ``codes`` at every corner with pairs at INN = 0 and 1.5 V and the node rows.
   * - R17
     - Review of the built sequence. When sample_tg closed at r0 with INN near a rail, the source resistances split the plates' step, so YP and the INN pin peaked near 2.0 to 2.18 V (INN 1.5 V after code 0) and near -0.6 V (INN 0 after code 1023).
     - Minor
     - A 10 kOhm poly resistor ahead of each sampling bank keeps the share of the step seen on the top plate near 0.2, and the MSB drivers let go only once both top plates have reached INN.
     - ``edges`` bench, the same four pairs and corners; ``codes`` node rows.
   * - R18
     - Review of the built sequence. RST_N cleared the code asynchronously as top_reset closed, so a reset during a conversion moved the plates while YP floated (YP near -0.6 V with code 1023 at INN = 0).
     - Minor
     - Reset is synchronous for the sequencer, the code and the phases. Its first three clock edges act as r0, r1 and r3: top_reset closes while the drivers hold the code, the LSB plates clear, and the plates are then held with both switches open. DATA and VALID still clear at once.
     - ``reset_conversion`` bench (RST_N asserted in cycle 12 on the whole converter) with the project's rows ``reset_node_low`` and ``reset_node_high`` at tt; ``logic`` bench and ``logic_reset`` test cases of a reset in cycle 12. Outside CI, ``signoff sim signoff/giasplitsar.toml reset_conversion --corner ss_cold`` and ``--corner ff_hot`` (commit 5917c7f, schematic front end, extracted array) read -0.113 V and VDD - 0.061 V at ss_cold, -0.183 V and VDD - 0.322 V at ff_hot, with the first code after reset exact at both. A review of the reset and idle states read from the files found five cases that no bench covers yet (a release after one edge with EN low, a pulse that spans no edge, no clock, the reset hold at extreme inputs, EN and RST_N unsynchronised); they are listed as unmet.
   * - R19
     - Every converter bench held INN at 0.75 V, where the two top-plate levels agree, so a converter that ignores INN (an N bank that never closes) passed every row. At INN = 1.5 V the first build moved the offset by -6.8 LSB and took YP to 2.10 V. The same case came from a second reading of the plan.
     - Serious
     - The front end of R20, R16 and R24. The codes benches convert eight pairs at INN = 0, 0.4, 0.75 and 1.5 V, with INN through 2 kOhm and one offset and gain fitted over all eight against INP - INN.
     - ``codes`` and ``codes_1msps`` at every corner, with the node rows; the crossings at INN = 0 and 1.5 V (Crossings), where codes misses at ff, 125 C, 1.62 V and node_low at four crossings (listed).
   * - R20
     - The low-Vt top_reset leaked 33 nA at INN = 0 and 1.6 uA at INN = 1.5 V, 1.62 V (ff, 125 C) against a budget of 0.15 nA of difference between the sides.
     - Serious
     - top_reset is a standard-Vt NMOS of 4/0.5 whose gate a bootstrap lifts to INN plus about 0.94 VDD, one bootstrap for both sides. It leaks 0.12 nA at ff, 125 C. The bootstrap discharges its gate through a 5 V device, the only one in the IP, because the gate starts at VDD + INN.
     - ``switches`` bench (leakage at INN = 0, 0.75 and 1.5 V at ff_hot, 1.62 V and 1.98 V); ``droop`` inside the model path of every converter bench; ``edges`` prints the boost of the gate and the largest voltage across a bootstrap device; ``codes`` at INN = 1.5 V at every corner.
   * - R21
     - The model-agreement row compared a model built from the whole sar_analog with its own offset, while the model rows used the block deck and the comparator's offset alone, missing the 1 to 2.6 mV that the switches add.
     - Serious
     - One model path (bench/model_path.py) for codes, dacstep, model, trimsearch and sine: the block deck's weights, the sampling-edge offset of sar_analog and the comparator's threshold at each INN, the comparator noise, the droop, and the tester's search. A bench simulates only the blocks that its own rows read (R28).
     - ``model_agreement`` (``codes.model_error_lsb``) at every INN of the codes pairs and every corner.
   * - R22
     - With inputs at mid-code and one line fitted to the same eight codes, a code one step off left only 0.57 to 0.87 LSB, so the 1 LSB row passed a true error of up to 1.5 LSB.
     - Minor
     - The specification's fit is kept. Each input sits a quarter LSB from a transition, on alternating sides along the code range, so that half an LSB of error changes a code.
     - pytest of the bench's error figure on synthetic codes (a true 1.5 LSB error at any pair fails the 1 LSB row).
   * - R23
     - The trim search ran without comparator offset, so its seeds never moved the search windows.
     - Minor
     - trimsearch passed the decision offset of its seed from then on. The search centres its windows on its own measured offset, so the tester's model path now carries no offset (R28): two samples at tt and ff_hot gave the same code and weight error with and without the offset decks.
     - ``trim_code`` row over 20 seeds at every corner; pytest of the search at offsets from -15 to +15 LSB, which lands on the same code; ``make draws``.
   * - R24
     - One equal sample_tg a group tracked the 16-unit group with up to 15 ns and varied from 5 to 17 kOhm over the input range, which gave 47.2 dB on a transistor sine at 226.6 kHz at ss_cold while the model had no tracking term. The same case came from a second reading of the plan.
     - Serious
     - One bootstrapped NMOS switch a capacitor unit, so every group tracks with the same time constant, and the gate rides about 0.94 VDD above the input, which keeps the resistance flat. At ss_cold the loop is 22.0 ns and each group's time constant varies by at most 0.057 ns over 0 to 1.5 V.
     - ``switches`` bench (time constant of every group and of the loop over 0 to 1.5 V); the transistor sine of ``make sine`` against the model on the same samples (doc/sine.md). The model's tracking term is not built yet (listed).
   * - R25
     - Whether EN low during tracking cancels the conversion was undefined, so a one-cycle EN pulse gave one result in one reading and none in the other. The same case came from a second reading of the plan.
     - Minor
     - EN is sampled at r0 only: high commits a whole conversion, tracking included, and low holds. The README's ports table says so.
     - ``logic`` bench cases of a one-cycle pulse and a drop after VALID.
   * - B1
     - A bootstrap charges only while its switch is off, and the logic held both switches on during reset and while idle, so from power-up the switch gates stalled near VDD - Vth and a long idle would drain them. Found while the bootstrapped front end was built.
     - Serious
     - Reset and idle hold the plates with the drivers on and both switches open, and the comparator is clocked only in cycles 3 to 12 of a conversion. This changes the plan's reset and idle states, which were then read again (B2 to B6).
     - ``logic`` bench and ``logic_reset`` test (the phases in reset and idle); ``codes`` and ``reset_conversion`` start from a reset.
   * - B2
     - RST_N released after one CLK edge with EN low: the reset steps were counted only while RST_N was low, so the LSB clear was skipped and the next edge cleared the LSB plates as top_reset opened, with X floating.
     - Serious
     - Once a reset has started, its three steps run to the end whatever RST_N does.
     - ``logic_reset`` case "release after one edge" (RTL and synthesised netlist), which watches that top_reset never opens while the LSB code moves. Not run on transistors.
   * - B3
     - An RST_N pulse that spans no CLK edge cleared DATA and VALID only, and the running conversion went on and published its code.
     - Serious
     - ``reset_pending`` is set at once when RST_N falls and the next edge takes it as a reset. It reaches the phases and the code only through their D inputs, so no plate moves between edges, and DATA and VALID do not load at that edge.
     - ``logic_reset`` cases "pulse between edges" in cycles 6 and 12.
   * - B4
     - With no clock the phases and the code freeze at their last or power-up state, and track and drive may both be high, loading INP and INN through 10 kOhm.
     - Moderate
     - A requirement in the ports table: CLK runs from power-up and may stop only while the plates hold. An asynchronous clear of the phases would move plates (R18).
     - ``logic_reset`` cases "clock stopped in reset" and "clock stopped in the hold". The load current at power-up was not run.
   * - B5
     - EN and RST_N reach several phase flip-flops with no synchroniser, and their setup and hold to CLK were not stated.
     - Moderate
     - A window in the ports table: setup 5 ns and hold 0 ns to the rising edge of CLK, both driven from logic clocked by CLK. The routed block needs at most 4.8 ns of setup at its slow corner (RST_N). A synchroniser would add an edge to every conversion start and reset end.
     - ``flow`` prints the window at the CLK pin at both corners; ``logic_reset`` case "inputs at the ends of their window". A setup violation cannot be shown in a zero-delay or unit-delay simulation.
   * - B6
     - The reset hold keeps the first trial of the sample taken in reset, so YP sits at about 2.18 V (INP = 0, INN = 1.5 V) or -0.68 V (INP = 1.5 V, INN = 0) for the whole reset. Estimated, not run.
     - Moderate
     - The reset ends in a silent conversion of its sample, and the plates then hold its code as after any conversion (R27).
     - ``overrange`` bench: the reset hold after the silent conversion of INN = 0, INP = 1.5 V at every corner, with the voltage across every device.
   * - R26
     - At ss, -40 C, 1.98 V with (INN, INP) = (0, 0.75 V) YP fell to -0.269 V after r3 while the StrongARM precharged its integration nodes to VDD, so the input pair saw about 2.25 V from gate to drain. The plates floated between the sampling switches opening and the MSB drivers engaging, and the bootstraps' turn-off pulled the input nodes down. The bootstrap's own hold device saw 2.23 to 2.28 V (bootstrap_stress).
     - Serious
     - In part. The comparator's input pair sits behind cascodes whose gates are on VREF, so its drains stay below VREF, the latch's stack nodes are held, and the plate drivers' gates and the sampling switches' PMOS phase run from VREF. A rework of the bootstrap's turn-off and of the phase chain, which closed most of the float and the bootstrap's stress, was taken back because with the other changes it took the lowest node past -0.2 V (design notes). The float at r3, the bootstrap, the phase chain's kit cells and the X switch of top_reset are listed (device_stress and bootstrap_stress in ``signoff/pending``).
     - ``edges`` bench: the peak and the 1 ns held voltage across every 1.8 V device of sar_analog at four in-range pairs; ``overrange`` bench for the holds and the in-range conversions on the whole converter. The row on them waits for every corner to hold.
   * - R27
     - Over-range pairs were held in their worst state: the third reset edge applied the first trial to the sample taken in reset, so YP held about -0.34 V to -0.68 V with the comparator precharged for as long as RST_N or EN stayed low, and the README bounded the inputs at abs(INP - INN) = 1.1 V.
     - Serious
     - The reset ends in a silent conversion of its sample, so the holds keep a converted code for every pair. The README states the whole input range and the first-trial excursion of an over-range conversion.
     - ``overrange`` bench at every corner: rows overrange_clip (0 and 1023) and overrange_recovery (the in-range code after them against the same pair again), and the stress in the reset and idle holds and in the first trials; ``logic`` and ``logic_reset`` for the silent conversion.
   * - R28
     - The clean-clone sign-off took 213 minutes of CPU and 51 minutes on 8 cores, against 120 minutes of CPU and a machine that may have two cores. Every model and trimsearch seed simulated sar_analog's sampling edge and every block of the model path.
     - Serious
     - A seed simulates only the blocks whose draw moves a figure that its own bench's rows read: the array weights, the noise and the droop everywhere, the sampling edge and the comparator threshold only for the offset row at tt, and no offset in the tester's search. The noise deck's transient step went from 5 ps to 20 ps (0.002% on the estimate). The converter decks could not be made faster without moving codes (design notes).
     - ``make draws`` (two samples at tt and ff_hot, what each block's draw moves); ``.ci/run`` on a clean clone under ``time``, with the CPU minutes by bench from ``bench/run_time.py`` in the design notes. The run of b8d3d1f took 148.6 minutes of CPU, over the 120 (ci_time in ``signoff/pending``).
   * - R30
     - The sampling switches were lone bootstrapped NMOS devices, where the specification lists transmission gates.
     - Minor
     - Each sampling switch is a transmission gate: the NMOS half keeps its bootstrapped gate and a minimum PMOS half takes the complement of sample from a buffer on VREF (switch_phase), so an off PMOS sees at most VREF and its turn-off charge opposes the NMOS charge on the plate.
     - ``switches`` bench over 0 to 1.5 V at ss_cold (the time constant of every group and of the loop); the transistor sine at ss_cold (doc/sine.md).
   * - R31
     - At 125 C and 1.62 V the codes bench took YP to -0.365 V at the first r0, because the reset step flip-flops start unknown and a start with the second step set goes straight to the hold with top_reset open.
     - Minor
     - Each reset edge takes its step from the phases and the code themselves, as a conversion's tracking does (r0, then code 512 under top_reset, tracking while RST_N is low, and r3 at the first edge after the release), so the hold is reached from any start state, with RST_N low over two edges after power-up. Closing top_reset and setting the code under it was tried first and took YP to -0.49 V (design notes).
     - ``logic_reset``: one case for each of 96 start states (RTL), all of which fail on the old sequence; the codes bench's node figures at tt and ff, 125 C, 1.62 V (doc/crossings.md).
   * - C1
     - The supply bench takes the kit cells as their schematic netlists, with no junction areas or cell wiring, so it under-counts their switching charge.
     - Minor
     - The README calls the figure a lower bound.
     - ``supply`` bench, schematic.

Switch bench
------------

``make switches`` (``signoff sim signoff/giasplitsar.toml switches`` at ss_cold and ff_hot, each
at 1.62 V and 1.98 V) on the schematic, worst over 0 to 1.5 V:

.. list-table::
   :header-rows: 1

   * - Figure
     - ss, -40 C, 1.62 V
     - ss, -40 C, 1.98 V
     - Limit
   * - Whole tracking loop (sources, 10 kOhm resistor, switches, top_reset)
     - 14.4 kOhm
     - 14.2 kOhm
     - 34 kOhm
   * - Loop time constant
     - 22.0 ns
     - 22.0 ns
     -
   * - Its spread over 0 to 1.5 V
     - 0.049 ns
     - 0.023 ns
     - about 0.4 ns
   * - Spread of each group's time constant over 0 to 1.5 V
     - 0.057 ns
     - 0.026 ns
     - about 0.4 ns
   * - top_reset against the sampling bank, least ratio
     - 16.4
     - 21.7
     - 5

At ff, 125 C the least ratio is 7.8 (1.62 V) and 10.4 (1.98 V). Each top_reset switch leaks
0.12 nA, worst at INN = 0, and XP with its four off trim switches 1.7 nA, against 0.2 nA and
4.6 nA.

The table is the NMOS switch of the first bootstrapped build. With the transmission gates the
same bench at ss_cold gives a group spread of 0.040 ns, a loop spread of 0.034 ns and a loop of
14.4 kOhm, and at ff_hot a group spread of 0.028 ns. top_reset and XP leak as before, and a
sampling bank of 32 gates leaks 92 nA at ff_hot (237 nA at 1.62 V) between the input and the
driven plates while the converter holds, against 2 nA for the NMOS alone (design notes).
