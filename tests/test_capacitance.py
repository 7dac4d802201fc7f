"""Input capacitance of sg13g2_nand3_1 pin A from its device sizes, against our measurement."""

import re

from ogive import characterize
from ogive import waveform as wave
from ogive.cells import load_cell
from ogive.kit import Kit
from ogive.spice import Runner

CORNER = "typ_1p20V_25C"
CELL = "sg13g2_nand3_1"
PIN = "A"
POINT = (174e-12, 39e-15)
VACUUM_PERMITTIVITY = 8.8541878128e-12

MODELS = {"sg13_lv_nmos": "sg13g2_lv_nmos_psp", "sg13_lv_pmos": "sg13g2_lv_pmos_psp"}
SUBCIRCUITS = "sg13g2_moslv_mod.lib"
PARAMETERS = "sg13g2_moslv_parm.lib"


def corner_factors(kit, section):
    text = kit.cornermos.read_text()
    block = re.search(rf"^\.LIB {section}\s*$(.*?)^\.ENDL", text, re.M | re.S | re.I).group(1)
    return {name: float(value)
            for name, value in re.findall(r"\.param\s+(\w+)\s*=\s*(\S+)", block)}


def subcircuit_default(kit, subcircuit, name):
    text = (kit.models / SUBCIRCUITS).read_text()
    header = re.search(rf"^\.subckt {subcircuit}\b.*?\n(\+.*?\n)+", text, re.M).group(0)
    return float(re.search(rf"\b{name}=(\S+)", header).group(1))


def model_parameter(kit, subcircuit, name, factors):
    text = (kit.models / PARAMETERS).read_text()
    model = MODELS[subcircuit]
    block = re.search(rf"^\.model {model} .*?(?=^\.model|\Z)", text, re.M | re.S).group(0)
    value = re.search(rf"^\+.*?\b{name}\s*=\s*('[^']*'|\S+)", block, re.M | re.I).group(1)
    expression = value.strip("'")
    known = {**factors, "pre_layout": subcircuit_default(kit, subcircuit, "pre_layout")}
    expression = re.sub(r"[A-Za-z_]\w*", lambda word: repr(known[word.group(0)])
                        if word.group(0) in known else word.group(0), expression)
    if not re.fullmatch(r"[-+*/() 0-9.eE]+", expression):
        raise ValueError(f"{model} {name} = {value} names an unknown parameter")
    return float(eval(expression, {"__builtins__": {}}))


# The calculation leaves out how the gate capacitance falls below the oxide value in
# depletion, near threshold, and through poly depletion and the inversion-layer offset,
# as well as the bias dependence of the overlap charge and the model's own length and
# width offsets for capacitance. These make it read about 30% high. It also leaves out
# the outer fringe (CFRW, near 0.8 fF here with the Miller doubling), which would raise it.
def calculated_capacitance(kit, corner, cell):
    """Oxide, overlap and Miller terms of every device whose gate is the pin."""
    factors = corner_factors(kit, corner.section)
    total, terms = 0.0, []
    for device in kit.subcircuit_devices(cell.name):
        drain, gate, source, _ = device["nodes"]
        if gate != PIN:
            continue
        model = device["model"]
        oxide = model_parameter(kit, model, "toxo", factors)
        overlap_oxide = model_parameter(kit, model, "toxovo", factors)
        permittivity = model_parameter(kit, model, "epsroxo", factors) * VACUUM_PERMITTIVITY
        overlap_length = model_parameter(kit, model, "lov", factors)
        width = device["w"] * device["m"]

        channel = permittivity / oxide * width * (device["l"] - 2 * overlap_length)
        overlap = permittivity / overlap_oxide * width * overlap_length
        # the output swings the whole supply against the pin between the settled states
        source_overlap = 2 * overlap if source == cell.output else overlap
        drain_overlap = 2 * overlap if drain == cell.output else overlap
        terms.append((device["name"], channel, source_overlap, drain_overlap))
        total += channel + source_overlap + drain_overlap
    assert terms, f"no device of {cell.name} has its gate on {PIN}"
    return total, terms


def test_pin_capacitance_against_device_sizes(tmp_path):
    kit = Kit("ihp-sg13g2")
    corner = kit.corner(CORNER)
    cell = load_cell(kit, CORNER, CELL)
    calculated, terms = calculated_capacitance(kit, corner, cell)
    for name, channel, source_overlap, drain_overlap in terms:
        print(f"{name}: channel {channel * 1e15:.3f} fF, source overlap "
              f"{source_overlap * 1e15:.3f} fF, drain overlap {drain_overlap * 1e15:.3f} fF")

    run = next(run for run in characterize.arc_runs(cell) if run.pin == PIN)
    runner = Runner(kit, build=tmp_path / "build", workers=1, progress=False)
    measured = characterize.measure(runner, kit, corner, cell, [run], [POINT],
                                    wave.load())[run][POINT]

    print(f"{CELL} {PIN}: calculated {calculated * 1e15:.3f} fF, measured rise "
          f"{measured['rise_capacitance'] * 1e15:.3f} fF, fall "
          f"{measured['fall_capacitance'] * 1e15:.3f} fF")
    for name in ("rise_capacitance", "fall_capacitance"):
        ratio = measured[name] / calculated
        # Within 35%, which fails a factor of 2 either way but not a divisor of 0.6 VDD. The
        # second deck in test_second_deck.py holds the measurement to 2%.
        assert 0.65 <= ratio <= 1.35, f"{name} is {ratio:.2f} times the calculation"


# corners of the study's range of slews and loads
SPREAD_POINTS = [(18.6e-12, 1e-15), (18.6e-12, 108e-15), (640.8e-12, 1e-15), (640.8e-12, 108e-15)]


def test_half_swing_capacitance_spread_of_inv_8(tmp_path, capsys):
    """inv_8 A up to its 50% crossing, over the study's corners, against the written figure."""
    kit = Kit()
    corner = kit.corner(CORNER)
    cell = load_cell(kit, CORNER, "sg13g2_inv_8")
    runs = characterize.arc_runs(cell)
    runner = Runner(kit, build=tmp_path, workers=4, progress=False)
    found = [characterize.half_swing_capacitance(runner, kit, corner, cell, runs, point,
                                                 wave.load())[runs[0]]
             for point in SPREAD_POINTS]
    written = characterize.half_swing_capacitance(
        runner, kit, corner, cell, runs, (corner.slews[3], corner.loads[3]), wave.load())[runs[0]]
    values = [value for pair in found for value in pair]
    with capsys.disabled():
        print(f"\ninv_8 A to 50%: {min(values) * 1e15:.2f} fF to {max(values) * 1e15:.2f} fF "
              f"over the corners, {written[0] * 1e15:.2f} and {written[1] * 1e15:.2f} fF "
              f"written")
    # the written figure lies inside the spread, and the spread is far from a factor of 2
    assert min(values) <= min(written) and max(written) <= max(values)
    assert max(values) < 1.5 * min(values)
