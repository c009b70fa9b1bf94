"""Column orders of wi_detff_1 and the Metal1 lines that each column must pass against the lines that fit."""
import argparse
import sys
from collections import Counter
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

RAILS = {"p": "VDD", "n": "VSS"}
# half the contacted gate pitch, and the step over a diffusion break, in um (widening left out)
STEP = 0.255
BREAK = 0.51
# Metal1 lines at the 0.34 um pitch between an n contact and a p contact kept one a row at the rail side
# (1.02 um to 2.72 um), and between the two lines of a net contacted in both rows that leaves its middle free
LINES = 6
LINES_SPLIT = 4

# p row over n row, '|' a diffusion break, '.' no device; gate columns and diffusion columns alternate
ORDERS = {
    # the four clocked buffer blocks side by side, with the master keepers beyond them
    "clock_together": (
        "Q QT VDD | Y QT VDD QT hyn | QT Yn hqn CLK VDD Y QT | Yn MIDn hyn CLK VDD MID Y | "
        "MIDn Xn VDD CLK hm X MID | Xn Db VDD CLK hx Db X | MIDb MID VDD CLK k5 | Xn MIDn k5 MIDnb MIDn | "
        "hm MIDb VDD MID hx | MIDnb MIDn VDD D Db",
        "Q QT VSS | fy QT VSS QT Yn | QT Yn VSS CLK fq Y QT | Yn MIDn VSS CLK fy MID Y | "
        "MIDn Xn fmn CLK VSS X MID | Xn Db fxn CLK VSS Db X | MIDb MID VSS CLK kf | X MID kf MIDb MID | "
        "fmn MIDnb VSS MIDn fxn | MIDnb MIDn VSS D Db"),
    # the master keepers between the two master blocks
    "keepers_between": (
        "Db D VDD MIDn MIDnb | Xn Db VDD CLK hx Db X | hx MID VDD MIDb hm | MIDn MIDnb k5 MIDn Xn | "
        "k5 CLK VDD MID MIDb | MID X hm CLK VDD Xn MIDn | Y MID VDD CLK hyn MIDn Yn | "
        "QT Y VDD CLK hqn Yn QT | hyn QT VDD QT Y | VDD QT Q",
        "Db D VSS MIDn MIDnb | Xn Db fxn CLK VSS Db X | fxn MIDn VSS MIDnb fmn | MID MIDb kf MID X | "
        "kf CLK VSS MID MIDb | MID X VSS CLK fmn Xn MIDn | Y MID fy CLK VSS MIDn Yn | "
        "QT Y fq CLK VSS Yn QT | Yn QT VSS QT fy | VSS QT Q"),
    # each master and the two slaves on their own, so that every inner net stays in its region
    "regions": (
        "Db D VDD MIDn MIDnb | k5 MIDnb MIDn . MIDn Xn VDD | VDD CLK k5 MIDn Xn Db VDD | "
        "X Db hx MID VDD CLK hx | hm MIDb VDD | MID X hm CLK VDD MID MIDb | VDD MID Y QT VDD | QT Y VDD | "
        "QT Yn hqn | hqn CLK VDD CLK hyn | Yn MIDn hyn QT VDD QT Q",
        "Db D VSS MIDn MIDnb | fmn MIDnb VSS CLK fmn Xn MIDn | fxn CLK VSS MIDn fxn Db Xn | "
        "VSS Db X MID kf CLK VSS | kf MIDb MID | VSS X MID . VSS MID MIDb | Y MID fy QT VSS | fq Y QT | "
        "VSS Yn QT | fq CLK VSS CLK fy | VSS MIDn Yn QT VSS QT Q"),
}


class PlanError(Exception):
    pass


def columns(p_text, n_text):
    """Columns as (x, kind, p entry, n entry); a diffusion break only moves x on."""
    p_words, n_words = p_text.split(), n_text.split()
    if len(p_words) != len(n_words):
        raise PlanError(f"p row has {len(p_words)} entries, n row {len(n_words)}")
    found, x, kind, fresh = [], 0.0, "diff", True
    for p_word, n_word in zip(p_words, n_words):
        if (p_word == "|") != (n_word == "|"):
            raise PlanError("a break must stand in both rows")
        if p_word == "|":
            if kind != "gate":
                raise PlanError("a break must follow a diffusion column")
            x += BREAK
            kind, fresh = "diff", True
            continue
        if not fresh:
            x += STEP
        fresh = False
        found.append((round(x, 3), kind, p_word, n_word))
        kind = "gate" if kind == "diff" else "diff"
    if found and found[-1][1] != "diff":
        raise PlanError("a row must end with a diffusion column")
    return found


def devices(cols):
    """Each device as (row, gate, sorted diffusion nets), from the gate columns and their neighbours."""
    found = Counter()
    for index, (_, kind, *entries) in enumerate(cols):
        if kind != "gate":
            continue
        for row, gate in zip(("p", "n"), entries):
            if gate == ".":
                continue
            left = cols[index - 1][2 if row == "p" else 3]
            right = cols[index + 1][2 if row == "p" else 3]
            if "." in (left, right):
                raise PlanError(f"a {row} device at {cols[index][0]} um has no diffusion beside it")
            found[(row, gate, tuple(sorted((left, right))))] += 1
    return found


def schematic_devices(cdl, keeper_width="0.150u"):
    """The same key for every transistor of a CDL netlist (M name d g s b model m= w= ...), and the keys of the
    keepers, which are the devices of the keeper width."""
    found, keepers = Counter(), set()
    for line in cdl.splitlines():
        words = line.split()
        if not words or not words[0].upper().startswith("M"):
            continue
        width = next((w[2:] for w in words[6:] if w.startswith("w=")), None)
        if len(words) < 6 or width is None:
            raise PlanError(f"garbled device line: {line}")
        row = "p" if "pmos" in words[5] else "n" if "nmos" in words[5] else None
        if row is None:
            raise PlanError(f"unknown device model {words[5]}")
        key = (row, words[2], tuple(sorted((words[1], words[3]))))
        found[key] += 1
        if width == keeper_width:
            keepers.add(key)
    if not found:
        raise PlanError("no transistor in the netlist")
    return found, keepers


def terminals(cols):
    """Columns of each signal net: contacted diffusions (a net with more than one column) and gates."""
    spots = {}
    for index, (_, kind, p_entry, n_entry) in enumerate(cols):
        for entry in (p_entry, n_entry):
            if entry in (".", "CLK") or entry in RAILS.values():
                continue
            spots.setdefault(entry, set()).add(index)
    return {net: sorted(found) for net, found in spots.items() if len(found) > 1}


def lines_that_fit(col, nets):
    """A net contacted in both rows of a column joins them there, unless it reaches its other columns on a
    line from each row, which leaves the middle between those lines."""
    _, kind, p_entry, n_entry = col
    if kind == "diff" and p_entry == n_entry and p_entry not in (".",) + tuple(RAILS.values()):
        return LINES_SPLIT if p_entry in nets else 0
    return LINES


def count(cols):
    """Per column: the nets that must pass it, and the lines that fit."""
    nets = terminals(cols)
    rows = []
    for index, col in enumerate(cols):
        passing = sorted(net for net, spots in nets.items() if spots[0] < index < spots[-1] and index not in spots)
        rows.append((col, passing, lines_that_fit(col, nets)))
    return rows


def clock_span(cols):
    xs = [x for x, kind, p_entry, n_entry in cols if kind == "gate" and "CLK" in (p_entry, n_entry)]
    if not xs:
        raise PlanError("no clocked column")
    return max(xs) - min(xs)


def worst(rows):
    """The column with the most lines short, the first of equals."""
    return max(rows, key=lambda row: len(row[1]) - row[2])


def keeper_columns(cols, keepers):
    """Gate columns that hold a keeper device in either row."""
    found = []
    for index, (_, kind, p_entry, n_entry) in enumerate(cols):
        if kind != "gate":
            continue
        for row, gate in (("p", p_entry), ("n", n_entry)):
            if gate == ".":
                continue
            left, right = cols[index - 1][2 if row == "p" else 3], cols[index + 1][2 if row == "p" else 3]
            if (row, gate, tuple(sorted((left, right)))) in keepers:
                found.append(index)
                break
    return found


def report(name, p_text, n_text, schematic):
    wanted, keepers = schematic
    cols = columns(p_text, n_text)
    drawn = devices(cols)
    if drawn != wanted:
        raise PlanError(f"{name}: devices differ from the schematic, missing {dict(wanted - drawn)}, "
                        f"extra {dict(drawn - wanted)}")
    rows = count(cols)
    keepers = keeper_columns(cols, keepers)
    print(f"{name}: CLK strap {clock_span(cols):.2f} um between the outer clocked columns")
    for index in keepers:
        (x, _, p_entry, n_entry), passing, fit = rows[index]
        print(f"  {x:6.2f} um  {p_entry}/{n_entry}: {len(passing)} pass, {fit} fit  {' '.join(passing)}")
    col, passing, fit = worst(rows)
    print(f"  worst column {col[0]:.2f} um ({col[2]}/{col[3]}): {len(passing)} pass, {fit} fit")
    return rows


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--order", choices=sorted(ORDERS), action="append")
    args = parser.parse_args()
    from wistick import lib
    schematic = schematic_devices(lib.cell("wi_detff_1").cdl())
    for name in args.order or ORDERS:
        report(name, *ORDERS[name], schematic)


if __name__ == "__main__":
    main()
