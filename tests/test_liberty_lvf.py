"""LVF sigma tables in our Liberty: written, read back, and read by OpenSTA and Yosys."""

import os
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest
from liberty.parser import parse_liberty

from ogive import cli
from ogive.checks.mapping import sta_problems
from ogive.grid import bilinear
from ogive.liberty import SIGMA_TYPE, SIGMAS, TABLES, SigmaError, read_sigmas, write

from test_liberty import MODEL

ROOT = Path(__file__).parent.parent
SCRIPT = ROOT / "sta" / "lvf.tcl"
PS = 1e-12

# Made-up sigmas in ps at the 2 x 3 index of MODEL. B's two states cross: each is the larger
# somewhere, and where one has the larger delay sigma the other has the larger slew sigma.
DELAY_ONE = [[1.0, 4.0, 2.0], [3.0, 1.0, 5.0]]
DELAY_TWO = [[2.0, 3.0, 2.5], [1.0, 6.0, 4.0]]
SLEW_ONE = [[5.0, 1.0, 3.0], [2.0, 4.0, 1.0]]
SLEW_TWO = [[4.0, 2.0, 1.0], [3.0, 2.0, 2.0]]
DELAY_LARGEST = [[2.0, 4.0, 2.5], [3.0, 6.0, 5.0]]
SLEW_LARGEST = [[5.0, 2.0, 3.0], [3.0, 4.0, 2.0]]


def sigmas(delay, slew):
    """The four tables in seconds, fall half as wide again as rise."""
    return {name: np.array(delay if "cell" in name else slew) * PS
            * (1.5 if "fall" in name else 1.0) for name in SIGMAS}


STATE_ONE, STATE_TWO = sigmas(DELAY_ONE, SLEW_ONE), sigmas(DELAY_TWO, SLEW_TWO)
LARGEST = sigmas(DELAY_LARGEST, SLEW_LARGEST)
PIN_A = sigmas([[1.0, 1.5, 2.5], [2.0, 3.0, 4.5]], [[1.5, 2.0, 3.5], [2.5, 3.5, 5.0]])


def lvf_model(swapped=False):
    """MODEL with sigmas on every run; B's states are (when A, when !A)."""
    runs = [dict(run) for run in MODEL["runs"]]
    runs[0]["sigma"] = PIN_A
    runs[1]["sigma"], runs[2]["sigma"] = STATE_ONE, STATE_TWO
    if swapped:
        runs[1:] = runs[2:0:-1]
    return dict(MODEL, runs=runs)


EXPECTED = {("A", None): PIN_A, ("B", "A"): STATE_ONE, ("B", "!A"): STATE_TWO,
            ("B", None): LARGEST}


@pytest.fixture
def written(tmp_path, corner):
    return write([lvf_model()], corner.header, corner.name, "ihp-sg13g2", "ogive_test_nand2",
                 "Written by the ogive tests.", tmp_path / "test_nand2.lib")


# committed cells as models

def models_from_liberty(path, header):
    """The model of every cell of a Liberty file we wrote, with the runs its groups hold."""
    models = []
    for cell in parse_liberty(Path(path).read_text()).get_groups("cell"):
        pins = {str(pin.args[0]): pin for pin in cell.get_groups("pin")}
        inputs = [name for name, pin in pins.items() if str(pin["direction"]) == "input"]
        (output,) = [name for name, pin in pins.items() if str(pin["direction"]) == "output"]
        runs, plain = [], set()
        for timing in pins[output].get_groups("timing"):
            related = str(timing["related_pin"]).strip('"')
            condition = timing.get("when")
            table = timing.get_group("cell_rise")
            slews = (np.ravel(table.get_array("index_1")) * header.time_unit).tolist()
            loads = (np.ravel(table.get_array("index_2")) * header.cap_unit).tolist()
            run = {"pin": related, "sense": str(timing["timing_sense"]), "side": [],
                   "tables": {name: np.asarray(timing.get_group(name).get_array("values"))
                              * header.time_unit for name in TABLES}}
            if condition is None:
                plain.add(related)
            else:
                run["side"] = [[term.lstrip("!"), int(not term.startswith("!"))]
                               for term in str(condition).strip('"').split("&")]
            runs.append(run)
        # a pin's unconditional group is a run of its own only where it has no when groups
        runs = [run for run in runs if run["side"] or
                not any(other["pin"] == run["pin"] and other["side"] for other in runs)]
        runs.sort(key=lambda run: inputs.index(run["pin"]))
        capacitance = {name: [float(pins[name][key]) * header.cap_unit for key in
                              ("rise_capacitance", "fall_capacitance", "capacitance")]
                       for name in inputs}
        models.append({
            "cell": str(cell.args[0]), "inputs": inputs, "output": output,
            "function": str(pins[output]["function"]).strip('"'), "area": float(cell["area"]),
            "slews": slews, "loads": loads, "runs": runs,
            "left_out": [name for name in inputs if name not in plain],
            "capacitance": {name: values[:2] for name, values in capacitance.items()},
            "capacitance_full_swing": {name: values[2:] * 2
                                       for name, values in capacitance.items()}})
    return models


def rewrite(path, models, corner, folder):
    text = path.read_text()
    generated = re.match(r"/\* (.*) \*/\n", text).group(1)
    library = re.search(r"^library \((\w+)\)", text, re.M).group(1)
    return write(models, corner.header, corner.name, "ihp-sg13g2", library, generated,
                 folder / path.name)


def made_up_sigmas(model):
    """Sigmas in seconds that grow with slew and load and differ by state."""
    slews, loads = np.meshgrid(model["slews"], model["loads"], indexing="ij")
    for number, run in enumerate(model["runs"]):
        base = (1 + 0.1 * number) * (1e-12 + 0.02 * slews + 200 * loads)
        run["sigma"] = {name: base * (1.5 if "transition" in name else 1.0) for name in SIGMAS}
    return model


def without_lvf(text):
    return re.sub(r"^ *ocv_sigma_\w+ \(\w+\) \{\n.*?^ *\}\n", "", text, flags=re.M | re.S)


COMMITTED = ["typ_1p20V_25C/sg13g2_nand3_1.lib", "typ_1p20V_25C/sg13g2_a21oi_1.lib",
             "combined/typ_1p20V_25C.lib"]


@pytest.mark.parametrize("name", COMMITTED)
def test_committed_cells_without_sigmas_are_written_byte_for_byte(corner, tmp_path, name):
    committed = ROOT / "lib" / name
    models = models_from_liberty(committed, corner.header)
    assert rewrite(committed, models, corner, tmp_path).read_text() == committed.read_text()

    # with sigmas, the LVF groups are all that is added
    lvf = rewrite(committed, [made_up_sigmas(model) for model in models], corner,
                  tmp_path / "lvf").read_text()
    timing_groups = lvf.count("timing ()")
    assert all(lvf.count(f"{name} (") == timing_groups for name in SIGMAS)
    assert without_lvf(lvf) == committed.read_text()


# writer

@pytest.mark.parametrize("swapped", [False, True], ids=["one_two", "two_one"])
def test_unconditional_sigma_is_the_largest_over_the_states(corner, tmp_path, swapped):
    path = write([lvf_model(swapped)], corner.header, corner.name, "ihp-sg13g2", "ogive_test",
                 "Written by the ogive tests.", tmp_path / "test_nand2.lib")
    plain = read_sigmas(path)[("B", None)].tables
    for name in SIGMAS:
        assert plain[name] / PS == pytest.approx(LARGEST[name] / PS, rel=1e-6)
        for state in (STATE_ONE, STATE_TWO):
            assert not np.allclose(plain[name] / PS, state[name] / PS)


@pytest.mark.parametrize("combined", [False, True], ids=["cell", "combined"])
def test_lvf_groups_sit_at_the_nominal_index(corner, tmp_path, combined):
    models = [lvf_model()] + ([dict(lvf_model(), cell="test_nand2_b")] if combined else [])
    path = write(models, corner.header, corner.name, "ihp-sg13g2", "ogive_test",
                 "Written by the ogive tests.", tmp_path / "test.lib")
    checked = 0
    for cell in parse_liberty(path.read_text()).get_groups("cell"):
        for timing in [timing for pin in cell.get_groups("pin")
                       for timing in pin.get_groups("timing")]:
            for nominal_name, name in zip(TABLES, SIGMAS):
                (nominal,) = timing.get_groups(nominal_name)
                (sigma,) = timing.get_groups(name)
                assert str(sigma["sigma_type"]) == SIGMA_TYPE
                assert sigma.args == nominal.args
                for index in ("index_1", "index_2"):
                    assert sigma.get_array(index).tolist() == nominal.get_array(index).tolist()
                checked += 1
    assert checked == 4 * 4 * len(models)
    assert sorted(read_sigmas(path, models[-1]["cell"]), key=str) == sorted(EXPECTED, key=str)


def test_sigmas_on_some_states_of_a_pin_are_refused(corner, tmp_path):
    model = lvf_model()
    del model["runs"][2]["sigma"]
    with pytest.raises(ValueError, match="test_nand2 B: sigma tables on 1 of 2 side states"):
        write([model], corner.header, corner.name, "ihp-sg13g2", "ogive_test",
              "Written by the ogive tests.", tmp_path / "test_nand2.lib")


# read-back

def test_read_back_returns_the_written_values(written):
    found = read_sigmas(written)
    assert sorted(found, key=str) == sorted(EXPECTED, key=str)
    for key, tables in EXPECTED.items():
        assert found[key].slews.tolist() == pytest.approx(MODEL["slews"], rel=1e-9)
        assert found[key].loads.tolist() == pytest.approx(MODEL["loads"], rel=1e-9)
        for name in SIGMAS:
            assert found[key].tables[name] / PS == pytest.approx(tables[name] / PS, rel=1e-6)


def in_group(text, marker, change):
    """Text with `change` applied to the timing group from `marker` to the next group."""
    start = text.index(marker)
    end = text.index("timing ()", start)
    return text[:start] + change(text[start:end]) + text[end:]


FIRST_ROW = r'(ocv_sigma_cell_rise.*?values \( \\\n\s*")'
GARBLES = {
    "missing": (lambda group: re.sub(r"^ *ocv_sigma_cell_fall \(\w+\) \{\n.*?^ *\}\n", "",
                                     group, count=1, flags=re.M | re.S),
                "0 ocv_sigma_cell_fall groups"),
    "sigma type": (lambda group: group.replace(f"sigma_type : {SIGMA_TYPE};",
                                               "sigma_type : early;", 1), "sigma_type early"),
    "short row": (lambda group: re.sub(FIRST_ROW + r'([^"]*), [^,"]*"', r'\1\2"', group,
                                       count=1, flags=re.S), "unreadable"),
    "index": (lambda group: re.sub(r'(sigma_type : \w+;\n\s*index_1 \(")[^,]*', r"\g<1>0.03",
                                   group, count=1), "not at the index"),
    "negative": (lambda group: re.sub(FIRST_ROW, r"\1-", group, count=1, flags=re.S),
                 "negative"),
}


@pytest.mark.parametrize("kind", sorted(GARBLES))
def test_garbled_lvf_group_fails_naming_cell_pin_and_condition(written, kind):
    change, message = GARBLES[kind]
    text = written.read_text()
    garbled = in_group(text, 'when : "!A";', change)
    assert garbled != text
    written.write_text(garbled)
    with pytest.raises(SigmaError, match=rf"test_nand2 B when !A: .*{message}"):
        read_sigmas(written)


def test_unconditional_group_without_lvf_fails(written):
    written.write_text(in_group(written.read_text(), 'related_pin : "A";', without_lvf))
    with pytest.raises(SigmaError, match="test_nand2 A unconditional: 0 ocv_sigma_cell_rise"):
        read_sigmas(written)


# OpenSTA and Yosys

# an off-index point, so the reported sigma is interpolated
SLEW_NS, LOAD_PF = 0.11, 0.05
# -digits 6 in ns, and OpenSTA's single precision
REPORT_NS = 2e-6


def run_sta(folder, liberty, mode):
    if shutil.which("sta") is None:
        pytest.fail("OpenSTA (sta) is not on PATH")
    netlist = folder / "one_gate.v"
    netlist.write_text("module one_gate (A, B, Y);\n  input A, B;\n  output Y;\n\n"
                       "  test_nand2 gate (.A(A), .B(B), .Y(Y));\nendmodule\n")
    environment = {"OGIVE_LIBERTY": str(liberty), "OGIVE_VERILOG": str(netlist),
                   "OGIVE_TOP": "one_gate", "OGIVE_OUTPUT": "Y", "OGIVE_FROM": "A",
                   "OGIVE_POCV_MODE": mode, "OGIVE_SLEW": str(SLEW_NS),
                   "OGIVE_LOAD": str(LOAD_PF)}
    done = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(SCRIPT)],
                          env={**os.environ, **environment}, capture_output=True, text=True,
                          timeout=300)
    log = done.stdout + done.stderr
    (folder / f"sta_{mode}.log").write_text(log)
    if done.returncode != 0:
        pytest.fail(f"sta exited {done.returncode}:\n{log[-2000:]}")
    if sta_problems(log):
        pytest.fail("OpenSTA log: " + "; ".join(sta_problems(log)))
    marks = re.findall(r"^ogive (\w+)", log, re.M)
    if marks != ["mode", "dcalc", "dcalc", "checks", "checks", "end"]:
        pytest.fail(f"OpenSTA log marks {marks}")
    return log


def dcalc_sigmas(log, pin):
    """{output edge: [(delay sigma, slew sigma) in ns, one per timing group]} of a pin."""
    report = re.search(rf"^ogive dcalc {pin}$(.*?)^ogive ", log, re.M | re.S).group(1)
    found = {"rise": [], "fall": []}
    for block in re.split(r"^(?=\w+ [\^v] -> Y [\^v]$)", report, flags=re.M)[1:]:
        edge = {"^": "rise", "v": "fall"}[re.match(r"\w+ [\^v] -> Y ([\^v])", block).group(1)]
        late = [float(value) for value in re.findall(r"sigma\(late\) = (\S+)", block)]
        early = [float(value) for value in re.findall(r"sigma\(early\) = (\S+)", block)]
        assert late == early
        found[edge].append(tuple(late))
    return found


def at_point(table):
    return bilinear(MODEL["slews"], MODEL["loads"], table, SLEW_NS * 1e-9,
                    LOAD_PF * 1e-12) / 1e-9


def test_opensta_reads_lvf_and_times_with_it(written, tmp_path):
    normal = run_sta(tmp_path, written, "normal")
    quantile = float(re.search(r"^ogive mode normal quantile (\S+)$", normal, re.M).group(1))
    reported = dcalc_sigmas(normal, "A")
    for edge in ("rise", "fall"):
        (pair,) = reported[edge]
        assert pair == pytest.approx((at_point(PIN_A[f"ocv_sigma_cell_{edge}"]),
                                      at_point(PIN_A[f"ocv_sigma_{edge}_transition"])),
                                     abs=REPORT_NS)
    # B's three groups, in OpenSTA's own order
    for edge in ("rise", "fall"):
        assert sorted(delay for delay, _ in dcalc_sigmas(normal, "B")[edge]) == pytest.approx(
            sorted(at_point(tables[f"ocv_sigma_cell_{edge}"])
                   for key, tables in EXPECTED.items() if key[0] == "B"), abs=REPORT_NS)

    # the late arrival is the nominal delay and the quantile's sigmas
    scalar = run_sta(tmp_path, written, "scalar")
    assert "sigma(" not in scalar
    for edge in ("rise", "fall"):
        nominal = at_point(MODEL["runs"][0]["tables"][f"cell_{edge}"])
        sigma = at_point(PIN_A[f"ocv_sigma_cell_{edge}"])
        for log, arrival in ((scalar, nominal), (normal, nominal + quantile * sigma)):
            report = re.search(rf"^ogive checks {edge}$(.*?)^ogive ", log, re.M | re.S).group(1)
            found = re.findall(r"^\s*(-?\d+\.\d+)\s+data arrival time$", report, re.M)
            assert [float(value) for value in found] == pytest.approx([arrival], abs=REPORT_NS)


def test_yosys_maps_and_opensta_times_with_lvf(corner, tmp_path):
    folders = {}
    for kind in ("nldm", "lvf"):
        folder = tmp_path / kind
        for name in ["combined/typ_1p20V_25C.lib",
                     *(f"typ_1p20V_25C/{path.name}"
                       for path in sorted((ROOT / "lib" / "typ_1p20V_25C").glob("*.lib")))]:
            committed = ROOT / "lib" / name
            models = models_from_liberty(committed, corner.header)
            if kind == "lvf":
                models = [made_up_sigmas(model) for model in models]
            rewrite(committed, models, corner, folder / Path(name).parent)
        status = cli.main(["--build", str(folder / "build"), "mapping",
                           "--liberty", str(folder / "combined" / "typ_1p20V_25C.lib"),
                           "--liberty-from", str(folder / "typ_1p20V_25C"), "--made-by",
                           "pytest"])
        summary = (folder / "build" / "report" / "mapping_typ_1p20V_25C.md").read_text()
        assert status == 0, summary
        assert "exit 0, no error or warning" in summary and "7 cells, no warning" in summary
        folders[kind] = folder

    # without a POCV mode OpenSTA times the nominal tables alone
    logs = {kind: (folder / "build" / "mapping" / "sta_mapped.log").read_text()
            for kind, folder in folders.items()}
    assert logs["lvf"] == logs["nldm"]
