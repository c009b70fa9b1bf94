import pytest

from wistick import benches
from wistick import characterise as ch
from wistick.lib import load_module

study = load_module("benches/clock_load_study.py")


def run_deck(tmp_path, text):
    job = ch.Job(None, study.TYPICAL, "pin", benches.deck_for(text, [], study.TYPICAL, 25), 1, folder=tmp_path)
    ch.Queue(workers=1).run([job])
    return job.log


@pytest.mark.parametrize("farads", [2e-15, 10e-15])
def test_pin_capacitance_of_a_plain_capacitor(tmp_path, farads):
    log = run_deck(tmp_path, study.pin_deck(f"cpin cp 0 {farads}"))
    found = study.figures_of(log, ["pin_ff"])["pin_ff"]
    assert found == pytest.approx(farads * 1e15, rel=0.05)


@pytest.mark.parametrize("log", ["", "pin_ff = $&pin\n", "other = 1\n", "Error: no such vector\npin_ff = 1\n"],
                         ids=["empty", "garbled", "missing", "error"])
def test_a_missing_or_garbled_pin_run_fails(log):
    with pytest.raises((study.StudyError, benches.BenchError)):
        study.figures_of(log, ["pin_ff"])


def test_devices_count_and_width():
    cdl = ".SUBCKT x A Y VDD VSS\nMP_a Y A VDD VDD sg13_lv_pmos m=1 w=0.640u l=130.00n ng=1\n" \
          "MN_a Y A VSS VSS sg13_lv_nmos m=1 w=0.420u l=130.00n ng=1\n.ENDS\n"
    assert study.devices(cdl) == (2, 1.06)


@pytest.mark.parametrize("cdl", [".SUBCKT x A\n.ENDS\n", "MP_a Y A VDD VDD sg13_lv_pmos m=1 l=130.00n\n"],
                         ids=["no transistor", "no width"])
def test_devices_of_a_bad_netlist_fail(cdl):
    with pytest.raises(study.StudyError):
        study.devices(cdl)


MET = ("row hold, met on the schematic: 0.35926 % of VDD (at most 10) at slow_1p08V_125C temp=125; 4 values\n"
       "row write, missed on the schematic: 61.2 % of 2.5 ns (at most 50) at fs_1p08V_m40C; 9 values\n")


def test_signoff_verdicts_are_read():
    assert study.signoff_rows(MET) == {"hold": ("met", 0.35926), "write": ("missed", 61.2)}


@pytest.mark.parametrize("text", [
    "row hold, not measured: 2 of 2 runs gave no value\n",
    "row hold, met on the schematic: lots % of VDD\n",
], ids=["not measured", "garbled"])
def test_a_row_that_signoff_could_not_judge_fails(text):
    with pytest.raises(study.StudyError):
        study.signoff_rows(text)


def result(name, energy, clock_to_q, met=True):
    found = study.Result(study.Variant(name, name))
    found.figures.update({"detff_a05_fj": energy, "clock_to_q_ps": clock_to_q, "mismatches": 0, "floating": 0})
    found.rows = {row: ("met" if met else "missed", 1.0) for row in study.ROWS}
    return found


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_the_least_energy_is_chosen_in_either_order(order):
    results = [result("low", 9.0, 300.0), result("high", 12.0, 300.0)]
    assert study.choose([results[i] for i in order], 400.0, 290.0).variant.name == "low"


@pytest.mark.parametrize("clock_to_q,chosen", [(318.9, "slow"), (319.1, "fallback")])
def test_clock_to_q_just_inside_and_past_the_bound(clock_to_q, chosen):
    # 1.1 x 290 ps = 319 ps; the present schematic is faster, so the bound is 319 ps
    results = [result("slow", 9.0, clock_to_q), result("fallback", 12.0, 250.0)]
    assert study.choose(results, 250.0, 290.0).variant.name == chosen


def test_a_present_schematic_slower_than_the_bound_sets_it():
    results = [result("slow", 9.0, 340.0), result("fallback", 12.0, 250.0)]
    assert study.choose(results, 340.0, 290.0).variant.name == "slow"
    assert study.choose(results, 339.0, 290.0).variant.name == "fallback"


def test_a_variant_that_signoff_did_not_pass_is_not_chosen():
    results = [result("missed", 5.0, 250.0, met=False), result("met", 12.0, 250.0)]
    assert study.choose(results, 250.0, 290.0).variant.name == "met"
    assert study.choose([results[0]], 250.0, 290.0) is None


@pytest.mark.parametrize("values", [[1.0, 3.0, 2.0], [3.0, 1.0, 2.0], [2.0, 1.0, 3.0]])
def test_greatest_in_any_order(values):
    assert study.greatest(values) == 3.0


def test_greatest_of_nothing_fails():
    with pytest.raises(study.StudyError):
        study.greatest([])


# sg13g2_dfrbp_1 in the kit's Liberty at typ_1p20V_25C: clock to Q at 0.0966 ns and 23.4 fF, and the constraint
# tables' first row (D at 0.0186 ns) between CLK slews of 0.0186 ns and 0.51636 ns, taken at 0.0966 ns
KIT_CLOCK_TO_Q_PS = {"rise_q_rise": 286.6, "rise_q_fall": 261.6}


def kit_row(first, second):
    return first + (second - first) * (0.0966 - 0.0186) / (0.51636 - 0.0186)


# Liberty's rise_constraint is D rising: before the edge for setup (new value 1), after it for hold (new value 0)
KIT_CONSTRAINTS_PS = {("setup", 1): kit_row(112.5, 40.2), ("setup", 0): kit_row(114.9, -12.2),
                      ("hold", 0): kit_row(-56.2, -2.7), ("hold", 1): kit_row(-31.8, 69.6)}


def kit_cells():
    from wistick import kit

    return kit.pdk_root() / "ihp-sg13g2" / study.STDCELL


def test_clock_to_q_of_the_kit_flip_flop_against_its_liberty(tmp_path):
    deck = study.edges_deck(study.DFRBP_LINE, study.DFRBP_SAMPLES)
    job = ch.Job(None, study.TYPICAL, "edges", benches.deck_for(deck, [kit_cells()], study.TYPICAL, 25), 1,
                 folder=tmp_path)
    ch.Queue(workers=1).run([job])
    found = study.figures_of(job.log, study.DFRBP_ARCS.values())
    for arc, name in study.DFRBP_ARCS.items():
        ours, theirs = found[name] * 1e12, KIT_CLOCK_TO_Q_PS[arc]
        other = next(v for k, v in KIT_CLOCK_TO_Q_PS.items() if k != arc)
        assert abs(ours - theirs) <= 0.06 * theirs and abs(ours - theirs) < abs(ours - other), (arc, ours)


def test_constraints_of_the_kit_flip_flop_against_its_liberty(tmp_path):
    searches = [study.Search((kind, new), study.DFRBP_LINE, [kit_cells()], "rise", new, kind, tmp_path)
                for kind in ("setup", "hold") for new in (1, 0)]
    study.bisect(ch.Queue(workers=4), searches)
    for search in searches:
        assert search.value is not None, search.note
        theirs = KIT_CONSTRAINTS_PS[search.key]
        assert abs(search.value * 1000 - theirs) <= 20, (search.key, search.value * 1000, theirs)
    # the two hold senses differ by 30 ps in the kit's tables, so a swapped sense would be seen
    assert abs(KIT_CONSTRAINTS_PS[("hold", 0)] - KIT_CONSTRAINTS_PS[("hold", 1)]) > 25


class Schematic:
    CLOCKED = {"P3": 0.96, "N4": 0.60}


def variant_result(name, energy, overrides, met=True):
    found = result(name, energy, 300.0, met)
    found.variant = study.Variant(name, name, overrides)
    return found


@pytest.mark.parametrize("order", [(0, 1, 2, 3, 4), (4, 3, 2, 1, 0)])
def test_together_takes_the_passing_changes_that_save_energy(order):
    results = [variant_result("present", 13.7, {}),
               variant_result("narrow_P3", 13.2, {"CLOCKED": {"P3": 0.48, "N4": 0.60}}),
               variant_result("shared", 15.0, {"SHARED": ("upper_master",), "SHARED_KEEP_W": 0.15}),
               variant_result("narrow_N4", 13.0, {"CLOCKED": {"P3": 0.96, "N4": 0.30}}, met=False),
               variant_result("slow", 13.1, {"KEEP_CLOCK_L": 0.5})]
    results[4].figures["clock_to_q_ps"] = 320.0
    found = study.together(Schematic, [results[i] for i in order], 319.0)
    assert [v.name for v in found] == ["together", "together_any_delay", "together_all_half"]
    assert found[0].overrides == {"CLOCKED": {"P3": 0.48, "N4": 0.60}}
    assert found[1].overrides == {"CLOCKED": {"P3": 0.48, "N4": 0.60}, "KEEP_CLOCK_L": 0.5}
    assert found[2].overrides == {"CLOCKED": {"P3": 0.48, "N4": 0.30}}
