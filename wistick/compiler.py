import math
from dataclasses import dataclass, field

import klayout.db as db

from . import kit
from .template import (GRID_X, NWELL_BOTTOM, NWELL_OVERHANG, NWELL_TOP_OVERHANG, PSD_OVERHANG, TRACK_PITCH,
                       nm, rule, template)

RAILS = {"n": "VSS", "p": "VDD"}
LAYER_NAMES = {
    "Activ": "Activ.drawing", "GatPoly": "GatPoly.drawing", "Cont": "Cont.drawing", "Metal1": "Metal1.drawing",
    "Via1": "Via1.drawing", "Metal2": "Metal2.drawing", "pSD": "pSD.drawing", "NWell": "NWell.drawing",
    "Metal1.pin": "Metal1.pin", "Metal1.text": "Metal1.text", "boundary": "prBoundary.boundary",
}


@dataclass
class Conflict:
    line: int
    column: int
    rule: str
    kit_value: str
    stick_value: str

    def __str__(self):
        return f"{self.line}:{self.column}: {self.rule} kit={self.kit_value} stick={self.stick_value}"


class CompileError(Exception):
    def __init__(self, conflicts):
        super().__init__("; ".join(str(c) for c in conflicts))
        self.conflicts = conflicts


@dataclass
class Place:
    column: object
    copy: int
    x: int = 0
    length: int = 0
    widths: dict = field(default_factory=dict)

    @property
    def kind(self):
        return self.column.kind


@dataclass
class Shape:
    layer: str
    box: db.Box
    net: str
    origin: tuple


@dataclass
class Built:
    name: str
    width: int
    height: int
    shapes: list
    pins: list
    devices: list
    places: list


def expand(stick):
    """Physical columns, with the folded copies that nf asks for."""
    places = []
    for group in stick.groups:
        nf = group.nf["p"]
        pattern = list(group.columns)
        lead = []
        if pattern[0].kind == "gate":
            lead = [places[-1].column]
        places.extend(Place(c, 0) for c in pattern)
        if nf == 1:
            continue
        full = lead + pattern
        for copy in range(1, nf):
            order = full[::-1] if copy % 2 else full
            for column in order[1:]:
                if column.kind == "diff":
                    for row in ("p", "n"):
                        entry = column.entry(row)
                        if entry.contacted and entry.net != RAILS[row]:
                            raise CompileError([Conflict(group.line[row], 1, "fingers",
                                                         "copies of a contacted column on a rail net",
                                                         f"nf={nf} copies {entry.net}")])
                places.append(Place(column, copy))
    if places[-1].kind != "diff":
        raise CompileError([Conflict(stick.groups[-1].line["n"], 1, "fingers", "ends on a diffusion", "ends on a gate")])
    return places


def group_length(stick, group_index):
    group = stick.groups[group_index]
    lengths = {row: group.l[row] for row in ("p", "n")}
    value = lengths["p"] if lengths["p"] is not None else lengths["n"]
    return nm(value) if value is not None else rule("Gat.a")


def row_bands(tmpl, width, row):
    if row == "n":
        return tmpl.n_bottom, tmpl.n_bottom + width
    return tmpl.p_top - width, tmpl.p_top


class Compiler:
    def __init__(self, stick):
        self.stick = stick
        self.tmpl = template()
        self.shapes = []
        self.conflicts = []
        self.contact = rule("Cnt.a")
        self.contact_space = rule("Cnt.b")
        self.activ_cont = rule("Cnt.c")
        self.poly_cont = rule("Cnt.d")
        self.cont_gate = rule("Cnt.f")
        self.m1_end = rule("M1.c1")
        self.m1_width = rule("M1.a")
        self.m1_space = rule("M1.b")
        self.poly_space = rule("Gat.b")
        self.endcap = rule("Gat.c")
        self.via = rule("V1.a")
        self.via_m1 = rule("V1.c")
        self.via_m1_end = rule("V1.c1")
        self.m2_width = rule("Mn.a")
        self.m2_space = rule("Mn.b")
        self.via_m2 = rule("Vn.c")
        self.via_m2_end = rule("Vn.c1")

    def conflict(self, line, column, name, kit_value, stick_value):
        self.conflicts.append(Conflict(line, column, name, str(kit_value), str(stick_value)))

    def add(self, layer, box, net, origin):
        self.shapes.append(Shape(layer, box, net, origin))

    # placement
    def place(self, shift=0):
        stick = self.stick
        places = expand(stick)
        for place in places:
            if place.kind == "gate":
                place.length = group_length(stick, place.column.group)
                group = stick.groups[place.column.group]
                place.widths = {row: nm(group.w[row]) for row in ("p", "n") if not place.column.entry(row).empty}
        x = self.tmpl.end_diffusion + shift
        places[0].x = x
        for before, after in zip(places, places[1:]):
            if "break" in (before.kind, after.kind):
                step = self.tmpl.end_diffusion + rule("Act.b") // 2
                step += (rule("Act.b") % 2) if after.kind == "diff" else 0
            else:
                gate = before if before.kind == "gate" else after
                step = self.contact // 2 + self.cont_gate + gate.length // 2
            x += step
            after.x = x
        for index, place in enumerate(places):
            if place.kind != "diff":
                continue
            for row in ("p", "n"):
                near = [places[j] for j in (index - 1, index + 1)
                        if 0 <= j < len(places) and places[j].kind == "gate" and row in places[j].widths]
                if near:
                    place.widths[row] = min(p.widths[row] for p in near)
        self.places = places
        return places

    def originals(self):
        return {p.column.index: p for p in self.places if p.copy == 0}

    # drawing
    def draw_devices(self):
        """Runs of equal fingers in each row, each one wi_mosrow."""
        devices = []
        places = self.places
        for row in ("p", "n"):
            run = None
            for index, place in enumerate(places):
                if place.kind != "gate" or row not in place.widths:
                    run = None
                    continue
                key = (place.widths[row], place.length)
                joined = run is not None and run["key"] == key and run["last"] == index - 2 \
                    and row in places[index - 1].widths and places[index - 1].kind == "diff"
                if joined:
                    run["nf"] += 1
                    run["last"] = index
                    continue
                bottom, _ = row_bands(self.tmpl, place.widths[row], row)
                run = {"key": key, "last": index, "nf": 1, "row": row, "x": places[index - 1].x, "bottom": bottom,
                       "width": place.widths[row], "length": place.length}
                devices.append(run)
        return devices

    def draw_gates(self):
        tmpl = self.tmpl
        pads = {}
        for gate in self.stick.gates:
            pads.setdefault(gate.column, []).append(gate)
        for place in self.places:
            if place.kind != "gate":
                continue
            net = place.column.p.net or place.column.n.net
            origin = (place.column.n.line, place.column.n.column)
            bands = [row_bands(tmpl, place.widths[row], row) for row in place.widths]
            if not bands:
                continue
            bottom = min(b[0] for b in bands) - self.endcap
            top = max(b[1] for b in bands) + self.endcap
            for gate in pads.get(place.column.index, []):
                y = tmpl.track_y(gate.track)
                bottom = min(bottom, y - self.contact // 2 - self.poly_cont)
                top = max(top, y + self.contact // 2 + self.poly_cont)
            half = place.length // 2
            self.add("GatPoly", db.Box(place.x - half, bottom, place.x + place.length - half, top), net, origin)

    def contact_slots(self, low, high, anchor_low):
        pitch = self.contact + self.contact_space
        slots = []
        if anchor_low:
            y = low + self.activ_cont
            while y + self.contact <= high - self.activ_cont:
                slots.append(y)
                y += pitch
        else:
            y = high - self.activ_cont - self.contact
            while y >= low + self.activ_cont:
                slots.append(y)
                y -= pitch
        return slots

    def straps_at(self, index, net=None, layer="m1"):
        found = []
        for strap in self.stick.straps:
            low, high = sorted((strap.start, strap.end))
            if strap.layer == layer and low <= index <= high and (net is None or strap.net == net):
                found.append(strap)
        return found

    def draw_diffusion_columns(self):
        tmpl = self.tmpl
        for place in self.places:
            if place.kind != "diff":
                continue
            column = place.column
            reach = {}
            for row in ("p", "n"):
                entry = column.entry(row)
                if not entry.contacted:
                    continue
                if row not in place.widths:
                    self.conflict(entry.line, entry.column, "connectivity", "a contact on a device diffusion", "no device beside it")
                    continue
                low, high = row_bands(tmpl, place.widths[row], row)
                rail = entry.net == RAILS[row]
                anchor_low = (row == "n") == rail
                slots = self.contact_slots(low, high, anchor_low)
                if not slots:
                    self.conflict(entry.line, entry.column, "widths", f"{(self.contact + 2 * self.activ_cont) / 1000:.3f}",
                                  f"{place.widths[row] / 1000:.3f}")
                    continue
                reach[row] = (entry, slots, rail)
            targets = {}
            for row, (entry, slots, rail) in reach.items():
                targets.setdefault(entry.net, []).append(row)
            for net, rows in targets.items():
                spans = []
                for row in rows:
                    if reach[row][2]:
                        rail_y = 0 if row == "n" else tmpl.height
                        spans.append((rail_y, rail_y))
                if place.copy == 0:
                    half = self.m1_width // 2
                    spans += [(tmpl.track_y(s.track) - half, tmpl.track_y(s.track) + half)
                              for s in self.straps_at(column.index, net)]
                self.draw_column_metal(place, net, rows, reach, spans)

    def foreign_tracks(self, place, net):
        """y of Metal1 of other nets that crosses the column: straps, and beside a rail column the gate contacts."""
        tmpl = self.tmpl
        originals = self.originals()
        found = []
        for strap in self.stick.straps:
            if strap.layer != "m1" or strap.net == net or strap.start not in originals or strap.end not in originals:
                continue
            if place.copy == 0:
                crossing = min(strap.start, strap.end) <= place.column.index <= max(strap.start, strap.end)
            else:
                low, high = sorted((originals[strap.start].x, originals[strap.end].x))
                crossing = low <= place.x <= high
            if crossing:
                found.append(tmpl.track_y(strap.track))
        if net in RAILS.values():
            for index in (place.column.index - 1, place.column.index + 1):
                for gate in self.stick.gates:
                    if gate.column != index or gate.net == net:
                        continue
                    tracks = [gate.track] + [s.track for s in self.stick.straps
                                             if s.net == gate.net and index in (s.start, s.end) and s.layer == "m1"]
                    found += [tmpl.track_y(t) for t in range(min(tracks), max(tracks) + 1)]
        return found

    def draw_column_metal(self, place, net, rows, reach, spans):
        """Contacts of one net in a diffusion column and the Metal1 bar that joins them to their spans."""
        x0, x1 = place.x - self.contact // 2, place.x + self.contact // 2
        foreign = self.foreign_tracks(place, net)
        half = self.m1_width // 2

        def clashes(low, high):
            return any(low - self.m1_space < t + half and t - half < high + self.m1_space for t in foreign)

        kept = {}
        for row in rows:
            entry, slots, rail = reach[row]
            fixed = list(spans)
            for other in rows:
                if other != row:
                    nearest = reach[other][1][0]
                    fixed.append((nearest - self.m1_end, nearest + self.contact + self.m1_end))
            chosen = []
            for y in slots:
                bar = fixed + [(y - self.m1_end, y + self.contact + self.m1_end)]
                if clashes(min(b[0] for b in bar), max(b[1] for b in bar)):
                    break
                chosen.append(y)
            if not chosen:
                self.conflict(entry.line, entry.column, "pitches", f"{self.m1_space / 1000:.3f}",
                              f"{net} column crossed by a strap of another net")
                continue
            kept[row] = chosen
            for y in chosen:
                self.add("Cont", db.Box(x0, y, x1, y + self.contact), net, (entry.line, entry.column))
        if not kept:
            return
        bar = list(spans)
        for chosen in kept.values():
            bar += [(min(chosen) - self.m1_end, max(chosen) + self.contact + self.m1_end)]
        entry = reach[rows[0]][0]
        self.add("Metal1", db.Box(x0, min(b[0] for b in bar), x1, max(b[1] for b in bar)), net, (entry.line, entry.column))

    def obstacles(self, layer, extra=()):
        """Shapes of a layer by net, with the provisional straps."""
        found = [(s.box, s.net) for s in self.shapes if s.layer == layer]
        found += [(box, net) for lay, box, net in extra if lay == layer]
        return found

    def provisional_straps(self):
        tmpl = self.tmpl
        originals = self.originals()
        found = []
        for strap in self.stick.straps:
            if strap.start not in originals or strap.end not in originals:
                continue
            low, high = sorted((strap.start, strap.end))
            y = tmpl.track_y(strap.track)
            if strap.layer == "m1":
                half = self.m1_width // 2
                found.append(("Metal1", db.Box(originals[low].x - half, y - half, originals[high].x + half, y + half),
                              strap.net))
        return found

    def pad_candidates(self, gate, place, via):
        """Contact positions on a gate, nearest the gate's centre first, each as (x, poly box, metal box)."""
        y = self.tmpl.track_y(gate.track)
        half = self.contact // 2
        poly_half = half + self.poly_cont
        if via:
            shapes = [(self.via // 2 + self.via_m1_end, self.via // 2 + self.via_m1),
                      (self.via // 2 + self.via_m1, self.via // 2 + self.via_m1_end)]
        else:
            shapes = [(half + self.m1_end, half), (half, half + self.m1_end)]
        limit = poly_half - place.length // 2
        found = []
        for step in range(0, limit + 1, 5):
            for offset in ((0,) if step == 0 else (-step, step)):
                cx = place.x + offset
                poly = db.Box(cx - poly_half, y - poly_half, cx + poly_half, y + poly_half)
                for half_x, half_y in shapes:
                    metal = db.Box(cx - half_x, y - half_y, cx + half_x, y + half_y)
                    found.append((cx, poly, metal))
        return found

    @staticmethod
    def spaced(box, net, others, space):
        for other, other_net in others:
            if other_net == net and net is not None:
                continue
            dx = max(other.left - box.right, box.left - other.right, 0)
            dy = max(other.bottom - box.top, box.bottom - other.top, 0)
            if dx * dx + dy * dy < space * space:
                return False
        return True

    def draw_pads(self, budget=200000):
        tmpl = self.tmpl
        originals = self.originals()
        self.pads = {}
        jobs = []
        for gate in sorted(self.stick.gates, key=lambda g: (g.column, g.track)):
            place = originals.get(gate.column)
            if place is None or place.kind != "gate":
                self.conflict(gate.line, gate.col, "connectivity", "a gate column", f"column {gate.column}")
                continue
            nets = {place.column.p.net, place.column.n.net} - {None}
            if gate.net not in nets:
                self.conflict(gate.line, gate.col, "connectivity", f"gate net {'/'.join(sorted(nets))}", gate.net)
                continue
            if gate.track not in tmpl.usable_tracks():
                self.conflict(gate.line, gate.col, "fit", f"tracks {tmpl.usable_tracks()[0]} to {tmpl.usable_tracks()[-1]}",
                              gate.track)
                continue
            y = tmpl.track_y(gate.track)
            half = self.contact // 2
            bad = False
            for row, width in place.widths.items():
                low, high = row_bands(tmpl, width, row)
                gap = (y - half - high) if row == "n" else (low - y - half)
                if gap < rule("Cnt.e"):
                    self.conflict(gate.line, gate.col, "Cnt.e", f"{rule('Cnt.e') / 1000:.3f}", f"{gap / 1000:.3f}")
                    bad = True
            if bad:
                continue
            via = any(s.track == gate.track and gate.column in (s.start, s.end)
                      for s in self.straps_at(gate.column, gate.net, "m2"))
            jobs.append((gate, place, via, self.pad_candidates(gate, place, via)))
        extra = self.provisional_straps()
        poly_fixed = self.obstacles("GatPoly")
        metal_fixed = self.obstacles("Metal1", extra)
        chosen = [None] * len(jobs)
        count = [0]

        def fits(index, candidate):
            gate = jobs[index][0]
            cx, poly, metal = candidate
            if not self.spaced(poly, gate.net, poly_fixed, self.poly_space):
                return False
            if not self.spaced(metal, gate.net, metal_fixed, self.m1_space):
                return False
            for other in range(index):
                other_gate = jobs[other][0]
                if other_gate.net == gate.net:
                    continue
                _, other_poly, other_metal = chosen[other]
                if not self.spaced(poly, gate.net, [(other_poly, other_gate.net)], self.poly_space):
                    return False
                if not self.spaced(metal, gate.net, [(other_metal, other_gate.net)], self.m1_space):
                    return False
            return True

        def search(index):
            if index == len(jobs):
                return True
            for candidate in jobs[index][3]:
                count[0] += 1
                if count[0] > budget:
                    return False
                if fits(index, candidate):
                    chosen[index] = candidate
                    if search(index + 1):
                        return True
            return False

        if not search(0):
            gate = jobs[0][0] if jobs else None
            line, col = (gate.line, gate.col) if gate else (1, 1)
            self.conflict(line, col, "pitches", f"{self.poly_space / 1000:.3f}",
                          "no legal set of gate contact positions" + (" within the search count" if count[0] > budget else ""))
            return
        for (gate, place, via, _), (cx, poly, metal) in zip(jobs, chosen):
            origin = (gate.line, gate.col)
            y = tmpl.track_y(gate.track)
            half = self.contact // 2
            self.add("GatPoly", poly, gate.net, origin)
            self.add("Cont", db.Box(cx - half, y - half, cx + half, y + half), gate.net, origin)
            self.add("Metal1", metal, gate.net, origin)
            self.pads[(gate.column, gate.track)] = (cx, metal, via)

    def strap_end(self, index, net, track, layer):
        """x extent that a strap of net must reach at a column."""
        place = self.originals()[index]
        if place.kind == "gate":
            pad = self.pads.get((index, track))
            if pad and net in (place.column.p.net, place.column.n.net):
                return pad[1].left, pad[1].right
            own = [v for (c, t), v in self.pads.items() if c == index and net in (place.column.p.net, place.column.n.net)]
            if own:
                cx = own[0][0]
                return cx - self.m1_width // 2, cx + self.m1_width // 2
        return place.x - self.contact // 2, place.x + self.contact // 2

    def draw_straps(self):
        tmpl = self.tmpl
        originals = self.originals()
        for strap in self.stick.straps:
            origin = (strap.line, strap.col)
            bad = [c for c in (strap.start, strap.end) if c not in originals]
            if bad:
                self.conflict(strap.line, strap.col, "connectivity", f"columns 0 to {len(originals) - 1}", bad[0])
                continue
            if strap.track not in tmpl.usable_tracks():
                self.conflict(strap.line, strap.col, "fit", f"tracks {tmpl.usable_tracks()[0]} to {tmpl.usable_tracks()[-1]}",
                              strap.track)
                continue
            low, high = sorted((strap.start, strap.end))
            left = self.strap_end(low, strap.net, strap.track, strap.layer)[0]
            right = self.strap_end(high, strap.net, strap.track, strap.layer)[1]
            y = tmpl.track_y(strap.track)
            if strap.layer == "m1":
                self.add("Metal1", db.Box(left, y - self.m1_width // 2, right, y + self.m1_width // 2), strap.net, origin)
                for index in (low, high):
                    self.riser(index, strap.net, y, origin)
                continue
            vias = []
            for index in (low, high):
                pad = self.pads.get((index, strap.track))
                place = originals[index]
                if pad and place.kind == "gate" and strap.net in (place.column.p.net, place.column.n.net):
                    vias.append((pad[0], False))
                elif self.metal_at(index, strap.net, strap.track):
                    vias.append((place.x, True))
            if len(vias) < 2:
                self.conflict(strap.line, strap.col, "connectivity", "a via at both ends", f"{len(vias)} vias")
                continue
            half_via = self.via // 2
            m2_half_y = max(self.m2_width // 2, half_via + self.via_m2)
            end = half_via + self.via_m2_end
            xs = [vx for vx, _ in vias]
            self.add("Metal2", db.Box(min(xs) - end, y - m2_half_y, max(xs) + end, y + m2_half_y), strap.net, origin)
            for vx, landing in vias:
                self.add("Via1", db.Box(vx - half_via, y - half_via, vx + half_via, y + half_via), strap.net, origin)
                if landing:
                    m1 = db.Box(vx - half_via - self.via_m1_end, y - half_via - self.via_m1,
                                vx + half_via + self.via_m1_end, y + half_via + self.via_m1)
                    self.add("Metal1", m1, strap.net, origin)

    def metal_at(self, index, net, track):
        """True where an M1 strap of net on track covers the column, or the column is a contacted diffusion of net."""
        place = self.originals()[index]
        if place.kind == "diff" and any(place.column.entry(r).contacted and place.column.entry(r).net == net
                                        for r in ("p", "n")):
            return True
        for strap in self.stick.straps:
            low, high = sorted((strap.start, strap.end))
            if strap.layer == "m1" and strap.net == net and strap.track == track and low <= index <= high:
                return True
        return False

    def riser(self, index, net, y, origin):
        """Joins a strap end on a gate column to the column's contact on another track."""
        place = self.originals()[index]
        if place.kind != "gate" or net not in (place.column.p.net, place.column.n.net):
            return
        pads = [(t, v) for (c, t), v in self.pads.items() if c == index]
        if not pads or any(self.tmpl.track_y(t) == y for t, _ in pads):
            return
        cx = pads[0][1][0]
        ys = [self.tmpl.track_y(t) for t, _ in pads] + [y]
        half = self.m1_width // 2
        self.add("Metal1", db.Box(cx - half, min(ys) - half, cx + half, max(ys) + half), net, origin)

    def draw_copies(self):
        """Poly bars that join the folded copies of a gate column at its contact track."""
        tmpl = self.tmpl
        by_column = {}
        for place in self.places:
            if place.kind == "gate":
                by_column.setdefault(place.column.index, []).append(place)
        for index, group in by_column.items():
            if len(group) < 2:
                continue
            pads = sorted(t for (c, t) in self.pads if c == index)
            column = group[0].column
            if not pads:
                self.conflict(column.n.line, column.n.column, "connectivity", "a contact on a folded gate", "none")
                continue
            y = tmpl.track_y(pads[0])
            half = group[0].length // 2
            xs = [p.x for p in group]
            net = column.p.net or column.n.net
            bar = db.Box(min(xs) - half, y - half, max(xs) + half, y + half)
            self.add("GatPoly", bar, net, (column.n.line, column.n.column))

    def draw_frame(self, width):
        tmpl = self.tmpl
        height = tmpl.height
        half = tmpl.rail_half
        origin = (0, 0)
        self.add("Metal1", db.Box(0, -half, width, half), "VSS", origin)
        self.add("Metal1", db.Box(0, height - half, width, height + half), "VDD", origin)
        tie = tmpl.tie_half
        self.add("Activ", db.Box(0, -tie, width, tie), "VSS", origin)
        self.add("Activ", db.Box(0, height - tie, width, height + tie), "VDD", origin)
        psd = rule("pSD.c1")
        self.add("pSD", db.Box(-PSD_OVERHANG, -tie - psd, width + PSD_OVERHANG, tie + psd), "VSS", origin)
        self.add("pSD", db.Box(-PSD_OVERHANG, NWELL_BOTTOM + 10, width + PSD_OVERHANG, height - tie - rule("pSD.d1")),
                 None, origin)
        self.add("NWell", db.Box(-NWELL_OVERHANG, NWELL_BOTTOM, width + NWELL_OVERHANG, height + NWELL_TOP_OVERHANG),
                 "VDD", origin)
        half_contact = self.contact // 2
        x = tmpl.site_width // 2
        while x + half_contact + self.activ_cont <= width:
            for y, net in ((0, "VSS"), (height, "VDD")):
                self.add("Cont", db.Box(x - half_contact, y - half_contact, x + half_contact, y + half_contact), net, origin)
            x += tmpl.site_width
        self.add("boundary", db.Box(0, 0, width, height), None, origin)


    def verify(self):
        """Spacing of different nets on the routing layers, and the least Metal1 area."""
        checks = (("Metal1", self.m1_space, "M1.b"), ("GatPoly", self.poly_space, "Gat.b"), ("Metal2", self.m2_space, "Mn.b"))
        for layer, space, name in checks:
            shapes = [s for s in self.shapes if s.layer == layer and s.net is not None]
            for i, first in enumerate(shapes):
                for second in shapes[i + 1:]:
                    if first.net == second.net:
                        continue
                    if not self.spaced(first.box, first.net, [(second.box, second.net)], space):
                        line, column = first.origin if first.origin[0] else second.origin
                        self.conflict(line, column, name, f"{space / 1000:.3f}", f"{first.net} near {second.net}")
        area = rule("M1.d") if "M1.d" in kit.rules() else 0
        for net in {s.net for s in self.shapes if s.layer == "Metal1"}:
            region = db.Region([s.box for s in self.shapes if s.layer == "Metal1" and s.net == net]).merged()
            for polygon in region.each():
                if polygon.area() < area * 1000:
                    origin = next(s.origin for s in self.shapes if s.layer == "Metal1" and s.net == net)
                    self.conflict(origin[0], origin[1], "M1.d", f"{area / 1e6 * 1000:.3f} um2",
                                  f"{net} piece of {polygon.area() / 1e6:.3f} um2")


def pin_crossings(boxes):
    """Routing-grid points (0.48 um in x, 0.42 um in y) that the boxes cover."""
    points = set()
    for box in boxes:
        for gx in range(math.ceil(box.left / GRID_X), math.floor(box.right / GRID_X) + 1):
            for gy in range(math.ceil(box.bottom / TRACK_PITCH), math.floor(box.top / TRACK_PITCH) + 1):
                points.add((gx, gy))
    return len(points)


def build_once(stick, shift):
    compiler = Compiler(stick)
    compiler.place(shift)
    devices = compiler.draw_devices()
    compiler.draw_gates()
    compiler.draw_diffusion_columns()
    compiler.draw_pads()
    compiler.draw_straps()
    compiler.draw_copies()
    if not compiler.conflicts:
        compiler.verify()
    return compiler, devices


def build(stick):
    """Places the columns at the shift that gives every pin the most routing-grid crossings."""
    tmpl = template()
    first, _ = build_once(stick, 0)
    if first.conflicts:
        raise CompileError(first.conflicts)
    span = first.places[-1].x + tmpl.end_diffusion
    margin = rule("Act.b") // 2 + 5
    width = math.ceil((span + 2 * margin) / tmpl.site_width) * tmpl.site_width
    pins = [p.net for p in stick.pins]
    best = None
    for shift in range(margin, width - span - margin + 1, 5):
        compiler, devices = build_once(stick, shift)
        if compiler.conflicts:
            continue
        score = min((pin_crossings([s.box for s in compiler.shapes if s.layer == "Metal1" and s.net == net])
                     for net in pins), default=0)
        key = (min(score, 2), -abs(shift - (width - span) // 2))
        if best is None or key > best[0]:
            best = (key, compiler, devices)
    if best is None:
        raise CompileError(first.conflicts or [Conflict(1, 1, "fit", "a legal placement", "none found")])
    compiler, devices = best[1], best[2]
    compiler.draw_frame(width)
    return Built(stick.name, width, tmpl.height, compiler.shapes, pins, devices, compiler.places)


def write_layout(built, layout=None):
    """The cell in a klayout Layout: wistick PCells for the device rows, plain shapes for the rest."""
    from . import pcells

    if layout is None:
        layout = db.Layout()
        layout.dbu = 0.001
    pcells.register()
    top = layout.create_cell(built.name)
    index = {key: layout.layer(*kit.layer(name)) for key, name in LAYER_NAMES.items()}
    for device in built.devices:
        cell = layout.create_cell("wi_mosrow", "wistick", {
            "nf": str(device["nf"]), "w": f"{device['width'] / 1000:.3f}", "l": f"{device['length'] / 1000:.3f}",
            "type": "nmos" if device["row"] == "n" else "pmos", "contacts": "none"})
        top.insert(db.CellInstArray(cell.cell_index(), db.Trans(device["x"], device["bottom"])))
    for shape in built.shapes:
        top.shapes(index[shape.layer]).insert(shape.box)
    pin_layer, text_layer = index["Metal1.pin"], index["Metal1.text"]
    for net in built.pins + ["VDD", "VSS"]:
        boxes = [s.box for s in built.shapes if s.layer == "Metal1" and s.net == net]
        if net in ("VDD", "VSS"):
            boxes = [s.box for s in built.shapes if s.layer == "Metal1" and s.net == net and s.origin == (0, 0)]
        region = db.Region()
        for box in boxes:
            region.insert(box)
        region.merge()
        for polygon in region.each():
            top.shapes(pin_layer).insert(polygon)
        if boxes:
            anchor = max(boxes, key=lambda b: b.area()).center()
            top.shapes(text_layer).insert(db.Text(net, db.Trans(anchor)))
    return layout, top
