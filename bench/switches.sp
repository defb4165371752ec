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
Vref vref 0 {vref}
Vhi hi 0 {vdd}
Vlo lo 0 0
Vmid mid 0 0.75
Vup mid up 0
Vdown mid down 0
Xup hi hi lo up vref vdd 0 plate_driver
Xdown lo hi lo down vref vdd 0 plate_driver
.param vref=1.5
.dc Vin 0 1.5 0.01
.control
dc Vin 0 1.5 0.01
let rtg = 1m/abs(i(vd))
let rtr = 1m/abs(i(vdr))
meas dc sample_tg_rmax_ohm max rtg
meas dc top_reset_rmax_ohm max rtr
let ratio = rtg/rtr
meas dc reset_to_tg_ratio_min min ratio
let rup = (vref - 0.75)/abs(i(vup))
let rdown = 0.75/abs(i(vdown))
meas dc driver_up_ohm find rup at=0
meas dc driver_down_ohm find rdown at=0
.endc
.end
