"""Threshold of the comparator between two top plates held at a decision common mode."""

import sys
from pathlib import Path

sys.path.append(str(Path(__file__).resolve().parent))
import harness  # noqa: E402
import stimulus  # noqa: E402

# Bisection on the first decision of fresh runs over a bracket of +-50 mV, 16 trials down to 6 uV.
# The state lives in shell variables because each run makes a new plot.
OFFSET_CONTROL = """.control
save v(top_p) v(top_n) v(q) v(q_b) v(vdd)
set low = -50e-3
set high = 50e-3
set trial = 0
repeat 16
  if $trial eq 0
    set try = $low
  end
  if $trial eq 1
    set try = $high
  end
  if $trial gt 1
    let middle = ($low + $high) / 2
    set try = "$&middle"
  end
  alterparam offset = $try
  reset
  tran 0.2n 92n
  meas tran start find v(top_p) at=1n > /dev/null
  if abs(start - COMMON) gt 1e-3
    echo "error: the top plates did not start at their common mode"
    quit 1
  end
  meas tran supply find v(vdd) at=1n > /dev/null
  let vin = v(top_p) - v(top_n)
  meas tran top find vin at=19n > /dev/null
  meas tran q_level find v(q) at=90n > /dev/null
  meas tran qb_level find v(q_b) at=90n > /dev/null
  let decided_high = (q_level gt supply / 2) and (qb_level lt supply / 2)
  let decided_low = (q_level lt supply / 2) and (qb_level gt supply / 2)
  if (decided_high eq 0) and (decided_low eq 0)
    echo "error: the comparator did not decide"
    quit 1
  end
  if $trial eq 0
    if decided_high
      echo "error: the offset lies below -50 mV"
      quit 1
    end
    set low_top = "$&top"
  end
  if $trial eq 1
    if decided_low
      echo "error: the offset lies above +50 mV"
      quit 1
    end
    set high_top = "$&top"
  end
  if $trial gt 1
    if decided_high
      set high = $try
      set high_top = "$&top"
    else
      set low = $try
      set low_top = "$&top"
    end
  end
  let next = $trial + 1
  set trial = "$&next"
end
let threshold_uv = ($low_top + $high_top) / 2 * 1e6
let bracket_uv = ($high_top - $low_top) * 1e6
print threshold_uv bracket_uv
.endc
"""


def offset_deck(env, common):
    """The comparator between two 1.75 pF top plates held at the common mode by 100 GOhm, and
    stepped apart through their bottom plates at 5 ns. The clock rises at 20 ns and the decision
    is read 70 ns later."""
    vdd = float(env["vdd"])
    lines = [harness.deck_head(env, "comparator offset at the converter's common mode"),
             *stimulus.supplies(vdd, env["vref"]), *stimulus.clock("comp_clk", 6.5e6, vdd, delay=20e-9), "",
             ".param offset=0",
             "Vplate_p plate_p 0 pwl(0 0 5n 0 6n {offset/2})", "Rplate_p plate_p drive_p 1k",
             "Ctop_p drive_p top_p 1.75p", "Rhold_p top_p common 100g",
             "Vplate_n plate_n 0 pwl(0 0 5n 0 6n {-offset/2})", "Rplate_n plate_n drive_n 1k",
             "Ctop_n drive_n top_n 1.75p", "Rhold_n top_n common 100g",
             f"Vcommon common 0 {common:.6g}", "",
             "Xcomparator top_p top_n comp_clk q q_b vdd vref 0 comparator",
             "Xload_q q 0 0 vdd vdd load_q sky130_fd_sc_hd__buf_2",
             "Xload_qb q_b 0 0 vdd vdd load_qb sky130_fd_sc_hd__buf_2",
             "Cwire_q q 0 5f", "Cwire_qb q_b 0 5f", "",
             OFFSET_CONTROL.replace("COMMON", f"{common:.6g}"), ".end", ""]
    return "\n".join(lines)


def threshold_figure(values):
    """V(inp) - V(inn) of the comparator at which it turns from low to high, in volts."""
    for name in ("threshold_uv", "bracket_uv"):
        if name not in values:
            raise harness.BenchError(f"the comparator offset deck printed no {name}")
    if not 0 < values["bracket_uv"] < 100:
        raise harness.BenchError(f"the offset bisection ended on a bracket of {values['bracket_uv']} uV")
    return values["threshold_uv"] * 1e-6


def thresholds_v(env, commons):
    """The threshold at each decision common mode, one deck each."""
    return [threshold_figure(harness.run(offset_deck(env, common), f"comparator_offset_{index}", env["dir"]))
            for index, common in enumerate(commons)]
