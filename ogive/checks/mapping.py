"""Yosys mapping of a design of ours onto the combined library, proved and timed."""

import json
import os
import re
import subprocess
from collections import Counter
from pathlib import Path

from .. import report

ROOT = Path(__file__).resolve().parents[2]
MAPPING_SCRIPT = ROOT / "synth" / "mapping.tcl"
EQUIV_SCRIPT = ROOT / "synth" / "equiv.tcl"
TIMING_SCRIPT = ROOT / "sta" / "mapped.tcl"
DESIGN = ROOT / "tests" / "cases" / "adder4.v"
TOP = "adder4"


# the study point of the kit index, in ns and pF
INPUT_TRANSITION = 0.174
OUTPUT_LOAD = 0.039


class MappingError(Exception):
    pass


def library_cells(path):
    path = Path(path)
    if not path.is_file():
        raise MappingError(f"{path} is missing")
    names = re.findall(r'^\s*cell\s*\(\s*"?([\w$]+)"?\s*\)', path.read_text(), re.M)
    if not names:
        raise MappingError(f"{path}: no cell group")
    return names


def run(command, log, environment=None):
    """Run a tool, keep its log, and refuse a missing tool, a crash or an exit status."""
    log = Path(log)
    log.parent.mkdir(parents=True, exist_ok=True)
    try:
        done = subprocess.run(command, capture_output=True, text=True,
                              env=None if environment is None else {**os.environ, **environment})
    except FileNotFoundError:
        raise MappingError(f"{command[0]} is not on PATH") from None
    text = done.stdout + done.stderr
    log.write_text(text)
    if done.returncode < 0:
        raise MappingError(f"{command[0]} was killed by signal {-done.returncode} (log {log})")
    if done.returncode != 0:
        lines = text.strip().splitlines() or ["no output"]
        errors = [line.strip() for line in lines if re.search(r"ERROR|Error|Assertion", line)]
        raise MappingError(f"{command[0]} exited {done.returncode}: "
                           f"{'; '.join(dict.fromkeys(errors[-3:] or lines[-1:]))} (log {log})")
    return text


# logs

# ABC's scorr step prints this for every combinational network, whatever the library.
COMBINATIONAL = 'ABC: Warning: The network is combinational (run "fraig" or "fraig_sweep").'


def yosys_problems(log):
    """Every error or warning line of a Yosys log, ABC's own lines included."""
    pattern = re.compile(r"^(?:ABC:\s*)?(?:ERROR|Error|Warning|WARNING)\b")
    problems = [line.strip() for line in log.splitlines()
                if pattern.match(line.strip()) and line.strip() != COMBINATIONAL]
    if "End of script." not in log:
        problems.append("the log has no 'End of script.' line")
    return problems


def sta_problems(log):
    return [line.strip() for line in log.splitlines() if re.search(r"\b(?:Warning|Error)\b", line)]


def proof_result(log):
    """Proven $equiv cells of an equiv_status report. Anything short of a full proof is refused."""
    found = re.findall(r"^Found (\d+) \$equiv cells in equiv:\s*\n\s*Of those cells (\d+) are "
                       r"proven and (\d+) are unproven\.\s*\n\s*Equivalence successfully proven!",
                       log, re.M)
    if len(found) != 1:
        unproven = re.search(r"(\d+) are unproven", log)
        if unproven and unproven.group(1) != "0":
            raise MappingError(f"{unproven.group(1)} $equiv cells are unproven")
        raise MappingError("no complete equiv_status report in the Yosys log")
    total, proven, unproven = (int(value) for value in found[0])
    if unproven or proven != total or total == 0:
        raise MappingError(f"{proven} of {total} $equiv cells proven")
    return proven


def worst_path(text):
    """Start, end and arrival of OpenSTA's JSON report of the worst path."""
    try:
        check = json.loads(text)["checks"][0]
        delay = float(check["data_arrival_time"])
        start, end = str(check["startpoint"]), str(check["endpoint"])
    except (ValueError, KeyError, IndexError, TypeError):
        raise MappingError("OpenSTA wrote no readable worst path") from None
    if not 0 < delay < 1e-6:
        raise MappingError(f"OpenSTA reports a worst path of {delay} s")
    return {"start": start, "end": end, "delay": delay}


# netlist

TOKEN = re.compile(r"\\\S+|[A-Za-z_][\w$]*|\d*'[sS]?[bodhBODH][0-9a-fA-FxXzZ_?]+|\d+|\S")


def _statements(text):
    text = re.sub(r"/\*.*?\*/|\(\*.*?\*\)", " ", text, flags=re.S)
    text = re.sub(r"//[^\n]*", " ", text)
    statement = []
    for token in TOKEN.findall(text):
        statement.append(token)
        if token in (";", "endmodule"):
            yield statement
            statement = []
    if statement:
        yield statement


def _connection_only(tokens):
    """Nets, bit selects and concatenations, with no operator and no constant."""
    if tokens.count("=") != 1:
        return False
    for before, token in zip(["="] + tokens, tokens):
        if token.isdigit():
            if before not in ("[", ":"):
                return False
        elif not re.fullmatch(r"\\\S+|[A-Za-z_][\w$]*|[\[\]{},:=]", token):
            return False
    return True


def netlist_cells(text, library):
    """Count the cells of a mapped Verilog netlist and list what our library cannot hold."""
    library = set(library)
    counts, problems, modules = Counter(), [], []
    for statement in _statements(text):
        keyword = statement[0]
        if keyword == "module":
            modules.append(statement[1])
        elif keyword in ("input", "output", "inout", "wire", "endmodule"):
            continue
        elif keyword == "assign":
            if not _connection_only(statement[1:-1]):
                problems.append("logic or a constant outside any cell: " + " ".join(statement))
        elif len(statement) > 2 and statement[-1] == ";" and "(" in statement:
            cell = keyword.removeprefix("\\")
            counts[cell] += 1
            if cell.startswith("$"):
                problems.append(f"primitive cell {cell}")
            elif cell not in library:
                problems.append(f"cell {cell} is not in our library")
        else:
            problems.append("unexpected statement: " + " ".join(statement))
    if len(modules) != 1:
        problems.append(f"{len(modules)} modules, expected one flat module")
    if not counts:
        problems.append("no cells")
    return counts, problems


def check_cells(text, library):
    counts, problems = netlist_cells(text, library)
    if problems:
        raise MappingError("; ".join(dict.fromkeys(problems)))
    return counts


# flow

def synthesise(environment, folder):
    netlist = Path(environment["NETLIST"])
    netlist.unlink(missing_ok=True)
    log = run(["yosys", "-c", str(MAPPING_SCRIPT)], folder / "yosys_mapping.log",
              environment)
    problems = yosys_problems(log)
    if problems:
        raise MappingError("Yosys mapping log: " + "; ".join(problems))
    if not netlist.is_file():
        raise MappingError(f"Yosys wrote no {netlist}")
    return netlist


def prove(environment, folder):
    log = run(["yosys", "-c", str(EQUIV_SCRIPT)], folder / "yosys_equiv.log",
              environment)
    problems = yosys_problems(log)
    if problems:
        raise MappingError("; ".join(problems))
    return proof_result(log)


def read_combined(liberty, library, folder):
    script = folder / "combined.tcl"
    script.write_text(f"read_liberty {{{liberty}}}\n"
                      "puts \"library cells [llength [get_lib_cells */*]]\"\n")
    log = run(["sta", "-no_init", "-no_splash", "-exit", str(script)],
              folder / "sta_combined.log")
    problems = sta_problems(log)
    if problems:
        raise MappingError("; ".join(problems))
    read = re.search(r"^library cells (\d+)$", log, re.M)
    if not read or int(read.group(1)) != len(library):
        raise MappingError(f"OpenSTA read {read.group(1) if read else 'no'} cells, "
                           f"the file holds {len(library)}")
    return int(read.group(1))


def time_netlist(netlist, top, library, liberty_from, folder):
    files = [liberty_from / f"{name}.lib" for name in library]
    missing = [str(path) for path in files if not path.is_file()]
    if missing:
        raise MappingError("per-cell Liberty missing: " + ", ".join(missing))
    report_file = folder / "worst_path.json"
    report_file.unlink(missing_ok=True)
    log = run(["sta", "-no_init", "-no_splash", "-exit", str(TIMING_SCRIPT)],
              folder / "sta_mapped.log",
              {"LIBERTY": " ".join(str(path) for path in files), "NETLIST": str(netlist),
               "TOP": top, "WORST_PATH": str(report_file),
               "INPUT_TRANSITION": str(INPUT_TRANSITION), "OUTPUT_LOAD": str(OUTPUT_LOAD)})
    problems = sta_problems(log)
    if problems:
        raise MappingError("; ".join(problems))
    if not report_file.is_file():
        raise MappingError("OpenSTA wrote no worst path")
    return worst_path(report_file.read_text())


def environment_for(design, top, liberty, netlist):
    return {"DESIGN": str(design), "TOP": top, "LIBERTY": str(liberty), "NETLIST": str(netlist),
            # ABC hangs under a long TMPDIR
            "TMPDIR": "/tmp"}


def main(corner, liberty, liberty_from, build, made_by, design=DESIGN, top=TOP):
    liberty, liberty_from, build = Path(liberty), Path(liberty_from), Path(build)
    folder = build / "mapping"
    library = library_cells(liberty)
    environment = environment_for(design, top, liberty, folder / f"{top}.v")
    netlist = Path(environment["NETLIST"])

    # The library read stands alone. The other checks need the mapped netlist.
    results, failures = {}, []
    checks = {
        "mapping": lambda: synthesise(environment, folder),
        "combined": lambda: read_combined(liberty, library, folder),
        "cells": lambda: check_cells(netlist.read_text(), library),
        "proof": lambda: prove(environment, folder),
        "timing": lambda: time_netlist(netlist, top, library, liberty_from, folder),
    }
    for name, check in checks.items():
        if name in ("cells", "proof", "timing") and "mapping" not in results:
            failures.append(f"{name}: not run, no mapped netlist")
            continue
        try:
            results[name] = check()
        except MappingError as error:
            failures.append(f"{name}: {error}")

    summary = build / "report" / f"mapping_{corner}.md"
    write_summary(summary, corner, design, top, liberty, liberty_from, results, failures,
                  made_by)
    print(f"wrote {summary}")
    if failures:
        raise MappingError("; ".join(failures))
    return results


def write_summary(path, corner, design, top, liberty, liberty_from, results, failures, made_by):
    counts = results.get("cells")
    proven = results.get("proof")
    path_found = results.get("timing")
    lines = [
        f"# Yosys mapping at {corner}",
        "",
        f"`{design}` (top `{top}`) is synthesised by Yosys and mapped by `abc -liberty` onto "
        f"`{liberty}`. The mapped netlist is proved equal to the design with `equiv_simple`, "
        f"`equiv_induct` and `equiv_status -assert`, and OpenSTA times it with the per-cell "
        f"Liberty of `{liberty_from}` at a {INPUT_TRANSITION * 1e3:g} ps input transition and "
        f"a {OUTPUT_LOAD * 1e3:g} fF output load, with no wire parasitics.",
        "",
        "| Check | Result |",
        "| --- | --- |",
        "| Yosys mapping | " + ("exit 0, no error or warning" if "mapping" in results else "FAIL")
        + " |",
        "| Cells | " + (f"{sum(counts.values())} cells, each one of ours" if counts else "FAIL")
        + " |",
        "| Proof | " + (f"{proven} of {proven} $equiv cells proven" if proven else "FAIL") + " |",
        "| OpenSTA, combined library alone | "
        + (f"{results['combined']} cells, no warning" if "combined" in results else "FAIL")
        + " |",
        "| OpenSTA, mapped netlist | "
        + (f"worst path {path_found['start']} to {path_found['end']}, "
           f"{path_found['delay'] * 1e12:.1f} ps" if path_found else "FAIL") + " |",
        "",
    ]
    if counts:
        lines += ["| Cell | Count |", "| --- | --- |"]
        lines += [f"| {name} | {count} |" for name, count in sorted(counts.items())]
        lines.append("")
    if failures:
        lines += ["Failures:", ""] + [f"- {failure}" for failure in failures] + [""]
    lines += [f"Made by `{made_by}` at commit {report.commit()}.", ""]
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines))
