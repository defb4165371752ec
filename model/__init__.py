from .converter import Converter, ideal_code, lsb_volts
from .dynamic import Linearity, harmonic_bin, harmonics_dbc, linearity, ramp_input, sine_input, sndr_db
from .fit import LineFit, fit_offset_gain
from .trim import (TrimSearch, averaging_count, best_trim_code, converter_offset_lsb, mean_msb_width,
                   msb_code_widths, msb_steps_lsb, search_trim, trim_steps_lsb, weight_errors_lsb,
                   width_sigma_lsb)
from .weights import (SideCapacitors, Weights, load_weights, nominal_capacitors, parse_weights,
                      side_weights, weights_from_capacitors, with_mismatch, write_weights)
