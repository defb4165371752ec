resistance of the sampling groups, the tracking loop and top_reset over 0 to 1.5 V, their leakage while off
.param vref=1.5 step=10m
.param unit=50f alpha=0.91
Vdd vdd 0 {vdd}
Vref vref 0 {vref}
Von on 0 PWL(0 0 5n 0 6n {vdd})
Voff off 0 0
Von_b on_b 0 PWL(0 {vdd} 5n {vdd} 6n 0)

* INPUT RAMP
* 0 to 1.5 V in 3 us: slow enough that the gate and junction currents stay 0.2 % of the test current
Vin in 0 PWL(0 0 100n 0 3.1u 1.5)

* SAMPLING GROUPS BEHIND ONE BOOTSTRAP
* Each group's plate is held 10 mV above the input, so its current gives the group's resistance.
Xboot in gate on vdd 0 bootstrap
V9 p9 in {step}
V8 p8 in {step}
V7 p7 in {step}
V6 p6 in {step}
V5 p5 in {step}
Vs ps in {step}
X9_0 in p9 gate on_b 0 vdd sample_switch
X9_1 in p9 gate on_b 0 vdd sample_switch
X9_2 in p9 gate on_b 0 vdd sample_switch
X9_3 in p9 gate on_b 0 vdd sample_switch
X9_4 in p9 gate on_b 0 vdd sample_switch
X9_5 in p9 gate on_b 0 vdd sample_switch
X9_6 in p9 gate on_b 0 vdd sample_switch
X9_7 in p9 gate on_b 0 vdd sample_switch
X9_8 in p9 gate on_b 0 vdd sample_switch
X9_9 in p9 gate on_b 0 vdd sample_switch
X9_10 in p9 gate on_b 0 vdd sample_switch
X9_11 in p9 gate on_b 0 vdd sample_switch
X9_12 in p9 gate on_b 0 vdd sample_switch
X9_13 in p9 gate on_b 0 vdd sample_switch
X9_14 in p9 gate on_b 0 vdd sample_switch
X9_15 in p9 gate on_b 0 vdd sample_switch
X8_0 in p8 gate on_b 0 vdd sample_switch
X8_1 in p8 gate on_b 0 vdd sample_switch
X8_2 in p8 gate on_b 0 vdd sample_switch
X8_3 in p8 gate on_b 0 vdd sample_switch
X8_4 in p8 gate on_b 0 vdd sample_switch
X8_5 in p8 gate on_b 0 vdd sample_switch
X8_6 in p8 gate on_b 0 vdd sample_switch
X8_7 in p8 gate on_b 0 vdd sample_switch
X7_0 in p7 gate on_b 0 vdd sample_switch
X7_1 in p7 gate on_b 0 vdd sample_switch
X7_2 in p7 gate on_b 0 vdd sample_switch
X7_3 in p7 gate on_b 0 vdd sample_switch
X6_0 in p6 gate on_b 0 vdd sample_switch
X6_1 in p6 gate on_b 0 vdd sample_switch
X5_0 in p5 gate on_b 0 vdd sample_switch
Xs_0 in ps gate on_b 0 vdd sample_switch

* SERIES RESISTOR AND TOP_RESET AT THE SAME LEVEL
Vres r_end in {step}
Xres in r_end 0 sample_resistor
Xtop_boot in top_gate on vdd 0 bootstrap
Vy y in {step}
Xtop y x in top_gate on on_b vdd 0 top_reset
Vx x 0 0

* LEAKAGE WHILE OFF
* INN at 0, 0.75 and 1.5 V; Y at the comparator's level there and 0.68 V either side, within 0 to 1.5 V
Vinn0 inn0 0 0
Vinn1 inn1 0 0.75
Vinn2 inn2 0 1.5
Xoff_boot0 inn0 off_gate0 off vdd 0 bootstrap
Xoff_boot1 inn1 off_gate1 off vdd 0 bootstrap
Xoff_boot2 inn2 off_gate2 off vdd 0 bootstrap
Vy0m y0m 0 {max(0.91*0.75 - 0.68, 0)}
Vy0c y0c 0 {0.91*0.75}
Vy0p y0p 0 {0.91*0.75 + 0.68}
Vy1m y1m 0 {0.75 - 0.68}
Vy1c y1c 0 0.75
Vy1p y1p 0 {0.75 + 0.68}
Vy2m y2m 0 {0.09*1.5 + 0.91*0.75 - 0.68}
Vy2c y2c 0 {0.09*1.5 + 0.91*0.75}
Vy2p y2p 0 {min(0.09*1.5 + 0.91*0.75 + 0.68, 1.5)}
Xl0m y0m xl0m inn0 off_gate0 off vdd vdd 0 top_reset
Xl0c y0c xl0c inn0 off_gate0 off vdd vdd 0 top_reset
Xl0p y0p xl0p inn0 off_gate0 off vdd vdd 0 top_reset
Xl1m y1m xl1m inn1 off_gate1 off vdd vdd 0 top_reset
Xl1c y1c xl1c inn1 off_gate1 off vdd vdd 0 top_reset
Xl1p y1p xl1p inn1 off_gate1 off vdd vdd 0 top_reset
Xl2m y2m xl2m inn2 off_gate2 off vdd vdd 0 top_reset
Xl2c y2c xl2c inn2 off_gate2 off vdd vdd 0 top_reset
Xl2p y2p xl2p inn2 off_gate2 off vdd vdd 0 top_reset
* X at the top of its range with its own switch and the four trim switches off
Vxl xl 0 1.35
Xxl yx xl inn1 off_gate1 off vdd vdd 0 top_reset
Vyx yx 0 0.75
Xt3 xl off 0 trim_switch
Xt2 xl off 0 trim_switch
Xt1 xl off 0 trim_switch
Xt0 xl off 0 trim_switch

* SAMPLING BANK WHILE HOLDING
* One bank of 32 switches and its bootstrap off, the PMOS gates at VREF as in sar_analog; the input at
* one end of the range and every plate driven to the other end
Vhold_low hold_low 0 0
Vhold_high hold_high 0 {vref}
Xhold_boot0 hold_low hold_gate0 off vdd 0 bootstrap
Xhold_boot1 hold_high hold_gate1 off vdd 0 bootstrap
Xhold0_0 hold_low plate_high hold_gate0 vref 0 vdd sample_switch
Xhold0_1 hold_low plate_high hold_gate0 vref 0 vdd sample_switch
Xhold0_2 hold_low plate_high hold_gate0 vref 0 vdd sample_switch
Xhold0_3 hold_low plate_high hold_gate0 vref 0 vdd sample_switch
Xhold0_4 hold_low plate_high hold_gate0 vref 0 vdd sample_switch
Xhold0_5 hold_low plate_high hold_gate0 vref 0 vdd sample_switch
Xhold0_6 hold_low plate_high hold_gate0 vref 0 vdd sample_switch
Xhold0_7 hold_low plate_high hold_gate0 vref 0 vdd sample_switch
Xhold0_8 hold_low plate_high hold_gate0 vref 0 vdd sample_switch
Xhold0_9 hold_low plate_high hold_gate0 vref 0 vdd sample_switch
Xhold0_10 hold_low plate_high hold_gate0 vref 0 vdd sample_switch
Xhold0_11 hold_low plate_high hold_gate0 vref 0 vdd sample_switch
Xhold0_12 hold_low plate_high hold_gate0 vref 0 vdd sample_switch
Xhold0_13 hold_low plate_high hold_gate0 vref 0 vdd sample_switch
Xhold0_14 hold_low plate_high hold_gate0 vref 0 vdd sample_switch
Xhold0_15 hold_low plate_high hold_gate0 vref 0 vdd sample_switch
Xhold0_16 hold_low plate_high hold_gate0 vref 0 vdd sample_switch
Xhold0_17 hold_low plate_high hold_gate0 vref 0 vdd sample_switch
Xhold0_18 hold_low plate_high hold_gate0 vref 0 vdd sample_switch
Xhold0_19 hold_low plate_high hold_gate0 vref 0 vdd sample_switch
Xhold0_20 hold_low plate_high hold_gate0 vref 0 vdd sample_switch
Xhold0_21 hold_low plate_high hold_gate0 vref 0 vdd sample_switch
Xhold0_22 hold_low plate_high hold_gate0 vref 0 vdd sample_switch
Xhold0_23 hold_low plate_high hold_gate0 vref 0 vdd sample_switch
Xhold0_24 hold_low plate_high hold_gate0 vref 0 vdd sample_switch
Xhold0_25 hold_low plate_high hold_gate0 vref 0 vdd sample_switch
Xhold0_26 hold_low plate_high hold_gate0 vref 0 vdd sample_switch
Xhold0_27 hold_low plate_high hold_gate0 vref 0 vdd sample_switch
Xhold0_28 hold_low plate_high hold_gate0 vref 0 vdd sample_switch
Xhold0_29 hold_low plate_high hold_gate0 vref 0 vdd sample_switch
Xhold0_30 hold_low plate_high hold_gate0 vref 0 vdd sample_switch
Xhold0_31 hold_low plate_high hold_gate0 vref 0 vdd sample_switch
Xhold1_0 hold_high plate_low hold_gate1 vref 0 vdd sample_switch
Xhold1_1 hold_high plate_low hold_gate1 vref 0 vdd sample_switch
Xhold1_2 hold_high plate_low hold_gate1 vref 0 vdd sample_switch
Xhold1_3 hold_high plate_low hold_gate1 vref 0 vdd sample_switch
Xhold1_4 hold_high plate_low hold_gate1 vref 0 vdd sample_switch
Xhold1_5 hold_high plate_low hold_gate1 vref 0 vdd sample_switch
Xhold1_6 hold_high plate_low hold_gate1 vref 0 vdd sample_switch
Xhold1_7 hold_high plate_low hold_gate1 vref 0 vdd sample_switch
Xhold1_8 hold_high plate_low hold_gate1 vref 0 vdd sample_switch
Xhold1_9 hold_high plate_low hold_gate1 vref 0 vdd sample_switch
Xhold1_10 hold_high plate_low hold_gate1 vref 0 vdd sample_switch
Xhold1_11 hold_high plate_low hold_gate1 vref 0 vdd sample_switch
Xhold1_12 hold_high plate_low hold_gate1 vref 0 vdd sample_switch
Xhold1_13 hold_high plate_low hold_gate1 vref 0 vdd sample_switch
Xhold1_14 hold_high plate_low hold_gate1 vref 0 vdd sample_switch
Xhold1_15 hold_high plate_low hold_gate1 vref 0 vdd sample_switch
Xhold1_16 hold_high plate_low hold_gate1 vref 0 vdd sample_switch
Xhold1_17 hold_high plate_low hold_gate1 vref 0 vdd sample_switch
Xhold1_18 hold_high plate_low hold_gate1 vref 0 vdd sample_switch
Xhold1_19 hold_high plate_low hold_gate1 vref 0 vdd sample_switch
Xhold1_20 hold_high plate_low hold_gate1 vref 0 vdd sample_switch
Xhold1_21 hold_high plate_low hold_gate1 vref 0 vdd sample_switch
Xhold1_22 hold_high plate_low hold_gate1 vref 0 vdd sample_switch
Xhold1_23 hold_high plate_low hold_gate1 vref 0 vdd sample_switch
Xhold1_24 hold_high plate_low hold_gate1 vref 0 vdd sample_switch
Xhold1_25 hold_high plate_low hold_gate1 vref 0 vdd sample_switch
Xhold1_26 hold_high plate_low hold_gate1 vref 0 vdd sample_switch
Xhold1_27 hold_high plate_low hold_gate1 vref 0 vdd sample_switch
Xhold1_28 hold_high plate_low hold_gate1 vref 0 vdd sample_switch
Xhold1_29 hold_high plate_low hold_gate1 vref 0 vdd sample_switch
Xhold1_30 hold_high plate_low hold_gate1 vref 0 vdd sample_switch
Xhold1_31 hold_high plate_low hold_gate1 vref 0 vdd sample_switch
Vplate_high plate_high 0 {vref}
Vplate_low plate_low 0 0

.tran 2n 3.1u
.control
run

* ON-RESISTANCE AND TIME CONSTANT OF EVERY GROUP
let window = 100n
let stepv = 10m
let rg9 = stepv/abs(i(v9))
let rg8 = stepv/abs(i(v8))
let rg7 = stepv/abs(i(v7))
let rg6 = stepv/abs(i(v6))
let rg5 = stepv/abs(i(v5))
let rgs = stepv/abs(i(vs))
* Unit capacitors plus the bottom-plate wiring of each group
let tau9 = rg9*(16*50f + 37f)*1e9
let tau8 = rg8*(8*50f + 21f)*1e9
let tau7 = rg7*(4*50f + 13f)*1e9
let tau6 = rg6*(2*50f + 9f)*1e9
let tau5 = rg5*(1*50f + 7f)*1e9
let taus = rgs*(1*50f + 7f)*1e9
meas tran group9_ohm_max max rg9 from=100n to=3.1u
meas tran group9_ohm_min min rg9 from=100n to=3.1u
meas tran group5_ohm_max max rg5 from=100n to=3.1u
meas tran group5_ohm_min min rg5 from=100n to=3.1u
meas tran tau9_max max tau9 from=100n to=3.1u
meas tran tau9_min min tau9 from=100n to=3.1u
meas tran tau8_max max tau8 from=100n to=3.1u
meas tran tau8_min min tau8 from=100n to=3.1u
meas tran tau7_max max tau7 from=100n to=3.1u
meas tran tau7_min min tau7 from=100n to=3.1u
meas tran tau6_max max tau6 from=100n to=3.1u
meas tran tau6_min min tau6 from=100n to=3.1u
meas tran tau5_max max tau5 from=100n to=3.1u
meas tran tau5_min min tau5 from=100n to=3.1u
meas tran taus_max max taus from=100n to=3.1u
meas tran taus_min min taus from=100n to=3.1u
let spread = vector(6)
let spread[0] = tau9_max - tau9_min
let spread[1] = tau8_max - tau8_min
let spread[2] = tau7_max - tau7_min
let spread[3] = tau6_max - tau6_min
let spread[4] = tau5_max - tau5_min
let spread[5] = taus_max - taus_min
let group_tau_spread_ns = vecmax(spread)
echo "group_tau_spread_ns = $&group_tau_spread_ns"
let longest = vector(6)
let longest[0] = tau9_max
let longest[1] = tau8_max
let longest[2] = tau7_max
let longest[3] = tau6_max
let longest[4] = tau5_max
let longest[5] = taus_max
let group_tau_ns_max = vecmax(longest)
echo "group_tau_ns_max = $&group_tau_ns_max"

* TRACKING LOOP: INP SOURCE, RESISTOR, BANK, 1.6 PF, TOP_RESET, INN SOURCE
let rbank = 1/(1/rg9 + 1/rg8 + 1/rg7 + 1/rg6 + 1/rg5 + 1/rgs)
let rres = stepv/abs(i(vres))
let rtop = stepv/abs(i(vy))
let sampling = rres + rbank
meas tran sampling_ohm_max max sampling from=100n to=3.1u
meas tran sampling_ohm_min min sampling from=100n to=3.1u
meas tran top_reset_ohm_max max rtop from=100n to=3.1u
let ratio = sampling/rtop
meas tran reset_to_sampling_ratio_min min ratio from=100n to=3.1u
let loop_ohm_max = 1k + sampling_ohm_max + top_reset_ohm_max + 2k
echo "loop_ohm_max = $&loop_ohm_max"
* The sampled value lags the input by the loop's time constant, and INN holds still
let tauloop = (1k + sampling + 2k)*32*50f*1e9
meas tran loop_tau_ns_max max tauloop from=100n to=3.1u
meas tran loop_tau_ns_min min tauloop from=100n to=3.1u
let loop_tau_spread_ns = loop_tau_ns_max - loop_tau_ns_min
echo "loop_tau_spread_ns = $&loop_tau_spread_ns"

* LEAKAGE AT THE END OF THE RUN
* Current into each Y in nA, positive out of the source; YN sits at the comparator's level, and
* the droop of YP less YN is worst with YP at either end of its range.
meas tran leak_inn0_a find i(vy0c) at=3.09u
meas tran leak_inn075_a find i(vy1c) at=3.09u
meas tran leak_inn15_a find i(vy2c) at=3.09u
meas tran leak_inn0_low_a find i(vy0m) at=3.09u
meas tran leak_inn0_high_a find i(vy0p) at=3.09u
meas tran leak_inn075_low_a find i(vy1m) at=3.09u
meas tran leak_inn075_high_a find i(vy1p) at=3.09u
meas tran leak_inn15_low_a find i(vy2m) at=3.09u
meas tran leak_inn15_high_a find i(vy2p) at=3.09u
let every = vector(3)
let every[0] = abs(leak_inn0_a)
let every[1] = abs(leak_inn075_a)
let every[2] = abs(leak_inn15_a)
let top_reset_leak_na = vecmax(every)*1e9
echo "top_reset_leak_na = $&top_reset_leak_na"
let apart = vector(6)
let apart[0] = abs(leak_inn0_low_a - leak_inn0_a)
let apart[1] = abs(leak_inn0_high_a - leak_inn0_a)
let apart[2] = abs(leak_inn075_low_a - leak_inn075_a)
let apart[3] = abs(leak_inn075_high_a - leak_inn075_a)
let apart[4] = abs(leak_inn15_low_a - leak_inn15_a)
let apart[5] = abs(leak_inn15_high_a - leak_inn15_a)
let droop_difference_na = vecmax(apart)*1e9
echo "droop_difference_na = $&droop_difference_na"
let xl_leak = abs(i(vxl))*1e9
meas tran x_leak_na find xl_leak at=3.09u

* Current out of each bank input in nA, bootstrap included; it flows only while the plates are driven
meas tran hold_low_a find i(vhold_low) at=3.09u
meas tran hold_high_a find i(vhold_high) at=3.09u
let held = vector(2)
let held[0] = abs(hold_low_a)
let held[1] = abs(hold_high_a)
let sample_bank_leak_na = vecmax(held)*1e9
echo "sample_bank_leak_na = $&sample_bank_leak_na"
.endc
.end
