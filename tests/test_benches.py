import subprocess
import sys

import pytest

from conftest import ROOT
from wistick import benches
from wistick.characterise import Corner

TYPICAL = Corner("typ_1p20V_25C", "tt", 1.2, 25)


def test_figures_are_read_from_the_log():
    log = "worst_rail_distance_pct = 0.152829\nother text\nw0                  =  1.014130e-08\nPct = 2.2e+01\n"
    assert benches.figures(log) == {"worst_rail_distance_pct": 0.152829, "w0": 1.01413e-08, "pct": 22.0}


@pytest.mark.parametrize("log", [
    "worst_rail_distance_pct = $&pct\n",
    "Error: no such vector as v(xdut1.midb).\nworst_rail_distance_pct = 1\n",
    " meas tran w3 when v(xdut.y)=0.12 fall=1 td=25n failed!\nworst_phase_pct = 3\n",
    "w3 = failed\n",
    "nothing printed here\n",
    "",
], ids=["garbled", "error", "failed", "failed measure", "no figure", "empty"])
def test_bad_logs_fail(log):
    with pytest.raises(benches.BenchError):
        benches.figures(log)


def run_with(figures):
    return benches.Run("function", TYPICAL, 25, figures, 0.0)


@pytest.mark.parametrize("value,wrong", [(0.0, False), (1.0, True), (-1.0, True)])
def test_a_count_of_wrong_results_must_be_zero(value, wrong):
    found = benches.nonzero([run_with({"mismatches": value, "edges": 32.0})], ["mismatches"])
    assert bool(found) is wrong


def test_each_run_is_looked_at_in_either_order():
    good, bad = run_with({"mismatches": 0.0}), run_with({"mismatches": 2.0})
    assert [f[2] for f in benches.nonzero([good, bad], ["mismatches"])] == [2.0]
    assert [f[2] for f in benches.nonzero([bad, good], ["mismatches"])] == [2.0]


def test_a_count_that_was_not_printed_fails():
    with pytest.raises(benches.BenchError):
        benches.nonzero([run_with({"edges": 32.0})], ["mismatches"])


def worst_in_ngspice(tmp_path, values):
    lines = ["worst of constants", "v1 a 0 1", "r1 a 0 1k", ".control", "op", "let worst = 0"]
    for number, value in enumerate(values):
        lines += [f"let distance = {value}", "if distance gt worst", "let worst = distance", "end"]
    lines += ['echo "worst = $&worst"', ".endc", ".end"]
    deck = tmp_path / "deck.sp"
    deck.write_text("\n".join(lines) + "\n")
    done = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, capture_output=True, text=True, timeout=60)
    return benches.figures(done.stdout)["worst"]


@pytest.mark.parametrize("values", [(0.3, 7.5, 2.0), (7.5, 2.0, 0.3), (2.0, 0.3, 7.5)])
def test_deck_worst_takes_the_largest_in_any_order(tmp_path, values):
    assert worst_in_ngspice(tmp_path, values) == 7.5


@pytest.mark.parametrize("name", ["function", "hold", "write", "energy"])
def test_committed_decks_are_what_their_generators_write(tmp_path, name):
    out = tmp_path / f"{name}.sp"
    done = subprocess.run([sys.executable, str(ROOT / "benches" / f"make_{name}.py"), str(out)], capture_output=True,
                          text=True, timeout=300)
    assert done.returncode == 0, done.stderr
    assert out.read_text() == (ROOT / "benches" / f"{name}.sp").read_text()
