import os
from dataclasses import dataclass

import numpy as np

from . import spice
from .config import CharError

SLEWS_PS = (10, 25, 50, 100, 150)
LOADS_FF = (1, 2.5, 5, 10, 20)
# thresholds as shares of each pin's own swing: an input's between its stated levels, an
# output's between the levels it settles at before and after the edge
DELAY, LOWER, UPPER = 50.0, 20.0, 80.0
# an output must settle this far beyond VDD - 0.24 V and VDD - 0.06 V
MARGIN_V = 0.02
LOW_BELOW, HIGH_BELOW = 0.24, 0.06


@dataclass(frozen=True)
class Thresholds:
    delay: float = DELAY
    lower: float = LOWER
    upper: float = UPPER


@dataclass(frozen=True)
class Point:
    cell: str
    corner: str
    slew_ps: float
    load_ff: float

    def __str__(self):
        return f"{self.cell} at {self.corner}, input slew {self.slew_ps:g} ps, load {self.load_ff:g} fF"


def node(port):
    return port.lower()


def source_lines(cell, corner):
    """Supplies, bias and fixture, with an ammeter on the cell's own VDD pin."""
    lines = [f"vvdd vdd 0 {corner.vdd:g}", "vdut vdd_dut vdd 0", "vvss vss 0 0"]
    for port, value in cell.bias.items():
        if value == "open":
            continue
        lines.append(f"vb_{node(port)} {node(port)} 0 {corner.volts(value):.9g}")
    if cell.fixture.strip():
        lines.append(cell.fixture.strip())
    return lines


def static_lines(cell, corner, spec):
    """Inputs held at one logic level, at their stated levels."""
    lines = []
    for pin, bit in spec.get("static", {}).items():
        if bit not in (0, 1) or pin not in cell.levels:
            raise CharError(f"{cell.name}: static {pin} = {bit!r} is not 0 or 1 of a pin with levels")
        lines.append(f"v{node(pin)} {node(pin)} 0 {corner.volts(cell.levels[pin][bit]):.9g}")
    return lines


def edge(level_low, level_high, t_cross, ramp, rising, share):
    """PWL points of a straight ramp between the levels that passes `share` of the swing at t_cross."""
    if rising:
        start, stop = t_cross - share * ramp, t_cross + (1 - share) * ramp
        return [(start, level_low), (stop, level_high)]
    start, stop = t_cross - (1 - share) * ramp, t_cross + share * ramp
    return [(start, level_high), (stop, level_low)]


def pwl(points, initial):
    text = [f"0 {initial:.9g}"] + [f"{t:.9g} {v:.9g}" for t, v in points] + ["1 " + f"{points[-1][1]:.9g}"]
    return "pwl(" + " ".join(text) + ")"


@dataclass
class Layout:
    t_rise: float
    t_fall: float
    stop: float
    ramp: float


def layout(th, slew_s):
    ramp = slew_s / ((th.upper - th.lower) / 100)
    t_rise = 0.2e-9 + ramp
    t_fall = t_rise + ramp + 2.0e-9
    return Layout(t_rise, t_fall, t_fall + ramp + 2.0e-9, ramp)


def deck(cell, corner, spec, point, th, netlist):
    """One transient: the driving pair rises at t_rise and falls at t_fall, both outputs loaded."""
    pin, pin_n = spec["inputs"]
    low, high = (corner.volts(v) for v in cell.levels[pin])
    lay = layout(th, point.slew_ps * 1e-12)
    # an input's thresholds are shares of its stated levels, as signoff drives it
    share = th.delay / 100
    p = edge(low, high, lay.t_rise, lay.ramp, True, share) + edge(low, high, lay.t_fall, lay.ramp, False, share)
    n = edge(low, high, lay.t_rise, lay.ramp, False, share) + edge(low, high, lay.t_fall, lay.ramp, True, share)
    ports = " ".join("vdd_dut" if port == "VDD" else node(port) for port in cell.ports)
    load = point.load_ff * 1e-15
    outs = list(spec["outputs"])
    saves = [f"v({node(x)})" for x in [pin, pin_n, *outs]] + ["i(vdut)", "i(vvdd)", f"i(v{node(pin)})", f"i(v{node(pin_n)})"]
    return "\n".join([
        f"* {point}",
        corner.header(spice_root()),
        spice.OPTIONS,
        f'.include "{netlist}"',
        f"xdut {ports} {cell.name}",
        *source_lines(cell, corner),
        f"v{node(pin)} {node(pin)} 0 {pwl(p, low)}",
        f"v{node(pin_n)} {node(pin_n)} 0 {pwl(n, high)}",
        *static_lines(cell, corner, spec),
        *(f"cload_{node(x)} {node(x)} 0 {load:.6g}" for x in outs),
        ".control",
        "set wr_singlescale",
        f"save {' '.join(saves)}",
        spice.tran(lay.stop),
        f"wrdata wave.txt {' '.join(saves)}",
        "quit",
        ".endc",
        ".end",
        "",
    ]), lay


def spice_root():
    return os.environ["PDK_ROOT"]


def output_edge(where, corner, t, wave, name, start, stop, t_event, rising, cause):
    """Delay and slew of one output edge between two settled instants, and its two levels.

    Each level must settle 20 mV beyond VDD - 0.24 V and VDD - 0.06 V."""
    th = Thresholds()
    low_most, high_least = corner.vdd - LOW_BELOW - MARGIN_V, corner.vdd - HIGH_BELOW + MARGIN_V
    levels = []
    for at, when in ((start, "before"), (stop, "after")):
        level = float(wave[min(np.searchsorted(t, at), len(t) - 1)])
        if low_most < level < high_least:
            raise CharError(f"{where}: {name} settles at {level:.4f} V {when} {cause}, less than "
                            f"{MARGIN_V * 1e3:.0f} mV beyond VDD - {LOW_BELOW} V and VDD - {HIGH_BELOW} V")
        levels.append(level)
    before, after = levels
    edge_name = "rise" if rising else "fall"
    if (after > before) != rising:
        raise CharError(f"{where}: {name} moves from {before:.4f} to {after:.4f} V on its {edge_name}")
    low, high = sorted(levels)
    points = [low + (high - low) * share / 100 for share in (th.delay, th.lower, th.upper)]
    times = [spice.crossing(t, wave, level, rising, start) for level in points]
    if None in times:
        raise CharError(f"{where}: {name} does not cross the delay and slew points on its {edge_name}")
    delay, slew = times[0] - t_event, abs(times[2] - times[1])
    for kind, value in (("delay", delay), ("slew", slew)):
        if not np.isfinite(value) or value <= 0:
            raise CharError(f"{where}: {kind} of {name} {edge_name} is {value * 1e12:.4g} ps, not positive")
    return delay, slew, levels


def measure(cell, corner, spec, point, th, data, lay):
    """Delay, slew and energy of every output at both events; capacitance and static power."""
    t = data[:, 0]
    pin, pin_n = spec["inputs"]
    outs = list(spec["outputs"])
    columns = [pin, pin_n, *outs]
    v = {name: data[:, 1 + k] for k, name in enumerate(columns)}
    base = 1 + len(columns)
    i_dut, i_vdd, i_p, i_n = (data[:, base + k] for k in range(4))
    vdd = corner.vdd
    load = point.load_ff * 1e-15
    found = {"delay": {}, "slew": {}, "energy": {}, "level": {}, "cap": {}}

    events = (("rise", lay.t_rise, lay.t_fall), ("fall", lay.t_fall, lay.stop))
    for sense, t_event, t_next in events:
        start, stop = t_event - lay.ramp, t_next - lay.ramp
        for out in outs:
            rising = (sense == "rise") == (spec["outputs"][out] == pin)
            delay, slew, levels = output_edge(point, corner, t, v[out], out, start, stop, t_event, rising,
                                              f"the {sense} of {pin}")
            edge_name = "rise" if rising else "fall"
            found["delay"][out, edge_name] = delay
            found["slew"][out, edge_name] = slew
            found["level"].setdefault(out, []).extend(levels)
        drawn = -vdd * spice.charge(t, i_vdd, start, stop)
        if not np.isfinite(drawn):
            raise CharError(f"{point}: the supply's charge on the {sense} of {pin} is not a number")
        found["energy"][sense] = drawn - len(outs) * load * vdd ** 2 / 2
        swing = abs(np.subtract(*[corner.volts(x) for x in cell.levels[pin]]))
        for name, i in ((pin, i_p), (pin_n, i_n)):
            found["cap"].setdefault(name, []).append(abs(spice.charge(t, i, start, stop)) / swing)
    k0, k1 = np.searchsorted(t, lay.t_rise - lay.ramp), np.searchsorted(t, lay.t_fall - lay.ramp)
    found["static"] = {"low": -vdd * i_dut[k0], "high": -vdd * i_dut[k1]}
    for state, watts in found["static"].items():
        if not np.isfinite(watts) or watts <= 0:
            raise CharError(f"{point}: static power with {pin} {state} is {watts:.4g} W, not positive")
    for name, values in found["cap"].items():
        if not all(np.isfinite(values)) or min(values) <= 0:
            raise CharError(f"{point}: capacitance of {name} is not positive")
    return found


def characterise(job):
    """One grid point, in its own folder: the figures, or CharError."""
    cell, corner, spec, point, folder, netlist = job
    th = Thresholds()
    text, lay = deck(cell, corner, spec, point, th, netlist)
    spice.prepare(folder, spice_root())
    data = spice.run(folder, text, str(point))
    expected = 1 + 2 + len(spec["outputs"]) + 4
    if data.shape[1] != expected:
        raise CharError(f"{point}: the waves hold {data.shape[1]} columns, not {expected}")
    return measure(cell, corner, spec, point, th, data, lay)


def capacitance(job):
    """Charge over swing of a bare cell's input pair, driven at the smallest slew with no load."""
    cell, corner, spec, point, folder, netlist = job
    th = Thresholds()
    spec = {"inputs": spec["inputs"], "outputs": {}}
    text, lay = deck(cell, corner, spec, point, th, netlist)
    spice.prepare(folder, spice_root())
    data = spice.run(folder, text, str(point))
    if data.shape[1] != 1 + 2 + 4:
        raise CharError(f"{point}: the waves hold {data.shape[1]} columns, not 7")
    t = data[:, 0]
    pin, pin_n = spec["inputs"]
    swing = abs(np.subtract(*[corner.volts(x) for x in cell.levels[pin]]))
    caps = {}
    for name, i in ((pin, data[:, 5]), (pin_n, data[:, 6])):
        values = [abs(spice.charge(t, i, t_event - lay.ramp, t_next - lay.ramp)) / swing
                  for t_event, t_next in ((lay.t_rise, lay.t_fall), (lay.t_fall, lay.stop))]
        if not all(np.isfinite(values)) or min(values) <= 0:
            raise CharError(f"{point}: capacitance of {name} is not positive")
        caps[name] = sum(values) / len(values)
    return caps
