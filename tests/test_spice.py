import json
from pathlib import Path

import pytest

from ogive import spice
from ogive.spice import Cache, Job, Runner, SpiceError, WindowError, cache_key, parse_log

CASES = Path(__file__).parent / "cases"
FIXTURES = Path(__file__).parent / "fixtures"

# ngspice-45 log of one deck_for point of sg13g2_inv_8, slew 174 ps and load 64.8 fF
GOOD_LOG = FIXTURES / "sg13g2_inv_8_A_typ_1p20V_25C.out"

# what deck_for expects of that deck: start and settled output levels within 1% of VDD
EXPECTED = {
    "p0f_d": None, "p0f_s": None, "p0f_q": None, "p0f_i": (1.2, 0.012, spice.START),
    "p0f_v": (0.0, 0.012),
    "p0r_d": None, "p0r_s": None, "p0r_q": None, "p0r_i": (0.0, 0.012, spice.START),
    "p0r_v": (1.2, 0.012),
}


def good_log():
    return GOOD_LOG.read_text()


def test_good_log():
    values = parse_log(good_log(), EXPECTED, "inv_8")
    assert set(values) == set(EXPECTED)
    assert values["p0f_d"] == 9.446208e-11
    assert values["p0r_s"] == 8.022223e-11
    assert values["p0f_q"] == -2.94450e-14
    assert values["p0r_v"] == 1.2
    assert values["p0r_i"] == 5.453701e-08


def test_failed_measure():
    with pytest.raises(WindowError, match="p0r_d"):
        parse_log((CASES / "failed_measure.out").read_text(), EXPECTED, "inv_8")


@pytest.mark.parametrize("case", [
    "error_line.out",
    "error_and_failed_measure.out",
    "aborted_transient.out",
])
def test_ngspice_error_is_not_a_window_error(case):
    with pytest.raises(SpiceError) as caught:
        parse_log((CASES / case).read_text(), EXPECTED, "inv_8")
    assert not isinstance(caught.value, WindowError)


def test_missing_measurement():
    with pytest.raises(SpiceError, match="p1f_d"):
        parse_log(good_log(), {**EXPECTED, "p1f_d": None}, "inv_8")


def with_level(name, level):
    """The good log with one measured level replaced."""
    line = next(line for line in good_log().splitlines() if line.startswith(f"{name} "))
    text = good_log().replace(line, f"{name:20s}=  {level}")
    assert text != good_log()
    return text


@pytest.mark.parametrize("name, level", [
    ("p0r_v", "1.187900e+00"), ("p0r_v", "1.212100e+00"),
    # the output must also start at its rail, from the DC state of the input's start level
    ("p0r_i", "1.210000e-02"), ("p0r_i", "-1.210000e-02"),
    ("p0f_i", "1.187900e+00"), ("p0f_i", "1.212100e+00"),
    ("p0f_v", "1.210000e-02"), ("p0f_v", "-1.210000e-02"),
])
def test_level_just_outside(name, level):
    with pytest.raises(SpiceError, match=name) as caught:
        parse_log(with_level(name, level), EXPECTED, "inv_8")
    # a longer window can help a settle level, never a start level
    assert isinstance(caught.value, WindowError) == name.endswith("_v")


@pytest.mark.parametrize("name, level", [
    ("p0r_v", "1.188100e+00"), ("p0r_v", "1.211900e+00"),
    ("p0r_i", "1.190000e-02"), ("p0r_i", "-1.190000e-02"),
    ("p0f_i", "1.188100e+00"), ("p0f_i", "1.211900e+00"),
    ("p0f_v", "1.190000e-02"), ("p0f_v", "-1.190000e-02"),
])
def test_level_just_inside(name, level):
    assert parse_log(with_level(name, level), EXPECTED, "inv_8")[name] == float(level)


@pytest.mark.parametrize("number", [
    "nan", "-", "1e",
    "9.446271e-", "9.44x6e-11", "0,9446271",
])
def test_garbled_number(number):
    text = good_log().replace("=  9.446208e-11", f"=  {number}")
    assert text != good_log()
    with pytest.raises(SpiceError):
        parse_log(text, EXPECTED, "inv_8")


@pytest.fixture
def no_ngspice(monkeypatch):
    monkeypatch.setattr(spice, "banner", lambda: "ngspice-45")

    def refuse(*arguments, **options):
        raise AssertionError("the cache ran a program")

    monkeypatch.setattr(spice.subprocess, "run", refuse)


def job(deck="* deck one\n.end\n"):
    return Job(name="inv_8 A", deck=deck, expected={"p0f_d": None, "p0r_d": None})


VALUES = {"p0f_d": 9.446208e-11, "p0r_d": 9.869132e-11}


def result_path(folder, deck, fingerprint):
    key = cache_key(deck, fingerprint, job().expected)
    return folder / key[:2] / key / "result.json"


def test_cache_hit(tmp_path, no_ngspice):
    Cache(tmp_path, "kit-a").put(job(), VALUES, False)
    assert result_path(tmp_path, job().deck, "kit-a").is_file()
    assert Cache(tmp_path, "kit-a").get(job()) == VALUES


def test_cache_miss_on_changed_deck(tmp_path, no_ngspice):
    cache = Cache(tmp_path, "kit-a")
    cache.put(job(), VALUES, False)
    assert cache.get(job("* deck one\n.temp 26\n.end\n")) is None


def test_cache_miss_on_changed_kit(tmp_path, no_ngspice):
    Cache(tmp_path, "kit-a").put(job(), VALUES, False)
    assert Cache(tmp_path, "kit-b").get(job()) is None


@pytest.mark.parametrize("stored", [
    "{\"name\": \"inv_8 A\", \"values\": {\"p0f_d\": 9.4e-11,",
    json.dumps({"name": "inv_8 A", "values": {"p0f_d": 9.4e-11}}),
    json.dumps({"name": "inv_8 A", "retried": False}),
    json.dumps({"name": "inv_8 A", "values": {"p0f_d": "fast", "p0r_d": 9.8e-11}}),
])
def test_corrupted_result_is_a_miss(tmp_path, no_ngspice, stored):
    cache = Cache(tmp_path, "kit-a")
    cache.put(job(), VALUES, False)
    path = result_path(tmp_path, job().deck, "kit-a")
    path.write_text(stored)
    assert cache.get(job()) is None
    assert not path.parent.exists()


def test_runner_names_the_failed_job(kit, tmp_path):
    runner = Runner(kit, build=tmp_path, workers=1, progress=False)
    garbage = Job(name="sg13g2_inv_8 garbage deck", deck="* garbage\nthis is not a netlist\n",
                  expected={"p0f_d": None})
    with pytest.raises(SpiceError, match="sg13g2_inv_8 garbage deck"):
        runner.run([garbage])


def test_stored_nan_is_a_miss(tmp_path, no_ngspice):
    cache = Cache(tmp_path, "kit-a")
    cache.put(job(), {"p0f_d": float("nan"), "p0r_d": 9.8e-11}, False)
    assert cache.get(job()) is None


def test_key_follows_settle_tolerance(no_ngspice):
    loose = cache_key("* deck\n.end\n", "kit-a", {"p0r_v": (1.2, 0.024)})
    tight = cache_key("* deck\n.end\n", "kit-a", {"p0r_v": (1.2, 0.012)})
    assert loose != tight


def staged(monkeypatch, outcomes):
    """Replace one ngspice run by the outcome listed for its deck."""
    seen = []

    def run_deck(deck, expected, folder, name, environment, spiceinit):
        seen.append(deck)
        outcome = outcomes[deck]
        if isinstance(outcome, Exception):
            raise outcome
        return outcome

    monkeypatch.setattr(spice, "_run_deck", run_deck)
    return seen


def staged_job():
    return Job(name="inv_8 A", deck="deck", longer="longer", fallback="fallback",
               expected={"p0f_d": None})


def test_window_miss_runs_the_longer_deck(monkeypatch):
    seen = staged(monkeypatch, {"deck": WindowError("short"), "longer": {"p0f_d": 1.0}})
    assert spice.run_job(staged_job(), None, None, None) == ({"p0f_d": 1.0}, "longer")
    assert seen == ["deck", "longer"]


def test_aborted_transient_runs_the_fallback_deck(monkeypatch):
    seen = staged(monkeypatch, {"deck": spice.ConvergenceError("aborted"),
                                "fallback": {"p0f_d": 2.0}})
    assert spice.run_job(staged_job(), None, None, None) == ({"p0f_d": 2.0}, "fallback")
    assert seen == ["deck", "fallback"]


def test_each_retry_runs_once(monkeypatch):
    seen = staged(monkeypatch, {"deck": spice.ConvergenceError("aborted"),
                                "fallback": WindowError("short"),
                                "longer": spice.ConvergenceError("aborted")})
    with pytest.raises(spice.ConvergenceError):
        spice.run_job(staged_job(), None, None, None)
    assert seen == ["deck", "fallback", "longer"]


def test_other_errors_are_not_retried(monkeypatch):
    seen = staged(monkeypatch, {"deck": SpiceError("error line")})
    with pytest.raises(SpiceError):
        spice.run_job(staged_job(), None, None, None)
    assert seen == ["deck"]


def test_nonzero_exit_fails_with_a_good_log(tmp_path, monkeypatch):
    class Done:
        returncode = 1

    def fake_ngspice(command, cwd, env, stdout, stderr):
        stdout.write(good_log())
        return Done()

    monkeypatch.setattr(spice.subprocess, "run", fake_ngspice)
    spiceinit = tmp_path / "spiceinit"
    spiceinit.write_text("* empty\n")
    with pytest.raises(SpiceError, match="exit status 1"):
        spice._run_deck("* deck\n.end\n", EXPECTED, tmp_path / "run", "inv_8", {}, spiceinit)


GOOD_DECK = """* one value
v1 a 0 1
r1 a 0 1k
.control
set num_threads=1
op
let p0f_d = {value}
print p0f_d
.endc
.end
"""


def good(number):
    return Job(name=f"good {number}", deck=GOOD_DECK.format(value=f"{number + 1}e-12"),
               expected={"p0f_d": None})


def test_runner_returns_each_deck_in_order(kit, tmp_path):
    runner = Runner(kit, build=tmp_path, workers=2, progress=False)
    results = runner.run([good(number) for number in range(5)])
    assert [values["p0f_d"] for values in results] == pytest.approx(
        [(number + 1) * 1e-12 for number in range(5)])
    assert runner.simulated == 5


def test_no_deck_starts_after_a_failed_one(kit, tmp_path):
    runner = Runner(kit, build=tmp_path, workers=1, progress=False)
    garbage = Job(name="garbage deck", deck="* garbage\nthis is not a netlist\n",
                  expected={"p0f_d": None})
    jobs = [good(0), garbage, good(2), good(3)]
    with pytest.raises(SpiceError, match="1 of 4 decks failed, and 2 were not started after "
                                         "the first; first: garbage deck"):
        runner.run(jobs)
    assert runner.simulated == 1
    assert Cache(tmp_path / "cache", kit.fingerprint()).get(good(0)) is not None
    assert Cache(tmp_path / "cache", kit.fingerprint()).get(good(2)) is None
