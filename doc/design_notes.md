# Design notes

Failures met while the first cut was built, each with its cause and the fix that was made.

## Converter

The node excursions at the tracking edges took several attempts. Each was run with the codes bench at tt, or with a short bench of the r0 and r3 edges of sar_analog alone.

- **LSB plates pushed to -0.62 V at the start of tracking.** In the first codes run the LSB plates that sat at VSS dipped to -0.62 V at r0, and the INN pin fell to 0.26 V. The LSB plates returned to VSS and top_reset closed on the same clock edge, so the 100 Ohm X reset pulled X from about 1 V to ground in 0.3 ns while the plate drivers held the plates.
- **First attempt, LSB plates first.** The LSB plates fell while X floated and top_reset closed four delays later. The plates held at VSS were still kicked to -0.40 V, because X then fell as fast as the falling plates' drivers could pull it. The same run showed YP at -0.49 V, because the SAR register cleared every bit at r0 and the MSB drivers, still enabled, pulled their plates to VSS under the floating YP.
- **Second attempt, slew-limited drivers.** Long-channel stacks made the plate drivers turn on slowly (3 to 5 ns edges). This was worse: -0.57 V and 0.28 V above VDD, and the first code of the run was 12 LSB off. A plate floats between the fast turn-off and the slow turn-on, and its neighbours push it around. The change was taken back.
- **Third attempt, the present design.** top_reset closes while every driver still holds the code, and the X switch's gate rises through a 0.42/4 PMOS in about 20 ns, so X falls gently. The logic holds the whole code through the first cycle of tracking and the MSB bits to its end, so the LSB plates return to VSS only at r1, when X is held at ground. In the edge bench at tt the plates stayed within -0.09 V and 1.54 V, and X dipped to -0.22 V at r1.
- **YP dragged below ground at the sampling edge.** At r3 the plates of the cleared MSB bits fall from the input to VSS while the bit 9 plate moves only a little. The bit 9 plate floated for the inverter delay between the pull-down and pull-up enables and followed YP down, so YP fell to -0.31 V before bit 9 recovered. The output stage was first balanced (PMOS 8/0.15 and NMOS 1.4/0.15, 1.1 and 1.3 kOhm at tt from the switches bench), which was not enough. Fix: the bit 9 drivers take their plate one delay before the other MSB drivers, and the 16-unit and 8-unit groups have four and two drivers, so the big groups settle with one time constant. The codes bench at tt, ss_cold and ff_hot then kept every plate and top plate within -0.16 V and VDD + 0.03 V.
- **YP above VDD when bit 9 leads (open).** A review of the built sequence found that bit 9 lifts the floating YP too far when the input is near 0 at low supply or INN is near 1.5 V, where the top_reset PMOS then drains YP. Enabling both halves of every driver together through matched gates was tried in the edge bench: YP no longer fell below its final value at INP = 1.4 V, but rose to 1.93 V at ss_cold with INP = 0 (1.51 V with bit 9 first), so it was taken back. The finding stays open in the review table and the pending list.
- **First switch bench read a constant top_reset resistance.** The bench held the INN terminal of top_reset at 0 V while it swept the other end, so it measured the switch at one bias only. The INN terminal now follows the sweep.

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

## Logic

- **track and top_rst merged in synthesis.** Yosys folded the two equal flip-flops into one. A keep attribute on each phase flip-flop holds them apart, and a test of the built netlist checks that each phase has its own flip-flop.
- **Isolation cells picked by ABC.** The mapper chose two lpflow isolation cells. They are excluded with dont_use, as the kit's own flow does.
- **No reset at time 0 in d_cosim.** d_cosim passes no event for a level that is already present at t = 0, so an RST_N that starts low only resets the RTL at the first clock edge. The converter benches start RST_N high and pull it low after 5 ns.
- **EN changed on the clock edge in the testbench.** The RTL passed but the gate netlist sampled the old value. The testbench now changes its inputs 37 ns before the edge.
- **ORFS merged the phase flip-flops again.** The stock flow runs its own synthesis, which folded track and top_rst as Yosys had. A hook applies the same keep attribute in the flow.
- **Fast-corner hold slack of 0.1 ns.** With the flow's hold margin of 0.1 ns the routed block met hold at the fast corner by 0.1001 ns. The margin is now 0.25 ns, which leaves 0.25 ns.

## Layout

The CDAC array was drawn with `layout/cdac_array.tcl` and checked with `signoff extract signoff/cdac_array.toml cdac_array` and the array_steps bench of the array alone, on the extracted netlist at tt.

- **LSB array 9 LSB heavy in the first extraction.** The bench stepped both sides at once, and the drawn array coupled each X to the other side's Y (12 fF from XN to YP). The sides now step one after the other and each weight is taken on YP - YN, and a VSS guard above every X strip cut that coupling to 0.75 fF.
- **Trim codes out of order.** Code 4 weighed more than code 3 and code 8 more than code 7, because the floating bottom plates of the off trim capacitors followed driven neighbours through parallel tracks (10.7 fF from TP3 to BP0). The trim cells moved next to their exit edge, with VSS guard tracks on both sides.
- **MSB-transition steps spread from 0.45 to 1.18 LSB at zero mean weight error.** The Y strips crossed the bottom-plate trunks and added about 0.15 fF to Y per crossing, which is 0.36% of the one-unit group and counts about 32 times on an LSB plate. The trunks moved to met1 under a VSS met3 plane, the MSB units then matched within 0.08%, and the spread fell to 0.15 LSB.
- **Bit 8 had 6.5 fF onto X.** The bridge's bottom plate ran as a met2 track beside the BP8 and BP9 tracks. It now rises through via3 straight to the X strip.
- **DAC step of 0.48 LSB at the searched trim code.** Trim code 7 to 8 jumped by 0.48 LSB. An off trim capacitor sits in series with about 20 fF on its floating bottom plate, so the two-unit bit switched 83 fF while the three smaller bits together switched only 54 fF. The three smaller capacitors were redrawn at 21, 34 and 57 fF, which gives steps of 0.14 to 0.22 LSB a code.
- **Bridge resized.** The extracted Cpx is 99.7 fF (P) and 104.1 fF (N) plus about 5 fF of wiring outside the array, and the array adds 9.7 fF from X to Y beside the bridge. The bridge was redrawn at 50.4 fF, so that with that wiring it comes to 60.1 fF, and the searched trim code lands between 6 and 9 at the three corners (dacstep on the extracted array).
