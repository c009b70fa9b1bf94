import subprocess
import sys

import pytest

from conftest import ROOT
from wistick import benches
from wistick.characterise import Corner

TYPICAL = Corner("typ_1p20V_25C", "tt", 1.2, 25)


def test_figures_are_read_from_the_log():
    log = "hold.worst_rail_distance_pct = 0.152829\nother text\nwrite.worst_phase_pct = 2.2e+01\n"
    assert benches.figures(log) == {"hold.worst_rail_distance_pct": 0.152829, "write.worst_phase_pct": 22.0}


@pytest.mark.parametrize("log", [
    "hold.worst_rail_distance_pct = $&pct\n",
    "Error: no such vector as v(xdut1.midb).\nhold.worst_rail_distance_pct = 1\n",
    " meas tran w3 when v(xdut.y)=0.12 fall=1 td=25n failed!\nwrite.worst_phase_pct = 3\n",
    "nothing printed here\n",
    "",
], ids=["garbled", "error", "failed", "no figure", "empty"])
def test_bad_logs_fail(log):
    with pytest.raises(benches.BenchError):
        benches.figures(log)


def test_limits_come_from_the_locked_file():
    bounds = benches.limits(ROOT / "signoff" / "wistick.limits.toml")
    assert bounds["hold.worst_rail_distance_pct"] == [("hold", None, 10)]
    assert bounds["write.worst_phase_pct"] == [("write", None, 50)]
    assert "energy.ratio_a05" not in bounds


def run_with(figures):
    return benches.Run("hold", TYPICAL, 25, figures, 0.0)


@pytest.mark.parametrize("value,passed", [(10.0, True), (10.01, False), (9.99, True)])
def test_judge_just_inside_and_past_the_limit(value, passed):
    bounds = {"hold.worst_rail_distance_pct": [("hold", None, 10)]}
    verdict = benches.judge([run_with({"hold.worst_rail_distance_pct": value})], bounds)
    assert verdict[0][4] is passed


def test_judge_fails_a_bench_that_no_row_bounds():
    with pytest.raises(benches.BenchError):
        benches.judge([run_with({"other.figure": 1.0})], {"hold.worst_rail_distance_pct": [("hold", None, 10)]})


def worst_in_ngspice(tmp_path, values):
    lines = ["worst of constants", "v1 a 0 1", "r1 a 0 1k", ".control", "op", "let worst = 0"]
    for number, value in enumerate(values):
        lines += [f"let distance = {value}", "if distance gt worst", "let worst = distance", "end"]
    lines += ['echo "test.worst = $&worst"', ".endc", ".end"]
    deck = tmp_path / "deck.sp"
    deck.write_text("\n".join(lines) + "\n")
    done = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, capture_output=True, text=True, timeout=60)
    return benches.figures(done.stdout)["test.worst"]


@pytest.mark.parametrize("values", [(0.3, 7.5, 2.0), (7.5, 2.0, 0.3), (2.0, 0.3, 7.5)])
def test_deck_worst_takes_the_largest_in_any_order(tmp_path, values):
    assert worst_in_ngspice(tmp_path, values) == 7.5


def test_schematic_benches_pass_at_the_typical_corner(tmp_path):
    from wistick import lib

    netlist = tmp_path / "wi_detff_1.spice"
    netlist.write_text(lib.cell("wi_detff_1").netlist())
    bounds = benches.limits(ROOT / "signoff" / "wistick.limits.toml")
    runs = benches.run(ROOT / "benches" / "write.sp", [netlist], [(TYPICAL, (25,))], tmp_path / "runs", workers=1)
    assert all(v[4] for v in benches.judge(runs, bounds))


@pytest.mark.parametrize("name", ["function", "hold", "write", "energy"])
def test_committed_decks_are_what_their_generators_write(tmp_path, name):
    out = tmp_path / f"{name}.sp"
    done = subprocess.run([sys.executable, str(ROOT / "benches" / f"make_{name}.py"), str(out)], capture_output=True,
                          text=True, timeout=300)
    assert done.returncode == 0, done.stderr
    assert out.read_text() == (ROOT / "benches" / f"{name}.sp").read_text()
