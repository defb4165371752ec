comparator decision time, sign, kickback, energy and offset

* SUPPLIES
* Each comparator has its own supply source so that its charge can be integrated alone.
vdd vdd 0 {vdd}
vss vss 0 0
vdd1 vdd1 0 {vdd}
vdd2 vdd2 0 {vdd}
vdd3 vdd3 0 {vdd}
vddk vddk 0 {vdd}

* TIMING
* 6.5 MHz clock, high for the second half of each cycle as in the converter. The input
* difference changes 38 ns before each rising edge, halfway through the reset.
.param period=153.85n
.param first=40n
.param high=76.9n
.param small=0.33m
.param large=50m
.param vtest=0

* CLOCK
vck ck 0 pulse(0 {vdd} {first-0.5n} 1n 1n {high-1n} {period})
xbk1 ck vss vss vddk vddk clk1 sky130_fd_sc_hd__buf_2
xbk2 ck vss vss vddk vddk clk2 sky130_fd_sc_hd__buf_2
xbk3 ck vss vss vddk vddk clk3 sky130_fd_sc_hd__buf_2

* INPUT SEQUENCE
* +0.33, -0.33, +0.33, -0.33, +50 and -0.33 mV, half on each bottom plate.
vbp bp 0 pwl(0 0 20n 0 21n {small/2}
+ {first+1*period-38n} {small/2} {first+1*period-37n} {-small/2}
+ {first+2*period-38n} {-small/2} {first+2*period-37n} {small/2}
+ {first+3*period-38n} {small/2} {first+3*period-37n} {-small/2}
+ {first+4*period-38n} {-small/2} {first+4*period-37n} {large/2}
+ {first+5*period-38n} {large/2} {first+5*period-37n} {-small/2})
vbn bn 0 pwl(0 0 20n 0 21n {-small/2}
+ {first+1*period-38n} {-small/2} {first+1*period-37n} {small/2}
+ {first+2*period-38n} {small/2} {first+2*period-37n} {-small/2}
+ {first+3*period-38n} {-small/2} {first+3*period-37n} {small/2}
+ {first+4*period-38n} {small/2} {first+4*period-37n} {-large/2}
+ {first+5*period-38n} {-large/2} {first+5*period-37n} {small/2})

* TOP PLATES
* Each input is a 1.75 pF top plate moved through its bottom plate and held at the common mode
* by 1 GOhm, so it floats for the whole run as the CDAC top plate does.
rbp1 bp dp1 100
rbn1 bn dn1 100
cp1 dp1 inp1 1.75p
cn1 dn1 inn1 1.75p
rp1 inp1 cm1 1g
rn1 inn1 cm1 1g
vcm1 cm1 0 0.68

rbp2 bp dp2 100
rbn2 bn dn2 100
cp2 dp2 inp2 1.75p
cn2 dn2 inn2 1.75p
rp2 inp2 cm2 1g
rn2 inn2 cm2 1g
vcm2 cm2 0 0.82

* The offset search sets vtest on this pair of plates and reruns the first decision.
vbp3 bp3 0 pwl(0 0 20n 0 21n {vtest/2})
vbn3 bn3 0 pwl(0 0 20n 0 21n {-vtest/2})
rbp3 bp3 dp3 100
rbn3 bn3 dn3 100
cp3 dp3 inp3 1.75p
cn3 dn3 inn3 1.75p
rp3 inp3 cm3 1g
rn3 inn3 cm3 1g
vcm3 cm3 0 0.75

* COMPARATORS
xdut1 inp1 inn1 clk1 q1 qb1 vdd1 vss comparator
xdut2 inp2 inn2 clk2 q2 qb2 vdd2 vss comparator
xdut3 inp3 inn3 clk3 q3 qb3 vdd3 vss comparator

* LOADS
* A kit buffer and 5 fF of wire on each output, q_b as well to keep the latch balanced.
xlp1 q1 vss vss vdd vdd lp1 sky130_fd_sc_hd__buf_2
xln1 qb1 vss vss vdd vdd ln1 sky130_fd_sc_hd__buf_2
xlp2 q2 vss vss vdd vdd lp2 sky130_fd_sc_hd__buf_2
xln2 qb2 vss vss vdd vdd ln2 sky130_fd_sc_hd__buf_2
xlp3 q3 vss vss vdd vdd lp3 sky130_fd_sc_hd__buf_2
xln3 qb3 vss vss vdd vdd ln3 sky130_fd_sc_hd__buf_2
cwp1 q1 0 5f
cwn1 qb1 0 5f
cwp2 q2 0 5f
cwn2 qb2 0 5f
cwp3 q3 0 5f
cwn3 qb3 0 5f

.control
save v(clk1) v(clk2) v(q1) v(qb1) v(q2) v(qb2) v(q3) v(qb3)
+ v(inp1) v(inn1) v(inp2) v(inn2) v(inp3) v(inn3) v(vdd1) i(vdd1) i(vdd2) i(vddk)
tran 0.2n 965n

let period = 153.85e-9
let first = 40e-9
meas tran vsupply find v(vdd1) at=1n > /dev/null
let vhalf = vsupply / 2
let vin1 = v(inp1) - v(inn1)
let vin2 = v(inp2) - v(inn2)

* BIAS CHECK
* A failed operating point falls back to a transient one, which leaves the 1 GOhm top plates
* far from their common mode, so the run is stopped.
meas tran cm1_start find v(inp1) at=1n > /dev/null
meas tran cm2_start find v(inp2) at=1n > /dev/null
if (abs(cm1_start - 0.68) gt 1e-3) or (abs(cm2_start - 0.82) gt 1e-3)
  echo "error: the top plates did not start at their common mode"
  quit 1
end

* DECISIONS
* Decision k follows the sequence above. The first one starts from an unknown latch state,
* so its sign is checked but its time and charge are not counted.
let sign_errors = 0
let t_decide_cm068_ns = 0
let t_decide_cm082_ns = 0
let kick_residual_uv = 0
let kick_peak_mv = 0
let vin_min_uv = 1e6
let charge = 0
let charge_clock = 0
let expected = vector(6)
let expected[0] = 1
let expected[2] = 1
let expected[4] = 1
let side = 1
while side le 2
  let k = 1
  while k le 6
    let tedge = first + (k - 1) * period
    let tbefore = tedge - 2e-9
    let tsample = tedge + 70e-9
    let tsettled = tedge + period - 40e-9
    let tnext = tedge + period - 2e-9
    meas tran vbefore find vin$&side at=$&tbefore > /dev/null
    meas tran vsettled find vin$&side at=$&tsettled > /dev/null
    meas tran vhigh max vin$&side from=$&tedge to=$&tsettled > /dev/null
    meas tran vlow min vin$&side from=$&tedge to=$&tsettled > /dev/null
    meas tran qsample find v(q$&side) at=$&tsample > /dev/null
    meas tran qbsample find v(qb$&side) at=$&tsample > /dev/null
    meas tran qhold find v(q$&side) at=$&tnext > /dev/null
    meas tran tclock when v(clk$&side)=$&vhalf rise=1 from=$&tbefore > /dev/null
    let positive = expected[k - 1]
    let correct = ((qsample gt vhalf) eq positive) and ((qbsample gt vhalf) eq (1 - positive)) and ((qhold gt vhalf) eq positive)
    if correct eq 0
      let sign_errors = sign_errors + 1
    end
    if (correct ne 0) and (k gt 1)
      if positive
        meas tran tout when v(q$&side)=$&vhalf rise=1 from=$&tbefore > /dev/null
      else
        meas tran tout when v(qb$&side)=$&vhalf rise=1 from=$&tbefore > /dev/null
      end
      * A failed measure keeps its old value, which lies before this edge.
      if tout lt tclock
        let sign_errors = sign_errors + 1
      end
      let tdecide = (tout - tclock) * 1e9
      if side eq 1
        let t_decide_cm068_ns = max(t_decide_cm068_ns, tdecide)
      else
        let t_decide_cm082_ns = max(t_decide_cm082_ns, tdecide)
      end
      meas tran qdecision integ i(vdd$&side) from=$&tbefore to=$&tnext > /dev/null
      meas tran qclock integ i(vddk) from=$&tbefore to=$&tnext > /dev/null
      let charge = max(charge, -qdecision)
      let charge_clock = max(charge_clock, -qclock / 3)
    end
    if abs(vbefore) lt 1e-3
      let vin_min_uv = min(vin_min_uv, abs(vbefore) * 1e6)
    end
    let kick_residual_uv = max(kick_residual_uv, abs(vsettled - vbefore) * 1e6)
    let kick_peak_mv = max(kick_peak_mv, (vhigh - vbefore) * 1e3)
    let kick_peak_mv = max(kick_peak_mv, (vbefore - vlow) * 1e3)
    let k = k + 1
  end
  let side = side + 1
end

* ENERGY
* The converter clocks the comparator 10 times in 13 cycles and holds it in reset for the rest.
* Leakage is taken over the last 20 ns of a reset, once the tail node has recharged.
let tquiet = first + 3 * period - 22e-9
let tquiet_end = tquiet + 20e-9
meas tran qidle integ i(vdd1) from=$&tquiet to=$&tquiet_end > /dev/null
let idle_ua = -qidle / 20e-9 * 1e6
let e_decision_pj = charge * vsupply * 1e12
let e_clock_pj = charge_clock * vsupply * 1e12
let i_average_ua = charge * 10 / (13 * period) * 1e6 + idle_ua * 3 / 13

print sign_errors
print t_decide_cm068_ns t_decide_cm082_ns vin_min_uv
print kick_residual_uv kick_peak_mv
print e_decision_pj e_clock_pj idle_ua i_average_ua

* OFFSET
* Bisection on the first decision of a fresh run at 0.75 V common mode. The bracket ends are
* checked first, so an offset outside +-200 uV stops the run.
let low = -200e-6
let high = 200e-6
let trial = 0
while trial lt 14
  if trial eq 0
    let vtry = low
  end
  if trial eq 1
    let vtry = high
  end
  if trial gt 1
    let vtry = (low + high) / 2
  end
  alterparam vtest = $&vtry
  reset
  tran 0.2n 120n
  meas tran qtrial find v(q3) at=110n > /dev/null
  meas tran qbtrial find v(qb3) at=110n > /dev/null
  let decided_high = (qtrial gt const.vhalf_bisect) and (qbtrial lt const.vhalf_bisect)
  if trial eq 0
    if decided_high
      echo "error: the offset lies below -200 uV"
      quit 1
    end
  end
  if trial eq 1
    if decided_high eq 0
      echo "error: the offset lies above +200 uV"
      quit 1
    end
  end
  if trial gt 1
    if decided_high
      let high = vtry
    else
      let low = vtry
    end
  end
  let trial = trial + 1
end
let offset_uv = -(low + high) / 2 * 1e6
print offset_uv
.endc

.end
