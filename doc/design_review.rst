Design review
=============

The plan was reviewed before design work by reviewers who had no part in it. They worked
cases by hand from the kit's model parameters. The table keeps each finding, the fix that went
into the plan and the test or run that covers it now. "Not built yet" means that the test does
not exist in this release, and the row or part stands in ``signoff/pending``.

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
     - No VCM. Both top plates reset to INN through a low-Vt transmission gate (top_reset); sample_tg uses the same low-Vt pair.
     - ``switches`` bench at ss_cold, 1.62 V and 1.98 V over 0 to 1.5 V (results below); ``codes`` converts back to back.
   * - R2
     - Each input step kicked the VCM divider out of the comparator's window.
     - Serious
     - The decision common mode is (1 - alpha) V(INN) + alpha 0.75 V, and the comparator has a low-Vt input pair.
     - ``codes`` orders its inputs so that every conversion follows a large step. The comparator bench measures the decision time at 0.68 V and 0.82 V at every corner.
   * - R3
     - Tracking of 1.5 cycles with two time constants in series left 3 LSB after a full-scale step.
     - Serious
     - Tracking is three cycles from r0 after the break-before-make delays. The loop is budgeted as one.
     - ``switches`` bench; ``codes`` and ``codes_1msps`` with stepped inputs.
   * - R4
     - Comparator noise rises 1.5 times from 27 C to 125 C at the fast corner.
     - Serious
     - The comparator is budgeted at 0.40 mV rms at 125 C.
     - ``comparator_noise`` bench (a .noise estimate) at every corner; the ``model`` bench runs the same estimate at its corner and feeds it to the SNDR row.
   * - R5
     - INN = 0 or 1.5 V took YP above the well or the common mode below the comparator's range.
     - Serious
     - The top plates reset to INN, so YP and the common mode stay in range for any INN.
     - Not built yet: the conversions at INN = 0 and 1.5 V at ss_cold and at ff, 125 C, 1.62 V are run with the other crossings, outside CI, once the corners are closed.
   * - R6
     - Leakage of 0.5 nA on YP and 10 nA on XP moved the MSB transitions by 0.5 LSB, and the model could not see it.
     - Serious
     - Leakage budgets of 0.15 nA (YP less YN) and 4.6 nA (XP); a droop term in the model.
     - Not built yet: the droop block simulation and the model's droop input (the model has the term, which the benches leave at zero).
   * - R7
     - The supply budget left out reference charge and the flip-flops' clock pins.
     - Minor
     - Budget of 19 uA.
     - ``supply`` bench with the logic as kit transistors.
   * - R8
     - The CI estimate left out fault reruns.
     - Minor
     - Faults aim at the shortest rows.
     - ``.ci/run`` prints its elapsed time. The planted faults rerun ``logic``, ``dacstep`` and ``trimsearch``, the shortest benches that catch them.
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
     - top_reset closes while the drivers still hold the code, then the MSB and S drivers let go, then sample_tg closes; top_reset is at least five times as conductive as the sample_tg bank. As built, the X switch turns on over about 20 ns, the LSB plates return to VSS one cycle later (r1), and at r3 the bit 9 drivers take their plate one delay before the other MSB drivers (see the design notes).
     - ``codes`` prints the lowest voltage and the highest above VDD on YP, YN and every bottom plate; the project's rows ``node_low`` and ``node_high`` hold them within -0.2 V and VDD + 0.2 V. The runs at INN = 0 and 1.5 V are not built yet.
   * - R13
     - A 5 kOhm INN source left 1.07 LSB at 1 MS/s.
     - Minor
     - The loop is budgeted at 34 kOhm, with INN at 2 kOhm or less and INP at 1 kOhm or less.
     - Not built yet: the codes case with INN driven through 2 kOhm.
   * - R14
     - Top-plate leakage depends on INN, while the benches hold INN at 0.75 V.
     - Minor
     - About 0.2 nA for each gate at 125 C; the model's droop term from the worst INN.
     - Not built yet: the droop block simulation at INN = 0, 0.75 and 1.5 V.
   * - R15
     - Pairs with abs(INP - INN) near 1.5 V overstress the comparator input.
     - Minor
     - abs(INP - INN) above 1.1 V is outside the operating conditions.
     - Not built yet: the datasheet states the condition once it is written; the node figures of R12 at the crossings.
   * - R16
     - Review of the built sequence. Bit 9 takes its plate one delay before the other MSB drivers at r3, while their plates float, so bit 9 lifts YP with a weight near 0.74 rather than 0.45. Worked by hand and in a reduced simulation: YP peaks at 1.86 V (INN 0.75 V, INP 0) and 2.08 V (INN 1.5 V, INP 0.75 V), and the top_reset PMOS then drains YP, up to 19 LSB at ff, 125 C, 1.62 V and 49 LSB with INN at 1.5 V.
     - Serious
     - Open. Matched enables for both halves of every driver were tried: YP then stayed at its final value at INP = 1.4 V, but rose to 1.93 V at ss_cold with INP = 0, against 1.51 V with bit 9 first, so bit 9 first was kept. The three sign-off corners hold the node rows with INN at 0.75 V; the failing cases lie at the crossings and at INN = 1.5 V.
     - Not built yet: a sar_analog bench of the r3 edge at ff, 125 C, 1.62 V and tt, 1.62 V with INN = 0.75 V, INP = 0 and INN = 1.5 V, INP = 0.75 V, and codes at INN = 1.5 V (listed in the pending list).
   * - R17
     - Review of the built sequence. When sample_tg closes at r0, the INP and INN source resistances split the plates' step, so YP and the INN pin peak near 2.0 V (1 kOhm INN source) to 2.18 V (2 kOhm) with INN at 1.5 V after code 0, and near -0.6 V with INN at 0 after code 1023.
     - Minor
     - Open. A slow ramp of the sample_tg gate, like the X switch's, is the proposed fix.
     - Not built yet: codes with full-scale steps at INN = 0 and 1.5 V, with the node figures (listed in the pending list).
   * - R18
     - Review of the built sequence. RST_N clears the code asynchronously as top_reset closes, so a reset during a conversion moves the plates while YP floats (YP near -0.6 V with code 1023 at INN = 0). No result is published.
     - Minor
     - Open.
     - Not built yet: an ngspice run with RST_N asserted in cycle 12 (listed in the pending list).

Switch bench
------------

``signoff sim signoff/giasplitsar.toml switches --corner ss_cold --at vdd=1.62,1.98`` on the
schematic, largest on-resistance over 0 to 1.5 V:

.. list-table::
   :header-rows: 1

   * - Corner
     - sample_tg
     - top_reset (Y to INN)
     - top_reset / sample_tg, least ratio
   * - ss, 1.62 V, -40 C
     - 17.0 kOhm
     - 427 Ohm
     - 31.7
   * - ss, 1.98 V, -40 C
     - 4.8 kOhm
     - 136 Ohm
     - 32.0

With six sample_tg switches in parallel the bank is at worst 2.8 kOhm, so top_reset is more
than five times as conductive as the bank, and the loop (switches 3.3 kOhm, sources 3 kOhm) is
far inside the 34 kOhm budget.
