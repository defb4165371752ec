# Design notes

Failures met while the first cut was built, each with its cause and the fix that was made.

## Converter

The node excursions at the tracking edges took several attempts. Each was run with the codes bench at tt, or with a short bench of the r0 and r3 edges of sar_analog alone.

- **LSB plates pushed to -0.62 V at the start of tracking.** In the first codes run the LSB plates that sat at VSS dipped to -0.62 V at r0, and the INN pin fell to 0.26 V. The LSB plates returned to VSS and top_reset closed on the same clock edge, so the 100 Ohm X reset pulled X from about 1 V to ground in 0.3 ns while the plate drivers held the plates.
- **First attempt, LSB plates first.** The LSB plates fell while X floated and top_reset closed four delays later. The plates held at VSS were still kicked to -0.40 V, because X then fell as fast as the falling plates' drivers could pull it. The same run showed YP at -0.49 V, because the SAR register cleared every bit at r0 and the MSB drivers, still enabled, pulled their plates to VSS under the floating YP.
- **Second attempt, slew-limited drivers.** Long-channel stacks made the plate drivers turn on slowly (3 to 5 ns edges). This was worse: -0.57 V and 0.28 V above VDD, and the first code of the run was 12 LSB off. A plate floats between the fast turn-off and the slow turn-on, and its neighbours push it around. The change was taken back.
- **Third attempt, the present design.** top_reset closes while every driver still holds the code, and the X switch's gate rises through a 0.42/4 PMOS in about 20 ns, so X falls gently. The logic holds the whole code through the first cycle of tracking and the MSB bits to its end, so the LSB plates return to VSS only at r1, when X is held at ground. In the edge bench at tt the plates stayed within -0.09 V and 1.54 V, and X dipped to -0.22 V at r1.
- **YP dragged below ground at the sampling edge.** At r3 the plates of the cleared MSB bits fall from the input to VSS while the bit 9 plate moves only a little. The bit 9 plate floated for the inverter delay between the pull-down and pull-up enables and followed YP down, so YP fell to -0.31 V before bit 9 recovered. The output stage was first balanced (PMOS 8/0.15 and NMOS 1.4/0.15, 1.1 and 1.3 kOhm at tt from the switches bench), which was not enough. Fix: the bit 9 drivers take their plate one delay before the other MSB drivers, and the 16-unit and 8-unit groups have four and two drivers, so the big groups settle with one time constant. The codes bench at tt, ss_cold and ff_hot then kept every plate and top plate within -0.16 V and VDD + 0.03 V.
- **YP above VDD when bit 9 leads.** A review of the built sequence found that bit 9 lifts the floating YP too far when the input is near 0 at low supply or INN is near 1.5 V. Enabling both halves of every driver together through matched gates was tried first and was worse at ss_cold (1.93 V against 1.51 V), so it was taken back. The sequence was then rebuilt with the bootstrapped front end (below), where every MSB and S driver takes its plate at once after the sampling switches open.
- **First switch bench read a constant top_reset resistance.** The bench held the INN terminal of top_reset at 0 V while it swept the other end, so it measured the switch at one bias only. The INN terminal now follows the sweep.

## Bootstrapped front end

The low-Vt transmission gates were replaced by bootstrapped standard-Vt NMOS switches, after the leakage and tracking findings of the review of the first build. Each step below was run with the switches bench, the edges bench of sar_analog (`make edges`) or the codes bench.

- **Low-Vt top-plate switch leaked.** A 4/0.15 low-Vt NMOS leaked 0.5 nA at ff, 125 C with 0.68 V across it (INN = 0). The standard-Vt 4/0.5 on a bootstrapped gate leaks 0.12 nA.
- **X switch leakage depends on the simulator settings.** The four-finger 16/0.15 X switch leaked 3.9 nA under the sign-off tool's ngspice settings (ngbehavior=hsa) and 0.27 nA without them. Leakage is now always read through `signoff sim`.
- **Discharge device overstressed.** A 1.8 V NMOS that emptied the switch gate saw 2.4 V from drain to source, because the gate starts at VDD + IN. A 5 V nfet_g5v0d10v5 now does the discharge, and a two-device 1.8 V stack was tried first and still saw 2.2 V.
- **Bootstrap latched half on.** With a strong charging PMOS and a weak discharge the gate stuck near 0.9 V in the off phase at ff, 125 C. The charging PMOS is 0.42/0.5 and the discharge device 4/0.5.
- **Plates kicked through the INN source at r0 (R17).** With the top plates tied to INN through 2 kOhm, a bottom-plate step as sampling starts put about 0.7 of the step on YP. A 10 kOhm poly resistor ahead of each sampling bank brings the share to about 0.2, and the loop stays at 14.4 kOhm at worst.
- **Plates released before the top plates settled.** Releasing the drivers two gate delays after top_reset closed let YN, still settling, push a plate to 1.95 V at ss_cold and 1.62 V. The drivers now let go about 30 ns after r0 (fall_delay), and the sampling switches close 5 ns later (rise_delay).
- **Sampling switches still on when the drivers engaged.** A bootstrapped gate takes about 1 ns to empty, so at r3 the drivers pulled INP and YP down to -0.46 V. The drivers now engage about 5 ns after the sampling switches open.
- **Bit 9 dragged down at r3 (R16).** With one shared enable, bit 9's pull-up was still off when the pull-downs acted, because the NAND of the pull-up side is slower than the NOR of the pull-down side, and YP dipped to -0.49 V. Leading the pull-ups by two delay cells overshot YP to 2.10 V. The pull-downs now take their enable three inverters after the pull-ups.
- **Low-Vt driver pull-up leaked into the tracking plates.** Held off by only VDD - VREF, a low-Vt PMOS on VREF leaked about 5 uA at ff, 125 C, 1.62 V, 49 mV across the 10 kOhm resistor. The standard PMOS was kept.
- **LSB plates below -0.2 V at r1.** At r1 the LSB plates that return to VSS pull X down through their units, and X drags the plates that stay at VSS. The 4/0.3 X switch let X reach -0.58 V and BP3 -0.32 V at tt. A 32/0.3 switch keeps the codes bench's node_low at -0.19 V at tt, with 1.7 nA on XP at ff, 125 C (trim switches included) against 4.6 nA. The same dip took the floating trim plates to -0.64 V, which no bench watched; the codes bench's node rows now include the trim plates, and they hold with the 32/0.3 switch.
- **Bootstrap bottom plate dragged down at turn-on.** The bottom plate was released before the switch gate had taken its share of the top plate's charge, so it went to -0.6 V and a 1.8 V device saw 2.2 V at ss_cold. The bottom plate is now held until the switch gate is up, through a 5 V device gated by the switch gate. Its own gate node dipped to -0.3 V through the overlap capacitance of its inverter, and 10 fF on that node keeps it above -0.04 V.
- **Bootstraps started cold after reset.** The logic held track and top_rst high during reset and while EN was low, so no bootstrap capacitor charged and the switch gate stalled near VDD - Vth. Reset and idle now hold the plates with both switches open, so every bootstrap charges.

## Comparator

- **SR latch straight on the StrongARM outputs.** The NAND latch loads its two inputs differently in each state, which gave an offset of about 0.45 to 0.5 mV whose sign followed the last decision, and every decision at 0.33 mV after a 1 went wrong. Fix: two minimum inverters on each side give both StrongARM outputs the same load.
- **No nrd and nrs on the devices.** The operating point of the .noise deck failed and silently fell back to a transient one, in which the held input copies sat near 0 V, so gm read 1000 times low and the noise 20 mV. Fix: nrd = nrs = 0.29/W on every device, the held copies take their bias from sources at the gates, and both comparator decks check the bias first.
- **First tail of 4/0.15.** It put the pair in strong inversion (about 195 uA a side, gm/Id near 7.5) and gave 0.27 mV of noise at tt and 0.40 mV at ff_hot. Fix: a 1/1 tail in triode. The noise estimate (comparator_noise bench, schematic) fell to 0.195 and 0.287 mV, and the decision time at ss_cold rose from 1.2 to 8.9 ns against 20 ns.

## Benches

- **The weights bench took 15 minutes for one corner.** A transient step of 0.2 ns also capped ngspice's largest step, and all 16 trim codes were simulated. Fix: a step of 5 ns leaves the step size to the error control, and only trim codes 0, 1, 2, 4 and 8 are simulated. Each trim bit adds a fixed capacitance to X, so the reciprocal of every weight is linear in the trim bits and the other codes follow by superposition. The superposed table matched a run of all 16 codes to 0.001 LSB in the MSB-transition error at tt. The bench now takes about 70 s.
- **A looser reltol moved the weights.** With reltol = 1e-3 the MSB-transition steps derived from the weights moved by up to 0.14 LSB, and trtol = 200 broke the sampled measurements. The project keeps reltol = 1e-4.

- **The comparator noise estimate failed under mismatch.** In the first whole sign-off run one sample of 60 (ss_cold, seed 17) gave 54.4 dB of SNDR, because the noise deck, run with the sample's mismatch, read 776 uV: the mismatch offset swamped its 1 mV gain transient, and the window and gain came out at 0.19 ns and 0.62. The noise deck now runs on the nominal devices (the mismatch switch is set to 0 after the header), which gives 135 uV for that sample, and the 20 seeds at ss_cold then gave 59.7 to 60.4 dB.
- **The 1 MS/s run stopped on its last time point.** The codes bench at 13 MHz ended exactly on a clock edge, and ngspice stopped there with "timestep too small". The converter runs now end between clock edges.
- **The trim search refused a bank whose steps are out of order.** With the trim bus wired in reverse (the planted fault), the steps between neighbouring trim codes change sign, and the averaging count was taken from the smallest signed step, which was negative, so the bench crashed instead of reporting a wrong code. The count now takes the smallest step of either sign, and the fault is reported as a code 13 steps from the best.
- **The model bench hid the model package.** With bench/ first on the Python path, bench/model.py was imported in place of the model package. The bench scripts now put the project root first and append bench/.

- **The offset grew with INN in the sampling-edge deck.** The deck read 2.0 to 12.9 mV from INN = 0 to 1.5 V at tt and up to 68 mV at ss_cold. It held for 30 ns and tracked for 150 ns, so the bootstrap capacitors were only partly recharged and the P bank, released from code 0 while the N bank held code 512, had not settled (16.5 mV short at INN = 1.5 V). With a 150 ns hold and the converter's 460 ns of tracking the spread is 0.89 mV at tt and 0.74 mV at ss_cold. The rest is the charge that top_reset and its bootstrap push into the INN pin at r3 (0.38 mV at tt, up to 1.8 mV at ff_hot on the schematic array) and the 0.06% left between the two sides of the drawn array.
- **Our benches hid the sign-off tool's ngspice settings.** block_weights, trimsearch and the new decks wrote their own .spiceinit with only num_threads=1, which replaced the tool's file (ng_nomodcheck, ngbehavior=hsa, numdgt=10). At ss_cold every sar_analog deck then stopped in BSIM4's parameter check of the hvt PMOS in dlygate4sd3_1. The benches no longer write one.
- **Droop at code 512 on both sides read exactly zero.** Without mismatch the two halves are the same circuit, so their droop cancels. The droop deck holds code 511 on the P side (XP at its highest) after sampling INP = INN - LSB/2.
- **Quarter-LSB sides that alternated in conversion order leaned on the fitted gain.** That placement gave 0.43 LSB for a perfect converter, and a 1.5 LSB error at one pair read only 0.87 LSB. With the sides alternating along the code range a perfect converter gives 0.31 LSB and every sensed 1.5 LSB error reads at least 1.09 LSB.
- **Block decks started with an empty bootstrap.** An operating point has no charge history, so a deck that starts with top_rst high starts with an empty boost capacitor. The block decks hold for 50 ns with the switches open first.

## Logic

- **track and top_rst merged in synthesis.** Yosys folded the two equal flip-flops into one. A keep attribute on each phase flip-flop holds them apart, and a test of the built netlist checks that each phase has its own flip-flop.
- **Isolation cells picked by ABC.** The mapper chose two lpflow isolation cells. They are excluded with dont_use, as the kit's own flow does.
- **No reset at time 0 in d_cosim.** d_cosim passes no event for a level that is already present at t = 0, so an RST_N that starts low only resets the RTL at the first clock edge. The converter benches start RST_N high and pull it low after 5 ns.
- **EN changed on the clock edge in the testbench.** The RTL passed but the gate netlist sampled the old value. The testbench now changes its inputs 37 ns before the edge.
- **ORFS merged the phase flip-flops again.** The stock flow runs its own synthesis, which folded track and top_rst as Yosys had. A hook applies the same keep attribute in the flow.
- **Fast-corner hold slack of 0.1 ns.** With the flow's hold margin of 0.1 ns the routed block met hold at the fast corner by 0.1001 ns. The margin is now 0.25 ns, which leaves 0.25 ns.

- **Clearing the code in reset moved the floating top plates (R18).** An asynchronous clear in cycle 12 took YP to about -0.6 V at code 1023 and INN = 0. Holding the code instead would leave it unknown after power-up, and an asynchronous jump to the hold state from tracking would drive the old code onto plates sitting at INP. Reset is now synchronous for the sequencer, the code and the phases, and runs r0, r1 and r3 at its first three clock edges (DATA and VALID still clear at once).
- **The gate-level smoke deck gave a wrong code.** With ngspice's default step limit the cycle counter went from 1 to 0 at one edge, so the conversion restarted and published 320 instead of 300. The deck caps the step at 0.5 ns.
- **The first reset bench stopped with timestep too small.** RST_N rose on a falling clock edge inside d_cosim. Both RST_N edges now sit a quarter cycle from any clock edge.
- **A reset released after one edge cleared the LSB plates as top_reset opened.** The reset steps were counted only while RST_N was low, so a release after the first edge skipped the LSB clear and the next edge cleared the LSB plates with X floating. Once a reset has started, its three steps now run to the end whatever RST_N does.
- **An RST_N pulse between two edges did not reset the sequencer.** Only DATA and VALID cleared, and the conversion went on and published its code. A flip-flop set at once by RST_N now holds the request for the next edge, and reaches the phases and the code only through their D inputs.
- **The power-up reset depended on the step flip-flops' start state (R31).** The three reset steps were counted by flip-flops with no defined power-up value. A start with the second step set went straight to the hold, so the drivers moved every plate while the top plates floated, and in the RTL simulation the first two reset edges left the phases unknown, which took YP to -0.365 V at tt, 125 C, 1.62 V. Each reset edge now takes its step from the phase flip-flops and the code themselves, so the hold is reached from any start state. The Icarus reset test forces each of 96 start states (track, top_rst, drive, reset_running, reset_taken and three kinds of code); the old sequence fails 80 of them, 40 by moving a plate or a phase with top_reset open.
- **A code step under a closed top_reset pulled YP to -0.49 V.** The first rework closed top_reset with the drivers on and then set code 512 under it, so that the top plates sat at INN through the reset. In `reset_conversion` at tt the MSB plates fell from code 1023 in about a nanosecond, and the 2 kOhm INN source and top_reset could not hold YP, which fell to -0.49 V. The reset now moves the plates as a conversion does (r0, r1, r3): it tracks while RST_N is low and samples at the first edge after the release.
- **The gate netlist stayed unknown after reset.** With the reset step chosen from the phases, the synthesised logic folded RST_N into the same cells as the unknown phases, so the gate simulation never left x. The decision is now a kept net of its own, gated by the reset request, which the first reset edge sees alone.
- **netlist_to_spice refused a tie cell with one output used.** Yosys lists directions only for connected pins, so the HI pin of a conb_1 read as an open input. The directions now come from the cell modules in the same JSON file.

## Device ratings and over-range pairs

The edges and overrange benches now read the largest gate-source, gate-drain and drain-source voltage of every MOSFET in the block (bench/stress.py, from the run's raw file), so a node row is no longer the only stress figure. Runs are `signoff sim signoff/giasplitsar.toml edges --corner CORNER` and `overrange --corner CORNER` on the schematic front end with the extracted array. Unless a bullet names its commit, its figures come from runs of the working tree between commits d7ba11c and 58b0fe0, each with the blocks that the bullet describes.

- **The comparator's input pair saw VDD less the top plate.** While the StrongARM precharges, the pair's drains sit at VDD, and at INN = 0 the top plates sit at ground, so at 1.98 V the pair is at its rating before anything moves and any dip of YP or YN puts it over. A cascode with its gate at VDD between each input device and its integration node was tried first: low-Vt, it let the drain creep up to about 1.9 V over a long precharge at ff_hot and the pair read 2.07 V with YP at -0.17 V at r3; standard-Vt, the drain still reached 1.96 V in the overrange bench at ff_hot. The cascodes' gates now sit at VREF, which holds the drains a threshold below 1.5 V. At ss_cold the decision at a 0.68 V common mode takes 10.3 ns against 8.9 ns and the noise estimate is 133 uV against 135 uV, and at ff_hot 4.0 ns and 277 uV (comparator and comparator_noise benches, schematic).
- **The comparator's latch held a stack node below ground.** In the overrange bench at tt the lower NMOS of each SR-latch NAND left its stack node floating once q_b or q fell, and the node sat below ground for about 450 ns, which put 2.01 V across the upper device. A minimum PMOS pull-up on each stack node held it at VDD, where the next kick took it 0.08 V above VDD at ff_hot (2.06 V from drain to source on the lower device for 80 ns). A minimum NMOS follower from VDD, gated by the latch output that is high while the lower device is off, now holds the node a threshold below VDD.
- **The reset held the first trial of its own sample (B6, R27).** The reset ended as r3 does and then held that state, so an over-range pair kept YP near -0.68 V or 2.18 V for as long as the reset lasted. Closing top_reset over the first trial and opening it again (two more reset steps) was considered and not built, because closing it onto YP at -0.68 V would put INN + VDD on the gate of top_reset with its drain still below ground. The reset now ends in a silent conversion of its sample, which decides every bit and publishes nothing, and the plates then hold its code as after any conversion. The first conversion after power-up starts at the thirteenth clock edge instead of the fourth. The overrange bench at tt reads 0 and 1023 for the two over-range pairs and the same code (300) for the in-range pair after them and again after that.
- **The gate-level smoke deck skipped a cycle after the silent conversion.** On the synthesised netlist of kit transistors with a 0.5 ns step limit, the cycle counter of the first conversion after the silent one jumped from 3 to 4 in one step and published 512 instead of 300. With 0.1 ns the deck gives 300, and it now holds the step at 0.1 ns. The Icarus gate-level bench passes either way.
- **The codes bench moved a code with a 20 ns step ceiling.** The ceiling of 214a9e7 took code_0 at tt from 250 to 249 (the model's code) together with device bypass, while each option alone left all eight codes as they were. The codes bench keeps the 5 ns ceiling with bypass, and the other converter decks keep both.
- **Internal nodes kick past the rails at every edge.** In the edges bench at tt an internal node of sky130_fd_sc_hd__dlygate4sd3_1 (the output of its L = 0.5 inverter) dips to -0.39 V for about 100 ps as its input falls in 60 ps, the code buffers' outputs overshoot VDD at each code step, and at ff_hot the comparator's outputs rise 0.13 V above VDD for about a nanosecond at each clock edge, the precharge PMOS's charge as it turns off (a slower clock edge or 18 fF on each output cut that to 0.05 V, which still passes the rating at 1.98 V). With the supply at the rating such kicks cannot be taken to zero, so the stress figures give each device's peak and the level it holds for 1 ns beside it. A stack node of the nand2_2 cells in the phase chain holds 2.2 V for about 450 ns at ff_hot, which the held figure keeps.
- **Plate-driver pull-up leaked into the tracking plates at ff, 125 C, 1.62 V.** The standard-Vt 8/0.15 output PMOS, held off by only VDD - VREF = 0.12 V, leaked about 1.1 uA a bank through the sampling resistors, and the codes there read 2.30 LSB after the fit and 6 codes from the model. A high-Vt 10.5/0.15 pull-up alone fixed the codes but turned on late at r3 (YP -0.211 V at ss_cold). A high-Vt pull-up behind a 1.26-wide NAND on VDD led so far that YP overshot by 0.55 V at ss_cold. The kept driver runs its NAND and NOR from VREF, so the high-Vt pull-up is held off at VREF (about 0.5 nA at ff, 125 C) and turns on as early as the standard one did, and no stack node or output gate passes VREF: codes at ff_hot with 1.62 V 0.465 LSB and 0 codes from the model, codes at tt 0.312 LSB with 250 960 119 899 449 999 600 60, edges at ss_cold -0.112 V (`codes --corner ff_hot --at vdd=1.62`, `codes --corner tt`, `edges --corner ss_cold`, schematic front end, extracted array). Its inputs still take the kit buffers' overshoot on 1.8 V gates (2.07 V peak at ff_hot, well under a nanosecond). A version with 5 V input inverters took every driver device under 1.98 V at its peak, but doubled the driver to 20 devices, cost the codes bench 22 to 24 % more CPU and raised the supply current to 11.44 uA, so it was not kept. Thick-oxide NAND and NOR gates driving the output stage directly slowed at 1.62 V and took YP to -0.243 V at r3.
- **Sampling switches as transmission gates (R30).** Each switch is the bootstrapped 0.42/0.15 NMOS with a 0.42/0.15 PMOS beside it. The minimum PMOS was the flattest: at ss_cold the spread of the group time constants over 0 to 1.5 V was 0.040, 0.057, 0.074 and 0.092 ns for PMOS widths of 0.42, 0.84, 1.26 and 2 um, against 0.057 ns for the NMOS alone (switches bench). The PMOS gates take the complement of sample from a buffer on VREF (switch_phase), so an off PMOS sees at most VREF plus a plate's dip below ground rather than VDD. Its first stage takes sample on 5 V devices, because sample overshoots VDD by about 50 mV as it falls. At r3 the PMOS opens within 0.03 ns (ff_hot) to 0.14 ns (ss_cold) of the NMOS and cut the plate kick from -92 to -56 mV at ff_hot; at r0 it closes 0.2 to 0.86 ns ahead of the NMOS, which took the S switch's NMOS from 2.018 V to under the rating. Attempts that did not stand: a kit buf_2 into two inv_4 on VREF (2.03 V on the buffer at ff_hot, both stages overshoot as sample falls); small 5 V first-stage devices (the PMOS opened 0.2 ns after the NMOS); a 10 fF capacitor on the first stage's output (the PMOS opened 0.32 ns late at ss_cold and the kick grew from -38 to -54 mV). A PMOS held off at VREF has no gate overdrive, so a bank of 32 leaks 92 nA at ff_hot and 237 nA at ff_hot with 1.62 V while the converter holds, against 2 nA for the NMOS alone (switches bench, sample_bank_leak_na). The current flows between the input pin and the driven plates, so it loads the source and settles in the first nanoseconds of tracking. A high-Vt PMOS half leaked 2.5 to 4.3 nA with a 0.044 ns spread, on the earlier buffer only and without a codes run, so it was not taken. The full transistor sine at ss_cold gave 61.4 dB noise-free against the model's 60.8 dB on the first transmission-gate build (commit 7ddb27d of that work, before the bootstrap and phase-chain changes), with harmonics h2 to h5 at -83.3, -75.4, -83.3 and -92.7 dBc.
- **top_reset as a 5 V device.** At r0 with INN = 1.5 V the top_reset gate reaches INN + VDD while the top plate still sits about 0.68 V below INN, and the 1.8 V 4/0.5 device read 2.05 V from gate to drain for 4.7 ns at ff_hot. An 8/0.5 nfet_g5v0d10v5 had 907 Ohm at ss_cold, but leaked 0.95 nA at ff_hot with 0.68 V across it against 0.12 nA (switches bench), far over the droop budget, so it was not kept.
- **X below ground at r1 while the X switch is on.** When the LSB plates of code 1023 return to VSS at r1, X dips to -0.27 V for about 2 ns through the 70 Ohm switch (edges bench at ff_hot, pair INN = 0.75 V, INP = 1.5 V), which puts 2.13 V from gate to drain on that switch. LSB drivers with a 0.42 um pull-down cut the dip to -0.08 V, but an LSB plate held at VSS then dipped to -0.198 V at r0 in the codes bench at tt, as X fell, and the X switch's turn-off at r3 kept 2.008 V for 1 ns, so they were not kept. Open.

## Layout

The CDAC array was drawn with `layout/cdac_array.tcl` and checked with `signoff extract signoff/cdac_array.toml cdac_array` and the array_steps bench of the array alone, on the extracted netlist at tt.

- **LSB array 9 LSB heavy in the first extraction.** The bench stepped both sides at once, and the drawn array coupled each X to the other side's Y (12 fF from XN to YP). The sides now step one after the other and each weight is taken on YP - YN, and a VSS guard above every X strip cut that coupling to 0.75 fF.
- **Trim codes out of order.** Code 4 weighed more than code 3 and code 8 more than code 7, because the floating bottom plates of the off trim capacitors followed driven neighbours through parallel tracks (10.7 fF from TP3 to BP0). The trim cells moved next to their exit edge, with VSS guard tracks on both sides.
- **MSB-transition steps spread from 0.45 to 1.18 LSB at zero mean weight error.** The Y strips crossed the bottom-plate trunks and added about 0.15 fF to Y per crossing, which is 0.36% of the one-unit group and counts about 32 times on an LSB plate. The trunks moved to met1 under a VSS met3 plane, the MSB units then matched within 0.08%, and the spread fell to 0.15 LSB.
- **Bit 8 had 6.5 fF onto X.** The bridge's bottom plate ran as a met2 track beside the BP8 and BP9 tracks. It now rises through via3 straight to the X strip.
- **DAC step of 0.48 LSB at the searched trim code.** Trim code 7 to 8 jumped by 0.48 LSB. An off trim capacitor sits in series with about 20 fF on its floating bottom plate, so the two-unit bit switched 83 fF while the three smaller bits together switched only 54 fF. The three smaller capacitors were redrawn at 21, 34 and 57 fF, which gives steps of 0.14 to 0.22 LSB a code.
- **Bridge resized.** The extracted Cpx is 99.7 fF (P) and 104.1 fF (N) plus about 5 fF of wiring outside the array, and the array adds 9.7 fF from X to Y beside the bridge. The bridge was redrawn at 50.4 fF, so that with that wiring it comes to 60.1 fF, and the searched trim code lands between 6 and 9 at the three corners (dacstep on the extracted array).
- **P side's input weight 0.84% below the N side's.** Three P Y strips had the VSS guard of an N X strip 0.3 um below them, which put 14.5 fF more from YP to VSS, and the met5 band over a Y strip also loaded the X strip below it. Because INN enters both arrays, that made an offset of about 8 LSB at INN = 1.5 V that no trim or fit removes. A guard and a met5 band now sit in every gap between rows, and every trunk runs to the same height on both sides, so YP and YN match within 0.8 fF and XP and XN within 0.1 fF (layout/compare_sides.py), and the input weights within 0.06%. The N rows cannot be an exact mirror of the P rows, because the P rows map onto themselves under the point symmetry of the MSB units.

## CI time

The clean-clone sign-off of commit e368f2b took 213 minutes of CPU and 51 minutes on 8 cores (R28). Most of it went to model and trimsearch seeds that each simulated every block of the model path, and to the converter decks.

### What a seed simulates

`make draws` (`signoff sim bench/long_runs.toml draws`, two samples at tt and at ff_hot, on commit 79f0bd4) builds the model of each sample with every block drawn, then again with one block at a time on its nominal devices, and prints how far each figure moved. All figures come from the model built from block simulations (schematic, extracted array).

| Block on nominal devices | SNDR moved | DNL moved | Offset moved | Trim code, weight error |
|---|---|---|---|---|
| array weights (array, top_plates, trim bank) | -0.04 to +0.05 dB | +0.055 to +0.105 LSB | below 0.001 LSB | unchanged, below 0.008 LSB |
| sar_analog's sampling edge | -0.014 to +0.032 dB | at most 0.004 LSB | 0.001 to 0.023 LSB | unchanged |
| comparator threshold | +0.04 to +0.10 dB | 0 | 3.5 to 8.0 LSB | unchanged |
| droop | -0.012 to 0 dB | at most 0.004 LSB | below 0.001 LSB | unchanged |

Only the array's draw moves a figure of the SNDR, DNL or trim rows by more than 0.05 LSB, and only the threshold's (and, over the 20 samples of the earlier model run, the sampling edge's, whose own figure spread by 0.13 mV or 0.1 LSB) moves the offset. So:

- trimsearch simulates the weights, the comparator noise and the droop at the tester's INN. The search centres its windows on its own offset, so its path has none (pytest: the same code for offsets from -15 to +15 LSB).
- model simulates the weights, the noise and the droop at the three INN levels for SNDR and DNL, and at tt alone, where the offset row is taken, the sampling edge and the threshold at INN = 0 and 1.5 V.
- codes keeps the whole path at four INN levels for model_agreement, codes_1msps and dacstep take the tester's path, and the noise deck's transient step went from 5 ps to 20 ps (194.894 against 194.898 uV at tt).
- Against the model with every deck, the model bench as it now runs moved SNDR by -0.013 to +0.083 dB and DNL by at most 0.004 LSB in those four samples, and trimsearch moved nothing.

A trimsearch seed fell from 32 s to 11 s of CPU and a model seed from about 80 s to 11 s (35 s at tt).

### Converter decks

The codes deck at tt (8 conversions, 40379 accepted and 15527 rejected time points, 70% of the time in device evaluation) was run on the same stimulus with each option below. A change was to be kept only if no code moved and no node figure moved by more than 10 mV. None qualified, so the converter decks run as before.

| Option on the codes deck at tt | CPU | Codes | Largest node change |
|---|---|---|---|
| as signed off (reltol 1e-4, KLU) | 507 s of ngspice, 659 s in all | reference | reference |
| `.save` of the 43 measured nodes only | 558 s | equal | 0 |
| method gear | 682 s | equal | 0.4 mV |
| vntol 1e-5, abstol 1e-10 | 519 s | equal | 0.3 mV |
| reltol 5e-4 | 422 s | 4 of 8 move by one code | 75 mV |
| reltol 1e-3 | 282 s | move by up to 3 codes | 26 mV |
| chgtol 1e-13 | 290 s | 4 of 8 move by one code | 68 mV |
| the supply deck at reltol 1e-3 | 193 s against 567 s | | current 14.5 against 10.8 uA |

The codes of these decks are resolved by the simulator to about one code, so any tolerance that saves time moves them. The reset bench was shortened instead, to one conversion after the reset (158 s against 324 s, the same node figures and an exact code), and codes_1msps takes the tester's path.

### The run

`time bash .ci/run` on a clean clone of commit c4cce81 with an empty HOME, 8 cores and nothing else running: SIGNOFF PASS for both configurations, 231 tests passed, 1571 s (26.2 minutes) and 122.7 minutes of user CPU, against 30 minutes and 120 minutes. The spec stage took 1282 s and the faults 264 s. An earlier run of commit 62a0527, with three codes decks of the option trials running beside it, took 1817 s and 146 minutes, so the CPU figure depends on what else the machine runs. CPU by bench of the clean run (`python3 bench/run_time.py` over the run folders; a shell or deck bench prints no CPU time, so its wall time is given):

| Bench | Runs | Minutes | |
|---|---|---|---|
| codes | 3 | 34.4 | CPU |
| codes_1msps | 3 | 30.7 | CPU |
| model | 60 | 18.6 | CPU |
| supply | 1 | 16.5 | wall |
| trimsearch | 60 | 8.6 | CPU |
| trimsearch, trim-bus fault | 60 | 8.3 | CPU |
| dacstep | 3 | 3.4 | CPU |
| dacstep, bit 9 driver fault | 3 | 3.0 | CPU |
| reset_conversion | 1 | 2.5 | CPU |
| flow | 1 | 1.2 | wall |
| array_steps (cdac_array) | 3 | 0.3 | CPU |
| logic, logic_reset, logic fault | 3 | below 0.1 | wall |

Under eight runs at once a codes run took 11.5 minutes of CPU against 11 alone. The wall time is met, and the CPU is 2.7 minutes over the budget (listed as ci_time). The converter decks take 84 of the 123 minutes, so what is left is the converter decks themselves: fewer or cheaper devices in the front end, or a bench that needs fewer simulated cycles.

### Runs after the converter-deck change

Commit 214a9e7 gave every converter deck device bypass and a 20 ns step ceiling. Its clean-clone run took 17.7 minutes and 96.8 minutes of CPU, but code_0 of the codes bench at tt read 249 against 250. Each option alone, on the same deck, left all eight codes as they were (`signoff sim signoff/giasplitsar.toml codes --corner tt` on copies of 214a9e7 with one option taken out), so the codes bench keeps bypass with the 5 ns ceiling, and the other converter decks keep both.

The clean-clone run of commit 15a6410 (`time bash .ci/run` with an empty HOME, 8 cores, nothing else running) carries that change and the ratings work: the reset's silent conversion, which lengthens every converter run by nine cycles, and the overrange bench at three corners. It took 18.8 minutes (1130 s) and 106.2 minutes of user CPU. The spec stage passed 20 of 20 items in 863 s. Its fault stage stopped because the planted patch data_skips_last_decision no longer applied to the changed output register, so the patch was remade on the present RTL (the logic bench then reads 640 failures with it) and the run was repeated on commit ad1dd35, which carries the remade patch and these notes: SIGNOFF PASS for both configurations, 242 tests passed, 21.3 minutes (1276 s) and 119.5 minutes of user CPU, with the spec stage at 976 s and the faults at 280 s. Both limits hold (30 minutes and 120 minutes of CPU), but with half a minute of CPU to spare: the two runs of nearly the same commit differ by 13 % in CPU (106.2 and 119.5 minutes), so the budget has no margin left for the edges bench, whose row waits for the device stress. CPU by bench of the ad1dd35 run: codes 24.9, model 23.2, codes_1msps 20.6, overrange 15.3, trimsearch with the trim-bus fault 8.7, trimsearch 8.1, supply 6.6 (wall), reset_conversion 3.5, dacstep with the bit 9 fault 3.1, dacstep 2.8, flow 1.4 (wall), array_steps 0.3 minutes. CPU by bench of the 15a6410 run (`python3 bench/run_time.py` over the run folders; supply prints no CPU time, so its wall time is given):

| Bench | Runs | Minutes | |
|---|---|---|---|
| codes | 3 | 22.7 | CPU |
| codes_1msps | 3 | 20.2 | CPU |
| model | 60 | 18.4 | CPU |
| overrange | 3 | 12.1 | CPU |
| trimsearch, trim-bus fault | 60 | 7.8 | CPU |
| trimsearch | 60 | 7.7 | CPU |
| supply | 1 | 6.4 | wall |
| reset_conversion | 1 | 3.2 | CPU |
| dacstep, bit 9 driver fault | 3 | 2.8 | CPU |
| dacstep | 3 | 2.7 | CPU |
| flow | 1 | 1.1 | wall |
| array_steps (cdac_array) | 3 | 0.3 | CPU |
| logic, logic_reset | 2 | below 0.1 | wall |

The clean-clone run of commit b8d3d1f (`time bash .ci/run` with an empty HOME, 8 cores, nothing else of this session running), which changed only the README and the design review against b4985c7, gave SIGNOFF PASS for both configurations and 242 tests passed, in 27.2 minutes (1629 s) and 148.6 minutes of user CPU, with the spec stage at 1243 s and the faults at 350 s. CPU by bench (`python3 bench/run_time.py build/signoff/giasplitsar/spec build/signoff/giasplitsar/faults/*/run/spec`, 146.9 minutes in all): codes 29.5, model 28.7, codes_1msps 25.9, overrange 20.4, trimsearch with the trim-bus fault 11.0, trimsearch 8.8, supply 8.0 (wall), reset_conversion 4.7, dacstep with the bit 9 fault 4.2, dacstep 4.0, flow 1.6 (wall) minutes. Each is 9 to 43 % above its figure in the ad1dd35 run, with no circuit, deck or simulator option changed between the two (the benches differ only in the decode function that overrange now takes from codes). The machine's speed also moves on its own: dacstep at tt took 81 s of CPU within this run and 105 s alone on the same machine right after it (`signoff sim signoff/giasplitsar.toml dacstep --corner tt`, the same figures). So the CPU that a run takes varies with the machine by more than the budget's margin, and the CPU limit is missed on this run (ci_time).

### Rows before and after

Before: the clean-clone run of commit c62465a (README results of that run). After: the run above (both runs of this section gave the same figures). Converter rows are schematic front end with the extracted array; model rows come from the model.

| Row | Before | After |
|---|---|---|
| codes_typ (tt) | 0.31 LSB | 0.312 LSB |
| codes_corners (worst, ff_hot) | 0.46 LSB | 0.465 LSB |
| codes_1msps (stretch) | 1.14, 2.93, 1.34 LSB | 1.138, 2.928, 1.336 LSB |
| model_agreement (tt, ss_cold, ff_hot) | 1, 1, 0 | 1, 1, 0 |
| dacstep_min, dacstep_max | 0.859 to 1.249 LSB | 0.859 to 1.249 LSB |
| supply_current | 10.8 uA (INN = 0.75 V) | 11.04 uA (worst of INN = 0, 0.75, 1.5 V) |
| trim_code | 0 steps | 0 steps |
| sndr (tt, ss_cold, ff_hot worst) | 59.1, 59.6, 58.2 dB | 59.16, 59.66, 58.17 dB |
| dnl (tt, ss_cold, ff_hot worst) | 0.43, 0.44, 0.48 LSB | 0.43, 0.44, 0.64 LSB |
| offset (tt, stretch) | -11.0 to 4.2 LSB | -10.98 to 4.21 LSB |
| node_low, node_high (worst) | -0.190 V, -0.036 V | -0.190 V, -0.035 V |
| reset_node_low, reset_node_high | -0.146 V, VDD - 0.210 V | -0.146 V, VDD - 0.210 V |
| logic, logic_reset | 0, 0 | 0, 0 |
| flow slack slow, fast, violations | 0.74, 0.25 ns, 0 | 0.767, 0.254 ns, 0 |

Every row moved within the two-sample study's bounds except one DNL sample. At ff_hot, sample 7 of the model bench searched trim code 5 where the other samples found 6, and its DNL rose to 0.64 LSB. Without an offset in the path the search draws its noise in another order, and with an averaging count of 4 it landed one step from the best code in 1 of 60 samples (the trim row, which trimsearch runs, found the best code in all 60). The DNL row still holds.

## Open at the end of the crossings

- **Top plates below ground after the power-up reset, 125 C and 1.62 V.** The lowest node of the codes bench at tt, 125 C, 1.62 V was YP, with YN, at the first r0 (-0.365 V), because the reset step flip-flops had no defined power-up value (Logic, R31). With the reset that takes its steps from the phases and the code, the same runs give -0.197 V at tt, 125 C, 1.62 V and -0.2015 V at ff, 125 C, 1.62 V, both on YP at the sampling edge of the pair where INN steps from 0.4 to 0 V after code 999, the kick through the INN source (`signoff sim bench/long_runs.toml codes --corner tt --at temp=125 --at vdd=1.62` and `--corner ff_hot --at vdd=1.62` on commit 149f66b; schematic front end, extracted array). The power-up part is closed; the 1.5 mV miss at ff, 125 C, 1.62 V is open.
- **Driver leakage into the tracking plates at 125 C and 1.62 V.** At ff, 125 C, 1.62 V the codes missed by 2.30 LSB after the fit and by 6 codes from the model. At the end of tracking the N bank sat 11.2 mV above the INN pin at INN = 0 and the P bank 2.9 mV above INP, because the standard-Vt 8/0.15 output PMOS of the plate drivers, held off by only VDD - VREF = 0.12 V, leaked about 1.1 uA a bank through the 10 kOhm resistors. The leak falls as the plate rises, so the error changes with the level and is not removed as gain. A high-Vt 10.5/0.15 pull-up (60 pA off at ff, 125 C, 1.62 V against 150 nA, and the same on-current at ss, -40 C) gave 0.46 LSB and 0 codes from the model there, and left the codes at tt and ss_cold as they were (0.31 LSB, 1 code, lowest node -0.183 and -0.177 V). It was not kept, because the edges bench at ss_cold then took YP to -0.211 V at INN = 0, INP = 0.75 V, against -0.108 V with the standard pull-up: the high-Vt device turns on later as its gate falls, so the bit 9 plate rises behind the falling plates at r3 (R16). Runs: `signoff sim signoff/giasplitsar.toml codes --corner ff_hot --at vdd=1.62`, `codes --corner tt`, `codes --corner ss_cold` and `edges --corner ss_cold`, on a copy of commit cc7eb74 with the high-Vt pull-up (schematic front end, extracted array); the -0.108 V is `edges --corner ss_cold` on cc7eb74 itself. The pull-up's enable leading the pull-down's by one more gate, or a wider device, is the next attempt. Open.
- **Bootstrap bottom plate dragged below ground at turn-on, 1.98 V.** When XMT joins the top plate to the switch gate, the top plate falls about 0.26 V in 50 ps. The 1/0.3 hold device XMB cannot sink that charge, so the bottom plate reaches -0.24 V with its gate at VDD, which puts 2.23 V from drain to gate at ss_cold and 1.98 V (2.28 V at ff_hot), in the edges bench (`signoff sim signoff/giasplitsar.toml edges --corner ff_hot` and `--corner ss_cold --at vdd=1.98`). Attempts, each on the edges bench at ff_hot (schematic front end, extracted array):
  - A strong hold device on the bottom plate gated by the switch input, tried in a bench of the bootstrap alone. The input's overshoot at turn-off switched it on as the switch opened, so it was dropped.
  - XMT 0.42/1, so the charge moves over about a nanosecond, with 10 fF on on_b and on_late: device_max_v 2.06 V, and XMB no longer over 1.98 V.
  - The same with 30 fF on on_b, on_late and bottom_off: 2.09 V at ff_hot and 2.10 V at ss_cold, 1.98 V, with the gate 19 ns instead of 2 ns from its final boost after a cold start. The codes bench at tt then read -0.2018 V on YP against -0.184 V, past the node row, so neither change was kept.
  What stays above 1.98 V comes from outside the bootstrap: the kit cells that drive rst and sample overshoot VDD by 0.03 to 0.09 V at turn-off, which the input inverter of every bootstrap and XMXR of top_reset see, and the INN pin dips to -0.11 V through its 2 kOhm source while on_late sits at VDD, which puts 2.09 to 2.10 V across XMK. Open.
- **The 1 MS/s codes at ss_cold carry the previous sample.** At ss_cold and 13 MHz every code errs against the model with the opposite sign to the step from the previous pair, by 0.2 to 0.75 % of that step (4 LSB after an 840 LSB step), which leaves 2.93 LSB after the fit. The fixed r0 delays take a much larger share of the 231 ns tracking window than of the 462 ns one, so only about five of the 7.6 time constants needed remain. This is read from the codes of `signoff sim signoff/giasplitsar.toml codes_1msps --corner ss_cold` (schematic front end, extracted array); the waveforms were not read. Shortening those delays would change the 500 kS/s front end. Open.

