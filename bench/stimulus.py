"""Bench environment: supplies, sources with their impedance, and logic inputs behind kit buffers."""

EDGE = 1e-9
# Device bypass reuses a transistor's last evaluation while its terminals move less than the Newton
# tolerance. ngspice drops trtol to 1 for the whole circuit when it holds XSPICE devices; setting it
# back with xtrtol moved codes by up to 2 LSB, so the converter decks leave it at 1.
OPTIONS = ".options bypass=1 acct"


def supplies(vdd, vref):
    return [f"Vsupply vdd_source 0 {vdd}", "Rsupply vdd_source vdd 1", "Csupply vdd 0 100n",
            f"Vreference vref_source 0 {vref}", "Rreference vref_source vref 10", "Creference vref 0 100n", ""]


def analog(name, events, ohms):
    """A PWL voltage source stepping to each (time, volts) with 1 ns edges, through its source impedance."""
    return [f"V{name}_source {name}_source 0 PWL({pwl(events)})", f"R{name}_source {name}_source {name} {ohms}"]


def logic(name, events, vdd):
    """A logic input: PWL source with 1 ns edges into a sky130_fd_sc_hd__buf_2, whose output is the net."""
    levels = [(time, vdd if level else 0) for time, level in events]
    return [f"V{name}_source {name}_source 0 PWL({pwl(levels)})",
            f"X{name}_buffer {name}_source 0 0 vdd vdd {name} sky130_fd_sc_hd__buf_2"]


def pwl(events):
    """(time, value) steps as PWL points: each value holds until the next step, which takes one edge."""
    events = sorted(events)
    points = [(0.0, events[0][1])]
    for time, value in events[1:]:
        if value != points[-1][1]:
            points += [(max(time, points[-1][0] + EDGE / 10), points[-1][1]), (max(time, points[-1][0]) + EDGE, value)]
    return " ".join(f"{time:.12g} {value:.6g}" for time, value in points)


def clock(name, frequency, vdd, delay=0.0):
    period = 1 / frequency
    return [f"V{name}_source {name}_source 0 PULSE(0 {vdd} {delay:.12g} {EDGE} {EDGE} {period / 2 - EDGE:.12g} {period:.12g})",
            f"X{name}_buffer {name}_source 0 0 vdd vdd {name} sky130_fd_sc_hd__buf_2"]


def analog_block(vdd, track, drive, dac, trim):
    """sar_analog as Xdut, its phase, code and trim inputs driven from PWL events behind kit buffers.

    track also drives top_rst; dac and trim map each bit to its events."""
    lines = []
    for name, events in [("track", track), ("top_rst", track), ("drive", drive), ("comp_clk", [(0, 0)])]:
        lines += logic(name, events, vdd)
    for bit in range(9, -1, -1):
        lines += logic(f"dac{bit}", dac[bit], vdd)
    for bit in range(4):
        lines += logic(f"trim{bit}", trim[bit], vdd)
    return lines + ["Xdut inp inn vref vdd 0 track top_rst drive comp_clk " + " ".join(f"dac{bit}" for bit in range(9, -1, -1))
                    + " trim3 trim2 trim1 trim0 comp sar_analog", "Ccomp comp 0 10f", ""]


# The power-up reset: RST_N is low across the first two rising edges of CLK (0.25 and 1.25 periods),
# the third samples, the silent conversion that ends every reset decides at the next nine, and the
# first conversion starts (r0) at the thirteenth, RESET_CYCLES + 0.25 periods from the start.
SILENT_CYCLES = 9
RESET_CYCLES = 3 + SILENT_CYCLES


def power_up_reset(clock_hz):
    """RST_N events: low from 5 ns across two rising edges of CLK, high again in the high phase after
    the second."""
    return [(0, 1), (5e-9, 0), (1.5 / clock_hz, 1)]


def transient(end, ceiling=20e-9):
    """A .tran whose step may grow to ceiling, which only the quiet stretches between edges reach.
    Without a ceiling ngspice holds the step to the 5 ns output step."""
    return f".tran 5n {end:.12g}" + (f" 0 {ceiling:.12g}" if ceiling else "")


def converter(vdd, vref, clock_hz, inp, inn, rst_n, trim, en=((0, 1),)):
    """giasplitsar as Xdut with its supplies, INP and INN through their source impedance, the clock,
    RST_N, EN (high unless given), a static trim code and 10 fF on every output. inp and inn are
    source lines or PWL events; rst_n and en are lists of (time, level) events."""
    period = 1 / clock_hz
    sources = []
    for name, given, ohms in (("inp", inp, "1k"), ("inn", inn, "2k")):
        sources += given if isinstance(given[0], str) else analog(name, given, ohms)
    lines = [*supplies(vdd, vref), *sources, *clock("clk", clock_hz, vdd, 0.25 * period),
             # d_cosim sees no event at time 0, so reset falls after the start
             *logic("rst_n", rst_n, vdd), *logic("en", list(en), vdd)]
    for bit in range(4):
        lines += logic(f"trim{bit}", [(0, trim >> bit & 1)], vdd)
    data = " ".join(f"data{bit}" for bit in range(9, -1, -1))
    return lines + [f"Xdut inp inn vref vdd 0 clk rst_n en trim3 trim2 trim1 trim0 {data} valid giasplitsar",
                    *(f"Cload_data{bit} data{bit} 0 10f" for bit in range(10)), "Cload_valid valid 0 10f", ""]
