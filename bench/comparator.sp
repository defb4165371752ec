comparator decision time, sign, kickback, energy and offset

* At the project's reltol of 1e-4 the first decision of a fresh run can move by 20 uV.
.option reltol=1e-5

* SUPPLIES
* Each comparator has its own supply source so that its charge can be integrated alone.
vdd vdd 0 {vdd}
vss vss 0 0
vrefc vref 0 {vref}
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
.param sequence=0
.param offset1=0
.param offset2=0
.param offset3=0

* CLOCK
vck ck 0 pulse(0 {vdd} {first-0.5n} 1n 1n {high-1n} {period})
xbk1 ck vss vss vddk vddk clk1 sky130_fd_sc_hd__buf_2
xbk2 ck vss vss vddk vddk clk2 sky130_fd_sc_hd__buf_2
xbk3 ck vss vss vddk vddk clk3 sky130_fd_sc_hd__buf_2

* INPUTS
* Each input is a 1.75 pF top plate moved through its bottom plate and held at the common mode
* by 100 GOhm, so it floats for the whole run as the CDAC top plate does. At 20 ns the plates step
* to the comparator's own threshold (offset1 to offset3, found by the offset search below). With
* sequence = 1 the difference then runs +0.33, -0.33, +0.33, -0.33, +50 and -0.33 mV about it.
vseqp seqp 0 pwl(0 0 20n 0 21n {sequence*small/2}
+ {first+1*period-38n} {sequence*small/2} {first+1*period-37n} {-sequence*small/2}
+ {first+2*period-38n} {-sequence*small/2} {first+2*period-37n} {sequence*small/2}
+ {first+3*period-38n} {sequence*small/2} {first+3*period-37n} {-sequence*small/2}
+ {first+4*period-38n} {-sequence*small/2} {first+4*period-37n} {sequence*large/2}
+ {first+5*period-38n} {sequence*large/2} {first+5*period-37n} {-sequence*small/2})
vseqn seqn 0 pwl(0 0 20n 0 21n {-sequence*small/2}
+ {first+1*period-38n} {-sequence*small/2} {first+1*period-37n} {sequence*small/2}
+ {first+2*period-38n} {sequence*small/2} {first+2*period-37n} {-sequence*small/2}
+ {first+3*period-38n} {-sequence*small/2} {first+3*period-37n} {sequence*small/2}
+ {first+4*period-38n} {sequence*small/2} {first+4*period-37n} {-sequence*large/2}
+ {first+5*period-38n} {-sequence*large/2} {first+5*period-37n} {sequence*small/2})

voffp1 bp1 seqp pwl(0 0 20n 0 21n {offset1/2})
voffn1 bn1 seqn pwl(0 0 20n 0 21n {-offset1/2})
rbp1 bp1 dp1 100
rbn1 bn1 dn1 100
cp1 dp1 inp1 1.75p
cn1 dn1 inn1 1.75p
rp1 inp1 cm1 100g
rn1 inn1 cm1 100g
vcm1 cm1 0 0.68

voffp2 bp2 seqp pwl(0 0 20n 0 21n {offset2/2})
voffn2 bn2 seqn pwl(0 0 20n 0 21n {-offset2/2})
rbp2 bp2 dp2 100
rbn2 bn2 dn2 100
cp2 dp2 inp2 1.75p
cn2 dn2 inn2 1.75p
rp2 inp2 cm2 100g
rn2 inn2 cm2 100g
vcm2 cm2 0 0.82

* This pair only serves the offset search at the middle of the common-mode range.
voffp3 bp3 0 pwl(0 0 20n 0 21n {offset3/2})
voffn3 bn3 0 pwl(0 0 20n 0 21n {-offset3/2})
rbp3 bp3 dp3 100
rbn3 bn3 dn3 100
cp3 dp3 inp3 1.75p
cn3 dn3 inn3 1.75p
rp3 inp3 cm3 100g
rn3 inn3 cm3 100g
vcm3 cm3 0 0.75

* COMPARATORS
xdut1 inp1 inn1 clk1 q1 qb1 vdd1 vref vss comparator
xdut2 inp2 inn2 clk2 q2 qb2 vdd2 vref vss comparator
xdut3 inp3 inn3 clk3 q3 qb3 vdd3 vref vss comparator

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

* OFFSET
* Bisection on the first decision of fresh runs, one bracket for each comparator, with the state
* kept in shell variables because each run makes a new plot. The bracket ends are tried first,
* so an offset outside +-50 mV stops the run. The thresholds are kept both as bottom-plate steps,
* which set up the decision runs, and as top-plate differences, which are reported.
set low1 = -50e-3
set low2 = -50e-3
set low3 = -50e-3
set high1 = 50e-3
set high2 = 50e-3
set high3 = 50e-3
set trial = 0
repeat 23
  if $trial eq 0
    set try1 = $low1
    set try2 = $low2
    set try3 = $low3
  end
  if $trial eq 1
    set try1 = $high1
    set try2 = $high2
    set try3 = $high3
  end
  if $trial gt 1
    let middle = ($low1 + $high1) / 2
    set try1 = "$&middle"
    let middle = ($low2 + $high2) / 2
    set try2 = "$&middle"
    let middle = ($low3 + $high3) / 2
    set try3 = "$&middle"
  end
  alterparam offset1 = $try1
  alterparam offset2 = $try2
  alterparam offset3 = $try3
  reset
  tran 0.2n 120n
  meas tran vsupply find v(vdd1) at=1n > /dev/null
  let vhalf = vsupply / 2
  let vin1 = v(inp1) - v(inn1)
  let vin2 = v(inp2) - v(inn2)
  let vin3 = v(inp3) - v(inn3)
  meas tran top1 find vin1 at=38n > /dev/null
  meas tran top2 find vin2 at=38n > /dev/null
  meas tran top3 find vin3 at=38n > /dev/null
  meas tran q1_trial find v(q1) at=110n > /dev/null
  meas tran q2_trial find v(q2) at=110n > /dev/null
  meas tran q3_trial find v(q3) at=110n > /dev/null
  meas tran qb1_trial find v(qb1) at=110n > /dev/null
  meas tran qb2_trial find v(qb2) at=110n > /dev/null
  meas tran qb3_trial find v(qb3) at=110n > /dev/null
  let high1_trial = (q1_trial gt vhalf) and (qb1_trial lt vhalf)
  let high2_trial = (q2_trial gt vhalf) and (qb2_trial lt vhalf)
  let high3_trial = (q3_trial gt vhalf) and (qb3_trial lt vhalf)
  if $trial eq 0
    if high1_trial or high2_trial or high3_trial
      echo "error: an offset lies below -50 mV"
      quit 1
    end
    set low1_top = "$&top1"
    set low2_top = "$&top2"
    set low3_top = "$&top3"
  end
  if $trial eq 1
    if (high1_trial eq 0) or (high2_trial eq 0) or (high3_trial eq 0)
      echo "error: an offset lies above +50 mV"
      quit 1
    end
    set high1_top = "$&top1"
    set high2_top = "$&top2"
    set high3_top = "$&top3"
  end
  if $trial gt 1
    if high1_trial
      set high1 = $try1
      set high1_top = "$&top1"
    else
      set low1 = $try1
      set low1_top = "$&top1"
    end
    if high2_trial
      set high2 = $try2
      set high2_top = "$&top2"
    else
      set low2 = $try2
      set low2_top = "$&top2"
    end
    if high3_trial
      set high3 = $try3
      set high3_top = "$&top3"
    else
      set low3 = $try3
      set low3_top = "$&top3"
    end
  end
  let next = $trial + 1
  set trial = "$&next"
end

* DECISION RUN
let threshold = ($low1 + $high1) / 2
set threshold1 = "$&threshold"
let threshold = ($low2 + $high2) / 2
set threshold2 = "$&threshold"
alterparam offset1 = $threshold1
alterparam offset2 = $threshold2
alterparam offset3 = 0
alterparam sequence = 1
reset
tran 0.2n 965n

let period = 153.85e-9
let first = 40e-9
meas tran vsupply find v(vdd1) at=1n > /dev/null
let vhalf = vsupply / 2
let vin1 = v(inp1) - v(inn1) - ($low1_top + $high1_top) / 2
let vin2 = v(inp2) - v(inn2) - ($low2_top + $high2_top) / 2
let offset_cm068_uv = ($low1_top + $high1_top) / 2 * 1e6
let offset_cm082_uv = ($low2_top + $high2_top) / 2 * 1e6
let offset_uv = ($low3_top + $high3_top) / 2 * 1e6

* BIAS CHECK
* A failed operating point falls back to a transient one, which leaves the 100 GOhm top plates
* far from their common mode, so the run is stopped.
meas tran cm1_start find v(inp1) at=1n > /dev/null
meas tran cm2_start find v(inp2) at=1n > /dev/null
if (abs(cm1_start - 0.68) gt 1e-3) or (abs(cm2_start - 0.82) gt 1e-3)
  echo "error: the top plates did not start at their common mode"
  quit 1
end

* DECISIONS
* Decision k follows the sequence above and is positive when k is odd. The first decision
* starts from an unknown latch state, so only its sign is checked.
let sign_errors = 0
let t_decide_cm068_ns = 0
let t_decide_cm082_ns = 0
let kick_residual_uv = 0
let kick_peak_mv = 0
let vin_min_uv = 1e6
let charge = 0
let charge_clock = 0
let side = 1
while side le 2
  let k = 1
  let previous_correct = 0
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
    let positive = k % 2
    let correct = ((qsample gt vhalf) eq positive) and ((qbsample gt vhalf) eq (1 - positive)) and ((qhold gt vhalf) eq positive)
    if correct eq 0
      let sign_errors = sign_errors + 1
    end
    if k gt 1
      * A decision that is wrong, or follows a wrong one, cannot be timed and counts as the
      * whole high phase.
      let tdecide = 76.9
      if correct and previous_correct
        if positive
          meas tran tout when v(q$&side)=$&vhalf rise=1 from=$&tbefore > /dev/null
        else
          meas tran tout when v(qb$&side)=$&vhalf rise=1 from=$&tbefore > /dev/null
        end
        let tdecide = (tout - tclock) * 1e9
      end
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
    let previous_correct = correct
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
print offset_uv offset_cm068_uv offset_cm082_uv
.endc

.end
