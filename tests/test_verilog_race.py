import re
import shutil
import subprocess

from conftest import CASES

RACE = CASES / "verilog_race"


def test_clock_multiplexer_model_races_and_one_register_does_not(tmp_path):
    iverilog, vvp = shutil.which("iverilog"), shutil.which("vvp")
    assert iverilog and vvp, "Icarus Verilog is not on PATH"
    sources = [str(RACE / name) for name in ("tb.v", "det_mux.v", "det_one.v")]
    done = subprocess.run([iverilog, "-o", str(tmp_path / "sim"), *sources], capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    run = subprocess.run([vvp, str(tmp_path / "sim")], capture_output=True, text=True, timeout=60)
    found = re.search(r"edges (\d+) wrong_mux (\d+) wrong_one (\d+)", run.stdout)
    assert found, run.stdout
    edges, wrong_mux, wrong_one = map(int, found.groups())
    assert edges == 62
    assert wrong_one == 0
    assert wrong_mux > 0
