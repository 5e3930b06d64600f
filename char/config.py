import re
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


class CharError(Exception):
    """A characterisation that cannot give a table; the text names the cell, corner and point."""


@dataclass
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    res: str = "typ"
    cap: str = "typ"
    hbt: str = "typ"

    def header(self, pdk_root):
        models = f"{pdk_root}/ihp-sg13g2/libs.tech/ngspice/models"
        dio = {"tt": "tt", "ss": "ss", "ff": "ff"}.get(self.process, "tt")
        return "\n".join([
            f".lib {models}/cornerMOSlv.lib mos_{self.process}",
            f".lib {models}/cornerMOShv.lib mos_{self.process}",
            f".lib {models}/cornerRES.lib res_{self.res}",
            f".lib {models}/cornerCAP.lib cap_{self.cap}",
            f".lib {models}/cornerHBT.lib hbt_{self.hbt}",
            f".lib {models}/cornerDIO.lib dio_{dio}",
            f".include {models}/sg13g2_bondpad.lib",
            f".temp {self.temp:g}",
            f".param vdd={self.vdd:g}",
        ])

    def volts(self, text):
        """A level as the configuration writes it: a number, or vdd less a number."""
        text = str(text).replace(" ", "")
        try:
            if m := re.fullmatch(r"vdd(?:-([0-9.]+))?", text):
                return self.vdd - float(m[1] or 0)
            return float(text)
        except ValueError:
            raise CharError(f"{self.name}: level '{text}' is neither a number nor vdd - a number") from None


@dataclass
class Cell:
    name: str
    ports: list
    directions: dict
    levels: dict = field(default_factory=dict)
    bias: dict = field(default_factory=dict)
    fixture: str = ""
    bench: str = ""


def load(path="signoff/cml.toml"):
    """The corners and cells of a signoff configuration and the files it includes."""
    path = ROOT / path
    if not path.is_file():
        raise CharError(f"{path}: no such configuration")
    cfg = tomllib.loads(path.read_text())
    for inc in [cfg.pop("include")] if isinstance(cfg.get("include"), str) else cfg.pop("include", []):
        more = tomllib.loads((ROOT / inc).read_text())
        for key, value in more.items():
            if isinstance(value, list):
                cfg[key] = value + cfg.get(key, [])
            else:
                cfg.setdefault(key, value)
    corners = {}
    for c in cfg.get("corner", []):
        if "process" in c:
            corners[c["name"]] = Corner(c["name"], c["process"], float(c["vdd"]), float(c["temp"]),
                                        c.get("res", "typ"), c.get("cap", "typ"), c.get("hbt", "typ"))
    return cfg, corners


def shown(path):
    path = Path(path)
    return path.relative_to(ROOT) if path.is_relative_to(ROOT) else path


def cell(cfg, name):
    """A cell's ports from its hand CDL, with levels, bias and fixture from the configuration."""
    lib = cfg.get("library", {})
    cdl = ROOT / lib.get("schematic", "cells/{cell}/{cell}.cdl").replace("{cell}", name)
    if not cdl.is_file():
        raise CharError(f"{name}: no schematic {shown(cdl)}")
    text = cdl.read_text()
    head = re.search(rf"^\.SUBCKT\s+{name}\s+(.*)$", text, re.M | re.I)
    info = re.search(r"^\*\.PININFO\s+(.*)$", text, re.M)
    if not head:
        raise CharError(f"{name}: {shown(cdl)} has no .SUBCKT {name} line")
    ports = head[1].split()
    kinds = {"I": "input", "O": "output", "B": "inout"}
    # a cell of pass-through rails alone needs no PININFO line
    directions = {} if info else {port: "inout" for port in ports}
    for item in info[1].split() if info else []:
        pin, _, kind = item.partition(":")
        if kind not in kinds:
            raise CharError(f"{name}: PININFO item '{item}' is not PIN:I, PIN:O or PIN:B")
        directions[pin] = kinds[kind]
    if set(directions) != set(ports):
        raise CharError(f"{name}: PININFO names {sorted(directions)}, the subcircuit {sorted(ports)}")
    # the LEF's direction where it has one: rails that pass through are INOUT there
    lef = ROOT / "lef" / f"{name}.lef"
    if lef.is_file():
        for pin, direction in re.findall(r"^\s*PIN\s+(\S+)\s*\n\s*DIRECTION\s+(\w+)", lef.read_text(), re.M):
            if pin in directions:
                directions[pin] = direction.lower()
    own = next((c for c in cfg.get("cell", []) if c.get("name") == name), {})
    return Cell(name, ports, directions, own.get("levels", lib.get("levels", {})),
                own.get("bias", lib.get("bias", {})), own.get("fixture", lib.get("fixture", "")),
                own.get("bench", ""))
