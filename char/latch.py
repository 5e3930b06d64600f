from dataclasses import dataclass

import numpy as np

from . import gate, spice
from .config import CharError

CONSTRAINT_SLEWS_PS = (10, 25, 100)
QUICK_PS = 10
# setup: the data-to-output delay pushed out this much over a long gap
PUSH_OUT = 0.10
# hold: the stored output may move this share of its swing more than at a long gap
GLITCH = 0.10
# an output that ends this share of its swing from its level has lost it
LOST = 0.3
# setup and hold: the load on each output
CONSTRAINT_LOAD_FF = 5
BISECTIONS = 9
GAP_LOW, GAP_HIGH, GAP_FAR = -150e-12, 250e-12, 1.0e-9
SETTLE = 0.6e-9

PINS = ("D", "D_N", "CK", "CK_N", "Q", "Q_N")


@dataclass(frozen=True)
class Constraint:
    cell: str
    corner: str
    kind: str
    bit: int
    clock_ps: float
    data_ps: float

    def __str__(self):
        edge = "rising" if self.bit else "falling"
        return (f"{self.cell} at {self.corner}, {self.kind} of D {edge}, CK slew {self.clock_ps:g} ps, "
                f"D slew {self.data_ps:g} ps")


def ramp_of(slew_ps):
    th = gate.Thresholds()
    return slew_ps * 1e-12 / ((th.upper - th.lower) / 100)


class Drive:
    """PWL points of the two pairs, each edge a straight ramp crossing its partner at the reference time."""

    def __init__(self, cell, corner, d, ck):
        self.cell, self.corner = cell, corner
        self.levels = {pin: [corner.volts(x) for x in cell.levels[pin]] for pin in ("D", "CK")}
        self.bits = {"D": d, "CK": ck}
        self.points = {pin: [] for pin in ("D", "D_N", "CK", "CK_N")}
        self.share = gate.Thresholds().delay / 100

    def move(self, pin, at, bit, slew_ps):
        if self.bits[pin] == bit:
            raise CharError(f"{self.cell.name}: {pin} is already {bit} at {at * 1e12:.1f} ps")
        low, high = self.levels[pin]
        ramp = ramp_of(slew_ps)
        self.points[pin] += gate.edge(low, high, at, ramp, bool(bit), self.share)
        self.points[pin + "_N"] += gate.edge(low, high, at, ramp, not bit, self.share)
        self.bits[pin] = bit

    def lines(self, initial):
        out = []
        for pin in ("D", "D_N", "CK", "CK_N"):
            base = pin.removesuffix("_N")
            low, high = self.levels[base]
            bit = initial[base] if pin == base else 1 - initial[base]
            level = high if bit else low
            points = sorted(self.points[pin])
            text = gate.pwl(points, level) if points else f"{level:.9g}"
            out.append(f"v{pin.lower()} {pin.lower()} 0 {text}")
        return out


def deck(cell, corner, drive, initial, load_f, stop, title, netlist):
    ports = " ".join("vdd_dut" if port == "VDD" else gate.node(port) for port in cell.ports)
    saves = [f"v({p.lower()})" for p in PINS] + ["i(vdut)", "i(vvdd)"] + [f"i(v{p.lower()})" for p in PINS[:4]]
    return "\n".join([
        f"* {title}",
        corner.header(gate.spice_root()),
        spice.OPTIONS,
        f'.include "{netlist}"',
        f"xdut {ports} {cell.name}",
        *gate.source_lines(cell, corner),
        *drive.lines(initial),
        *(f"cload_{q.lower()} {q.lower()} 0 {load_f:.6g}" for q in ("Q", "Q_N")),
        ".control",
        "set wr_singlescale",
        f"save {' '.join(saves)}",
        spice.tran(stop),
        f"wrdata wave.txt {' '.join(saves)}",
        "quit",
        ".endc",
        ".end",
        "",
    ])


def simulate(cell, corner, drive, initial, load_f, stop, where, folder, netlist):
    spice.prepare(folder, gate.spice_root())
    data = spice.run(folder, deck(cell, corner, drive, initial, load_f, stop, where, netlist), where)
    if data.shape[1] != 1 + len(PINS) + 2 + 4:
        raise CharError(f"{where}: the waves hold {data.shape[1]} columns, not {1 + len(PINS) + 6}")
    t = data[:, 0]
    waves = {p: data[:, 1 + k] for k, p in enumerate(PINS)}
    waves["i_dut"], waves["i_vdd"] = data[:, 7], data[:, 8]
    for k, p in enumerate(PINS[:4]):
        waves["i_" + p] = data[:, 9 + k]
    return t, waves


def level(t, v, at):
    return float(v[min(np.searchsorted(t, at), len(t) - 1)])


def clock_point(job):
    """CK to Q at one CK slew and load: D set while the latch holds, then CK opens it, both data values."""
    cell, corner, point, folder, netlist = job
    ramp = ramp_of(point.slew_ps)
    q = ramp_of(QUICK_PS)
    load = point.load_ff * 1e-15
    drive = Drive(cell, corner, d=0, ck=1)
    t_close1 = 0.2e-9 + q
    t_data1 = t_close1 + 0.3e-9
    t_open1 = t_data1 + 0.3e-9 + ramp
    t_close2 = t_open1 + ramp + 0.8e-9
    t_data2 = t_close2 + 0.3e-9
    t_open2 = t_data2 + 0.3e-9 + ramp
    stop = t_open2 + ramp + 0.8e-9
    drive.move("CK", t_close1, 0, QUICK_PS)
    drive.move("D", t_data1, 1, QUICK_PS)
    drive.move("CK", t_open1, 1, point.slew_ps)
    drive.move("CK", t_close2, 0, QUICK_PS)
    drive.move("D", t_data2, 0, QUICK_PS)
    drive.move("CK", t_open2, 1, point.slew_ps)
    where = f"{point} (CK to Q)"
    t, w = simulate(cell, corner, drive, {"D": 0, "CK": 1}, load, stop, where, folder, netlist)
    found = {"delay": {}, "slew": {}, "level": {}, "cap": {}, "static": {}}
    for t_open, t_next, q_rises in ((t_open1, t_close2, True), (t_open2, stop, False)):
        start, end = t_open - ramp, t_next - q
        for out, rising in (("Q", q_rises), ("Q_N", not q_rises)):
            name = "rise" if rising else "fall"
            delay, slew, levels = gate.output_edge(where, corner, t, w[out], out, start, end, t_open, rising,
                                                   "the rise of CK")
            found["delay"][out, name] = delay
            found["slew"][out, name] = slew
            found["level"].setdefault(out, []).extend(levels)
        swing = np.ptp(drive.levels["CK"])
        for pin in ("CK", "CK_N"):
            found["cap"].setdefault(pin, []).append(abs(spice.charge(t, w["i_" + pin], start, end)) / swing)
    found["cap"]["D_hold"] = [abs(spice.charge(t, w["i_D"], t_data - q, t_data + 0.25e-9)) / np.ptp(drive.levels["D"])
                              for t_data in (t_data1, t_data2)]
    vdd = corner.vdd
    found["static"]["D&!CK"] = -vdd * w["i_dut"][np.searchsorted(t, t_open1 - ramp)]
    found["static"]["!D&!CK"] = -vdd * w["i_dut"][np.searchsorted(t, t_open2 - ramp)]
    return found


def constraint(job):
    """The least gap, by bisection, at which the latch stores D (setup) or keeps its value (hold)."""
    cell, corner, con, folder, netlist = job
    clock_ramp, data_ramp = ramp_of(con.clock_ps), ramp_of(con.data_ps)
    load = CONSTRAINT_LOAD_FF * 1e-15
    first = 0.2e-9 + clock_ramp + data_ramp

    def trial(gap, step):
        drive = Drive(cell, corner, d=1 - con.bit, ck=1)
        # the earlier event at first, the later one a gap after it
        lead = gap if con.kind == "setup" else -gap
        t_data, t_close = (first, first + lead) if lead >= 0 else (first - lead, first)
        events = sorted([(t_close, "CK", 0, con.clock_ps), (t_data, "D", con.bit, con.data_ps)])
        for at, pin, bit, slew in events:
            drive.move(pin, at, bit, slew)
        stop = max(t_close, t_data) + max(clock_ramp, data_ramp) + SETTLE
        where = f"{con} (gap {gap * 1e12:.2f} ps)"
        t, w = simulate(cell, corner, drive, {"D": 1 - con.bit, "CK": 1}, load, stop, where,
                        folder / f"step{step}", netlist)
        start = min(t_close, t_data) - max(clock_ramp, data_ramp)
        held = level(t, w["Q"], start)
        other = level(t, w["Q_N"], start)
        swing = abs(held - other)
        if swing < 0.2:
            raise CharError(f"{where}: Q and Q_N start {swing * 1e3:.0f} mV apart, not a held value")
        end = level(t, w["Q"], stop)
        if con.kind == "setup":
            if abs(end - other) >= LOST * swing:
                return False, None
            cross = spice.crossing(t, w["Q"], (held + other) / 2, other > held, start)
            return True, None if cross is None else cross - t_data
        keep = t >= start
        return abs(end - held) < LOST * swing, float(np.max(np.abs(w["Q"][keep] - held)) / swing)

    if con.kind == "setup":
        ok, far = trial(GAP_FAR, "far")
        if not ok or far is None:
            raise CharError(f"{con}: the latch does not store D at a gap of {GAP_FAR * 1e12:.0f} ps")

        def passes(gap, step):
            ok, delay = trial(gap, step)
            return ok and delay is not None and delay <= (1 + PUSH_OUT) * far
    else:
        kept, far = trial(GAP_FAR, "far")
        if not kept:
            raise CharError(f"{con}: the latch loses its value with D moving {GAP_FAR * 1e12:.0f} ps after CK")

        def passes(gap, step):
            kept, moved = trial(gap, step)
            return kept and moved <= far + GLITCH

    low, high = GAP_LOW, GAP_HIGH
    if passes(low, "low"):
        raise CharError(f"{con}: the latch passes already at a gap of {low * 1e12:.0f} ps; widen the search")
    if not passes(high, "high"):
        raise CharError(f"{con}: the latch fails even at a gap of {high * 1e12:.0f} ps")
    for step in range(BISECTIONS):
        middle = (low + high) / 2
        if passes(middle, step):
            high = middle
        else:
            low = middle
    # to 0.01 ps, so that a gap of nothing reads 0
    return round(high, 14) + 0.0
