"""Kit paths, corners and the shipped Liberty header of each corner."""

import hashlib
import os
import re
from dataclasses import dataclass, field
from pathlib import Path

from liberty.parser import parse_liberty

KITS = {"ihp-sg13g2": "sg13g2_stdcell"}

# cornerMOSlv section for the process word that starts a shipped corner name
SECTIONS = {"typ": "mos_tt", "slow": "mos_ss", "fast": "mos_ff"}

HEADER_ATTRIBUTES = [
    "delay_model",
    "time_unit",
    "voltage_unit",
    "current_unit",
    "pulling_resistance_unit",
    "leakage_power_unit",
    "input_threshold_pct_rise",
    "input_threshold_pct_fall",
    "output_threshold_pct_rise",
    "output_threshold_pct_fall",
    "slew_lower_threshold_pct_rise",
    "slew_lower_threshold_pct_fall",
    "slew_upper_threshold_pct_rise",
    "slew_upper_threshold_pct_fall",
    "slew_derate_from_library",
    "nom_process",
    "nom_temperature",
    "nom_voltage",
]

UNIT_SCALE = {"s": 1.0, "ms": 1e-3, "us": 1e-6, "ns": 1e-9, "ps": 1e-12, "fs": 1e-15,
              "f": 1.0, "mf": 1e-3, "uf": 1e-6, "nf": 1e-9, "pf": 1e-12, "ff": 1e-15,
              "v": 1.0, "mv": 1e-3}


class KitError(Exception):
    pass


def _unit(text):
    match = re.fullmatch(r'"?\s*([0-9.]+)\s*([a-zA-Z]+)\s*"?', str(text))
    if not match or match.group(2).lower() not in UNIT_SCALE:
        raise KitError(f"cannot read unit {text!r}")
    return float(match.group(1)) * UNIT_SCALE[match.group(2).lower()]


def _unquote(value):
    return str(value).strip().strip('"')


def _index(value):
    if isinstance(value, list) and len(value) == 1:
        value = value[0]
    try:
        return [float(item) for item in _unquote(value).split(",")]
    except ValueError as error:
        raise KitError(f"cannot read index {value!r}") from error


@dataclass
class Header:
    """What our Liberty repeats from the shipped one, plus the kit's table index."""

    library: str
    attributes: dict
    time_unit: float
    cap_unit: float
    cap_unit_text: str
    operating: dict
    template: str
    slews: list
    loads: list

    def threshold(self, name):
        return float(self.attributes[name]) / 100.0


def read_header(text, source="header"):
    """Parse the part of a Liberty file before its first cell."""
    cut = re.search(r"^\s*cell\s*\(", text, re.M)
    if cut is None:
        raise KitError(f"{source}: no cell group follows the header")
    body = text[: cut.start()] + "}\n"
    try:
        library = parse_liberty(body)
    except Exception as error:
        raise KitError(f"{source}: unreadable Liberty header: {error}") from error

    attributes = {}
    for name in HEADER_ATTRIBUTES:
        value = library.get(name)
        if value is None:
            raise KitError(f"{source}: header has no {name}")
        attributes[name] = _unquote(value)
    for name in [n for n in HEADER_ATTRIBUTES if "threshold" in n]:
        try:
            share = float(attributes[name])
        except ValueError as error:
            raise KitError(f"{source}: {name} is not a number") from error
        if not 0 < share < 100:
            raise KitError(f"{source}: {name} = {share} is outside 0 to 100")
    for edge in ("rise", "fall"):
        lower = float(attributes[f"slew_lower_threshold_pct_{edge}"])
        upper = float(attributes[f"slew_upper_threshold_pct_{edge}"])
        if lower >= upper:
            raise KitError(f"{source}: slew thresholds for {edge} run from {lower} to {upper}")

    capacitance = library.get("capacitive_load_unit")
    if not capacitance:
        raise KitError(f"{source}: header has no capacitive_load_unit")
    number, unit = capacitance[0], capacitance[1]
    cap_unit = float(number) * UNIT_SCALE.get(str(unit).lower(), float("nan"))
    if cap_unit != cap_unit:
        raise KitError(f"{source}: cannot read capacitive_load_unit {capacitance}")

    groups = library.get_groups("operating_conditions")
    if len(groups) != 1:
        raise KitError(f"{source}: expected one operating_conditions group, found {len(groups)}")
    conditions = groups[0]
    operating = {"name": _unquote(conditions.args[0])}
    for name in ("process", "temperature", "voltage"):
        if conditions.get(name) is None:
            raise KitError(f"{source}: operating_conditions has no {name}")
        operating[name] = float(conditions[name])

    template = None
    for group in library.get_groups("lu_table_template"):
        if (_unquote(group.get("variable_1")) == "input_net_transition"
                and _unquote(group.get("variable_2")) == "total_output_net_capacitance"):
            template = group
    if template is None:
        raise KitError(f"{source}: no delay template over input_net_transition and "
                       "total_output_net_capacitance")

    return Header(
        library=_unquote(library.args[0]),
        attributes=attributes,
        time_unit=_unit(attributes["time_unit"]),
        cap_unit=cap_unit,
        cap_unit_text=f"{number:g},{unit}" if isinstance(number, float) else f"{number},{unit}",
        operating=operating,
        template=_unquote(template.args[0]),
        slews=_index(template["index_1"]),
        loads=_index(template["index_2"]),
    )


@dataclass
class Corner:
    name: str
    section: str
    vdd: float
    temp: float
    header: Header
    liberty: Path

    @property
    def slews(self):
        return [value * self.header.time_unit for value in self.header.slews]

    @property
    def loads(self):
        return [value * self.header.cap_unit for value in self.header.loads]


@dataclass
class Kit:
    name: str = "ihp-sg13g2"
    root: Path = None
    _headers: dict = field(default_factory=dict, repr=False)
    _cells: dict = field(default_factory=dict, repr=False)

    def __post_init__(self):
        if self.name not in KITS:
            raise KitError(f"kit {self.name!r} is not on this machine (known: {', '.join(KITS)})")
        if self.root is None:
            if "PDK_ROOT" not in os.environ:
                raise KitError("PDK_ROOT is not set")
            self.root = os.environ["PDK_ROOT"]
        self.root = Path(self.root)
        self.path = self.root / self.name
        self.library = KITS[self.name]
        for needed in (self.spiceinit, self.cornermos, self.cell_spice, self.lef):
            if not needed.is_file():
                raise KitError(f"kit file missing: {needed}")

    # paths
    @property
    def ngspice(self):
        return self.path / "libs.tech" / "ngspice"

    @property
    def spiceinit(self):
        return self.ngspice / ".spiceinit"

    @property
    def models(self):
        return self.ngspice / "models"

    @property
    def cornermos(self):
        return self.models / "cornerMOSlv.lib"

    @property
    def cell_spice(self):
        return self.path / "libs.ref" / self.library / "spice" / f"{self.library}.spice"

    @property
    def lef(self):
        return self.path / "libs.ref" / self.library / "lef" / f"{self.library}.lef"

    def liberty(self, corner):
        return self.path / "libs.ref" / self.library / "lib" / f"{self.library}_{corner}.lib"

    def environment(self):
        env = dict(os.environ)
        env["PDK_ROOT"] = str(self.root)
        env["PDK"] = self.name
        return env

    # corners
    def corner_names(self):
        folder = self.path / "libs.ref" / self.library / "lib"
        names = []
        for path in sorted(folder.glob(f"{self.library}_*.lib")):
            name = path.stem[len(self.library) + 1:]
            if name.split("_")[0] in SECTIONS:
                names.append(name)
        return names

    def corner(self, name):
        if name not in self.corner_names():
            raise KitError(f"corner {name!r} has no shipped Liberty in {self.name} "
                           f"(known: {', '.join(self.corner_names())})")
        if name not in self._headers:
            path = self.liberty(name)
            self._headers[name] = read_header(path.read_text(), str(path))
        header = self._headers[name]
        section = SECTIONS[name.split("_")[0]]
        if not re.search(rf"^\s*\.lib\s+{section}\s*$", self.cornermos.read_text(), re.I | re.M):
            raise KitError(f"{self.cornermos} has no section {section}")
        return Corner(name=name, section=section, vdd=header.operating["voltage"],
                      temp=header.operating["temperature"], header=header,
                      liberty=self.liberty(name))

    # cells
    def cell_text(self):
        """The kit's cell netlist, read once per Kit: deck writers ask for it per deck."""
        if "text" not in self._cells:
            self._cells["text"] = self.cell_spice.read_text()
        return self._cells["text"]

    def subcircuit_ports(self, cell):
        if ("ports", cell) in self._cells:
            return list(self._cells[("ports", cell)])
        for line in self.cell_text().splitlines():
            words = line.split()
            if len(words) > 1 and words[0].lower() == ".subckt" and words[1] == cell:
                self._cells[("ports", cell)] = words[2:]
                return words[2:]
        raise KitError(f"{cell} is not a subcircuit of {self.cell_spice}")

    def subcircuit_devices(self, cell):
        """Each device of the cell as a new dict of its name, nodes, model and sizes."""
        if ("devices", cell) not in self._cells:
            self._cells[("devices", cell)] = self._read_devices(cell)
        return [dict(device, nodes=list(device["nodes"]))
                for device in self._cells[("devices", cell)]]

    def _read_devices(self, cell):
        devices, inside = [], False
        for line in self.cell_text().splitlines():
            words = line.split()
            if not words:
                continue
            if words[0].lower() == ".subckt":
                inside = len(words) > 1 and words[1] == cell
                continue
            if words[0].lower() == ".ends":
                inside = False
                continue
            if inside and words[0][0] in "Xx":
                values = dict(word.split("=", 1) for word in words if "=" in word)
                devices.append({"name": words[0], "nodes": words[1:5], "model": words[5],
                                **{key: _spice_number(value) for key, value in values.items()}})
        if not devices:
            raise KitError(f"{cell} has no devices in {self.cell_spice}")
        return devices

    def area(self, cell):
        text = self.lef.read_text()
        match = re.search(rf"^MACRO {re.escape(cell)}\s*$(.*?)^END {re.escape(cell)}\s*$",
                          text, re.M | re.S)
        if not match:
            raise KitError(f"{cell} is not in {self.lef}")
        size = re.search(r"SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)", match.group(1))
        if not size:
            raise KitError(f"{cell} has no SIZE in {self.lef}")
        return float(size.group(1)) * float(size.group(2))

    def liberty_cell(self, corner, cell):
        """The kit's cell group, for its pins and function only."""
        return parse_liberty("library (kit) {\n" + self.liberty_cell_text(corner, cell)
                             + "\n}\n").get_groups("cell")[0]

    def liberty_cell_text(self, corner, cell):
        """The kit's cell group as it stands in the kit's Liberty."""
        text = self.liberty(corner).read_text()
        match = re.search(rf"^\s*cell\s*\(\s*\"?{re.escape(cell)}\"?\s*\)\s*\{{", text, re.M)
        if not match:
            raise KitError(f"{cell} is not in {self.liberty(corner)}")
        depth, position = 1, match.end()
        while depth:
            following = re.compile(r"[{}]").search(text, position)
            if following is None:
                raise KitError(f"{cell} group is not closed in {self.liberty(corner)}")
            depth += 1 if following.group() == "{" else -1
            position = following.end()
        return text[match.start():position]

    # cache key part
    def fingerprint(self):
        digest = hashlib.sha256()
        files = [self.spiceinit, self.cell_spice]
        files += sorted(path for path in self.models.rglob("*") if path.is_file())
        files += self.osdi_files()
        for path in files:
            name = path.relative_to(self.root) if path.is_relative_to(self.root) else path
            digest.update(str(name).encode())
            digest.update(path.read_bytes())
        return digest.hexdigest()

    def osdi_files(self):
        found = []
        for line in self.spiceinit.read_text().splitlines():
            words = line.split(None, 1)
            if len(words) == 2 and words[0] == "osdi":
                path = words[1].strip().strip("'\"")
                path = path.replace("$PDK_ROOT", str(self.root)).replace("$PDK", self.name)
                path = Path(path)
                if not path.is_file():
                    raise KitError(f"OSDI binary named in {self.spiceinit} is missing: {path}")
                found.append(path)
        if not found:
            raise KitError(f"{self.spiceinit} loads no OSDI binary")
        return found


def _spice_number(text):
    scale = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
             "p": 1e-12, "f": 1e-15}
    match = re.fullmatch(r"([-+0-9.eE]+)(meg|[tgkmunpf])?", text.strip().lower())
    if not match:
        return text
    try:
        value = float(match.group(1))
    except ValueError:
        return text
    return value * scale.get(match.group(2) or "", 1.0)
