import argparse
import re
import sys
from pathlib import Path

if __package__ in (None, ""):
    sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
    __package__ = "char"

from .libparse import LibertyError, parse, table  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
TYPICAL, SLOW = "lib/cml_typ_1p20V_25C.lib", "lib/cml_slow_1p08V_125C.lib"
# the specify delays' point, a grid point of every table
SLEW_NS, LOAD_PF = 0.025, 0.01
SUPPLIES = {"VDD", "VSS"}


def point(group, lib, second=LOAD_PF):
    """The table's value at the stated slew and load (or slew and slew), in ps; a grid point."""
    i1, i2, rows = table(group, lib)
    if SLEW_NS not in i1 or second not in i2:
        raise LibertyError(f"{group.kind}: {SLEW_NS} ns, {second} is not a grid point")
    return rows[i1.index(SLEW_NS)][i2.index(second)] * 1e3


def ports(cell):
    pins = [p for p in cell.all("pin")]
    return [(p.name, p.get("direction")) for p in pins if p.name not in SUPPLIES]


def expression(function):
    """A Liberty function in Verilog operators."""
    return function.replace("!", "~")


def legal_of(cell, among=None):
    """Each input pair's legs differ; the expression is X or 0 where one does not."""
    pairs = {}
    for pin in cell.all("pin"):
        if pin.get("direction") == "input" and pin.get("complementary_pin"):
            if among is None or pin.name in among:
                pairs[pin.name] = pin.get("complementary_pin")
    return " && ".join(f"({a} ^ {b}) === 1'b1" for a, b in pairs.items() if a < b) or "1'b1"


def triple(typ_value, slow_value):
    return f"{typ_value:.1f}:{typ_value:.1f}:{slow_value:.1f}"


def latch_body(cell, cell_slow, typ, slow):
    """A level-sensitive latch on the pairs, X where the clock or data pair is illegal."""
    group = cell.one("latch")
    names = group.name.split(",")
    enable, data = expression(group.get("enable")), expression(group.get("data_in"))
    words = lambda text: set(re.findall(r"\w+", text))
    clocked, fed = legal_of(cell, words(enable)), legal_of(cell, words(data))
    lines = [f"  reg {names[0]};",
             "  always @*",
             f"    if (({clocked}) && ({enable}) === 1'b1)",
             f"      {names[0]} = ({fed}) ? {data} : 1'bx;",
             f"    else if (!({clocked}) || ({enable}) !== 1'b0)",
             f"      {names[0]} = 1'bx;"]
    for out in cell.all("pin"):
        if out.get("direction") == "output" and out.get("function"):
            function = out.get("function").replace(names[1], "!" + names[0]) if len(names) > 1 else out.get("function")
            lines.append(f"  assign {out.name} = {expression(function)};")
    arcs = []
    for out in cell.all("pin"):
        if out.get("direction") != "output":
            continue
        slow_pin = cell_slow.one("pin", out.name)
        for timing in out.all("timing"):
            related, kind = timing.get("related_pin"), timing.get("timing_type", "combinational")
            other = next(t for t in slow_pin.all("timing") if t.get("related_pin") == related and t.get("timing_type", "combinational") == kind)
            rise = triple(point(timing.one("cell_rise"), typ), point(other.one("cell_rise"), slow))
            fall = triple(point(timing.one("cell_fall"), typ), point(other.one("cell_fall"), slow))
            if kind == "combinational":
                arcs.append(f"    ({related} => {out.name}) = ({rise}, {fall});")
            elif kind in ("rising_edge", "falling_edge"):
                edge = "posedge" if kind == "rising_edge" else "negedge"
                arcs.append(f"    ({edge} {related} => ({out.name} : {names[0]})) = ({rise}, {fall});")
    for pin in cell.all("pin"):
        if pin.get("direction") != "input":
            continue
        slow_pin = cell_slow.one("pin", pin.name)
        found = {}
        for timing in pin.all("timing"):
            kind = timing.get("timing_type", "")
            if not kind.startswith(("setup_", "hold_")):
                continue
            other = next(t for t in slow_pin.all("timing") if t.get("related_pin") == timing.get("related_pin") and t.get("timing_type") == kind)
            clock_edge = "negedge" if kind.endswith("falling") else "posedge"
            for data_edge, name in (("posedge", "rise_constraint"), ("negedge", "fall_constraint")):
                found.setdefault((timing.get("related_pin"), clock_edge, data_edge), {})[kind.split("_")[0]] = triple(
                    point(timing.one(name), typ, SLEW_NS), point(other.one(name), slow, SLEW_NS))
        for (clock, clock_edge, data_edge), limits in found.items():
            if set(limits) != {"setup", "hold"}:
                raise LibertyError(f"{cell.name}: {pin.name} has {', '.join(limits)} against {clock} but not both")
            arcs.append(f"    $setuphold({clock_edge} {clock}, {data_edge} {pin.name}, {limits['setup']}, {limits['hold']});")
    return lines, arcs


def gate_body(cell, cell_slow, typ, slow):
    """Combinational outputs, X where an input pair is illegal, and their delays."""
    lines, arcs = [], []
    outputs = [p for p in cell.all("pin") if p.get("direction") == "output" and p.get("function")]
    for out in outputs:
        lines.append(f"  assign {out.name} = ({legal_of(cell)}) ? {expression(out.get('function'))} : 1'bx;")
    for out in outputs:
        slow_pin = cell_slow.one("pin", out.name)
        for timing in out.all("timing"):
            related = timing.get("related_pin")
            slow_timing = next(t for t in slow_pin.all("timing") if t.get("related_pin") == related)
            rise = triple(point(timing.one("cell_rise"), typ), point(slow_timing.one("cell_rise"), slow))
            fall = triple(point(timing.one("cell_fall"), typ), point(slow_timing.one("cell_fall"), slow))
            arcs.append(f"    ({related} => {out.name}) = ({rise}, {fall});")
    return lines, arcs


def module(name, typ, slow):
    cell, cell_slow = typ.one("cell", name), slow.one("cell", name)
    pins = ports(cell)
    if pins != ports(cell_slow):
        raise LibertyError(f"{name}: the pins differ between the corners")
    lines = [f"module {name} ({', '.join(p for p, _ in pins)});"]
    for direction in ("input", "output", "inout"):
        names = [p for p, d in pins if d == direction]
        if names:
            lines.append(f"  {direction} {', '.join(names)};")
    if cell.all("latch"):
        body, arcs = latch_body(cell, cell_slow, typ, slow)
        lines += body
    else:
        body, arcs = gate_body(cell, cell_slow, typ, slow)
        lines += body
    if arcs:
        lines += ["  specify", *arcs, "  endspecify"]
    lines.append("endmodule")
    return lines


def main(argv=None):
    ap = argparse.ArgumentParser(prog="char/verilog.py")
    ap.add_argument("--typical", default=TYPICAL)
    ap.add_argument("--slow", default=SLOW)
    ap.add_argument("--out", default="verilog")
    args = ap.parse_args(argv)
    try:
        typ = parse((ROOT / args.typical).read_text(), args.typical)
        slow = parse((ROOT / args.slow).read_text(), args.slow)
        names = [c.name for c in typ.all("cell")]
        if names != [c.name for c in slow.all("cell")]:
            raise LibertyError("the two corners hold different cells")
        texts = {}
        for name in names:
            head = [f"// generated by char/verilog.py from {args.typical} and {args.slow}",
                    f"// specify: min:typ:max is typical:typical:slow at input slew {SLEW_NS * 1e3:g} ps, "
                    f"load {LOAD_PF * 1e3:g} fF",
                    "`timescale 1ps/1fs"]
            texts[name] = "\n".join(head + module(name, typ, slow)) + "\n"
    except (LibertyError, OSError) as error:
        print(f"verilog: error: {error}; nothing written", file=sys.stderr)
        return 1
    out = ROOT / args.out
    out.mkdir(parents=True, exist_ok=True)
    for name, text in texts.items():
        (out / f"{name}.v").write_text(text)
    print(f"wrote {len(texts)} models in {args.out}/")
    return 0


if __name__ == "__main__":
    sys.exit(main())
