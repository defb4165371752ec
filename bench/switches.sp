switch resistance of sample_tg and top_reset over the input range
Vdd vdd 0 {vdd}
Von on 0 {vdd}
Voff onb 0 0
Vin a 0 0
Vd b a 1m
Xtg a b on onb vdd 0 sample_tg
Vinr ar a 0
Vdr br ar 1m
Vxs xs 0 0
Xtr br xs ar on onb vdd 0 top_reset
.dc Vin 0 1.5 0.01
.control
dc Vin 0 1.5 0.01
let rtg = 1m/abs(i(vd))
let rtr = 1m/abs(i(vdr))
meas dc sample_tg_rmax_ohm max rtg
meas dc top_reset_rmax_ohm max rtr
let ratio = rtg/rtr
meas dc reset_to_tg_ratio_min min ratio
.endc
.end
