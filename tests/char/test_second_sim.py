import math
import os
import re
import shutil
import sys
import tempfile
import unittest
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from char import config, spice
from char.config import ROOT, CharError
from char.libparse import LibertyError, parse, table

CELL = "cml_buf"
DECK = ROOT / "benches" / "chain4.sp"
VERILOG = ROOT / "verilog" / f"{CELL}.v"
EXTRACTED = ROOT / "build" / "extracted"
WORK = ROOT / "build" / "second_sim"
CORNERS = ("typ_1p20V_25C", "slow_1p08V_125C")
# stage 3's nodes as the deck writes them, and the pin of stage 4 that each output drives
INPUTS = {"A": "v(y2)", "A_N": "v(y2n)"}
OUTPUTS = {"Y": "v(y3)", "Y_N": "v(y3n)"}
DRIVES = {"Y": "A", "Y_N": "A_N"}
SUPPLY, TAIL = "i(vchain)", "itail"
STAGE = "x3"
DELAY_LIMIT = 0.10
POWER_LIMIT = 0.05
TAIL_LIMIT = 0.01
# a level is read this long before its edge's crossing, and must have moved less than FLAT_V
# over the SPAN_S before that
LEAD_S, SPAN_S, FLAT_V = 150e-12, 100e-12, 1e-3
# a leg that moves less has not switched
SWITCHED_V = 0.1
STATES = ("A & !A_N", "!A & A_N")


class Fail(Exception):
    pass


def read(path, what):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise Fail(f"{what}: cannot read {path}: {error.strerror}") from None


def number(text, what):
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise Fail(f"{what}: '{text}' is not a number") from None
    if not math.isfinite(value):
        raise Fail(f"{what}: {text} is not finite")
    return value


def name(path):
    path = Path(path)
    return path.relative_to(ROOT) if path.is_relative_to(ROOT) else path


# liberty

def liberty(path):
    """The library group of a Liberty file whose units are the characteriser's."""
    text = read(path, "the Liberty")
    try:
        lib = parse(text, str(name(path)))
    except LibertyError as error:
        raise Fail(str(error)) from None
    units = {"time_unit": "1ns", "leakage_power_unit": "1nW", "capacitive_load_unit": ["1", "pf"]}
    for key, unit in units.items():
        if lib.get(key) != unit:
            raise Fail(f"{name(path)}: {key} is {lib.get(key)}, not {unit}")
    return lib


def grid(group, lib, what):
    """A table in seconds over input slew in seconds and load in farads."""
    try:
        i1, i2, rows = table(group, lib)
    except (LibertyError, ValueError) as error:
        raise Fail(f"{what}: {error}") from None
    for index in (i1, i2):
        if len(index) < 2 or any(b <= a for a, b in zip(index, index[1:])):
            raise Fail(f"{what}: an index is not increasing: {index}")
    return ([x * 1e-9 for x in i1], [x * 1e-12 for x in i2], [[x * 1e-9 for x in row] for row in rows])


def figures(lib):
    """cml_buf's pin capacitances, arcs from A and static power, in SI units."""
    try:
        cell = lib.one("cell", CELL)
        caps = {pin: number(cell.one("pin", pin).get("capacitance"), f"{CELL} pin {pin} capacitance") * 1e-12
                for pin in INPUTS}
        arcs, senses = {}, {}
        for out in OUTPUTS:
            timing = [t for t in cell.one("pin", out).all("timing") if t.get("related_pin") == "A"]
            if len(timing) != 1:
                raise Fail(f"{CELL} pin {out}: {len(timing)} timing groups related to A, not one")
            senses[out] = timing[0].get("timing_sense")
            for way in ("rise", "fall"):
                for kind, group in (("delay", f"cell_{way}"), ("slew", f"{way}_transition")):
                    arcs[out, way, kind] = grid(timing[0].one(group), lib, f"{CELL} A to {out} {group}")
        static = {"cell": number(cell.get("cell_leakage_power"), f"{CELL} cell_leakage_power") * 1e-9}
        for group in cell.all("leakage_power"):
            static[group.get("when")] = number(group.get("value"), f"{CELL} leakage_power {group.get('when')}") * 1e-9
    except LibertyError as error:
        raise Fail(str(error)) from None
    missing = [state for state in STATES if state not in static]
    if missing:
        raise Fail(f"{CELL}: no leakage_power when {', '.join(missing)}")
    return {"caps": caps, "arcs": arcs, "senses": senses, "static": static}


def bracket(index, x):
    k = int(np.searchsorted(index, x, side="right")) - 1
    return min(max(k, 0), len(index) - 2)


def bilinear(table_, slew, load, what):
    """The table between its grid points; a point outside the grid fails."""
    i1, i2, rows = table_
    if not (i1[0] <= slew <= i1[-1]):
        raise Fail(f"{what}: input slew {slew * 1e12:.2f} ps is outside the table, "
                   f"{i1[0] * 1e12:g} to {i1[-1] * 1e12:g} ps")
    if not (i2[0] <= load <= i2[-1]):
        raise Fail(f"{what}: load {load * 1e15:.3f} fF is outside the table, {i2[0] * 1e15:g} to {i2[-1] * 1e15:g} fF")
    r, c = bracket(i1, slew), bracket(i2, load)
    fr = (slew - i1[r]) / (i1[r + 1] - i1[r])
    fc = (load - i2[c]) / (i2[c + 1] - i2[c])
    return ((1 - fr) * (1 - fc) * rows[r][c] + fr * (1 - fc) * rows[r + 1][c]
            + (1 - fr) * fc * rows[r][c + 1] + fr * fc * rows[r + 1][c + 1])


def altered(arcs, swap=False, scale=1.0):
    """The arcs with rise and fall exchanged, or scaled: what the comparison must not pass."""
    other = {"rise": "fall", "fall": "rise"}
    out = {}
    for (pin, edge, kind), (i1, i2, rows) in arcs.items():
        source = arcs[pin, other[edge], kind] if swap else (i1, i2, rows)
        out[pin, edge, kind] = (source[0], source[1], [[x * scale for x in row] for row in source[2]])
    return out


# comparison

def within(measured, expected, limit):
    if not math.isfinite(expected) or expected <= 0:
        raise Fail(f"the Liberty's figure {expected:.4g} is not positive")
    return math.isfinite(measured) and abs(measured - expected) <= limit * expected


def expected(arcs, events, loads, kind):
    """The Liberty's figure of every measured output edge, at its event's input slew and its load."""
    found = {}
    for event in events:
        for out, (edge, _, _) in event.outputs.items():
            found[out, edge] = bilinear(arcs[out, edge, kind], event.slew, loads[out],
                                        f"{CELL} A to {out} {kind} {edge}")
    return found


def judge(measured, liberty_, limit, what):
    """Every figure that lies outside the limit around the Liberty's, as a sentence."""
    if set(measured) != set(liberty_):
        raise Fail(f"{what}: measured {sorted(measured)}, the Liberty has {sorted(liberty_)}")
    misses = []
    for key in sorted(measured):
        if not within(measured[key], liberty_[key], limit):
            misses.append(f"{what} {' '.join(key)}: measured {measured[key] * 1e12:.2f} ps, "
                          f"the Liberty {liberty_[key] * 1e12:.2f} ps, beyond {limit:.0%}")
    return misses


def senses(fig, events):
    """Outputs whose edge does not follow A as the Liberty's timing sense says."""
    misses = []
    for event in events:
        for out, (edge, _, _) in event.outputs.items():
            follows = {"positive_unate": event.sense, "negative_unate": "fall" if event.sense == "rise" else "rise"}
            if fig["senses"].get(out) not in follows:
                misses.append(f"{out}: timing sense {fig['senses'].get(out)} is not a unate sense")
            elif follows[fig["senses"][out]] != edge:
                misses.append(f"{out} goes {edge} when A goes {event.sense}, against {fig['senses'][out]}")
    return misses


# waves

@dataclass
class Event:
    sense: str
    cross: float
    legs: dict
    slew: float
    outputs: dict


def columns(deck):
    lines = re.findall(r"^\s*wrdata\s+\S+\s+(.*)$", deck, re.M | re.I)
    if len(lines) != 1:
        raise Fail(f"{DECK.name}: {len(lines)} wrdata lines, not one")
    names = lines[0].split()
    for wanted in [*INPUTS.values(), *OUTPUTS.values(), SUPPLY, TAIL]:
        if wanted not in names:
            raise Fail(f"{DECK.name}: the wrdata line does not write {wanted}")
    return names


def waves(data, names):
    # wr_singlescale writes the time once, then one column a vector
    if data.ndim != 2 or data.shape[1] != 1 + len(names):
        raise Fail(f"the waves hold {data.shape[1] if data.ndim == 2 else 'no'} columns, not {1 + len(names)}")
    t = data[:, 0]
    if len(t) < 3 or np.any(np.diff(t) <= 0) or not np.isfinite(data).all():
        raise Fail("the waves' time is not increasing, or a value is not a number")
    return t, {n: data[:, 1 + k] for k, n in enumerate(names)}


def level(t, v, at, what):
    """v at `at`, which must have settled over the span before it."""
    if at - SPAN_S < t[0] or at > t[-1]:
        raise Fail(f"{what}: no settled span before {at * 1e12:.1f} ps within the run")
    window = v[(t >= at - SPAN_S) & (t <= at)]
    if window.max() - window.min() > FLAT_V:
        raise Fail(f"{what}: not settled, it moves {(window.max() - window.min()) * 1e3:.2f} mV "
                   f"in the {SPAN_S * 1e12:.0f} ps before {at * 1e12:.1f} ps")
    return float(np.interp(at, t, v))


def crossing(t, v, value, rising, after, what):
    found = spice.crossing(t, v, value, rising, after)
    if found is None:
        raise Fail(f"{what}: never crosses {value:.4f} V {'rising' if rising else 'falling'} "
                   f"after {after * 1e12:.1f} ps")
    return found


def edge_times(t, v, before_at, after_at, what):
    """(rising, 50 % time, 20 % to 80 % time) of a leg between its settled levels."""
    before = level(t, v, before_at, f"{what} before its edge")
    after = level(t, v, after_at, f"{what} after its edge")
    if abs(after - before) < SWITCHED_V:
        raise Fail(f"{what}: moves {abs(after - before) * 1e3:.1f} mV, less than {SWITCHED_V * 1e3:.0f} mV, "
                   "and has not switched")
    rising = after > before
    low, high = sorted((before, after))
    times = [crossing(t, v, low + (high - low) * share, rising, before_at, f"{what} at {share:.0%}")
             for share in (0.5, 0.2, 0.8)]
    return rising, times[0], abs(times[2] - times[1])


def measure(t, w):
    """Stage 3's two events and its supply and tail current in each settled state."""
    difference = w[INPUTS["A"]] - w[INPUTS["A_N"]]
    crossings = sorted((crossing(t, difference, 0.0, rising, t[0], "A - A_N of stage 3"), sense)
                       for rising, sense in ((True, "rise"), (False, "fall")))
    reads = [crossings[0][0] - LEAD_S, crossings[1][0] - LEAD_S, float(t[-1])]
    events = []
    for k, (cross, sense) in enumerate(crossings):
        before_at, after_at = reads[k], reads[k + 1]
        legs = {}
        for pin, node in INPUTS.items():
            rising, _, slew = edge_times(t, w[node], before_at, after_at, f"stage 3's {pin}")
            if rising != ((sense == "rise") == (pin == "A")):
                raise Fail(f"stage 3's {pin} moves against A - A_N at its {sense}")
            legs[pin] = slew
        outputs = {}
        for out, node in OUTPUTS.items():
            rising, t50, slew = edge_times(t, w[node], before_at, after_at, f"stage 3's {out}")
            outputs[out] = ("rise" if rising else "fall", t50 - cross, slew)
        # the pair switches on A - A_N, which both legs move, and the Liberty ramps both legs alike
        events.append(Event(sense, cross, legs, sum(legs.values()) / len(legs), outputs))
    static = {}
    for at in reads:
        a, a_n = (level(t, w[INPUTS[pin]], at, f"stage 3's {pin}") for pin in INPUTS)
        state = STATES[0] if a > a_n else STATES[1]
        static.setdefault(state, []).append((-float(np.interp(at, t, w[SUPPLY])), float(np.interp(at, t, w[TAIL]))))
    if set(static) != set(STATES):
        raise Fail(f"stage 3 settles only in {', '.join(static)}")
    return events, {state: tuple(np.mean(values, axis=0)) for state, values in static.items()}


# deck and run

def stages(deck):
    count = len(re.findall(rf"^\s*X\w+\s.*\s{CELL}\s*$", deck, re.M | re.I))
    if count < 4:
        raise Fail(f"{DECK.name}: {count} {CELL} instances, fewer than the chain of four and its load")
    return count


def gated(netlist, gate):
    """The devices of the netlist's cml_buf whose gate is `gate`."""
    found, inside = set(), False
    for line in netlist.splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            inside = words[1] == CELL
        elif words[0].lower() == ".ends":
            inside = False
        elif inside and len(words) > 5 and words[5] == "sg13_lv_nmos" and words[2] == gate:
            found.add(words[0].lower())
    return found


def check_deck(deck, fixture, netlist):
    """The deck's fixture is the configuration's, and its tail is every VBN device of the netlist."""
    lines = {" ".join(line.split()).lower() for line in deck.splitlines()}
    for line in fixture.strip().splitlines():
        if " ".join(line.split()).lower() not in lines:
            raise Fail(f"{DECK.name}: the fixture line '{line.strip()}' of signoff/cml.toml is not in the deck")
    summed = re.findall(r"^\s*let\s+itail\s*=(.*)$", deck, re.M | re.I)
    if len(summed) != 1:
        raise Fail(f"{DECK.name}: {len(summed)} 'let itail' lines, not one")
    named = set(re.findall(rf"@n\.{STAGE}\.(\w+)\.nsg13_lv_nmos\[ids\]", summed[0], re.I))
    tail = gated(netlist, "VBN")
    if not tail or named != tail:
        raise Fail(f"{DECK.name}: itail sums {sorted(named)}, the extracted {CELL}'s VBN devices are {sorted(tail)}")


def prepare(folder, corner, pdk_root, extracted):
    netlist = Path(extracted) / f"{CELL}.spice"
    if not netlist.is_file():
        raise Fail(f"no extracted netlist {name(netlist)} (signoff extract signoff/cml.toml {CELL})")
    spice.prepare(folder, pdk_root)
    (folder / "corner.inc").write_text(corner.header(pdk_root) + "\n")
    shutil.copy(netlist, folder / f"{CELL}.spice")
    return netlist.read_text()


def simulate(folder, deck, where):
    try:
        return spice.run(folder, deck, where)
    except CharError as error:
        raise Fail(str(error)) from None
    except (OSError, ValueError) as error:
        raise Fail(f"{where}: {error}") from None


@dataclass
class Result:
    corner: object
    fig: dict
    events: list
    static: dict
    stages: int

    def loads(self):
        # stage 3's output wiring is in its own extracted netlist, as it was when the Liberty was
        # measured, and stage 4's input wiring is in the pin capacitance, so the load is that alone
        return {out: self.fig["caps"][pin] for out, pin in DRIVES.items()}

    def measured(self, kind):
        k = {"delay": 1, "slew": 2}[kind]
        return {(out, found[0]): found[k] for event in self.events for out, found in event.outputs.items()}

    def liberty(self, kind, arcs=None):
        return expected(arcs or self.fig["arcs"], self.events, self.loads(), kind)

    def power(self):
        """Per state: (the chain's supply current a stage, stage 3's tail current)."""
        return {state: (supply / self.stages, tail) for state, (supply, tail) in self.static.items()}


def corner_run(corner_name, pdk_root, extracted=EXTRACTED, work=WORK):
    cfg, corners = config.load()
    if corner_name not in corners:
        raise Fail(f"signoff/cml.toml: no corner {corner_name}")
    fig = figures(liberty(ROOT / "lib" / f"cml_{corner_name}.lib"))
    deck = read(DECK, "the bench")
    count = stages(deck)
    names = columns(deck)
    netlist = prepare(work / corner_name, corners[corner_name], pdk_root, extracted)
    check_deck(deck, cfg.get("library", {}).get("fixture", ""), netlist)
    data = simulate(work / corner_name, deck, f"{DECK.name} at {corner_name}")
    events, static = measure(*waves(data, names))
    return Result(corners[corner_name], fig, events, static, count)


def report(results):
    lines = [f"stage 3 of benches/{DECK.name} against lib/cml_CORNER.lib, {CELL} arcs from A",
             f"{'corner':<16} {'figure':<14} {'A slew':>8} {'A_N slew':>8} {'mean':>8} {'load':>7} "
             f"{'measured':>9} {'liberty':>9} {'off':>7} {'swapped':>8}  judged",
             f"{'':<16} {'':<14} {'ps':>8} {'ps':>8} {'ps':>8} {'fF':>7} {'ps':>9} {'ps':>9}"]
    for r in results:
        loads = r.loads()
        for kind, limit in (("delay", DELAY_LIMIT), ("slew", None)):
            measured, listed = r.measured(kind), r.liberty(kind)
            swapped = r.liberty(kind, altered(r.fig["arcs"], swap=True))
            for event in r.events:
                for out, (edge, _, _) in event.outputs.items():
                    key = (out, edge)
                    lines.append(
                        f"{r.corner.name:<16} {f'{out} {edge} {kind}':<14} {event.legs['A'] * 1e12:>8.2f} "
                        f"{event.legs['A_N'] * 1e12:>8.2f} {event.slew * 1e12:>8.2f} {loads[out] * 1e15:>7.3f} "
                        f"{measured[key] * 1e12:>9.2f} {listed[key] * 1e12:>9.2f} "
                        f"{measured[key] / listed[key] - 1:>+7.1%} {measured[key] / swapped[key] - 1:>+8.1%}  "
                        f"{f'within {limit:.0%}' if limit else 'no'}")
    lines += ["",
              f"{'corner':<16} {'state':<10} {'power':>8} {'liberty':>8} {'off':>7}  "
              f"{'supply a stage':>14} {'stage 3 tail':>12} {'off':>7}",
              f"{'':<16} {'':<10} {'uW':>8} {'uW':>8} {'':>7}  {'uA':>14} {'uA':>12}"]
    for r in results:
        power = r.power()
        for state in STATES:
            current, tail = power[state]
            watts, listed = current * r.corner.vdd, r.fig["static"][state]
            lines.append(f"{r.corner.name:<16} {state:<10} {watts * 1e6:>8.2f} {listed * 1e6:>8.2f} "
                         f"{watts / listed - 1:>+7.2%}  {current * 1e6:>14.2f} {tail * 1e6:>12.2f} "
                         f"{current / tail - 1:>+7.2%}")
        mean, listed = static_mean(r), r.fig["static"]["cell"]
        lines.append(f"{r.corner.name:<16} {'mean':<10} {mean * 1e6:>8.2f} {listed * 1e6:>8.2f} "
                     f"{mean / listed - 1:>+7.2%}")
    lines.append(f"judged: power within {POWER_LIMIT:.0%} of the Liberty's leakage_power and cell_leakage_power, "
                 f"supply a stage within {TAIL_LIMIT:.0%} of stage 3's tail devices")
    return lines


def static_mean(result):
    return sum(current for current, _ in result.power().values()) / len(STATES) * result.corner.vdd


# verilog

def specify(text, where):
    """The claimed slew and load, in ps and fF, and each arc's sense and rise and fall triplets."""
    claim = re.search(r"^//.*at input slew ([0-9.]+) ps, load ([0-9.]+) fF", text, re.M)
    if not claim:
        raise Fail(f"{where}: no line that claims the specify delays' input slew and load")
    block = re.findall(r"^\s*specify\s*$(.*?)^\s*endspecify\s*$", text, re.M | re.S)
    if len(block) != 1:
        raise Fail(f"{where}: {len(block)} specify blocks, not one")
    arcs = {}
    for line in block[0].splitlines():
        if not line.strip():
            continue
        m = re.fullmatch(r"\s*\((\w+) ([+-]?)=> (\w+)\) = \(([^,()]+), ([^,()]+)\);\s*", line)
        if not m:
            raise Fail(f"{where}: garbled specify line: {line.strip()}")
        triplets = [m[k].strip().split(":") for k in (4, 5)]
        if any(len(x) != 3 for x in triplets):
            raise Fail(f"{where}: not a min:typ:max triplet: {line.strip()}")
        for x in triplets:
            for value in x:
                number(value, f"{where}: {line.strip()}")
        if (m[1], m[3]) in arcs:
            raise Fail(f"{where}: the arc {m[1]} to {m[3]} is given twice")
        arcs[m[1], m[3]] = (m[2], *triplets)
    return number(claim[1], where), number(claim[2], where), arcs


def grid_value(group, lib, slew_ps, load_ff, what):
    i1, i2, rows = table(group, lib)
    r = [k for k, x in enumerate(i1) if math.isclose(x * 1e3, slew_ps, rel_tol=1e-9)]
    c = [k for k, x in enumerate(i2) if math.isclose(x * 1e3, load_ff, rel_tol=1e-9)]
    if not r or not c:
        raise Fail(f"{what}: {slew_ps:g} ps, {load_ff:g} fF is not a grid point of the table")
    return rows[r[0]][c[0]] * 1e3


def specify_misses(text, typical, slow, where):
    """Every specify triplet whose digits are not the Liberty's at the claimed point."""
    slew_ps, load_ff, arcs = specify(text, where)
    misses, seen = [], set()
    try:
        cells = [lib.one("cell", CELL) for lib in (typical, slow)]
        for out in OUTPUTS:
            pins = [cell.one("pin", out) for cell in cells]
            for timing in pins[0].all("timing"):
                related = timing.get("related_pin")
                slow_timing = [t for t in pins[1].all("timing") if t.get("related_pin") == related]
                if len(slow_timing) != 1:
                    raise Fail(f"the slow Liberty has {len(slow_timing)} arcs {related} to {out}, not one")
                sign = {"positive_unate": "+", "negative_unate": "-"}.get(timing.get("timing_sense"))
                seen.add((related, out))
                if (related, out) not in arcs:
                    misses.append(f"{where}: no specify line for {related} to {out}")
                    continue
                given = arcs[related, out]
                if given[0] and given[0] != sign:
                    misses.append(f"{where}: {related} to {out} is '{given[0]}', the Liberty's sense is "
                                  f"{timing.get('timing_sense')}")
                for k, group in ((1, "cell_rise"), (2, "cell_fall")):
                    arc = f"{related} to {out} {group}"
                    typ = grid_value(timing.one(group), typical, slew_ps, load_ff, f"typical {arc}")
                    worst = grid_value(slow_timing[0].one(group), slow, slew_ps, load_ff, f"slow {arc}")
                    want = [f"{typ:.1f}", f"{typ:.1f}", f"{worst:.1f}"]
                    if given[k] != want:
                        misses.append(f"{where}: {related} to {out} {group} is {':'.join(given[k])}, "
                                      f"the Liberty's {':'.join(want)}")
    except LibertyError as error:
        raise Fail(str(error)) from None
    extra = sorted(set(arcs) - seen)
    if extra:
        misses.append(f"{where}: arcs the Liberty lacks: {extra}")
    return misses


# tests

class SecondSimulation(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        pdk_root = os.environ.get("PDK_ROOT")
        if not pdk_root:
            raise Fail("PDK_ROOT is not set")
        # two ngspice runs at once, one thread each
        with ThreadPoolExecutor(max_workers=2) as pool:
            runs = [pool.submit(corner_run, c, pdk_root) for c in CORNERS]
            cls.results = [run.result() for run in runs]
        print("\n" + "\n".join(report(cls.results)), file=sys.stderr)

    def test_delays_within_limit(self):
        misses = []
        for r in self.results:
            misses += judge(r.measured("delay"), r.liberty("delay"), DELAY_LIMIT, r.corner.name)
        self.assertEqual([], misses)

    def test_edges_follow_the_timing_sense(self):
        for r in self.results:
            self.assertEqual([], senses(r.fig, r.events), r.corner.name)

    def test_swapped_or_scaled_liberty_is_caught(self):
        for r in self.results:
            measured = r.measured("delay")
            for what, arcs in (("swapped", altered(r.fig["arcs"], swap=True)),
                               ("doubled", altered(r.fig["arcs"], scale=2.0)),
                               ("halved", altered(r.fig["arcs"], scale=0.5))):
                with self.subTest(corner=r.corner.name, liberty=what):
                    misses = judge(measured, r.liberty("delay", arcs), DELAY_LIMIT, r.corner.name)
                    self.assertEqual(len(misses), len(measured))

    def test_static_power_within_limit(self):
        for r in self.results:
            for state, (current, _) in r.power().items():
                with self.subTest(corner=r.corner.name, state=state):
                    watts, listed = current * r.corner.vdd, r.fig["static"][state]
                    self.assertTrue(within(watts, listed, POWER_LIMIT), f"{watts:.5g} W, the Liberty {listed:.5g} W")
            with self.subTest(corner=r.corner.name, state="cell"):
                watts, listed = static_mean(r), r.fig["static"]["cell"]
                self.assertTrue(within(watts, listed, POWER_LIMIT), f"{watts:.5g} W, the Liberty {listed:.5g} W")

    def test_supply_current_is_the_tail_current(self):
        for r in self.results:
            for state, (current, tail) in r.power().items():
                with self.subTest(corner=r.corner.name, state=state):
                    self.assertTrue(within(current, tail, TAIL_LIMIT), f"{current:.5g} A a stage, tail {tail:.5g} A")


class Specify(unittest.TestCase):
    def test_specify_delays_are_the_liberty_digits(self):
        typical, slow = (liberty(ROOT / "lib" / f"cml_{c}.lib") for c in CORNERS)
        self.assertEqual([], specify_misses(read(VERILOG, "the model"), typical, slow, str(name(VERILOG))))


class Comparison(unittest.TestCase):
    def test_within_just_inside_and_past_either_side(self):
        for limit in (DELAY_LIMIT, POWER_LIMIT, TAIL_LIMIT):
            self.assertTrue(within(1 + limit * 0.99, 1.0, limit))
            self.assertTrue(within(1 - limit * 0.99, 1.0, limit))
            self.assertFalse(within(1 + limit * 1.01, 1.0, limit))
            self.assertFalse(within(1 - limit * 1.01, 1.0, limit))

    def test_not_a_number_fails(self):
        self.assertFalse(within(float("nan"), 1.0, DELAY_LIMIT))
        with self.assertRaises(Fail):
            within(1.0, 0.0, DELAY_LIMIT)
        with self.assertRaises(Fail):
            within(1.0, float("nan"), DELAY_LIMIT)

    def test_judge_names_each_miss(self):
        liberty_ = {("Y", "rise"): 20e-12, ("Y", "fall"): 25e-12}
        self.assertEqual([], judge({("Y", "rise"): 21e-12, ("Y", "fall"): 24e-12}, liberty_, DELAY_LIMIT, "t"))
        misses = judge({("Y", "rise"): 25e-12, ("Y", "fall"): 20e-12}, liberty_, DELAY_LIMIT, "t")
        self.assertEqual(2, len(misses))
        self.assertIn("Y fall", misses[0])
        self.assertIn("Y rise", misses[1])

    def test_judge_fails_on_other_edges(self):
        with self.assertRaises(Fail):
            judge({("Y", "rise"): 1.0}, {("Y", "fall"): 1.0}, DELAY_LIMIT, "t")

    def test_altered_swaps_and_scales(self):
        arcs = {("Y", "rise", "delay"): ([0, 1], [0, 1], [[1, 2], [3, 4]]),
                ("Y", "fall", "delay"): ([0, 1], [0, 1], [[5, 6], [7, 8]])}
        self.assertEqual([[5, 6], [7, 8]], altered(arcs, swap=True)["Y", "rise", "delay"][2])
        self.assertEqual([[2, 4], [6, 8]], altered(arcs, scale=2.0)["Y", "rise", "delay"][2])


class Interpolation(unittest.TestCase):
    TABLE = ([10e-12, 50e-12, 150e-12], [1e-15, 5e-15], [[1.0, 3.0], [5.0, 7.0], [2.0, 0.0]])

    def test_grid_points_are_the_table(self):
        i1, i2, rows = self.TABLE
        for r, slew in enumerate(i1):
            for c, load in enumerate(i2):
                self.assertAlmostEqual(rows[r][c], bilinear(self.TABLE, slew, load, "t"))

    def test_between_points_rising_and_falling(self):
        self.assertAlmostEqual(4.0, bilinear(self.TABLE, 30e-12, 3e-15, "t"))
        self.assertAlmostEqual(3.5, bilinear(self.TABLE, 100e-12, 3e-15, "t"))
        self.assertAlmostEqual(1.5, bilinear(self.TABLE, 10e-12, 2e-15, "t"))

    def test_just_outside_the_grid_fails(self):
        for slew, load in ((9.9e-12, 2e-15), (150.1e-12, 2e-15), (20e-12, 0.99e-15), (20e-12, 5.01e-15)):
            with self.assertRaises(Fail):
                bilinear(self.TABLE, slew, load, "t")


def tanh_edge(t, at, low, high, rising, tau=10e-12):
    step = np.tanh((t - at) / tau)
    return (low + high) / 2 + (high - low) / 2 * (step if rising else -step)


class Waves(unittest.TestCase):
    T = np.arange(0, 2.3e-9, 0.5e-12)

    def test_edge_of_either_sense(self):
        for rising in (True, False):
            v = tanh_edge(self.T, 0.5e-9, 0.8, 1.2, rising)
            found = edge_times(self.T, v, 0.3e-9, 1.0e-9, "t")
            self.assertEqual(rising, found[0])
            self.assertAlmostEqual(0.5e-9, found[1], delta=0.01e-12)
            self.assertAlmostEqual(2 * 10e-12 * math.atanh(0.6), found[2], delta=0.01e-12)

    def test_flat_leg_fails(self):
        with self.assertRaisesRegex(Fail, "has not switched"):
            edge_times(self.T, np.full_like(self.T, 1.0), 0.3e-9, 1.0e-9, "t")

    def test_never_crossing_fails(self):
        with self.assertRaisesRegex(Fail, "never crosses"):
            crossing(self.T, np.full_like(self.T, 1.0), 1.1, True, 0.0, "t")
        v = tanh_edge(self.T, 0.5e-9, 0.8, 1.2, True)
        with self.assertRaisesRegex(Fail, "never crosses"):
            crossing(self.T, v, 1.0, False, 0.0, "t")

    def test_unsettled_level_fails(self):
        ramp = 0.8 + self.T / 2.3e-9 * 0.4
        with self.assertRaisesRegex(Fail, "not settled"):
            level(self.T, ramp, 1e-9, "t")
        with self.assertRaisesRegex(Fail, "settled span"):
            level(self.T, ramp, 50e-12, "t")

    def chain(self, delays=(20e-12, 25e-12), output=True, fall_first=False):
        t = self.T
        rise, fall = 0.4e-9, 1.4e-9

        def pulse(at_rise, at_fall, high_first):
            up = tanh_edge(t, at_rise, 0.0, 1.0, True) * tanh_edge(t, at_fall, 0.0, 1.0, False)
            return 0.78 + 0.42 * (1 - up if high_first else up)

        a, a_n = pulse(rise, fall, False), pulse(rise, fall, True)
        y = pulse(rise + delays[0], fall + delays[1], False) if output else np.full_like(t, 1.2)
        y_n = pulse(rise + delays[1], fall + delays[0], True)
        if fall_first:
            a, a_n, y, y_n = a_n, a, y_n, y
        state = a > a_n
        supply = np.where(state, -0.9e-3, -0.8e-3)
        tail = np.where(state, 0.18e-3, 0.16e-3)
        names = [INPUTS["A"], INPUTS["A_N"], OUTPUTS["Y"], OUTPUTS["Y_N"], SUPPLY, TAIL]
        return np.column_stack([t, a, a_n, y, y_n, supply, tail]), names

    def test_measure_reads_both_events(self):
        data, names = self.chain()
        events, static = measure(*waves(data, names))
        self.assertEqual(["rise", "fall"], [e.sense for e in events])
        self.assertEqual(("rise", "fall"), (events[0].outputs["Y"][0], events[0].outputs["Y_N"][0]))
        self.assertAlmostEqual(20e-12, events[0].outputs["Y"][1], delta=0.05e-12)
        self.assertAlmostEqual(25e-12, events[0].outputs["Y_N"][1], delta=0.05e-12)
        self.assertAlmostEqual(25e-12, events[1].outputs["Y"][1], delta=0.05e-12)
        self.assertAlmostEqual(20e-12, events[1].outputs["Y_N"][1], delta=0.05e-12)
        self.assertAlmostEqual(0.9e-3, static["A & !A_N"][0])
        self.assertAlmostEqual(0.8e-3, static["!A & A_N"][0])
        self.assertAlmostEqual(0.16e-3, static["!A & A_N"][1])

    def test_measure_reads_a_fall_first(self):
        data, names = self.chain(fall_first=True)
        events, static = measure(*waves(data, names))
        self.assertEqual(["fall", "rise"], [e.sense for e in events])
        self.assertEqual(("fall", "rise"), (events[0].outputs["Y"][0], events[0].outputs["Y_N"][0]))
        self.assertAlmostEqual(25e-12, events[0].outputs["Y"][1], delta=0.05e-12)
        self.assertAlmostEqual(20e-12, events[0].outputs["Y_N"][1], delta=0.05e-12)
        self.assertAlmostEqual(20e-12, events[1].outputs["Y"][1], delta=0.05e-12)
        self.assertAlmostEqual(0.9e-3, static["A & !A_N"][0])
        self.assertAlmostEqual(0.8e-3, static["!A & A_N"][0])

    def test_measure_fails_on_an_output_that_never_switches(self):
        data, names = self.chain(output=False)
        with self.assertRaisesRegex(Fail, "stage 3's Y: moves"):
            measure(*waves(data, names))

    def test_garbled_waves_fail(self):
        data, names = self.chain()
        with self.assertRaises(Fail):
            waves(data[:, :-1], names)
        bad = data.copy()
        bad[10, 3] = np.nan
        with self.assertRaises(Fail):
            waves(bad, names)

    def test_deck_writes_the_columns(self):
        self.assertEqual(TAIL, columns(read(DECK, "the bench"))[-1])
        with self.assertRaises(Fail):
            columns("title\n.control\ntran 1p 1n\n.endc\n")
        with self.assertRaises(Fail):
            columns("title\nwrdata wave.txt v(y2) v(y2n)\n")


class Inputs(unittest.TestCase):
    def setUp(self):
        self.folder = Path(tempfile.mkdtemp(prefix="second_sim_"))

    def tearDown(self):
        shutil.rmtree(self.folder, ignore_errors=True)

    def lib_text(self):
        return read(ROOT / "lib" / f"cml_{CORNERS[0]}.lib", "the Liberty")

    def test_missing_liberty_fails(self):
        with self.assertRaisesRegex(Fail, "cannot read"):
            liberty(self.folder / "cml_nokit.lib")

    def test_garbled_liberty_fails(self):
        path = self.folder / "cut.lib"
        text = self.lib_text()
        for broken in (text[: len(text) // 2], text.replace('time_unit : "1ns"', 'time_unit : "1ps"'),
                       text.replace("cell (cml_buf)", "cell (nokit_buf)")):
            path.write_text(broken)
            with self.assertRaises(Fail):
                figures(liberty(path))

    def test_liberty_without_a_pin_capacitance_fails(self):
        path = self.folder / "nocap.lib"
        path.write_text(re.sub(r"(pin \(A\) \{[^}]*?)capacitance : [0-9.e-]+;", r"\1", self.lib_text(), count=1))
        with self.assertRaisesRegex(Fail, "capacitance"):
            figures(liberty(path))

    def test_missing_netlist_fails(self):
        corner = config.Corner("typ_1p20V_25C", "tt", 1.2, 25)
        with self.assertRaisesRegex(Fail, "no extracted netlist"):
            prepare(self.folder / "run", corner, self.folder, self.folder / "empty")

    def test_deck_fixture_and_tail_are_checked(self):
        deck = read(DECK, "the bench")
        netlist = "".join([".subckt cml_buf A A_N Y Y_N VDD VSS VBN VTEST VDET\n",
                           "X1 Y_N A tail VSS sg13_lv_nmos w=1.55u l=0.13u\n",
                           *(f"X{k} tail VBN VSS VSS sg13_lv_nmos w=1.55u l=0.26u\n" for k in (5, 6, 8, 9)),
                           ".ends cml_buf\n"])
        fixture = config.load()[0]["library"]["fixture"]
        check_deck(deck, fixture, netlist)
        with self.assertRaisesRegex(Fail, "fixture"):
            check_deck(deck, fixture.replace("47u", "94u"), netlist)
        with self.assertRaisesRegex(Fail, "VBN devices"):
            check_deck(deck, fixture, netlist.replace("X9 ", "X19 "))
        with self.assertRaisesRegex(Fail, "VBN devices"):
            check_deck(deck, fixture, netlist.replace(" VBN ", " VTEST "))

    def test_verilog_checks(self):
        typical, slow = (liberty(ROOT / "lib" / f"cml_{c}.lib") for c in CORNERS)
        text = read(VERILOG, "the model")
        self.assertEqual([], specify_misses(text, typical, slow, "t"))
        first = re.search(r"= \((\d+\.\d):", text)
        changed = f"{float(first[1]) + 0.1:.1f}"
        self.assertEqual(1, len(specify_misses(text.replace(first[0], f"= ({changed}:", 1), typical, slow, "t")))
        swapped = re.sub(r"= \(([^,\n]+), ([^)\n]+)\);", r"= (\2, \1);", text)
        misses = specify_misses(swapped, typical, slow, "t")
        rise_fall_equal = all(given[1] == given[2] for given in specify(text, "t")[2].values())
        self.assertEqual(rise_fall_equal, misses == [])
        dropped = "\n".join(line for line in text.splitlines() if "(A_N => Y)" not in line)
        self.assertEqual(1, len(specify_misses(dropped, typical, slow, "t")))
        broken = (text.replace("=>", "->", 1), re.sub(r"(\d):(\d)", r"\1;\2", text, count=1),
                  text.replace("load 10 fF", ""), text.replace("endspecify", ""))
        for garbled in broken:
            with self.assertRaises(Fail):
                specify_misses(garbled, typical, slow, "t")
        with self.assertRaisesRegex(Fail, "cannot read"):
            read(self.folder / "nokit.v", "the model")


class Ngspice(unittest.TestCase):
    def test_a_failed_run_fails(self):
        pdk_root = os.environ.get("PDK_ROOT")
        if not pdk_root:
            raise Fail("PDK_ROOT is not set")
        folder = WORK / "failed"
        corner = config.Corner("typ_1p20V_25C", "tt", 1.2, 25)
        with tempfile.TemporaryDirectory() as extracted:
            (Path(extracted) / f"{CELL}.spice").write_text(".subckt cml_buf A A_N\n.ends cml_buf\n")
            prepare(folder, corner, pdk_root, extracted)
            with self.assertRaises(Fail) as caught:
                simulate(folder, read(DECK, "the bench"), "the failed run")
        self.assertIn("the failed run", str(caught.exception))


if __name__ == "__main__":
    unittest.main()
