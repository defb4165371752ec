comparator input-referred noise from .noise over the integration window

* ngspice has no periodic noise analysis, so this is an estimate of one decision's input-referred
* noise. With the clock high and a_p, a_n held at VDD (the start of evaluation), the input-referred
* PSD of the comparator and its clock driver is weighted by sinc^2(pi f T) and integrated from 10 Hz to
* 100 GHz. T runs from the clock edge to the peak of the differential voltage on a_p, a_n in a
* transient at the same common mode, and G is that peak over the input. The precharge kT/C left on
* a_p, a_n adds 2 kT / (gm T G).
* Left out: the cross-coupled pair and the output reset, whose noise G divides, the fall of gm
* during integration, the averaging after the peak, and the top-plate kT/C, which is budgeted apart.

* ngspice has no .noise with KLU, which the project's options choose
.options sparse

vdd vdd 0 {vdd}
vss vss 0 0
vrefc vref 0 {vref}

* CLOCK
vck ck 0 pulse(0 {vdd} 10n 1n 1n 60n 200n)
xbk1 ck vss vss vdd vdd clk1 sky130_fd_sc_hd__buf_2
xbk2 ck vss vss vdd vdd clk2 sky130_fd_sc_hd__buf_2
vhigh ckh 0 {vdd}
xbk3 ckh vss vss vdd vdd clk3 sky130_fd_sc_hd__buf_2
xbk4 ckh vss vss vdd vdd clk4 sky130_fd_sc_hd__buf_2

* TRANSIENT COMPARATORS
* A 1 mV difference is stepped onto the 1.75 pF top plates before the first clock edge. The
* window ends where the difference on a_p, a_n first reaches 99% of its peak.
vbp1 bp1 0 pwl(0 0 4n 0 5n 0.5m)
vbn1 bn1 0 pwl(0 0 4n 0 5n -0.5m)
cp1 bp1 inp1 1.75p
cn1 bn1 inn1 1.75p
rp1 inp1 cm1 1g
rn1 inn1 cm1 1g
vcm1 cm1 0 0.68
xdut1 inp1 inn1 clk1 q1 qb1 vdd vref vss comparator

vbp2 bp2 0 pwl(0 0 4n 0 5n 0.5m)
vbn2 bn2 0 pwl(0 0 4n 0 5n -0.5m)
cp2 bp2 inp2 1.75p
cn2 bn2 inn2 1.75p
rp2 inp2 cm2 1g
rn2 inn2 cm2 1g
vcm2 cm2 0 0.82
xdut2 inp2 inn2 clk2 q2 qb2 vdd vref vss comparator

* HELD COMPARATORS
* Clock high, a_p and a_n held at the supply through sense sources. The difference of the sense
* currents, times 1 kOhm, is the noise output. The input-referred PSD is defined at the gates, so
* these copies take their bias and AC input from sources there and carry no signal in time.
vcm3 cm3 0 0.68
vsig3 inp3 cm3 dc 0 ac 1
vref3 inn3 cm3 0
xdut3 inp3 inn3 clk3 q3 qb3 vdd vref vss comparator
vsp3 vdd xdut3.a_p 0
vsn3 vdd xdut3.a_n 0
hp3 op3 0 vsp3 1k
hn3 on3 0 vsn3 1k

vcm4 cm4 0 0.82
vsig4 inp4 cm4 dc 0 ac 1
vref4 inn4 cm4 0
xdut4 inp4 inn4 clk4 q4 qb4 vdd vref vss comparator
vsp4 vdd xdut4.a_p 0
vsn4 vdd xdut4.a_n 0
hp4 op4 0 vsp4 1k
hn4 on4 0 vsn4 1k

* THERMOMETER
* The thermal noise of a plain 1 kOhm resistor gives kT at the corner's temperature.
vtherm tin 0 dc 0 ac 1
rtherm_feed tin tout 1t noisy=0
rtherm tout 0 1k

* LOADS
cwp1 q1 0 5f
cwn1 qb1 0 5f
cwp2 q2 0 5f
cwn2 qb2 0 5f

.nodeset v(q1)=0 v(qb1)={vdd} v(q2)=0 v(qb2)={vdd} v(q3)=0 v(qb3)={vdd} v(q4)=0 v(qb4)={vdd}

.control
* NOISE
* The noise analyses run first, because a save list would leave them no outputs.
noise v(tout) vtherm lin 2 1meg 2meg
noise v(op3,on3) vsig3 dec 20 10 100g
noise v(op4,on4) vsig4 dec 20 10 100g

* WINDOW AND GAIN
save v(clk1) v(clk2) v(xdut1.a_p) v(xdut1.a_n) v(xdut2.a_p) v(xdut2.a_n) v(inp1) v(inn1) v(inp2) v(inn2) v(vdd)
tran 20p 30n
let vhalf = v(vdd)[0] / 2

* BIAS CHECK
* A failed operating point falls back to a transient one, which leaves the 1 GOhm top plates
* far from their common mode, so the run is stopped. The same holds for a thermometer without noise.
meas tran cm1_start find v(inp1) at=1n > /dev/null
meas tran cm2_start find v(inp2) at=1n > /dev/null
let kt = noise1.onoise_spectrum[0]^2 / 4e3
if (abs(cm1_start - 0.68) gt 1e-3) or (abs(cm2_start - 0.82) gt 1e-3)
  echo "error: the top plates did not start at their common mode"
  quit 1
end
if (kt lt 3e-21) or (kt gt 6e-21)
  echo "error: the thermometer resistor gives no plausible kT"
  quit 1
end

meas tran tclock when v(clk1)=$&vhalf rise=1 > /dev/null
let tbefore = tclock - 1e-9
let vdiff = v(inp1) - v(inn1)
meas tran vin find vdiff at=$&tbefore > /dev/null
let gain_a = (v(xdut1.a_n) - v(xdut1.a_p)) / vin
meas tran gain_068 max gain_a from=$&tclock to=30n > /dev/null
let gmark = 0.99 * gain_068
meas tran tpeak when gain_a=$&gmark rise=1 from=$&tclock > /dev/null
let window_068 = tpeak - tclock

meas tran tclock when v(clk2)=$&vhalf rise=1 > /dev/null
let tbefore = tclock - 1e-9
let vdiff = v(inp2) - v(inn2)
meas tran vin find vdiff at=$&tbefore > /dev/null
let gain_a = (v(xdut2.a_n) - v(xdut2.a_p)) / vin
meas tran gain_082 max gain_a from=$&tclock to=30n > /dev/null
let gmark = 0.99 * gain_082
meas tran tpeak when gain_a=$&gmark rise=1 from=$&tclock > /dev/null
let window_082 = tpeak - tclock

* INTEGRATION
* The window's sinc^2 weights the input-referred PSD, which is integrated by the trapezoid rule.
* The transconductance is read from the gain at 1 MHz, the 101st point of the sweep.

let f = noise3.frequency
let x = pi * f * window_068
let weighted = noise3.inoise_spectrum^2 * (sin(x) / x)^2
let last = length(f) - 1
let before = length(f) - 2
let trap = 0.5 * (weighted[1,$&last] + weighted[0,$&before]) * (f[1,$&last] - f[0,$&before])
let pair_068 = mean(trap) * length(trap)
let gm_068 = noise3.onoise_spectrum[100] / noise3.inoise_spectrum[100] / 1e3

let f = noise5.frequency
let x = pi * f * window_082
let weighted = noise5.inoise_spectrum^2 * (sin(x) / x)^2
let last = length(f) - 1
let before = length(f) - 2
let trap = 0.5 * (weighted[1,$&last] + weighted[0,$&before]) * (f[1,$&last] - f[0,$&before])
let pair_082 = mean(trap) * length(trap)
let gm_082 = noise5.onoise_spectrum[100] / noise5.inoise_spectrum[100] / 1e3

let reset_068 = 2 * kt / (gm_068 * window_068 * gain_068)
let reset_082 = 2 * kt / (gm_082 * window_082 * gain_082)
let noise_cm068_uv_rms = sqrt(pair_068 + reset_068) * 1e6
let noise_cm082_uv_rms = sqrt(pair_082 + reset_082) * 1e6
let noise_uv_rms = max(noise_cm068_uv_rms, noise_cm082_uv_rms)
let reset_noise_uv_rms = sqrt(max(reset_068, reset_082)) * 1e6
let window_cm068_ns = window_068 * 1e9
let window_cm082_ns = window_082 * 1e9
let gain_cm068 = gain_068
let gain_cm082 = gain_082
let gm_cm068_us = gm_068 * 1e6
let gm_cm082_us = gm_082 * 1e6
print noise_uv_rms noise_cm068_uv_rms noise_cm082_uv_rms reset_noise_uv_rms
print window_cm068_ns window_cm082_ns gain_cm068 gain_cm082 gm_cm068_us gm_cm082_us
.endc

.end
