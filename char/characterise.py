import argparse
import datetime
import os
import sys
import time
import tomllib
from pathlib import Path

import numpy as np

if __package__ in (None, ""):
    sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
    __package__ = "char"

from . import gate, latch, liberty, spice  # noqa: E402
from .config import ROOT, CharError, cell as cell_of, load, shown  # noqa: E402
from .executor import Pool, Serial  # noqa: E402

CELLS = ROOT / "char" / "cells.toml"


def kinds():
    return tomllib.loads(CELLS.read_text())


def built(cfg):
    """The configuration's cells that have a hand CDL, in its order."""
    pattern = cfg.get("library", {}).get("schematic", "cells/{cell}/{cell}.cdl")
    return [c for c in cfg["library"]["cells"] if (ROOT / pattern.replace("{cell}", c)).is_file()]


def failed(results):
    errors = [r for r in results if isinstance(r, Exception)]
    if errors:
        raise CharError("; ".join(str(e) for e in errors[:3]) + (f" (and {len(errors) - 3} more)" if len(errors) > 3 else ""))
    return results


def settled_levels(results):
    levels = [level for g in results for values in g["level"].values() for level in values]
    middle = (min(levels) + max(levels)) / 2
    lows, highs = [x for x in levels if x < middle], [x for x in levels if x > middle]
    return sum(lows) / len(lows), sum(highs) / len(highs)


def gate_group(cell, corner, spec, work, executor, extracted):
    netlist = spice.netlist(cell.name, extracted)
    points = [(r, c) for r in range(len(gate.SLEWS_PS)) for c in range(len(gate.LOADS_FF))]
    jobs = [(cell, corner, spec, gate.Point(cell.name, corner.name, gate.SLEWS_PS[r], gate.LOADS_FF[c]),
             work / cell.name / corner.name / f"s{r}l{c}", netlist) for r, c in points]
    results = failed(executor.map(gate.characterise, jobs))
    grid = dict(zip(points, results))
    static = {state: sum(g["static"][state] for g in results) / len(results) for state in ("low", "high")}
    caps = {name: sum(values) / len(values) for name, values in grid[0, 0]["cap"].items()}
    return liberty.gate(cell, spec, grid, static, caps, settled_levels(results))


def bare_group(cell, corner, spec, work, executor, extracted):
    """Pins and area; an input pair that a gate output drives gets its capacitance."""
    if "inputs" not in spec:
        return liberty.bare(cell)
    pin, pin_n = spec["inputs"]
    cell.levels = {pin: spec["levels"], pin_n: spec["levels"]}
    point = gate.Point(cell.name, corner.name, gate.SLEWS_PS[0], 0)
    [caps] = executor.map(gate.capacitance, [(cell, corner, spec, point, work / cell.name / corner.name / "cap",
                                              spice.netlist(cell.name, extracted))])
    if isinstance(caps, Exception):
        raise caps
    return liberty.bare(cell, caps, {pin: pin_n, pin_n: pin})


def latch_group(cell, corner, spec, work, executor, extracted):
    netlist = spice.netlist(cell.name, extracted)
    here = work / cell.name / corner.name
    points = [(r, c) for r in range(len(gate.SLEWS_PS)) for c in range(len(gate.LOADS_FF))]
    transparent = {"inputs": ["D", "D_N"], "outputs": {"Q": "D", "Q_N": "D_N"}, "static": {"CK": 1, "CK_N": 0}}
    data_jobs = [(cell, corner, transparent, gate.Point(cell.name, corner.name, gate.SLEWS_PS[r], gate.LOADS_FF[c]),
                  here / f"d{r}l{c}", netlist) for r, c in points]
    clock_jobs = [(cell, corner, gate.Point(cell.name, corner.name, gate.SLEWS_PS[r], gate.LOADS_FF[c]),
                   here / f"k{r}l{c}", netlist) for r, c in points]
    slews = latch.CONSTRAINT_SLEWS_PS
    keys = [(kind, bit, r, c) for kind in ("setup", "hold") for bit in (1, 0)
            for r in range(len(slews)) for c in range(len(slews))]
    constraint_jobs = [(cell, corner, latch.Constraint(cell.name, corner.name, kind, bit, slews[r], slews[c]),
                        here / f"{kind}{bit}_{r}{c}", netlist) for kind, bit, r, c in keys]
    data = failed(executor.map(gate.characterise, data_jobs))
    clock = failed(executor.map(latch.clock_point, clock_jobs))
    constraints = dict(zip(keys, failed(executor.map(latch.constraint, constraint_jobs))))
    data_grid, clock_grid = dict(zip(points, data)), dict(zip(points, clock))
    static = {"D & !D_N & CK & !CK_N": sum(g["static"]["high"] for g in data) / len(data),
              "!D & D_N & CK & !CK_N": sum(g["static"]["low"] for g in data) / len(data),
              "D & !D_N & !CK & CK_N": sum(g["static"]["D&!CK"] for g in clock) / len(clock),
              "!D & D_N & !CK & CK_N": sum(g["static"]["!D&!CK"] for g in clock) / len(clock)}
    first, first_clock = data_grid[0, 0], clock_grid[0, 0]
    # charge over swing differs with the clock's state; the geometric mean is nearest to both
    caps = {}
    for pin in ("D", "D_N"):
        open_, held = np.mean(first["cap"][pin]), np.mean(first_clock["cap"]["D_hold"])
        caps[pin] = float(np.sqrt(open_ * held))
    for pin in ("CK", "CK_N"):
        caps[pin] = float(np.mean(first_clock["cap"][pin]))
    return liberty.latch(cell, data_grid, clock_grid, constraints, static, caps, settled_levels(data + clock))


def main(argv=None):
    ap = argparse.ArgumentParser(prog="char/characterise.py")
    ap.add_argument("--config", default="signoff/cml.toml")
    ap.add_argument("--corner", required=True)
    ap.add_argument("--out", default="build/lib", help="folder of the Liberty file")
    ap.add_argument("--work", default="build/char", help="run folders, one a grid point")
    ap.add_argument("--extracted", default="build/extracted", help="folder of the extracted CELL.spice")
    ap.add_argument("--cells", help="comma-separated subset, for trials; the file then holds only these")
    ap.add_argument("-j", type=int, default=os.cpu_count(), help="workers (one ngspice thread each)")
    args = ap.parse_args(argv)
    try:
        if "PDK_ROOT" not in os.environ:
            raise CharError("PDK_ROOT is not set")
        cfg, corners = load(args.config)
        if args.corner not in corners:
            raise CharError(f"{args.config}: no corner {args.corner} (has {', '.join(corners)})")
        corner = corners[args.corner]
        table = kinds()
        names = built(cfg)
        if args.cells:
            wanted = args.cells.split(",")
            unknown = [c for c in wanted if c not in names]
            if unknown:
                raise CharError(f"not a built cell of {args.config}: {', '.join(unknown)}")
            names = [c for c in names if c in wanted]
        executor = Pool(args.j) if args.j > 1 else Serial()
        work = ROOT / args.work
        extracted = ROOT / args.extracted
        note = f"measured in ngspice by char/characterise.py --corner {corner.name} on the extracted cells"
        lines = liberty.header(corner, note, datetime.date.today().isoformat())
        for name in names:
            if name not in table:
                raise CharError(f"{name}: no entry in {CELLS.relative_to(ROOT)}")
            began = time.monotonic()
            cell = cell_of(cfg, name)
            kind = table[name]["kind"]
            if kind != "bare" or "inputs" in table[name]:
                try:
                    spice.netlist(name, extracted)
                except CharError as error:
                    first = gate.Point(name, corner.name, gate.SLEWS_PS[0], gate.LOADS_FF[0])
                    raise CharError(f"{first}, the first point of all: {error}") from None
            if kind == "gate":
                lines += gate_group(cell, corner, table[name], work, executor, extracted)
            elif kind == "bare":
                lines += bare_group(cell, corner, table[name], work, executor, extracted)
            elif kind == "latch":
                lines += latch_group(cell, corner, table[name], work, executor, extracted)
            else:
                raise CharError(f"{name}: unknown kind {kind} in {CELLS.relative_to(ROOT)}")
            print(f"{name} at {corner.name}: {time.monotonic() - began:.1f} s")
        lines.append("}")
    except CharError as error:
        print(f"char: error: {error}; no table written", file=sys.stderr)
        return 1
    out = ROOT / args.out
    out.mkdir(parents=True, exist_ok=True)
    target = out / f"cml_{corner.name}.lib"
    part = target.with_suffix(".lib.part")
    part.write_text("\n".join(lines) + "\n")
    part.replace(target)
    print(f"wrote {shown(target)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
