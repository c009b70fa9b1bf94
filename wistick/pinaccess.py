import argparse
import os
import re
import shutil
import signal
import subprocess
import sys
import time
from dataclasses import dataclass
from pathlib import Path

LEFT = "sg13g2_inv_1"
RIGHT = "sg13g2_nand2_1"
SITE = "CoreSite"
BOTTOM_LAYER = "Metal2"
TOP_LAYER = "Metal5"
TRACK_SETS = ("platform", "kit")
DBU = 1000
GAP_SITES = 2
TIMEOUT = 600

# flip, DEF orientation, row
FLIPS = (("R0", "N", 0), ("MY", "FN", 0), ("MX", "FS", 1), ("R180", "S", 1))
ROW_ORIENT = ("N", "FS")

# the kit's technology LEF raises DRT-0349 (LEF58_ENCLOSURE without CUTCLASS) on every run
HARMLESS = {"DRT-0349"}

MARK = "pinaccess-"


class PinAccessError(Exception):
    pass


@dataclass(frozen=True)
class Pin:
    instance: str
    master: str
    name: str
    access_points: int
    error: str = ""

    @property
    def passed(self):
        return not self.error and self.access_points > 0


@dataclass
class TrackResult:
    tracks: str
    folder: Path
    pins: list
    instances: int

    def failures(self):
        return [pin for pin in self.pins if not pin.passed]


def pdk_root():
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk"))


def flow_home():
    return Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))


def kit_lefs():
    folder = pdk_root() / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "lef"
    return folder / "sg13g2_tech.lef", folder / "sg13g2_stdcell.lef"


def platform_tracks():
    return flow_home() / "platforms" / "ihp-sg13g2" / "make_tracks.tcl"


def read_text(path):
    try:
        return Path(path).read_text()
    except (OSError, UnicodeDecodeError) as err:
        raise PinAccessError(f"cannot read {path}: {err}") from err


def macro_sizes(text):
    sizes = {}
    for name, body in re.findall(r"^\s*MACRO\s+(\S+)\s*\n(.*?)^\s*END\s+\1\s*$", text, re.S | re.M):
        found = re.search(r"^\s*SIZE\s+([\d.]+)\s+BY\s+([\d.]+)\s*;", body, re.M)
        if found:
            sizes[name] = (round(float(found.group(1)) * DBU), round(float(found.group(2)) * DBU))
    return sizes


def site_size(text):
    found = re.search(rf"^\s*SITE\s+{SITE}\s*$.*?SIZE\s+([\d.]+)\s+BY\s+([\d.]+)", text, re.S | re.M)
    if not found:
        raise PinAccessError(f"no {SITE} in the kit's cell LEF")
    return round(float(found.group(1)) * DBU), round(float(found.group(2)) * DBU)


def kit_track_lines(text):
    """make_tracks lines for every routing layer, at the pitch and offset of the technology LEF."""
    lines = []
    for name, body in re.findall(r"^LAYER\s+(\S+)\s*\n(.*?)^END\s+\1\s*$", text, re.S | re.M):
        if not re.search(r"^\s*TYPE\s+ROUTING\s*;", body, re.M):
            continue
        pitch = re.search(r"^\s*PITCH\s+([\d.]+)(?:\s+([\d.]+))?\s*;", body, re.M)
        offset = re.search(r"^\s*OFFSET\s+([\d.]+)(?:\s+([\d.]+))?\s*;", body, re.M)
        if not pitch:
            raise PinAccessError(f"routing layer {name} has no PITCH in the technology LEF")
        x_pitch, y_pitch = pitch.group(1), pitch.group(2) or pitch.group(1)
        x_offset, y_offset = (offset.group(1), offset.group(2) or offset.group(1)) if offset else ("0", "0")
        lines.append(f"make_tracks {name} -x_offset {x_offset} -x_pitch {x_pitch}"
                     f" -y_offset {y_offset} -y_pitch {y_pitch}")
    if not lines:
        raise PinAccessError("no routing layers in the technology LEF")
    return lines


@dataclass(frozen=True)
class Placement:
    instance: str
    master: str
    x: int
    row: int
    orient: str


def place(cells, sizes, site):
    """Every cell between the two neighbours in all four flips, R0 and MY in row 0, MX and R180 in row 1."""
    site_width, site_height = site
    for name in (LEFT, RIGHT, *cells):
        width, height = sizes[name]
        if height != site_height or width % site_width:
            raise PinAccessError(f"{name} ({width / DBU} x {height / DBU} um) is not on {SITE}")

    placements = []
    ends = [0, 0]
    for cell in cells:
        for flip, orient, row in FLIPS:
            x = ends[row] + (GAP_SITES * site_width if ends[row] else 0)
            group = f"{cell}_{flip}"
            placements.append(Placement(f"{group}_left", LEFT, x, row, ROW_ORIENT[row]))
            x += sizes[LEFT][0]
            placements.append(Placement(group, cell, x, row, orient))
            x += sizes[cell][0]
            placements.append(Placement(f"{group}_right", RIGHT, x, row, ROW_ORIENT[row]))
            ends[row] = x + sizes[RIGHT][0]
    return placements, max(ends)


def design_def(placements, width, site):
    site_width, site_height = site
    lines = ["VERSION 5.8 ;", 'DIVIDERCHAR "/" ;', 'BUSBITCHARS "[]" ;', "DESIGN pinaccess ;",
             f"UNITS DISTANCE MICRONS {DBU} ;", f"DIEAREA ( 0 0 ) ( {width} {2 * site_height} ) ;"]
    for row, orient in enumerate(ROW_ORIENT):
        lines.append(f"ROW row{row} {SITE} 0 {row * site_height} {orient}"
                     f" DO {width // site_width} BY 1 STEP {site_width} 0 ;")
    lines.append(f"COMPONENTS {len(placements)} ;")
    for item in placements:
        lines.append(f"- {item.instance} {item.master} + PLACED ( {item.x} {item.row * site_height} ) {item.orient} ;")
    lines += ["END COMPONENTS", "END DESIGN", ""]
    return "\n".join(lines)


def tcl_path(path):
    text = str(Path(path).resolve())
    if re.search(r"[\s{}\\\[\]$\"]", text):
        raise PinAccessError(f"path {text} cannot be passed to OpenROAD as it is")
    return text


SCRIPT = """\
{reads}
read_def design.def

# tracks
{tracks}
set_routing_layers -signal {bottom}-{top}

# nets
# pin_access passes over pins without a net, so every signal pin gets a net of its own.
set block [ord::get_db_block]
foreach inst [$block getInsts] {{
  foreach iterm [$inst getITerms] {{
    if {{[$iterm getSigType] ne "SIGNAL"}} continue
    $iterm connect [odb::dbNet_create $block "[$inst getName]_[[$iterm getMTerm] getName]"]
  }}
}}

# pin access
# DRT-0073 stops pin_access at the first pin without access in each unique
# instance, so those pins are disconnected and pin access is run again until
# every remaining pin passes.
set missing {{}}
while 1 {{
  utl::teeStringBegin
  set failed [catch {{pin_access -verbose 1}} message]
  set log [utl::teeStringEnd]
  if {{!$failed}} break
  set found [regexp -all -inline -line {{No access point for (\\S+)/([^/\\s]+) \\(}} $log]
  if {{$message ne "DRT-0073" || $found eq ""}} {{
    error $message
  }}
  foreach {{match name pin}} $found {{
    if {{"$name/$pin" in $missing}} {{
      error "pin access repeats on $name/$pin"
    }}
    lappend missing "$name/$pin"
    [[$block findInst $name] findITerm $pin] disconnect
  }}
}}
if {{![regexp {{#stdCellPinNoAp\\s*=\\s*(\\d+)}} $log -> no_access]}} {{
  error "no pin access summary"
}}

# report
puts "{mark}summary $no_access"
foreach inst [$block getInsts] {{
  foreach iterm [$inst getITerms] {{
    if {{[$iterm getSigType] ne "SIGNAL"}} continue
    set pin [[$iterm getMTerm] getName]
    set line "{mark}pin [$inst getName] [[$inst getMaster] getName] $pin"
    if {{"[$inst getName]/$pin" in $missing}} {{
      puts "$line 0 DRT-0073"
    }} else {{
      puts "$line [llength [$iterm getPrefAccessPoints]]"
    }}
  }}
}}
puts "{mark}done"
"""


def script(lefs, tracks):
    technology, cells = kit_lefs()
    reads = "\n".join(f"read_lef {tcl_path(path)}" for path in (technology, cells, *lefs))
    if tracks == "platform":
        track_lines = f"source {tcl_path(platform_tracks())}"
    else:
        track_lines = "\n".join(kit_track_lines(read_text(technology)))
    return SCRIPT.format(reads=reads, tracks=track_lines, bottom=BOTTOM_LAYER, top=TOP_LAYER, mark=MARK)


def start_openroad(folder):
    program = shutil.which("openroad")
    if not program:
        raise PinAccessError("openroad is not on PATH")
    command = [program, "-exit", "-no_init", "-no_splash", "-threads", "1", "run.tcl"]
    with open(folder / "openroad.log", "w") as log:
        return subprocess.Popen(command, cwd=folder, stdout=log, stderr=subprocess.STDOUT,
                                stdin=subprocess.DEVNULL, start_new_session=True)


def finish_openroad(process, folder, deadline):
    try:
        process.wait(timeout=max(deadline - time.monotonic(), 0))
    except subprocess.TimeoutExpired:
        stop(process)
        raise PinAccessError(f"openroad did not finish in time in {folder}")
    output = read_text(folder / "openroad.log")
    if process.returncode != 0:
        last = [line for line in output.splitlines() if line.strip()][-3:]
        raise PinAccessError(f"openroad exited with {process.returncode} in {folder}: " + " | ".join(last))
    return output


def stop(process):
    if process.poll() is None:
        os.killpg(process.pid, signal.SIGKILL)
        process.wait()


def parse(output, placements, folder):
    pins, blocked, summary, done = [], [], None, False
    for line in output.splitlines():
        if line.startswith(MARK + "pin "):
            fields = line.split()
            if len(fields) not in (5, 6) or not fields[4].isdigit():
                raise PinAccessError(f"cannot read '{line}' in {folder}")
            pins.append(Pin(fields[1], fields[2], fields[3], int(fields[4]), fields[5] if len(fields) == 6 else ""))
        elif found := re.fullmatch(MARK + r"summary (\d+)", line):
            summary = int(found.group(1))
        elif line == MARK + "done":
            done = True
        elif found := re.match(r"\[ERROR DRT-0073\] No access point for (\S+)/([^/\s]+) \(", line):
            blocked.append((found.group(1), found.group(2)))
        elif found := re.match(r"\[(WARNING|ERROR|CRITICAL) (\S+)\]", line):
            if found.group(2) not in HARMLESS:
                raise PinAccessError(f"unexpected '{line}' in {folder}")
        elif line.startswith(MARK) or line.startswith("Error"):
            raise PinAccessError(f"cannot read '{line}' in {folder}")

    if not done or summary is None:
        raise PinAccessError(f"the OpenROAD report in {folder} is incomplete")
    if summary:
        raise PinAccessError(f"OpenROAD counts {summary} pins without access but names none, in {folder}")

    # every placed instance reported, each pin once, DRT-0073 pins matching
    names = [(pin.instance, pin.name) for pin in pins]
    if len(set(names)) != len(names):
        raise PinAccessError(f"a pin is reported twice in {folder}")
    reported = {pin.instance for pin in pins}
    absent = [item.instance for item in placements if item.instance not in reported]
    if absent:
        raise PinAccessError(f"no signal pins reported for {', '.join(absent)} in {folder}")
    if sorted(blocked) != sorted((pin.instance, pin.name) for pin in pins if pin.error):
        raise PinAccessError(f"DRT-0073 messages do not match the report in {folder}")
    return pins


def check(lefs, cells, out, tracks=TRACK_SETS, timeout=TIMEOUT):
    """Pin access of every cell in every flip, one OpenROAD run per track set."""
    if not cells:
        raise PinAccessError("no cells given")
    if not lefs:
        raise PinAccessError("no LEF files given")
    technology, kit_cells = kit_lefs()
    for path in (technology, kit_cells, *lefs):
        if not Path(path).is_file():
            raise PinAccessError(f"{path} does not exist")
    tracks = list(dict.fromkeys(tracks))

    # the kit's own LEFs are read once, even when given for a kit cell
    kit_paths = {technology.resolve(), kit_cells.resolve()}
    extra = list(dict.fromkeys(Path(path).resolve() for path in lefs))
    extra = [path for path in extra if path not in kit_paths]
    if "platform" in tracks and not platform_tracks().is_file():
        raise PinAccessError(f"{platform_tracks()} does not exist")

    # sizes from the kit and the given LEFs
    kit_text = read_text(kit_cells)
    sizes = macro_sizes(kit_text)
    for name in (LEFT, RIGHT):
        if name not in sizes:
            raise PinAccessError(f"{name} is not in {kit_cells}")
    ours = {}
    for path in lefs:
        ours.update(macro_sizes(read_text(path)))
    for cell in cells:
        if cell not in ours:
            raise PinAccessError(f"no macro {cell} with a SIZE in {', '.join(map(str, lefs))}")
    sizes.update(ours)

    site = site_size(kit_text)
    placements, width = place(cells, sizes, site)

    # both track sets at once, one thread each
    folders = []
    for track_set in tracks:
        folder = Path(out) / track_set
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "design.def").write_text(design_def(placements, width, site))
        (folder / "run.tcl").write_text(script(extra, track_set))
        folders.append(folder)
    deadline = time.monotonic() + timeout
    processes = []
    results = []
    try:
        for folder in folders:
            processes.append(start_openroad(folder))
        for track_set, folder, process in zip(tracks, folders, processes):
            output = finish_openroad(process, folder, deadline)
            results.append(TrackResult(track_set, folder, parse(output, placements, folder), len(placements)))
    finally:
        for process in processes:
            stop(process)
    return results


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m wistick.pinaccess",
                                     description="OpenROAD pin access of wistick cells in a placed row")
    parser.add_argument("--lef", nargs="+", required=True, help="LEF files of the cells")
    parser.add_argument("--cells", nargs="+", required=True, help="cell names")
    parser.add_argument("--out", default="build/pinaccess", help="folder for the OpenROAD runs")
    parser.add_argument("--tracks", nargs="+", choices=TRACK_SETS, default=list(TRACK_SETS))
    parser.add_argument("--timeout", type=float, default=TIMEOUT, help="seconds before the OpenROAD runs are stopped")
    args = parser.parse_args(argv)

    try:
        results = check(args.lef, args.cells, args.out, args.tracks, args.timeout)
    except PinAccessError as err:
        print(f"pinaccess: cannot run: {err}")
        return 2

    failed = 0
    for result in results:
        for pin in result.failures():
            reason = "no access point (DRT-0073)" if pin.error else "no preferred access point"
            print(f"{result.tracks} tracks: {pin.instance} ({pin.master}) pin {pin.name}: {reason}")
        failed += len(result.failures())
    for result in results:
        print(f"{result.tracks} tracks: {result.instances} instances, {len(result.pins)} pins checked,"
              f" {len(result.failures())} without access")
    print(f"pinaccess: {'FAIL' if failed else 'PASS'}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
