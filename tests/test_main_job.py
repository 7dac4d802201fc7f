import os
import shlex
import subprocess
import tomllib
from pathlib import Path

import pytest

from ogive import characterize, cli
from ogive.kit import KitError
from ogive.spice import Job

ROOT = Path(__file__).parent.parent
CONFIG = ROOT / "signoff" / "sg13g2.toml"


def dry_run(target=None):
    """What make would run for a target, without running it."""
    environment = {key: value for key, value in os.environ.items()
                   if key not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL")}
    done = subprocess.run(["make", "-n", "--no-print-directory", *([target] if target else [])],
                          cwd=ROOT, env=environment, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    return done.stdout


def characterised(make_output):
    """Liberty files written by the ogive characterize commands of a make dry run."""
    found = set()
    for line in make_output.replace("\\\n", " ").splitlines():
        words = shlex.split(line)
        if "ogive.cli" not in words or "characterize" not in words:
            continue
        arguments = cli.parser().parse_args(words[words.index("ogive.cli") + 1:])
        found |= {str(path) for path in cli.built_libraries(arguments)}
    if not found:
        raise ValueError("the make output runs no ogive characterize")
    return found


def rebuilt(config_text):
    """Built and committed files of each [[rebuilt]] pair."""
    pairs = tomllib.loads(config_text).get("rebuilt")
    if not pairs:
        raise ValueError("the configuration has no [[rebuilt]] pairs")
    return {entry["built"]: entry["committed"] for entry in pairs}


def test_main_job_builds_what_signoff_pairs():
    pairs = rebuilt(CONFIG.read_text())
    assert characterised(dry_run()) == set(pairs)


def test_ci_rebuild_builds_what_signoff_pairs():
    assert characterised(dry_run("ci-rebuild")) == set(rebuilt(CONFIG.read_text()))


def test_ci_runs_the_rebuild_target():
    assert "step rebuild make ci-rebuild" in (ROOT / ".ci" / "run").read_text()


def test_each_pair_is_the_committed_twin_of_its_built_file():
    for built, committed in rebuilt(CONFIG.read_text()).items():
        assert Path(built).relative_to("build") == Path(committed)
        assert (ROOT / committed).is_file()


def test_main_job_covers_every_cell_at_the_default_corner():
    built = characterised(dry_run())
    for cell in cli.DEFAULT_CELLS:
        assert f"build/lib/{cli.DEFAULT_CORNER}/{cell}.lib" in built


def test_a_pair_more_or_less_is_seen(tmp_path):
    pairs = rebuilt(CONFIG.read_text())
    scope = tmp_path / "scope.toml"
    scope.write_text('[[rebuild]]\ncorner = "typ_1p20V_25C"\ncells = ["sg13g2_inv_8"]\n')
    line = f".venv/bin/python -m ogive.cli -j 8 -q characterize --scope {scope} --index-from lib"
    assert characterised(line) != set(pairs)
    assert characterised(line) == {"build/lib/typ_1p20V_25C/sg13g2_inv_8.lib"}


def test_make_output_without_characterize_fails():
    with pytest.raises(ValueError, match="no ogive characterize"):
        characterised("signoff run signoff/sg13g2.toml\n")


def test_configuration_without_pairs_fails():
    with pytest.raises(ValueError, match="no \\[\\[rebuilt\\]\\]"):
        rebuilt('include = ["signoff/sg13g2.limits.toml"]\n')


@pytest.mark.parametrize("text", [
    '[[rebuild]]\ncorner = "typ_1p20V_25C"\ncells = "sg13g2_inv_8"\n',
    '[[rebuild]]\ncorner = "typ_1p20V_25C"\ncells = []\n',
    'rebuild = []\n',
])
def test_scope_without_a_list_of_cells_fails(tmp_path, text):
    scope = tmp_path / "scope.toml"
    scope.write_text(text)
    with pytest.raises(KitError, match="rebuild"):
        cli.read_scope(scope)


def test_missing_scope_fails(tmp_path):
    with pytest.raises(KitError, match="no readable"):
        cli.read_scope(tmp_path / "none.toml")


def _job(name, steps):
    return Job(name=name, deck="", expected={}, tags={"steps": steps})


@pytest.mark.parametrize("order", [(1.0, 2.0, 3.0), (3.0, 1.0, 2.0)])
def test_longest_deck_first(order):
    jobs = [_job(f"d{steps:g}", steps) for steps in order]
    assert [job.tags["steps"] for job in characterize.longest_first(jobs)] == [3.0, 2.0, 1.0]


def test_steps_grow_with_the_window(corner):
    from ogive import waveform as wave
    shape = wave.load()
    light = characterize.steps(corner, [(2.5e-9, 1e-15)], shape)
    heavy = characterize.steps(corner, [(2.5e-9, 300e-15)], shape)
    assert heavy > light > 0
    assert characterize.steps(corner, [(2.5e-9, 1e-15)] * 2, shape) == pytest.approx(2 * light)


class Recorder:
    """Records each deck and answers with values that pass the measurement's checks."""

    def __init__(self):
        self.keys = []

    def run(self, jobs, label=""):
        from ogive.spice import cache_key
        self.keys += [cache_key(job.deck, "kit", job.expected) for job in jobs]
        results = []
        for job in jobs:
            # the input's rising edge draws charge from the source
            rising_input = "r" if job.tags["run"].sense == "positive_unate" else "f"
            results.append({key: -1e-15 if key.endswith((f"{rising_input}_q", f"{rising_input}_h"))
                            else 1e-12 for key in job.expected})
        return results


@pytest.mark.parametrize("cell_name", cli.DEFAULT_CELLS)
def test_planned_jobs_are_the_decks_that_characterize_runs(kit, corner, cell_name):
    from ogive import waveform as wave
    from ogive.cells import load_cell
    from ogive.spice import cache_key

    cell = load_cell(kit, corner.name, cell_name)
    shape = wave.load()
    index = ([18.6e-12, 174e-12, 2507.4e-12], [1e-15, 39e-15])
    planned = [cache_key(job.deck, "kit", job.expected)
               for job in characterize.planned_jobs(kit, corner, cell, shape, index)]
    recorder = Recorder()
    characterize.characterize(recorder, kit, corner, cell, shape, index=index)
    assert sorted(recorder.keys) == sorted(planned)


def test_a_deck_that_the_rebuild_did_not_plan_fails(tmp_path, monkeypatch, capsys):
    committed = tmp_path / "committed" / "typ_1p20V_25C"
    committed.mkdir(parents=True)
    (committed / "sg13g2_inv_8.lib").write_text(
        (ROOT / "tests" / "cases" / "inv_8_index_2x2.lib").read_text())
    planned = characterize.planned_jobs
    monkeypatch.setattr(characterize, "planned_jobs",
                        lambda *arguments: planned(*arguments)[1:])
    status = cli.main(["--build", str(tmp_path / "build"), "-j", "2", "-q", "characterize",
                       "--cells", "sg13g2_inv_8", "--index-from", str(committed.parent)])
    assert status == 1
    assert "1 decks ran that the rebuild had not planned" in capsys.readouterr().err
