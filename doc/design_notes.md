# Design notes

Failures met while the first cut was built, each with its cause and the fix that was made.

## Converter

- **LSB plates pushed to -0.62 V at the start of tracking.** In the first codes run at tt the LSB plates that sat at VSS dipped to -0.62 V at r0, and the INN pin fell to 0.26 V. The LSB plates returned to VSS and top_reset closed on the same clock edge, so the 100 Ohm X reset pulled X from about 1 V to ground in 0.3 ns while the plate drivers held the plates. Fix: the LSB plates now follow the code straight to VSS at r0 while X still floats, so X returns to ground by itself, and top_reset closes four kit delay cells later. The MSB and S drivers let go after six and sample_tg closes after eight.
- **YP pulled to -0.49 V at the start of tracking.** The SAR register cleared every bit at r0, so the MSB drivers, still enabled for six delays, pulled their plates to VSS while YP floated. Fix: the logic holds the MSB bits through tracking and clears only the LSB bits, so the MSB drivers keep their plates until they let go.
- **LSB plates held at VSS kicked to -0.40 V by their neighbours.** When the LSB plates at VREF fell at r0, X fell 1.1 V in about 0.1 ns and dragged the plates held at VSS with it faster than their NMOS could hold them. Fix: the plate driver turns its output devices on slowly through long-channel stacks (NAND pull-down 0.42/6, NOR pull-up 0.42/8) and off through minimum devices. The edge into a 16-unit plate is then 3 to 5 ns, and a held 16-unit plate moves by about 0.1 V in the driver's edge bench instead of 0.31 V.
- **YP dragged to -0.28 V at the sampling edge.** The plate drivers' NMOS (2/0.15) pulled the 15 units of bits 8 to 5 and S to ground about 2.5 times faster than the bit 9 PMOS lifted its 16 units, so the floating top plate followed the fast plates below ground before bit 9 caught up. Fix: the output stage is balanced, PMOS 8/0.15 and NMOS 1.4/0.15 (1.1 and 1.3 kOhm at tt, 1.6 and 1.7 kOhm at ss, -40 C, from the switches bench).
- **First switch bench read a constant top_reset resistance.** The bench held the INN terminal of top_reset at 0 V while it swept the other end, so it measured the switch at one bias only. The INN terminal now follows the sweep.

## Benches

- **The weights bench took 15 minutes for one corner.** A transient step of 0.2 ns also capped ngspice's largest step, and all 16 trim codes were simulated. Fix: a step of 5 ns leaves the step size to the error control, and only trim codes 0, 1, 2, 4 and 8 are simulated. Each trim bit adds a fixed capacitance to X, so the reciprocal of every weight is linear in the trim bits and the other codes follow by superposition. The superposed table matched a run of all 16 codes to 0.001 LSB in the MSB-transition error at tt. The bench now takes about 70 s.
- **A looser reltol moved the weights.** With reltol = 1e-3 the MSB-transition steps derived from the weights moved by up to 0.14 LSB, and trtol = 200 broke the sampled measurements. The project keeps reltol = 1e-4.

## Logic

- **track and top_rst merged in synthesis.** Yosys folded the two equal flip-flops into one. A keep attribute on each phase flip-flop holds them apart, and a test of the built netlist checks that each phase has its own flip-flop.
- **Isolation cells picked by ABC.** The mapper chose two lpflow isolation cells. They are excluded with dont_use, as the kit's own flow does.
- **No reset at time 0 in d_cosim.** d_cosim passes no event for a level that is already present at t = 0, so an RST_N that starts low only resets the RTL at the first clock edge. The converter benches start RST_N high and pull it low after 5 ns.
- **EN changed on the clock edge in the testbench.** The RTL passed but the gate netlist sampled the old value. The testbench now changes its inputs 37 ns before the edge.
