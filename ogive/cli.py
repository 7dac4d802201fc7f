"""Command line: ogive waveform | waveform-corners | characterize | mis | paths | mapping | drive |
pending."""

import argparse
import json
import os
import sys
import time
from pathlib import Path

from . import waveform as wave
from .kit import Kit, KitError

DEFAULT_CORNER = "typ_1p20V_25C"
DEFAULT_CELLS = ["sg13g2_nand3_1", "sg13g2_nor2_2", "sg13g2_a21oi_1", "sg13g2_o21ai_1",
                 "sg13g2_mux2_1", "sg13g2_inv_8", "sg13g2_buf_1"]
STUDY_CELLS = ["sg13g2_nand3_1", "sg13g2_nor2_2", "sg13g2_a21oi_1", "sg13g2_o21ai_1",
               "sg13g2_mux2_1"]
WAVEFORM_CORNERS = ["slow_1p08V_125C", "fast_1p32V_m40C", "typ_1p50V_25C", "slow_1p35V_125C",
                    "fast_1p65V_m40C"]


def _command_line():
    return "ogive " + " ".join(sys.argv[1:])


def _children_cpu():
    """User and system time of the finished worker processes and their ngspice runs."""
    import resource
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def _runner(arguments, kit):
    from .spice import Runner
    return Runner(kit, build=arguments.build, workers=arguments.jobs,
                  progress=not arguments.quiet)


def cmd_waveform(arguments):
    from . import library_edge
    kit = Kit(arguments.kit)
    corner = kit.corner(arguments.corner)
    runner = _runner(arguments, kit)
    values = runner.run([library_edge.job(corner)], label="waveform")[0]
    points, rising, falling = library_edge.shape(values)
    text = library_edge.toml_text(points, rising, falling, _command_line(), corner.name)
    # the spec is replaced only by a shape that passes the check
    output = Path(arguments.output)
    scratch = output.with_name(output.name + ".part")
    scratch.write_text(text)
    try:
        wave.load(scratch)
    except Exception:
        scratch.unlink(missing_ok=True)
        raise
    os.replace(scratch, output)
    print(f"wrote {output}")


def cmd_waveform_corners(arguments):
    from . import corner_edge
    kit = Kit(arguments.kit)
    corners = [kit.corner(name) for name in arguments.corners]
    typical_path = Path(arguments.waveform)
    typical = corner_edge.load_shape(typical_path)
    runner = _runner(arguments, kit)
    made_by = arguments.made_by or _command_line()
    folder = Path(arguments.build) / "waveform"

    results = []
    for corner in corners:
        result = corner_edge.study(runner, kit, corner, typical, made_by, folder)
        print(f"{corner.name}: largest difference {result.difference:+.4f} of the 20% to 80% "
              f"time at level {100 * result.level:g}%; wrote {result.shape_file}")
        for delay in result.delays:
            print(f"  cell_{delay.output} at {result.slew * 1e12:.1f} ps, "
                  f"{result.load * 1e15:.2f} fF: {delay.typical * 1e12:.2f} ps with the typ "
                  f"shape, {delay.own * 1e12:.2f} ps with its own, {delay.change:+.2f}%")
        print(f"  {corner_edge.verdict(result)}")
        results.append(result)

    try:
        shown = typical_path.resolve().relative_to(Path.cwd())
    except ValueError:
        shown = typical_path
    output = Path(arguments.output)
    output.parent.mkdir(parents=True, exist_ok=True)
    output.write_text(corner_edge.report(results, made_by, shown))
    print(f"{runner.simulated} decks simulated, {runner.hits} from the cache; wrote {output}")


def index_from_liberty(path):
    """The index of the first table of a Liberty file we wrote."""
    import re
    text = Path(path).read_text()
    if "cell (" not in text:
        raise KitError(f"{path}: no cell group")
    first = re.search(r'index_1\s*\(\s*"([^"]*)"\s*\)\s*;\s*index_2\s*\(\s*"([^"]*)"',
                      text[text.index("cell ("):])
    if not first:
        raise KitError(f"{path}: no table index to reuse")
    return [[float(v) for v in first.group(1).split(",")],
            [float(v) for v in first.group(2).split(",")]]


def read_scope(path):
    """[(corner, cells)] of the [[rebuild]] tables of a scope file."""
    import tomllib
    try:
        scope = tomllib.loads(Path(path).read_text())
        builds = [(entry["corner"], entry["cells"]) for entry in scope["rebuild"]]
    except (OSError, tomllib.TOMLDecodeError, KeyError, TypeError) as error:
        raise KitError(f"{path}: no readable [[rebuild]] tables ({error})")
    if not builds or not all(isinstance(corner, str) and isinstance(cells, list) and cells and
                             all(isinstance(cell, str) for cell in cells)
                             for corner, cells in builds):
        raise KitError(f"{path}: no [[rebuild]] tables with a corner and a list of cells")
    return builds


def _builds(arguments):
    # a scope names, per corner, the cells that the main job and CI rebuild
    if arguments.scope:
        return read_scope(arguments.scope)
    return [(arguments.corner, arguments.cells)]


def built_libraries(arguments):
    """The Liberty files that ogive characterize writes with these arguments."""
    return [_library_path(arguments, corner, cell) for corner, cells in _builds(arguments)
            for cell in cells]


def _library_path(arguments, corner, cell):
    return Path(arguments.build) / "lib" / corner / f"{cell}.lib"


def cmd_characterize(arguments):
    builds = _builds(arguments)
    kit = Kit(arguments.kit)
    shape = wave.load(arguments.waveform)
    if arguments.index_from:
        _prefetch(arguments, kit, shape, builds)
    for corner_name, cells in builds:
        corner = kit.corner(corner_name)
        runner = _runner(arguments, kit)
        _characterize(arguments, kit, runner, shape, corner, cells)
        if arguments.index_from and runner.simulated:
            raise KitError(f"{corner.name}: {runner.simulated} decks ran that the rebuild had "
                           "not planned, so its plan and the cell passes differ")


def _committed_index(arguments, corner, name):
    """Index in seconds and farads, and the pins left out, of a committed cell."""
    from .checks.library import left_out_arcs
    library = Path(arguments.index_from) / corner.name / f"{name}.lib"
    if not library.is_file():
        raise KitError(f"{library} is missing; --index-from needs a committed library")
    slews, loads = index_from_liberty(library)
    index = ([value * corner.header.time_unit for value in slews],
             [value * corner.header.cap_unit for value in loads])
    return index, [pin for _, pin in left_out_arcs(library)]


def _prefetch(arguments, kit, shape, builds):
    """Every deck of a rebuild on the committed index, longest first in one pool.

    Cell by cell, workers wait at the end of each cell for the next. The per-cell passes
    that follow read these results from the cache.
    """
    from . import characterize
    from .cells import load_cell
    jobs = []
    for corner_name, cells in builds:
        corner = kit.corner(corner_name)
        for name in cells:
            index, _ = _committed_index(arguments, corner, name)
            jobs += characterize.planned_jobs(kit, corner, load_cell(kit, corner.name, name),
                                              shape, index)
    runner = _runner(arguments, kit)
    started, cpu_started = time.time(), _children_cpu()
    runner.run(characterize.longest_first(jobs), label="rebuild")
    print(f"rebuild of {sum(len(cells) for _, cells in builds)} cells: {runner.simulated} decks "
          f"simulated, {runner.hits} from the cache, {time.time() - started:.0f} s of wall time "
          f"and {_children_cpu() - cpu_started:.0f} s of CPU time on {runner.workers} workers")


def _characterize(arguments, kit, runner, shape, corner, cells):
    from . import characterize, liberty
    from .cells import load_cell
    from .checks.library import unconditional_problems

    started, cpu_started = time.time(), _children_cpu()
    out_model = Path(arguments.build) / "char" / corner.name
    out_model.mkdir(parents=True, exist_ok=True)
    models = []
    for name in cells:
        cell = load_cell(kit, corner.name, name)
        index, left_out = None, []
        if arguments.index_from:
            index, left_out = _committed_index(arguments, corner, name)
        model = characterize.characterize(runner, kit, corner, cell, shape, index=index,
                                          left_out=left_out)
        if model["left_out"]:
            print(f"{name}: unconditional arcs of {', '.join(model['left_out'])} left out")
        refinement = model["refinement"]
        if refinement is not None and not refinement["converged"]:
            from .report import miss_text
            missed = [f"{table} {miss_text(table, entry)}"
                      for table, entry in refinement["worst"].items() if entry["ratio"] > 1]
            raise KitError(f"{name} at {corner.name}: not written, {len(missed)} tables still "
                           f"miss interpolation after the last round: {'; '.join(missed)}")
        (out_model / f"{name}.json").write_text(json.dumps(model, indent=1))
        generated = (f"Generated by `{arguments.made_by or _command_line()}` from ngspice runs "
                     f"of the kit's {name}; do not edit.")
        path = liberty.write([model], corner.header, corner.name, kit.name,
                             f"ogive_{name}_{corner.name}", generated,
                             _library_path(arguments, corner.name, name))
        problems, _ = unconditional_problems(path)
        if problems:
            raise KitError(f"{path}: {problems[0]}")
        print(f"{path}: index {len(model['slews'])} x {len(model['loads'])}, "
              f"{model['points_measured']} points")
        models.append(model)
    if arguments.combined:
        generated = (f"Generated by `{arguments.made_by or _command_line()}` from ngspice runs "
                     f"of the kit's {', '.join(cells)}; do not edit.")
        combined = Path(arguments.combined) / f"{corner.name}.lib"
        path = liberty.write(models, corner.header, corner.name, kit.name,
                             f"ogive_{corner.name}", generated, combined)
        print(f"{path}: {len(models)} cells")
    seconds, cpu_seconds = time.time() - started, _children_cpu() - cpu_started
    print(f"{corner.name}: {runner.simulated} decks simulated, {runner.hits} from the cache, "
          f"{seconds:.0f} s of wall time and {cpu_seconds:.0f} s of CPU time on "
          f"{runner.workers} workers")
    from . import report
    summary = Path(arguments.build) / "report" / f"nldm_{corner.name}.md"
    report.nldm_summary(models, corner.name, arguments.made_by or _command_line(), runner,
                        seconds, cpu_seconds, summary)
    print(f"wrote {summary}")


def cmd_mis(arguments):
    from . import mis, plots, report
    from .cells import load_cell, transitions

    # a sample names, per cell, its transitions and one slew and load
    samples = {}
    if arguments.scope:
        import tomllib
        scope = tomllib.loads(Path(arguments.scope).read_text())["mis"]
        corners = {sample["corner"] for sample in scope}
        if len(corners) != 1:
            raise KitError(f"{arguments.scope}: the [[mis]] samples name corners {corners}")
        arguments.corner = corners.pop()
        samples = {sample["cell"]: sample for sample in scope}
        arguments.cells = list(samples)
    kit = Kit(arguments.kit)
    corner = kit.corner(arguments.corner)
    shape = wave.load(arguments.waveform)
    runner = _runner(arguments, kit)
    liberty_folder = Path(arguments.liberty_from or f"lib/{corner.name}")
    made_by = arguments.made_by or _command_line()
    out_study = Path(arguments.build) / "study" / corner.name
    out_study.mkdir(parents=True, exist_ok=True)

    studies = []
    for name in arguments.cells:
        started = time.time()
        cell = load_cell(kit, corner.name, name)
        library = liberty_folder / f"{name}.lib"
        if not library.is_file():
            raise KitError(f"{library} is missing; the study reads the cell's written Liberty")
        slews, loads = index_from_liberty(library)
        index = ([value * corner.header.time_unit for value in slews],
                 [value * corner.header.cap_unit for value in loads])
        steps, points = None, None
        if name in samples:
            names = samples[name]["transitions"]
            steps = [step for step in transitions(cell) if step.name in names]
            if len(steps) != len(names):
                raise KitError(f"{name}: scope names transitions {names}, found "
                               f"{[step.name for step in steps]}")
            points = [(samples[name]["slew"] * corner.header.time_unit,
                       samples[name]["load"] * corner.header.cap_unit)]
        simulated = runner.simulated
        record = mis.study(runner, corner, cell, index, library, shape, points, steps)
        record.update(made_by=made_by, commit=report.commit(), workers=runner.workers,
                      seconds=round(time.time() - started, 1),
                      decks_simulated=runner.simulated - simulated)
        path = out_study / f"{name}.json"
        path.write_text(json.dumps(record, indent=1))
        print(f"{path}: {len(record['sweeps'])} sweeps, {record['transients']} transients, "
              f"{record['seconds']:.0f} s on {runner.workers} workers")
        studies.append(record)

    plotted = plots.all_plots(studies, Path(arguments.build) / "report" / "mis" / corner.name)
    figures = []
    if arguments.figures:
        figures = plots.committed_figures(studies, arguments.figures, corner.name, made_by)
        print(f"wrote {len(figures)} figures into {arguments.figures}")
    summary = Path(arguments.build) / "report" / f"mis_{corner.name}.md"
    report.mis_summary(studies, corner.name, made_by, summary, figures=figures)
    print(f"wrote {len(plotted)} plots and {summary}")


def cmd_drive(arguments):
    from . import drive
    output = arguments.output or f"doc/results/waveform_{arguments.corner}.md"
    drive.main(arguments.kit, arguments.corner, arguments.build, output, arguments.jobs)
    print(f"wrote {output}")


def cmd_pending(arguments):
    from .checks import pending
    status = pending.main(arguments.path)
    if status:
        raise SystemExit(status)


def cmd_mapping(arguments):
    from .checks import mapping
    mapping.main(arguments.corner, arguments.liberty or f"lib/combined/{arguments.corner}.lib",
                 arguments.liberty_from or f"lib/{arguments.corner}", arguments.build,
                 arguments.made_by or _command_line(), arguments.design, arguments.top)


def cmd_paths(arguments):
    from . import paths
    kit = Kit(arguments.kit)
    corner = kit.corner(arguments.corner)
    shape = wave.load(arguments.waveform)
    runner = _runner(arguments, kit)
    chains = arguments.chains or sorted(Path("tests/cases/paths").glob("*.v"))
    summary = Path(arguments.build) / "report" / f"paths_{corner.name}.md"
    failures = paths.main(kit, corner, chains, Path(arguments.liberty or f"lib/{corner.name}"),
                          [value * 1e-12 for value in arguments.slews], shape, runner,
                          arguments.hand_sum, arguments.build, _command_line(), summary)
    print(f"wrote {summary}")
    if failures:
        raise paths.PathError(f"{len(failures)} failed: " + "; ".join(failures))


def cmd_truepaths(arguments):
    from . import report, truepaths
    kit = Kit(arguments.kit)
    corner = kit.corner(arguments.corner)
    runner = _runner(arguments, kit)
    result = truepaths.run_corner(kit, corner, runner, arguments.build, arguments.liberty,
                                  arguments.paths, log=print, bounds=arguments.bounds)
    summary = Path(arguments.build) / "report" / f"truepaths_{corner.name}.md"
    summary.parent.mkdir(parents=True, exist_ok=True)
    (summary.with_suffix(".json")).write_text(json.dumps(result, indent=1))
    summary.write_text(truepaths.report_text(result, arguments.made_by or _command_line(),
                                             report.commit(), arguments.gate))
    print(f"wrote {summary}")
    missed = truepaths.failures(result)
    if arguments.gate and missed:
        raise truepaths.TruePathError(
            f"{len(missed)} gcd true paths miss {truepaths.LIMIT_PERCENT:.0f}%: " + "; ".join(
                f"{row['launch']} to {row['capture']} {row['edge']} {row['error']:+.2f}%"
                for row in missed))


def cmd_samples(arguments):
    from . import report
    from .cells import load_cell
    from .variation import model, samples, training
    kit = Kit(arguments.kit)
    spec = model.load_spec()
    table = spec[arguments.set]
    corner = kit.corner(table.get("corner", arguments.corner))
    cell = load_cell(kit, corner.name, table.get("cell", arguments.cell))
    model.check_kit(kit, spec, corner)
    chosen = samples.select(cell, [table["transition"]]) if "transition" in table else None
    runner = _runner(arguments, kit)
    start, cpu = time.time(), training.children_cpu()
    grid = samples.points(spec, arguments.set)
    found = samples.measure(runner, kit, corner, cell, grid, spec, arguments.set, chosen=chosen)
    from .variation import draws
    spreads = draws.check(draws.unique_dies(found), kit, cell.name, spec)
    print(f"the draws of {spreads[0].count} dies match the model")
    if arguments.shifts:
        from .variation import sensitivity
        sensitivity.measure(runner, kit, corner, cell, chosen or samples.edges(cell), grid, spec,
                            label=f"shifts of the {arguments.set} set")
    cost = {"wall": time.time() - start, "cpu": training.children_cpu() - cpu,
            "simulated": runner.simulated, "cached": runner.hits, "cores": runner.workers}
    folder = Path(arguments.build) / "report"
    folder.mkdir(parents=True, exist_ok=True)
    summary = folder / f"samples_{arguments.set}_{cell.name}_{corner.name}.json"
    summary.write_text(json.dumps([
        {"slew": point.slew, "load": point.load, "edge": name, "nominal": entry.nominal_delay,
         "mean": entry.delay_mean, "sigma": entry.delay_sigma, "slew_mean": entry.slew_mean,
         "slew_sigma": entry.slew_sigma, "count": len(entry.delays)}
        for point, edges in found.items() for name, entry in edges.items()], indent=1))
    print(f"wrote {summary}")
    if arguments.set == "dense":
        text = training.dense_text(corner, cell, found, cost,
                                   arguments.made_by or _command_line(), report.commit())
        path = summary.with_suffix(".md")
        path.write_text(text)
        print(f"wrote {path}")
    print(training.cost_text(cost))


def cmd_agreement(arguments):
    from . import report
    from .cells import load_cell
    from .variation import model, training
    kit = Kit(arguments.kit)
    corner = kit.corner(arguments.corner)
    spec = model.load_spec()
    cell = load_cell(kit, corner.name, "sg13g2_nand3_1")
    runner = _runner(arguments, kit)
    dies, decks, points, edges = (arguments.dies, arguments.decks, arguments.points,
                                  arguments.edges)
    if arguments.scope:
        import tomllib
        try:
            scope = tomllib.loads(Path(arguments.scope).read_text())["agreement"]
            dies, decks, points, edges = (int(scope["dies"]), int(scope["decks"]),
                                          list(scope["points"]), list(scope["edges"]))
        except (OSError, KeyError, TypeError, ValueError, tomllib.TOMLDecodeError) as error:
            raise training.TrainingError(f"{arguments.scope}: no readable [agreement] with "
                                         f"dies, decks, points and edges: {error}") from error
    agreements, rows, cost, spreads = training.agreement_run(runner, kit, corner, cell, spec,
                                                             dies, decks, points, edges)
    text = training.agreement_text(corner, cell, agreements, rows, cost, dies, decks,
                                   arguments.made_by or _command_line(), report.commit(),
                                   spreads)
    path = Path(arguments.build) / "report" / f"agreement_{cell.name}_{corner.name}.md"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    print(text)
    print(f"wrote {path}")
    missed = training.failures(agreements)
    if missed:
        raise training.TrainingError("; ".join(missed))


def cmd_lvf(arguments):
    from .cells import load_cell
    from .variation import lvf, model, samples
    kit = Kit(arguments.kit)
    corner = kit.corner(arguments.corner)
    spec = model.load_spec()
    model.check_kit(kit, spec, corner)
    found = []
    for name in arguments.cells:
        if arguments.stats_from:
            found.append(lvf.stats_of(arguments.stats_from, name, corner.name))
            continue
        cell = load_cell(kit, corner.name, name)
        index, left_out = _committed_index(arguments, corner, name)
        decks, transients, cpu = lvf.planned(kit, cell, spec, index)
        factors = samples.step_factor(spec)
        print(f"{name} at {corner.name}, step factors {factors['arc']:g} (arcs) and "
              f"{factors['transition']:g} (transitions): planned before refinement adds points")
        for key in decks:
            print(f"  {key}: {decks[key]} decks, {transients[key]} transients, about "
                  f"{cpu[key]:.0f} s of CPU")
        print(f"  in all about {sum(cpu.values()):.0f} s of CPU")
        runner = _runner(arguments, kit)
        from . import report
        made_by = f"{arguments.made_by or _command_line()} at commit {report.commit()}"
        started, cpu_started = time.time(), _children_cpu()
        stats = lvf.release(runner, kit, corner, cell, spec, index, left_out)
        stats["made_by"] = made_by
        stats["cost"] = {"wall": time.time() - started, "cpu": _children_cpu() - cpu_started,
                         "cores": runner.workers, "simulated": runner.simulated,
                         "cached": runner.hits}
        path = lvf.write_stats(Path(arguments.build) / "lib" / corner.name
                               / f"{name}.stats.json", stats)
        print(f"wrote {path}")
        print(f"{name}: {runner.simulated} decks simulated, {runner.hits} from the cache, "
              f"{stats['cost']['wall']:.0f} s of wall time and {stats['cost']['cpu']:.0f} s of "
              f"CPU time on {runner.workers} workers")
        found.append(lvf.read_stats(path))
    passing, missed = lvf.split(found)
    summary = Path(arguments.build) / "report" / f"lvf_{corner.name}.md"
    summary.parent.mkdir(parents=True, exist_ok=True)
    summary.write_text(lvf.report_text(found, corner.name, missed))
    print(f"wrote {summary}")
    path = Path(arguments.build) / "lib" / "combined" / f"{corner.name}_lvf.lib"
    if passing:
        lvf.write_library(passing, kit, corner, path, lvf.generated_text(passing))
        print(f"wrote {path} with {', '.join(stats['cell'] for stats in passing)}")
    elif path.exists():
        path.unlink()
    if missed:
        raise lvf.LvfError(("no LVF library written; " if not passing else "")
                           + "; ".join(f"{cell} left out, tables that miss their rule after "
                                       f"the last round: {len(items)}, first {items[0]}"
                                       for cell, items in missed.items()))


def cmd_variation_report(arguments):
    from .variation import model, report
    kit = Kit(arguments.kit)
    corner = kit.corner(arguments.corner)
    spec = model.load_spec()
    model.check_kit(kit, spec, corner)
    for cell in arguments.cells:
        print(f"wrote {report.write(kit, cell, spec, corner)}")


def parser():
    parser = argparse.ArgumentParser(prog="ogive")
    parser.add_argument("--kit", default="ihp-sg13g2")
    parser.add_argument("--build", default="build")
    parser.add_argument("-j", "--jobs", type=int, default=len(os.sched_getaffinity(0)))
    parser.add_argument("-q", "--quiet", action="store_true")
    commands = parser.add_subparsers(dest="command", required=True)

    command = commands.add_parser("waveform", help="measure the library input edge")
    command.add_argument("--corner", default=DEFAULT_CORNER)
    command.add_argument("--output", default=str(wave.WAVEFORM))
    command.set_defaults(run=cmd_waveform)

    command = commands.add_parser("waveform-corners", help="the library edge at other "
                                  "corners against the typ shape")
    command.add_argument("--corners", nargs="+", default=WAVEFORM_CORNERS)
    command.add_argument("--waveform", default=str(wave.WAVEFORM), help="the typ shape")
    command.add_argument("--output", default="doc/results/waveform_corners.md")
    command.add_argument("--made-by", help="command named in the report and shape files")
    command.set_defaults(run=cmd_waveform_corners)

    command = commands.add_parser("characterize", help="NLDM tables and Liberty")
    command.add_argument("--corner", default=DEFAULT_CORNER)
    command.add_argument("--cells", nargs="+", default=DEFAULT_CELLS)
    command.add_argument("--waveform", default=str(wave.WAVEFORM))
    command.add_argument("--index-from", help="reuse the index of committed Liberty under "
                         "this folder (lib, read as lib/CORNER/CELL.lib)")
    command.add_argument("--scope", help="TOML whose [[rebuild]] tables name corners and cells")
    command.add_argument("--made-by", help="command named in each file's first comment")
    command.add_argument("--combined", help="also write one Liberty with every cell into "
                         "this folder, as CORNER.lib")
    command.set_defaults(run=cmd_characterize)

    command = commands.add_parser("mis", help="transition tables, skew sweeps and rule errors")
    command.add_argument("--corner", default=DEFAULT_CORNER)
    command.add_argument("--cells", nargs="+", default=STUDY_CELLS)
    command.add_argument("--waveform", default=str(wave.WAVEFORM))
    command.add_argument("--liberty-from", help="folder of the written Liberty (lib/CORNER)")
    command.add_argument("--scope", help="TOML whose [[mis]] tables name a sample of the study")
    command.add_argument("--made-by", help="command named in the summary")
    command.add_argument("--figures", help="also write the figures that the summary links "
                         "into this folder (doc/results)")
    command.set_defaults(run=cmd_mis)

    command = commands.add_parser("drive", help="gate-driven input against the library edge")
    command.add_argument("--corner", default=DEFAULT_CORNER)
    command.add_argument("--output")
    command.set_defaults(run=cmd_drive)

    command = commands.add_parser("pending", help="print the open items; refuse accuracy rows")
    command.add_argument("path", nargs="?", default="signoff/pending")
    command.set_defaults(run=cmd_pending)

    command = commands.add_parser("mapping", help="Yosys mapping onto the combined library, "
                                  "proved and timed")
    command.add_argument("--corner", default=DEFAULT_CORNER)
    command.add_argument("--liberty", help="combined Liberty (lib/combined/CORNER.lib)")
    command.add_argument("--liberty-from", help="folder of the per-cell Liberty (lib/CORNER)")
    command.add_argument("--design", default="tests/cases/adder4.v")
    command.add_argument("--top", default="adder4")
    command.add_argument("--made-by", help="command named in the summary")
    command.set_defaults(run=cmd_mapping)

    command = commands.add_parser("samples", help="characteriser dies of a sample set of "
                                  "spec/variation.toml")
    command.add_argument("--set", default="dense", choices=["dense", "training"])
    command.add_argument("--corner", default=DEFAULT_CORNER)
    command.add_argument("--cell", default="sg13g2_nand3_1")
    command.add_argument("--shifts", action="store_true", help="also the shift decks of "
                         "sigma_lin at every point of the set")
    command.add_argument("--made-by", help="command named in the summary")
    command.set_defaults(run=cmd_samples)

    command = commands.add_parser("lvf", help="statistics and LVF library of cells at a corner")
    command.add_argument("--corner", default=DEFAULT_CORNER)
    command.add_argument("--cells", nargs="+", default=["sg13g2_nand3_1"])
    command.add_argument("--stats-from", help="folder of committed stats (lib), read in place "
                         "of a release, so nothing is simulated")
    command.add_argument("--index-from", default="lib", help="folder of the committed NLDM "
                         "library whose index the arcs' refinement starts from")
    command.add_argument("--made-by", help="command named in the stats and the summary")
    command.set_defaults(run=cmd_lvf)

    command = commands.add_parser("agreement", help="characteriser dies of nand3_1 A against "
                                  "the fresh Monte Carlo at the agreement points")
    command.add_argument("--corner", default=DEFAULT_CORNER)
    command.add_argument("--dies", type=int, default=600, help="dies a point")
    command.add_argument("--decks", type=int, default=8, help="200-copy reference decks a "
                         "point and edge")
    command.add_argument("--points", type=int, nargs="+", help="agreement points by position")
    command.add_argument("--edges", nargs="+", default=["rise", "fall"])
    command.add_argument("--scope", help="a TOML file whose [agreement] sets dies, decks, "
                         "points and edges")
    command.add_argument("--made-by", help="command named in the summary")
    command.set_defaults(run=cmd_agreement)

    command = commands.add_parser("variation-report", help="every device's L and Vt sigma")
    command.add_argument("cells", nargs="+")
    command.add_argument("--corner", default=DEFAULT_CORNER)
    command.set_defaults(run=cmd_variation_report)

    command = commands.add_parser("truepaths", help="gcd's longest true paths, OpenSTA "
                                  "against ngspice of the whole netlist")
    command.add_argument("--corner", default=DEFAULT_CORNER)
    command.add_argument("--liberty", help="our combined Liberty (lib/combined/CORNER.lib)")
    command.add_argument("--paths", type=int, default=5, help="longest true paths to simulate")
    command.add_argument("--gate", action="store_true", help="fail where a path misses 10%%")
    command.add_argument("--bounds", action="store_true", help="also each path alone with "
                         "every off-path load switching and with every one held")
    command.add_argument("--made-by", help="command named in the summary")
    command.set_defaults(run=cmd_truepaths)

    command = commands.add_parser("paths", help="path delays of cell chains, OpenSTA "
                                  "against ngspice")
    command.add_argument("--corner", default=DEFAULT_CORNER)
    command.add_argument("--liberty", help="folder of our Liberty, a file per cell (lib/CORNER)")
    command.add_argument("--chains", nargs="+", help="structural Verilog of the chains "
                         "(tests/cases/paths/*.v)")
    command.add_argument("--slews", nargs="+", type=float, default=[18.6, 174.0],
                         help="input slews in ps")
    command.add_argument("--hand-sum", default="all_five",
                         help="chain whose rising path at the last slew is also summed "
                              "stage by stage from the tables")
    command.add_argument("--waveform", default=str(wave.WAVEFORM))
    command.set_defaults(run=cmd_paths)
    return parser


def main(argv=None):
    arguments = parser().parse_args(argv)
    try:
        arguments.run(arguments)
    except Exception as error:
        print(f"ogive {arguments.command}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
