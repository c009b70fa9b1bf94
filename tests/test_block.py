import os
import re
import subprocess
from collections import Counter

import pytest

from conftest import CASES, ROOT
from wistick import block

BLOCK = CASES / "block"
SOURCE = BLOCK / "source.v"


def run(capsys, *args):
    code = block.main([str(arg) for arg in args])
    return code, capsys.readouterr().out


# instance count

def test_generate_loops_are_elaborated():
    assert block.count(SOURCE) == {"wi_maj3_1": 3, "wi_dlyflt_1": 2}


def test_routed_stand_in_passes(capsys):
    assert block.count(BLOCK / "routed.v") == {"wi_maj3_1": 3, "wi_dlyflt_1": 2}
    code, out = run(capsys, "count", "--source", SOURCE, "--routed", BLOCK / "routed.v")
    assert code == 0, out
    assert out.splitlines() == ["wi_dlyflt_1: 2 in the source, 2 routed", "wi_maj3_1: 3 in the source, 3 routed",
                                "block count: PASS"]


@pytest.mark.parametrize("routed,differing", [
    ("routed_missing.v", ["wi_dlyflt_1: 2 in the source, 1 routed (differs)"]),
    ("routed_maj3_to_dlyflt.v", ["wi_dlyflt_1: 2 in the source, 3 routed (differs)",
                                 "wi_maj3_1: 3 in the source, 2 routed (differs)"]),
    ("routed_dlyflt_to_maj3.v", ["wi_dlyflt_1: 2 in the source, 1 routed (differs)",
                                 "wi_maj3_1: 3 in the source, 4 routed (differs)"]),
    ("routed_extra.v", ["wi_dlyflt_1: 2 in the source, 3 routed (differs)"]),
])
def test_changed_routed_netlist_fails(capsys, routed, differing):
    code, out = run(capsys, "count", "--source", SOURCE, "--routed", BLOCK / routed)
    assert code == 1, out
    assert [line for line in out.splitlines() if line.endswith("(differs)")] == differing
    assert out.splitlines()[-1] == "block count: FAIL"


@pytest.mark.parametrize("source,routed,expected", [
    (Counter(wi_maj3_1=3), Counter(wi_maj3_1=3, wi_dlyflt_1=1), [("wi_dlyflt_1", 0, 1)]),
    (Counter(wi_maj3_1=3, wi_dlyflt_1=1), Counter(wi_maj3_1=3), [("wi_dlyflt_1", 1, 0)]),
    (Counter(wi_maj3_1=3, wi_dlyflt_1=1), Counter(wi_maj3_1=3, wi_dlyflt_1=1), []),
])
def test_cell_in_one_netlist_only_differs(source, routed, expected):
    assert block.differences(source, routed) == expected


@pytest.mark.parametrize("source,routed,message", [
    (SOURCE, BLOCK / "routed_truncated.v", "syntax error"),
    (BLOCK / "routed_truncated.v", BLOCK / "routed.v", "syntax error"),
    (SOURCE, BLOCK / "absent.v", "does not exist"),
    (BLOCK / "absent.v", BLOCK / "routed.v", "does not exist"),
    (BLOCK / "kit_only.v", BLOCK / "kit_only.v", "no wi_\\* instances"),
])
def test_unreadable_netlist_cannot_pass(capsys, source, routed, message):
    code, out = run(capsys, "count", "--source", source, "--routed", routed)
    assert code == 2, out
    assert re.search(message, out), out
    assert "PASS" not in out


def test_yosys_failure_raises():
    with pytest.raises(block.BlockError, match="wi_other"):
        block.count(SOURCE, top="wi_other")


def test_missing_yosys_raises(monkeypatch):
    monkeypatch.setenv("PATH", "")
    with pytest.raises(block.BlockError, match="yosys is not on PATH"):
        block.count(SOURCE)


# signed-off cells in the block

def test_cells_without_layout_are_not_signed_off():
    assert block.signed_off_cells(BLOCK / "signoff.toml") == ["wi_maj3_1", "wi_dlyflt_1", "wi_tmrdet_1"]


def test_signed_off_cell_missing_from_source_fails(capsys):
    assert block.absent(["wi_maj3_1", "wi_dlyflt_1", "wi_tmrdet_1"], block.count(SOURCE)) == ["wi_tmrdet_1"]
    code, out = run(capsys, "cells", "--source", SOURCE, "--config", BLOCK / "signoff.toml")
    assert code == 1, out
    assert out.splitlines() == ["wi_maj3_1: 3 in the source", "wi_dlyflt_1: 2 in the source",
                                "wi_tmrdet_1: no instance in the source", "block cells: FAIL"]


def test_a_missing_cell_listed_in_pending_is_a_listed_miss(capsys):
    code, out = run(capsys, "cells", "--source", SOURCE, "--config", BLOCK / "signoff.toml",
                    "--pending", BLOCK / "pending_listed")
    assert code == 0, out
    assert "wi_tmrdet_1: no instance in the source, listed in" in out and out.endswith("block cells: PASS\n")


def test_another_cells_pending_row_leaves_the_miss_failing(capsys):
    code, out = run(capsys, "cells", "--source", SOURCE, "--config", BLOCK / "signoff.toml",
                    "--pending", BLOCK / "pending_other")
    assert code == 1, out
    assert "wi_tmrdet_1: no instance in the source\n" in out


def test_a_pending_row_for_a_cell_in_the_source_fails(capsys):
    code, out = run(capsys, "cells", "--source", SOURCE, "--config", BLOCK / "signoff.toml",
                    "--pending", BLOCK / "pending_stale")
    assert code == 1, out
    assert "wi_maj3_1: 3 in the source, but still listed in" in out and "remove the row" in out


@pytest.mark.parametrize("pending", ["pending_garbled", "absent_pending"])
def test_a_garbled_or_missing_pending_list_cannot_pass(capsys, pending):
    code, out = run(capsys, "cells", "--source", SOURCE, "--config", BLOCK / "signoff.toml",
                    "--pending", BLOCK / pending)
    assert code == 2 and "cannot run" in out


def test_signed_off_cells_in_source_pass():
    assert block.absent(["wi_maj3_1", "wi_dlyflt_1"], block.count(SOURCE)) == []


@pytest.mark.parametrize("config,message", [
    ("signoff_garbled.toml", "cannot read"),
    ("signoff_no_library.toml", "no \\[library\\] cells"),
    ("signoff_undrawn.toml", "no cell .* has a layout"),
    ("absent.toml", "cannot read"),
])
def test_unreadable_configuration_raises(config, message):
    with pytest.raises(block.BlockError, match=message):
        block.signed_off_cells(BLOCK / config)


@pytest.mark.xfail(strict=True, reason="wi_detff_1 is drawn but has no Liberty, so wi_block cannot take it in yet")
def test_every_signed_off_cell_is_in_the_block():
    cells = block.signed_off_cells(ROOT / "signoff" / "wistick.toml")
    assert block.absent(cells, block.count(ROOT / "block" / "wi_block.v")) == []


# supply pins

def build_database(folder, netlist, hook):
    database = folder / f"{netlist.stem}_{'hook' if hook else 'plain'}.odb"
    env = dict(os.environ, FLOW_HOME=str(block.flow_home()), NETLIST=str(netlist), HOOK=str(int(hook)),
               OUT=str(database))
    done = subprocess.run(["openroad", "-exit", "-no_init", "-no_splash", str(BLOCK / "global_connect.tcl")],
                          cwd=folder, env=env, capture_output=True, text=True, timeout=60)
    assert done.returncode == 0 and database.is_file(), done.stdout + done.stderr
    return database, done.stdout


@pytest.fixture(scope="module")
def databases(tmp_path_factory):
    folder = tmp_path_factory.mktemp("supplies")
    return {hook: build_database(folder, BLOCK / "routed.v", hook) for hook in (False, True)}


def test_power_grid_without_hook_fails(capsys, databases):
    database, log = databases[False]
    assert log.count("[WARNING ODB-0383]") >= 5

    code, out = run(capsys, "supplies", database)
    assert code == 1, out
    instances = ["lane\\[0\\].vote (wi_maj3_1)", "lane\\[1\\].vote (wi_maj3_1)", "lane\\[2\\].vote (wi_maj3_1)",
                 "sync\\[0\\].flt (wi_dlyflt_1)", "sync\\[1\\].flt (wi_dlyflt_1)"]
    assert out.splitlines()[:-2] == [f"{name}: {pin} has no net" for name in instances for pin in ("VDD", "VSS")]
    assert out.splitlines()[-2:] == ["5 wi_* instances checked, 10 supply pins at fault", "block supplies: FAIL"]


def test_power_grid_with_hook_passes(capsys, databases):
    database, log = databases[True]
    assert "ODB-0383" not in log
    assert re.findall(r"^wistick: dont_touch (\d) on 5 instances$", log, re.M) == ["1", "0", "1"]

    code, out = run(capsys, "supplies", database)
    assert code == 0, out
    assert out.splitlines() == ["5 wi_* instances checked, 0 supply pins at fault", "block supplies: PASS"]


def test_database_without_wistick_instances_cannot_pass(capsys, tmp_path):
    database, _ = build_database(tmp_path, BLOCK / "kit_only.v", True)
    code, out = run(capsys, "supplies", database)
    assert code == 2, out
    assert "no wi_* instances" in out


def test_truncated_database_cannot_pass(capsys, tmp_path, databases):
    database, _ = databases[True]
    truncated = tmp_path / "truncated.odb"
    truncated.write_bytes(database.read_bytes()[:4000])
    code, out = run(capsys, "supplies", truncated)
    assert code == 2, out
    assert "openroad cannot read" in out


@pytest.mark.parametrize("database,message", [
    (BLOCK / "routed.v", "openroad cannot read"),
    (BLOCK / "absent.odb", "does not exist"),
])
def test_unreadable_database_cannot_pass(capsys, database, message):
    code, out = run(capsys, "supplies", database)
    assert code == 2, out
    assert message in out


def test_missing_openroad_raises(monkeypatch):
    monkeypatch.setenv("PATH", "")
    with pytest.raises(block.BlockError, match="openroad is not on PATH"):
        block.read_supplies(BLOCK / "routed.v")


@pytest.mark.parametrize("pins,fault", [
    ({"VDD": ["VSS", "GROUND"], "VSS": ["VSS", "GROUND"]}, ("VDD", "VDD is on VSS, a GROUND net")),
    ({"VDD": ["VDD", "POWER"], "VSS": ["VDD", "POWER"]}, ("VSS", "VSS is on VDD, a POWER net")),
    ({"VDD": ["VDD", "POWER"]}, ("VSS", "wi_maj3_1 has no VSS pin")),
    ({"VDD": ["VDD", "POWER"], "VSS": None}, ("VSS", "VSS has no net")),
])
def test_supply_on_wrong_net_fails(pins, fault):
    instances = [{"name": "vote", "master": "wi_maj3_1", "pins": pins}]
    assert block.supply_faults(instances) == [("vote", "wi_maj3_1", *fault)]


def test_supplies_on_their_nets_pass():
    instances = [{"name": "vote", "master": "wi_maj3_1", "pins": {"VDD": ["VDD", "POWER"], "VSS": ["VSS", "GROUND"]}}]
    assert block.supply_faults(instances) == []


def test_no_instances_raises():
    with pytest.raises(block.BlockError, match="no wi_\\* instances"):
        block.supply_faults([])
