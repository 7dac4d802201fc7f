"""CPU cost of sample decks, measured on ngspice runs of our own."""

import argparse
import json
import multiprocessing
import os
import resource
import time
from pathlib import Path

from .. import waveform as wave
from ..cells import load_cell
from ..kit import Kit
from ..spice import SpiceError, _start_worker, _worker, run_job
from . import model, samples


def _timed(numbered):
    number, job = numbered
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    start = time.monotonic()
    try:
        run_job(job, _worker["folder"], _worker["environment"], _worker["spiceinit"])
    except SpiceError as error:
        return number, None, None, str(error)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    return number, cpu, time.monotonic() - start, None


def cpu_seconds(kit, jobs, folder):
    """CPU seconds of ngspice per job, one worker per core of this process's affinity.

    Jobs run without the cache, so every figure is a fresh run.
    """
    counter = multiprocessing.Value("i", 0)
    context = multiprocessing.get_context("fork")
    workers = len(os.sched_getaffinity(0))
    found = [None] * len(jobs)
    with context.Pool(min(workers, len(jobs)), _start_worker,
                      (Path(folder), kit.environment(), str(kit.spiceinit), counter)) as pool:
        for number, cpu, wall, error in pool.imap_unordered(_timed, list(enumerate(jobs))):
            if error:
                raise SpiceError(error)
            found[number] = (cpu, wall)
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(description="CPU cost of sample decks")
    parser.add_argument("--cell", default="sg13g2_nand3_1")
    parser.add_argument("--corner", default="typ_1p20V_25C")
    parser.add_argument("--edge", default="111->011", help="transition of the one-edge decks")
    parser.add_argument("--build", default="build/variation_cost")
    parser.add_argument("--out", help="JSON file of every deck's figures")
    parser.add_argument("--shifts", action="store_true", help="the shift decks of sigma_lin at "
                        "the agreement points in place of the dies")
    arguments = parser.parse_args(argv)
    if arguments.shifts:
        return shift_costs(arguments)

    kit = Kit()
    corner = kit.corner(arguments.corner)
    spec = model.load_spec()
    cell = load_cell(kit, corner.name, arguments.cell)
    shape = wave.load()
    grid = samples.points(spec, "training")
    full = samples.edges(cell)
    one = samples.select(cell, [arguments.edge])

    # one sample of each training point, as one-edge and as full decks, plus empty decks for
    # the fixed cost of loading the models
    sets = {"empty": [], "one": one, "full": full}
    jobs, labels = [], []
    for name, chosen in sets.items():
        chosen_points = grid[:4] if name == "empty" else grid
        for point in chosen_points:
            job = samples.job_for(kit, corner, cell, chosen, point, shape, spec, "training", 0)
            jobs.append(job)
            labels.append((name, point))
    figures = cpu_seconds(kit, jobs, arguments.build)

    rows = [{"deck": name, "point": point.number, "slew": point.slew, "load": point.load,
             "edges": len(sets[name]), "cpu": cpu, "wall": wall}
            for (name, point), (cpu, wall) in zip(labels, figures)]
    if arguments.out:
        Path(arguments.out).write_text(json.dumps(rows, indent=1))

    def total(name):
        return sum(row["cpu"] for row in rows if row["deck"] == name)

    def count(name):
        return sum(row["deck"] == name for row in rows)

    fixed = total("empty") / count("empty")
    one_deck = total("one") / count("one")
    full_deck = total("full") / count("full")
    samples_per_point = spec["training"]["samples"]
    release = (samples_per_point + 1) * total("full")
    print(f"{cell.name} at {corner.name}, {len(rows)} decks, one sample of each of "
          f"{len(grid)} training points")
    print(f"empty deck (models only): {fixed:.2f} s CPU")
    print(f"one-edge deck ({arguments.edge}): {one_deck:.2f} s CPU, "
          f"{one_deck - fixed:.2f} s per transient")
    print(f"full deck ({len(full)} edges): {full_deck:.2f} s CPU, "
          f"{(full_deck - fixed) / len(full):.2f} s per transient")
    print(f"release grid, {len(grid)} points x ({samples_per_point} samples + nominal), full "
          f"decks: {release:.0f} s CPU, {release / 3600:.1f} h on one core, "
          f"{release / 3600 / 8:.2f} h on 8 cores")
    for row in rows:
        print(f"  {row['deck']:5s} point {row['point']:2d} {row['slew'] * 1e12:7.1f} ps "
              f"{row['load'] * 1e15:6.1f} fF  {row['cpu']:6.2f} s CPU")


def shift_costs(arguments):
    """CPU of sigma_lin at each agreement point, the arc states and the transitions apart."""
    from . import sensitivity
    kit = Kit()
    corner = kit.corner(arguments.corner)
    spec = model.load_spec()
    cell = load_cell(kit, corner.name, arguments.cell)
    shape = wave.load()
    every = samples.edges(cell)
    kinds = {"arc": [edge for edge in every if len(edge.switching) == 1],
             "transition": [edge for edge in every if len(edge.switching) > 1]}
    jobs, labels = [], []
    for point in samples.agreement(spec):
        for kind, chosen in kinds.items():
            found = sensitivity.jobs_for(kit, corner, cell, chosen, [point], spec, shape)
            jobs += found
            labels += [(kind, point)] * len(found)
    figures = cpu_seconds(kit, jobs, arguments.build)
    factors = samples.step_factor(spec)
    print(f"{cell.name} at {corner.name}: sigma_lin of every edge at each agreement point, "
          f"{len(jobs) // (2 * len(samples.agreement(spec)))} decks a point and kind, step "
          f"factors {factors['arc']:g} (arcs) and {factors['transition']:g} (transitions)")
    for point in samples.agreement(spec):
        for kind, chosen in kinds.items():
            cpu = sum(figure[0] for figure, label in zip(figures, labels)
                      if label == (kind, point))
            decks = sum(label == (kind, point) for label in labels)
            print(f"  {point.slew * 1e12:7.1f} ps {point.load * 1e15:6.2f} fF {kind:10s} "
                  f"{len(chosen)} edges: {cpu:7.1f} s CPU a point, {cpu / len(chosen):6.1f} s "
                  f"an edge, {cpu / (decks * len(chosen)):5.2f} s a transient")
    return 0


if __name__ == "__main__":
    main()
