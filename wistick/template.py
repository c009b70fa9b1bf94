from dataclasses import dataclass

from . import kit


def nm(value):
    return int(round(value * 1000))


def rule(key):
    return nm(kit.rule(key))


# cell template values, as the kit's cells draw them
RAIL_WIDTH = 440
NWELL_BOTTOM = 1750
NWELL_OVERHANG = 240
NWELL_TOP_OVERHANG = 390
PSD_OVERHANG = 70
TRACK_PITCH = 420
GRID_X = 480


@dataclass(frozen=True)
class Template:
    site_width: int
    height: int
    tie_half: int
    n_bottom: int
    n_top_max: int
    p_bottom_min: int
    p_top: int
    gate_pitch: int
    end_diffusion: int

    @property
    def rail_half(self):
        return RAIL_WIDTH // 2

    def track_y(self, track):
        return track * TRACK_PITCH

    def centre_y(self, item):
        """Centre of a strap or gate contact, given by its track or by its own y."""
        return item.y if item.y is not None else self.track_y(item.track)

    def usable_band(self):
        """Lowest and highest centre of a Metal1 line that clears both rails."""
        width = rule("M1.a")
        space = rule("M1.b")
        return self.rail_half + space + width // 2, self.height - self.rail_half - space - width // 2

    def usable_tracks(self):
        """Tracks whose Metal1 clears both rails."""
        first, last = self.usable_band()
        return [t for t in range(0, self.height // TRACK_PITCH + 1) if first <= self.track_y(t) <= last]


def template():
    site_w, height = kit.site()
    tie_half = rule("Cnt.a") // 2 + rule("Cnt.c")
    endcap = rule("Gat.c") + rule("Gat.d")
    implant = rule("pSD.c1")
    n_bottom = max(tie_half + endcap, tie_half + implant + rule("pSD.j"))
    p_top = nm(height) - max(tie_half + endcap, tie_half + rule("pSD.d1") + rule("pSD.i"))
    return Template(
        site_width=nm(site_w),
        height=nm(height),
        tie_half=tie_half,
        n_bottom=n_bottom,
        n_top_max=NWELL_BOTTOM - rule("NW.d"),
        p_bottom_min=NWELL_BOTTOM + rule("NW.c"),
        p_top=p_top,
        gate_pitch=rule("Gat.a") + 2 * rule("Cnt.f") + rule("Cnt.a"),
        end_diffusion=rule("Cnt.a") // 2 + rule("Cnt.c"),
    )
