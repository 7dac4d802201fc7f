"""Device mismatch per cell: the kit's mismatch section with per-cell sigmas in a wrapper."""

import math
import re
import tomllib
from collections import Counter
from dataclasses import dataclass
from pathlib import Path

SPEC = Path(__file__).parent.parent.parent / "spec" / "variation.toml"

POLARITIES = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos"}
KINDS = ("dl", "delvto", "dw", "factuo")
TIE_BREAKS = ("least area",)


class VariationError(Exception):
    pass


def parameter(polarity, kind):
    return f"sg13g2_lv_{polarity}_{kind}_mm"


def load_spec(path=SPEC):
    path = Path(path)
    if not path.is_file():
        raise VariationError(f"{path} is missing")
    try:
        spec = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise VariationError(f"{path}: unreadable TOML: {error}") from error
    needed = {"model": ("sections", "l_relative_sigma", "vt_sigma", "w_sigma", "mobility_sigma"),
              "seeds": ("stride", "training", "dense", "reference", "chains"),
              "devices": ("tie_break",),
              "training": ("slews", "loads", "samples"),
              "dense": ("corner", "cell", "transition", "slews", "loads", "samples"),
              "agreement": ("points",),
              "decks": ("arcs", "transitions")}
    for table, keys in needed.items():
        for key in keys:
            if key not in spec.get(table, {}):
                raise VariationError(f"{path}: [{table}] has no {key}")
    if spec["devices"]["tie_break"] not in TIE_BREAKS:
        raise VariationError(f"{path}: tie_break {spec['devices']['tie_break']!r} is not one "
                             f"of {TIE_BREAKS}")
    for kind in ("arcs", "transitions"):
        step = spec["decks"][kind]
        if isinstance(step, bool) or not isinstance(step, (int, float)) or not (
                math.isfinite(step) and step >= 1):
            raise VariationError(f"{path}: [decks] {kind} = {step!r} is not a factor of 1 or "
                                 "more")
    for key in ("l_relative_sigma", "vt_sigma", "w_sigma", "mobility_sigma"):
        value = spec["model"][key]
        if not isinstance(value, (int, float)) or not math.isfinite(value) or value < 0:
            raise VariationError(f"{path}: [model] {key} = {value!r} is not a sigma")
    return spec


def section(spec, corner):
    """cornerMOSlv mismatch section of a corner, from its process word."""
    word = corner.name.split("_")[0]
    sections = spec["model"]["sections"]
    if word not in sections:
        raise VariationError(f"no mismatch section for process word {word!r} of {corner.name}")
    return sections[word]


@dataclass(frozen=True)
class Device:
    name: str
    polarity: str
    w: float
    l: float
    m: float
    ng: float
    mm_ok: float = 1.0

    @property
    def area(self):
        """m W L in um^2, as the kit's area law takes it."""
        return self.m * self.l * self.w * 1e12


def devices(kit, cell):
    found = []
    for device in kit.subcircuit_devices(cell):
        if device["model"] not in POLARITIES:
            raise VariationError(f"{cell} {device['name']}: model {device['model']} has no "
                                 "mismatch model here")
        try:
            found.append(Device(name=device["name"], polarity=POLARITIES[device["model"]],
                                w=float(device["w"]), l=float(device["l"]),
                                m=float(device.get("m", 1.0)), ng=float(device.get("ng", 1.0)),
                                mm_ok=float(device.get("mm_ok", 1.0))))
        except (KeyError, TypeError, ValueError) as error:
            raise VariationError(f"{cell} {device['name']}: unreadable size {device}") from error
    return found


def reference(found, polarity, tie_break="least area"):
    """The most common device size of one polarity."""
    sizes = Counter((device.w, device.l, device.m) for device in found
                    if device.polarity == polarity)
    if not sizes:
        return None
    most = max(sizes.values())
    common = [size for size, count in sizes.items() if count == most]
    if tie_break != "least area":
        raise VariationError(f"unknown tie_break {tie_break!r}")
    w, l, m = min(common, key=lambda size: (size[2] * size[0] * size[1], size))
    return next(device for device in found if (device.w, device.l, device.m) == (w, l, m))


def overrides(kit, cell, spec):
    """{parameter name: value} of the cell's wrapper, in metres and volts."""
    model = spec["model"]
    found = devices(kit, cell)
    values = {}
    for polarity in ("nmos", "pmos"):
        device = reference(found, polarity, spec["devices"]["tie_break"])
        if device is None:
            raise VariationError(f"{cell} has no {polarity}")
        values[parameter(polarity, "dl")] = model["l_relative_sigma"] * device.l
        values[parameter(polarity, "delvto")] = model["vt_sigma"] * math.sqrt(device.area)
        values[parameter(polarity, "dw")] = model["w_sigma"]
        values[parameter(polarity, "factuo")] = model["mobility_sigma"]
    return values


def zero(values):
    return {name: 0.0 for name in values}


def sigmas(device, values):
    """L, W, Vt and mobility sigma of one device from the kit's own expressions.

    The kit draws l = agauss(l, dl_mm), w = agauss(w, dw_mm),
    delvto = agauss(0, delvto_mm / sqrt(m l w 1e12)) and
    factuo = agauss(1, factuo_mm / sqrt(m l w 1e12)), all at one sigma, and mm_ok other
    than 1 turns the draw off. w is the total width over all ng fingers, so ng does not
    enter.
    """
    if device.mm_ok != 1:
        return {"l": 0.0, "w": 0.0, "vt": 0.0, "mobility": 0.0}
    root = math.sqrt(device.m * device.l * device.w * 1e12)
    return {"l": values[parameter(device.polarity, "dl")],
            "w": values[parameter(device.polarity, "dw")],
            "vt": values[parameter(device.polarity, "delvto")] / root,
            "mobility": values[parameter(device.polarity, "factuo")] / root}


def device_table(kit, cell, spec):
    """One row per device: size and resulting sigmas."""
    values = overrides(kit, cell, spec)
    rows = []
    for device in devices(kit, cell):
        rows.append({"device": device, **sigmas(device, values)})
    return rows


# the kit's instance lines as sigmas() reads them
KIT_EXPRESSIONS = {
    "w": "agauss(w, sg13g2_lv_{p}_dw_mm, (mm_ok != 1 ? 0 : 1))",
    "l": "agauss(l, sg13g2_lv_{p}_dl_mm, (mm_ok != 1 ? 0 : 1))",
    "delvto": "agauss(0, sg13g2_lv_{p}_delvto_mm/sqrt(m*l*w*1e12), (mm_ok != 1 ? 0 : 1))",
    "factuo": "agauss(1, sg13g2_lv_{p}_factuo_mm/sqrt(m*l*w*1e12), (mm_ok != 1 ? 0 : 1))",
}


def check_kit(kit, spec, corner):
    """Fail unless the kit draws mismatch exactly as sigmas() assumes.

    Every w, l, delvto and factuo of the kit's lv MOS subcircuits must be the expression of
    KIT_EXPRESSIONS, the corner's mismatch section must include the mismatch models, and every
    parameter we override must be one the kit defines.
    """
    name = section(spec, corner)
    corner_text = kit.cornermos.read_text()
    match = re.search(rf"^\.lib\s+{name}\s*$(.*?)^\.endl\s+{name}\s*$", corner_text,
                      re.I | re.M | re.S)
    if not match:
        raise VariationError(f"{kit.cornermos} has no section {name}")
    included = re.findall(r"^\s*\.include\s+(\S+)", match.group(1), re.I | re.M)
    for needed in ("sg13g2_moslv_mismatch.lib", "sg13g2_moslv_mod_mismatch.lib"):
        if needed not in included:
            raise VariationError(f"section {name} does not include {needed}")

    defined = set(re.findall(r"^\s*\.param\s+(\w+)\s*=",
                             (kit.models / "sg13g2_moslv_mismatch.lib").read_text(), re.M))
    for polarity in ("nmos", "pmos"):
        for kind in KINDS:
            if parameter(polarity, kind) not in defined:
                raise VariationError(f"the kit defines no {parameter(polarity, kind)}")

    text = (kit.models / "sg13g2_moslv_mod_mismatch.lib").read_text()
    for polarity in ("nmos", "pmos"):
        body = re.search(rf"^\.subckt\s+sg13_lv_{polarity}\b(.*?)^\.ends", text, re.M | re.S)
        if not body:
            raise VariationError(f"no subcircuit sg13_lv_{polarity} in the kit's mismatch models")
        for key, expression in KIT_EXPRESSIONS.items():
            found = set(re.findall(rf"\b{key}='([^']*)'", body.group(1)))
            if found != {expression.format(p=polarity)}:
                raise VariationError(f"sg13_lv_{polarity} draws {key} as {sorted(found)}, "
                                     f"not {expression.format(p=polarity)}")


def instance_path(device):
    """ngspice name of the model instance inside the kit's MOS subcircuit of a device."""
    return f"@n.xdut.xcell.{device.name.lower()}.nsg13_lv_{device.polarity}"


def wrapper_name(cell):
    return f"ogive_{cell}"


def wrapper(kit, cell, values, inner=None):
    """Subcircuit around the unchanged kit cell whose local parameters set its mismatch.

    inner names another subcircuit of the same ports to wrap in place of the kit cell.
    """
    ports = kit.subcircuit_ports(cell)
    lines = [f".subckt {wrapper_name(cell)} {' '.join(ports)}"]
    for name in sorted(values):
        lines.append(f".param {name} = {values[name]:.9g}")
    lines.append(f"xcell {' '.join(ports)} {inner or cell}")
    lines.append(f".ends {wrapper_name(cell)}")
    return "\n".join(lines) + "\n"
