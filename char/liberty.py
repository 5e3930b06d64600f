import re

from .config import ROOT, CharError
from .gate import LOADS_FF, SLEWS_PS, Thresholds
from .latch import CONSTRAINT_SLEWS_PS

SUPPLIES = {"VDD": "primary_power", "VSS": "primary_ground"}


def area(cell):
    """Width times height from the committed LEF, signoff's lvs area."""
    lef = ROOT / "lef" / f"{cell}.lef"
    if not lef.is_file():
        raise CharError(f"{cell}: no LEF {lef.relative_to(ROOT)}")
    m = re.search(r"^\s*SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)\s*;", lef.read_text(), re.M)
    if not m:
        raise CharError(f"{cell}: {lef.relative_to(ROOT)} has no SIZE line")
    return round(float(m[1]) * float(m[2]), 6)


def numbers(values, scale):
    return ", ".join(f"{v * scale:.6g}" for v in values)


def table(name, template, rows, scale, indent):
    pad = " " * indent
    lines = [f"{pad}{name} ({template}) {{"]
    body = [f'"{numbers(row, scale)}"' for row in rows]
    lines.append(f"{pad}  values ( \\")
    ends = [", \\"] * (len(body) - 1) + [" \\"]
    lines += [f"{pad}    {item}{end}" for item, end in zip(body, ends)]
    lines.append(f"{pad}  );")
    lines.append(f"{pad}}}")
    return lines


def header(corner, note, date):
    th = Thresholds()
    slews, loads = numbers(SLEWS_PS, 1e-3), numbers(LOADS_FF, 1e-3)
    cons = numbers(CONSTRAINT_SLEWS_PS, 1e-3)
    lines = [
        f"library (cml_{corner.name}) {{",
        f'  comment : "{note}";',
        f'  date : "{date}";',
        "  delay_model : table_lookup;",
        "  in_place_swap_mode : match_footprint;",
        '  time_unit : "1ns";',
        '  voltage_unit : "1V";',
        '  current_unit : "1uA";',
        '  pulling_resistance_unit : "1kohm";',
        '  leakage_power_unit : "1nW";',
        "  capacitive_load_unit (1, pf);",
        "  nom_process : 1;",
        f"  nom_voltage : {corner.vdd:g};",
        f"  nom_temperature : {corner.temp:g};",
        f"  operating_conditions ({corner.name}) {{",
        "    process : 1;",
        f"    voltage : {corner.vdd:g};",
        f"    temperature : {corner.temp:g};",
        "  }",
        f"  default_operating_conditions : {corner.name};",
    ]
    for kind, value in (("input_threshold", th.delay), ("output_threshold", th.delay),
                        ("slew_lower_threshold", th.lower), ("slew_upper_threshold", th.upper)):
        lines += [f"  {kind}_pct_rise : {value:.4f};", f"  {kind}_pct_fall : {value:.4f};"]
    lines += [
        "  slew_derate_from_library : 1;",
        "  default_max_transition : 0.15;",
        f"  voltage_map (VDD, {corner.vdd:g});",
        "  voltage_map (VSS, 0);",
        "  lu_table_template (delay_5x5) {",
        "    variable_1 : input_net_transition;",
        "    variable_2 : total_output_net_capacitance;",
        f'    index_1 ("{slews}");',
        f'    index_2 ("{loads}");',
        "  }",
        "  lu_table_template (constraint_3x3) {",
        "    variable_1 : related_pin_transition;",
        "    variable_2 : constrained_pin_transition;",
        f'    index_1 ("{cons}");',
        f'    index_2 ("{cons}");',
        "  }",
        "  power_lut_template (energy_5x5) {",
        "    variable_1 : input_transition_time;",
        "    variable_2 : total_output_net_capacitance;",
        f'    index_1 ("{slews}");',
        f'    index_2 ("{loads}");',
        "  }",
    ]
    return lines


def pg_pins(cell):
    lines = []
    for pin, kind in SUPPLIES.items():
        if pin in cell.ports:
            lines += [f"    pg_pin ({pin}) {{", f"      voltage_name : {pin};", f"      pg_type : {kind};", "    }"]
    return lines


def bare(cell, caps=None, pairs=()):
    """A cell with no logic: its pins, directions and area, and its inputs' capacitance."""
    caps = caps or {}
    lines = [f"  cell ({cell.name}) {{", f"    area : {area(cell.name):g};"] + pg_pins(cell)
    for pin in cell.ports:
        if pin in SUPPLIES:
            continue
        lines += [f"    pin ({pin}) {{", f"      direction : {cell.directions[pin]};"]
        if pin in pairs:
            lines.append(f'      complementary_pin : "{pairs[pin]}";')
        if pin in caps:
            lines.append(f"      capacitance : {caps[pin] * 1e12:.6g};")
        lines.append("    }")
    return lines + ["  }"]


def arc_tables(grid, out):
    """Delay and slew tables of one output, the grid by (slew index, load index)."""
    lines = []
    for kind, form in (("delay", "cell_{}"), ("slew", "{}_transition")):
        for edge in ("rise", "fall"):
            values = [[grid[r, c][kind][out, edge] for c in range(len(LOADS_FF))] for r in range(len(SLEWS_PS))]
            lines += table(form.format(edge), "delay_5x5", values, 1e9, 8)
    return lines


def energy_tables(grid, related, follows):
    """Each input edge switches both outputs of the pair, so each output carries half its energy."""
    lines = ["      internal_power () {", f'        related_pin : "{related}";']
    for edge, event in (("rise", "rise" if follows else "fall"), ("fall", "fall" if follows else "rise")):
        values = [[grid[r, c]["energy"][event] / 2 for c in range(len(LOADS_FF))] for r in range(len(SLEWS_PS))]
        lines += table(f"{edge}_power", "energy_5x5", values, 1e12, 8)
    return lines + ["      }"]


def gate(cell, spec, grid, static, caps, settled):
    """A gate's cell group: the grid holds, by (slew index, load index), each point's figures."""
    pin, pin_n = spec["inputs"]
    func = {pin: f"({pin} & !{pin_n})", pin_n: f"(!{pin} & {pin_n})"}
    lines = [f"  cell ({cell.name}) {{",
             f'    comment : "outputs settle at {settled[0]:.4f} V low and {settled[1]:.4f} V high";',
             f"    area : {area(cell.name):g};"]
    states = {"high": f"{pin} & !{pin_n}", "low": f"!{pin} & {pin_n}"}
    lines.append(f"    cell_leakage_power : {sum(static.values()) / len(static) * 1e9:.6g};")
    for state, when in states.items():
        lines += ["    leakage_power () {", f'      when : "{when}";',
                  f"      value : {static[state] * 1e9:.6g};", "    }"]
    lines += pg_pins(cell)
    for name, other in ((pin, pin_n), (pin_n, pin)):
        lines += [f"    pin ({name}) {{", "      direction : input;", f'      complementary_pin : "{other}";',
                  f"      capacitance : {caps[name] * 1e12:.6g};", "    }"]
    outs = list(spec["outputs"])
    for out in outs:
        follows = spec["outputs"][out]
        other = next(o for o in outs if o != out)
        lines += [f"    pin ({out}) {{", "      direction : output;", f'      complementary_pin : "{other}";',
                  f'      function : "{func[follows]}";']
        for related in (pin, pin_n):
            sense = "positive_unate" if related == follows else "negative_unate"
            lines += ["      timing () {", f'        related_pin : "{related}";', f"        timing_sense : {sense};",
                      "        timing_type : combinational;"]
            lines += arc_tables(grid, out) + ["      }"]
        lines += energy_tables(grid, pin, follows == pin) + ["    }"]
    for name in cell.ports:
        if name in SUPPLIES or name in (pin, pin_n) or name in outs:
            continue
        lines += [f"    pin ({name}) {{", f"      direction : {cell.directions[name]};", "    }"]
    return lines + ["  }"]


def latch(cell, data_grid, clock_grid, constraints, static, caps, settled):
    """The latch's cell group: D to Q while CK is high, CK to Q, setup and hold of D at CK's fall."""
    lines = [f"  cell ({cell.name}) {{",
             f'    comment : "outputs settle at {settled[0]:.4f} V low and {settled[1]:.4f} V high";',
             f"    area : {area(cell.name):g};",
             f"    cell_leakage_power : {sum(static.values()) / len(static) * 1e9:.6g};"]
    for when, watts in static.items():
        lines += ["    leakage_power () {", f'      when : "{when}";', f"      value : {watts * 1e9:.6g};", "    }"]
    lines += pg_pins(cell)
    lines += ["    latch (IQ, IQN) {", '      enable : "(CK & !CK_N)";', '      data_in : "(D & !D_N)";', "    }"]
    for name, other in (("D", "D_N"), ("D_N", "D")):
        lines += [f"    pin ({name}) {{", "      direction : input;", f'      complementary_pin : "{other}";',
                  f"      capacitance : {caps[name] * 1e12:.6g};"]
        for kind in ("setup", "hold"):
            lines += ["      timing () {", '        related_pin : "CK";', f"        timing_type : {kind}_falling;"]
            for edge, bit in (("rise", 1), ("fall", 0)):
                data_bit = bit if name == "D" else 1 - bit
                values = [[constraints[kind, data_bit, r, c] for c in range(len(CONSTRAINT_SLEWS_PS))]
                          for r in range(len(CONSTRAINT_SLEWS_PS))]
                lines += table(f"{edge}_constraint", "constraint_3x3", values, 1e9, 8)
            lines.append("      }")
        lines.append("    }")
    for name, other in (("CK", "CK_N"), ("CK_N", "CK")):
        lines += [f"    pin ({name}) {{", "      direction : input;", f'      complementary_pin : "{other}";',
                  f"      capacitance : {caps[name] * 1e12:.6g};", "    }"]
    for out, function, other in (("Q", "IQ", "Q_N"), ("Q_N", "IQN", "Q")):
        lines += [f"    pin ({out}) {{", "      direction : output;", f'      complementary_pin : "{other}";',
                  f'      function : "{function}";']
        sense = "positive_unate" if out == "Q" else "negative_unate"
        for related, kind, grid, extra in (("D", "combinational", data_grid, f"        timing_sense : {sense};"),
                                           ("CK", "rising_edge", clock_grid, None)):
            lines += ["      timing () {", f'        related_pin : "{related}";', f"        timing_type : {kind};"]
            if extra:
                lines.append(extra)
            lines += arc_tables(grid, out) + ["      }"]
        lines += energy_tables(data_grid, "D", out == "Q") + ["    }"]
    for name in cell.ports:
        if name in SUPPLIES or name in ("D", "D_N", "CK", "CK_N", "Q", "Q_N"):
            continue
        lines += [f"    pin ({name}) {{", f"      direction : {cell.directions[name]};", "    }"]
    return lines + ["  }"]
