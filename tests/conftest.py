import pytest

from ogive.kit import Kit

CORNER = "typ_1p20V_25C"


@pytest.fixture(scope="session")
def kit():
    return Kit()


@pytest.fixture(scope="session")
def corner(kit):
    return kit.corner(CORNER)


@pytest.fixture(scope="session")
def spec():
    from ogive.variation import model
    return model.load_spec()


@pytest.fixture(scope="session")
def nand3(kit, corner):
    from ogive.cells import load_cell
    return load_cell(kit, corner.name, "sg13g2_nand3_1")


def run_plain_deck(deck, folder, kit, names):
    """Run a deck of tests/cases with ngspice and read the named results."""
    import re
    import shutil
    import subprocess

    assert shutil.which("ngspice"), "ngspice is not on PATH"
    shutil.copyfile(kit.spiceinit, folder / ".spiceinit")
    shutil.copyfile(deck, folder / deck.name)
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, env=kit.environment(),
                          capture_output=True, text=True)
    log = done.stdout + done.stderr
    assert done.returncode == 0, log[-2000:]
    assert "failed" not in log and "rror" not in log, log[-2000:]
    values = {}
    for name in names:
        match = re.search(rf"^{name}\s*=\s*(\S+)", log, re.M)
        assert match, f"{name} missing from the ngspice log:\n{log[-2000:]}"
        values[name] = float(match.group(1))
    return values
