import os
import subprocess

import pytest

from harness import ROOT

KIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout")


def build(tmp_path, klayout_path, folder=None):
    # Each run has a temporary folder of its own, because the kit's PCell library writes and deletes fixed file
    # names there and two runs that share one remove each other's files.
    temporary = tmp_path / "tmp"
    temporary.mkdir(exist_ok=True)
    environment = {key: value for key, value in os.environ.items() if key != "KLAYOUT_PATH"}
    environment["TMPDIR"] = str(temporary)
    if klayout_path:
        environment["KLAYOUT_PATH"] = klayout_path
    gds = tmp_path / "lna.gds"

    # The script imports the modules beside it, so it is run from a folder of the test's own by
    # its absolute path, and from the project's root by the relative path that make gives.
    folder = folder or tmp_path
    script = ROOT / "layout" / "lna.py"
    if folder == ROOT:
        script = script.relative_to(ROOT)
    done = subprocess.run(["klayout", "-zz", "-r", str(script), "-rd",
                           f"netlist={ROOT / 'cells' / 'lna.spice'}", "-rd", f"gds={gds}"],
                          capture_output=True, text=True, cwd=folder, env=environment, timeout=300)
    return done, gds


@pytest.mark.parametrize("folder", [None, ROOT], ids=["elsewhere", "root"])
def test_layout_builds_with_the_kit(tmp_path, folder):
    done, gds = build(tmp_path, KIT, folder)
    assert done.returncode == 0, done.stdout + done.stderr
    assert gds.stat().st_size > 0
    assert "um2 ->" in done.stdout


@pytest.mark.parametrize("klayout_path, said", [
    (None, "KLAYOUT_PATH is not set): ModuleNotFoundError"),
    (os.path.join(KIT, "nokit"), "KLAYOUT_PATH=" + os.path.join(KIT, "nokit")),
])
def test_layout_without_the_kit_library_names_the_loader_error(tmp_path, klayout_path, said):
    done, gds = build(tmp_path, klayout_path)
    assert done.returncode != 0
    assert "the kit's PCell library SG13_dev failed to load" in done.stdout + done.stderr
    assert said in done.stdout + done.stderr
    assert not gds.exists()


def test_layout_stops_with_the_error_of_a_loader_that_fails(tmp_path):
    # a folder in the place of a file that the loader writes makes it fail on every attempt
    (tmp_path / "tmp" / "bondpad_code_pre.py").mkdir(parents=True)
    done, gds = build(tmp_path, KIT)
    output = done.stdout + done.stderr
    assert done.returncode != 0
    assert "SG13_dev failed to load (KLAYOUT_PATH=" in output
    assert "Error" in output.split("SG13_dev failed to load", 1)[1].splitlines()[0]
    assert not gds.exists()
