import ast
import re
from dataclasses import dataclass, field
from pathlib import Path

KEYWORDS = ("cell", "p", "n", "gate", "strap", "pin", "widen", "use")
COMPOSITES = ("wi_tgate", "wi_c2inv", "wi_keeper")
LAYERS = ("m1", "m2")
NET = re.compile(r"[A-Za-z_][A-Za-z0-9_]*$")


class StickError(Exception):
    def __init__(self, line, column, message):
        super().__init__(f"{line}:{column}: {message}")
        self.line = line
        self.column = column
        self.message = message


@dataclass
class Entry:
    text: str
    line: int
    column: int

    @property
    def empty(self):
        return self.text == "."

    @property
    def is_break(self):
        return self.text == "|"

    @property
    def contacted(self):
        return self.text.endswith("*")

    @property
    def net(self):
        if self.empty or self.is_break:
            return None
        return self.text.rstrip("*")


def gate_nets(column):
    """Nets on a gate column: one, or two where the poly is split between the rows."""
    return [net for net in dict.fromkeys((column.p.net, column.n.net)) if net]


@dataclass
class Column:
    index: int
    kind: str
    p: Entry
    n: Entry
    group: int

    def entry(self, row):
        return self.p if row == "p" else self.n


@dataclass
class Group:
    index: int
    w: dict
    l: dict
    nf: dict
    line: dict
    columns: list = field(default_factory=list)


@dataclass
class Gate:
    net: str
    column: int
    track: int
    line: int
    col: int
    y: int = None


@dataclass
class Strap:
    layer: str
    track: int
    net: str
    start: int
    end: int
    line: int
    col: int
    y: int = None

    @property
    def on_track(self):
        return self.y is None


@dataclass
class Riser:
    layer: str
    column: int
    net: str
    start: int
    end: int
    line: int
    col: int


@dataclass
class Use:
    pcell: str
    column: int
    line: int
    col: int


@dataclass
class Pin:
    net: str
    line: int
    col: int


@dataclass
class Stick:
    name: str
    drive: int
    groups: list
    columns: list
    gates: list
    straps: list
    pins: list
    path: str = ""
    risers: list = field(default_factory=list)
    widen: dict = field(default_factory=dict)
    uses: list = field(default_factory=list)

    def nets(self):
        found = set()
        for column in self.columns:
            for entry in (column.p, column.n):
                if entry.net:
                    found.add(entry.net)
        return found


def tokens(text):
    """Words of a line with their 1-based columns, comment removed."""
    body = text.split("#", 1)[0]
    return [(m.group(0), m.start() + 1) for m in re.finditer(r"\S+", body)]


def number(word, line, column, what):
    try:
        value = float(word)
    except ValueError:
        raise StickError(line, column, f"{what} '{word}' is not a number") from None
    if value != value or value in (float("inf"), float("-inf")):
        raise StickError(line, column, f"{what} '{word}' is not a number")
    return value


def integer(word, line, column, what):
    if not re.fullmatch(r"-?\d+", word):
        raise StickError(line, column, f"{what} '{word}' is not a whole number")
    return int(word)


def finger_count(expr, drive, line, column):
    """Evaluates an nf expression of integers, drive, + - * and parentheses."""
    try:
        tree = ast.parse(expr, mode="eval")
    except SyntaxError:
        raise StickError(line, column, f"nf expression '{expr}' cannot be parsed") from None

    def walk(node):
        if isinstance(node, ast.Expression):
            return walk(node.body)
        if isinstance(node, ast.Constant) and type(node.value) is int:
            return node.value
        if isinstance(node, ast.Name) and node.id == "drive":
            return drive
        if isinstance(node, ast.BinOp) and isinstance(node.op, (ast.Add, ast.Sub, ast.Mult)):
            left, right = walk(node.left), walk(node.right)
            if isinstance(node.op, ast.Add):
                return left + right
            if isinstance(node.op, ast.Sub):
                return left - right
            return left * right
        raise StickError(line, column, f"nf expression '{expr}' may hold only integers, drive, + - * and parentheses")

    value = walk(tree)
    if value < 1:
        raise StickError(line, column, f"nf expression '{expr}' gives {value} fingers")
    return value


def row_line(words, line, drive):
    entries, attributes = [], {}
    for word, column in words[1:]:
        if "=" in word:
            key, _, value = word.partition("=")
            if key not in ("w", "l", "nf"):
                raise StickError(line, column, f"unknown row attribute '{key}'")
            if key in attributes:
                raise StickError(line, column, f"row attribute '{key}' given twice")
            if key in ("w", "l"):
                attributes[key] = number(value, line, column + 2, "width" if key == "w" else "length")
            else:
                attributes["nf"] = finger_count(value, drive, line, column + 3)
            continue
        if attributes:
            raise StickError(line, column, f"column entry '{word}' after the row attributes")
        net = word.rstrip("*")
        if word not in (".", "|") and (not NET.match(net) or word.count("*") > 1):
            raise StickError(line, column, f"column entry '{word}' is not a net, net*, . or |")
        entries.append(Entry(word, line, column))
    if not entries:
        raise StickError(line, words[0][1], "row has no columns")
    if "w" not in attributes:
        raise StickError(line, words[0][1] + 1, "row has no w= attribute")
    attributes.setdefault("nf", 1)
    attributes.setdefault("l", None)
    return entries, attributes


def column_kinds(entries, first_group):
    """Kind of each column of a group: diffusion, gate or break."""
    kinds = []
    expect = "diff" if first_group else "gate"
    for entry in entries:
        if entry.is_break:
            if expect != "gate" and kinds:
                raise StickError(entry.line, entry.column, "a break must follow a diffusion column")
            if not kinds and first_group:
                raise StickError(entry.line, entry.column, "a row cannot start with a break")
            kinds.append("break")
            expect = "diff"
            continue
        kinds.append(expect)
        expect = "gate" if expect == "diff" else "diff"
    if kinds[-1] != "diff":
        last = entries[-1]
        raise StickError(last.line, last.column, "a row must end with a diffusion column")
    return kinds


def inner_strap(words, line, column):
    """A horizontal strap given by the y of its centre in um, between the routing tracks or on one."""
    layer_name = words[1][0].lower()
    if layer_name not in LAYERS:
        raise StickError(line, words[1][1], f"unknown strap layer '{words[1][0]}'")
    y = grid_y(words[2], line, "strap y")
    net = words[3][0]
    if not NET.match(net):
        raise StickError(line, words[3][1], f"'{net}' is not a net name")
    return Strap(layer_name, None, net, integer(words[4][0], line, words[4][1], "column"),
                 integer(words[5][0], line, words[5][1], "column"), line, column, y)


def grid_y(word_at, line, what):
    """A y=Y word as nm, on the 0.005 um grid."""
    word, where = word_at
    y = number(word[2:], line, where + 2, what)
    if abs(y * 1000 - round(y * 1000)) > 1e-6 or round(y * 1000) % 5:
        raise StickError(line, where + 2, f"{what} '{word[2:]}' is off the 0.005 um grid")
    return int(round(y * 1000))


def parse(text, drive=1, path=""):
    if drive < 1:
        raise StickError(1, 1, f"drive {drive} is below 1")
    name = None
    groups, gates, straps, pins, risers, uses = [], [], [], [], [], []
    widen = {}
    pending_p = None
    for number_, raw in enumerate(text.splitlines(), start=1):
        words = tokens(raw)
        if not words:
            continue
        keyword, column = words[0]
        if keyword not in KEYWORDS:
            raise StickError(number_, column, f"unknown keyword '{keyword}'")
        if keyword == "cell":
            if name is not None:
                raise StickError(number_, column, "second cell line")
            if len(words) != 2 or not NET.match(words[1][0]):
                raise StickError(number_, column, "cell takes one name")
            name = words[1][0]
            continue
        if name is None:
            raise StickError(number_, column, "the file must start with a cell line")
        if keyword in ("p", "n"):
            if keyword == "p":
                if pending_p is not None:
                    raise StickError(number_, column, "p row without its n row")
                pending_p = (row_line(words, number_, drive), number_, column)
                continue
            if pending_p is None:
                raise StickError(number_, column, "n row without a p row above it")
            (p_entries, p_attr), p_line, _ = pending_p
            n_entries, n_attr = row_line(words, number_, drive)
            pending_p = None
            if len(p_entries) != len(n_entries):
                raise StickError(number_, n_entries[-1].column, f"n row has {len(n_entries)} columns, p row {len(p_entries)}")
            if p_attr["nf"] != n_attr["nf"]:
                raise StickError(number_, column, "p and n rows of a group have different nf")
            groups.append(Group(len(groups), {"p": p_attr["w"], "n": n_attr["w"]}, {"p": p_attr["l"], "n": n_attr["l"]},
                                {"p": p_attr["nf"], "n": n_attr["nf"]},
                                {"p": p_line, "n": number_}))
            groups[-1].columns = list(zip(p_entries, n_entries))
            continue
        if keyword == "gate":
            if len(words) == 4 and words[3][0].startswith("y="):
                net = words[1][0]
                if not NET.match(net):
                    raise StickError(number_, words[1][1], f"'{net}' is not a net name")
                gates.append(Gate(net, integer(words[2][0], number_, words[2][1], "column"), None, number_, column,
                                  grid_y(words[3], number_, "gate y")))
                continue
            if len(words) != 5 or words[3][0] != "track":
                raise StickError(number_, column, "gate takes NET COLUMN track T or NET COLUMN y=Y")
            net = words[1][0]
            if not NET.match(net):
                raise StickError(number_, words[1][1], f"'{net}' is not a net name")
            gates.append(Gate(net, integer(words[2][0], number_, words[2][1], "column"),
                              integer(words[4][0], number_, words[4][1], "track"), number_, column))
            continue
        if keyword == "strap":
            if len(words) == 6 and words[2][0].startswith("y="):
                straps.append(inner_strap(words, number_, column))
                continue
            if len(words) != 7 or words[2][0] not in ("track", "column"):
                raise StickError(number_, column, "strap takes LAYER track T NET FROM TO, LAYER y=Y NET FROM TO or "
                                 "LAYER column C NET FROM TO")
            layer_name = words[1][0].lower()
            if layer_name not in LAYERS:
                raise StickError(number_, words[1][1], f"unknown strap layer '{words[1][0]}'")
            net = words[4][0]
            if not NET.match(net):
                raise StickError(number_, words[4][1], f"'{net}' is not a net name")
            if words[2][0] == "column":
                risers.append(Riser(layer_name, integer(words[3][0], number_, words[3][1], "column"), net,
                                    integer(words[5][0], number_, words[5][1], "track"),
                                    integer(words[6][0], number_, words[6][1], "track"), number_, column))
                continue
            straps.append(Strap(layer_name, integer(words[3][0], number_, words[3][1], "track"), net,
                                integer(words[5][0], number_, words[5][1], "column"),
                                integer(words[6][0], number_, words[6][1], "column"), number_, column))
            continue
        if keyword == "use":
            if len(words) != 3:
                raise StickError(number_, column, "use takes PCELL COLUMN")
            if words[1][0] not in COMPOSITES:
                raise StickError(number_, words[1][1], f"'{words[1][0]}' is not a composite PCell ({', '.join(COMPOSITES)})")
            uses.append(Use(words[1][0], integer(words[2][0], number_, words[2][1], "column"), number_, column))
            continue
        if keyword == "widen":
            if len(words) != 3:
                raise StickError(number_, column, "widen takes COLUMN UM")
            index = integer(words[1][0], number_, words[1][1], "column")
            if index in widen:
                raise StickError(number_, words[1][1], f"column {index} widened twice")
            amount = number(words[2][0], number_, words[2][1], "widening")
            if amount <= 0:
                raise StickError(number_, words[2][1], f"widening '{words[2][0]}' is not above 0")
            widen[index] = (amount, number_, column)
            continue
        if keyword == "pin":
            if len(words) < 2:
                raise StickError(number_, column, "pin names no net")
            for net, net_column in words[1:]:
                if not NET.match(net):
                    raise StickError(number_, net_column, f"'{net}' is not a net name")
                pins.append(Pin(net, number_, net_column))
    if name is None:
        raise StickError(1, 1, "no cell line")
    if pending_p is not None:
        raise StickError(pending_p[1], pending_p[2], "p row without its n row")
    if not groups:
        raise StickError(1, 1, "no p and n rows")

    columns = []
    for group in groups:
        p_entries = [pair[0] for pair in group.columns]
        n_entries = [pair[1] for pair in group.columns]
        kinds_p = column_kinds(p_entries, group.index == 0)
        kinds_n = column_kinds(n_entries, group.index == 0)
        for entry_p, entry_n, kind_p, kind_n in zip(p_entries, n_entries, kinds_p, kinds_n):
            if kind_p != kind_n or entry_p.is_break != entry_n.is_break:
                raise StickError(entry_n.line, entry_n.column, "a break must stand in both rows of a column")
            if kind_p == "gate":
                if entry_p.contacted or entry_n.contacted:
                    bad = entry_p if entry_p.contacted else entry_n
                    raise StickError(bad.line, bad.column, "a gate column cannot carry a contact mark")
            columns.append(Column(len(columns), kind_p, entry_p, entry_n, group.index))
        group.columns = [c for c in columns if c.group == group.index]
    return Stick(name, drive, groups, columns, gates, straps, pins, path, risers, widen, uses)


def read(path, drive=1):
    path = Path(path)
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as err:
        reason = err.strerror if isinstance(err, OSError) and err.strerror else "not UTF-8 text"
        raise StickError(1, 1, f"cannot read {path}: {reason}") from err
    if not text.strip():
        raise StickError(1, 1, "the file is empty")
    return parse(text, drive, str(path))
