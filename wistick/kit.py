import json
import os
import re
from functools import lru_cache
from pathlib import Path

KIT = "ihp-sg13g2"


class KitError(Exception):
    pass


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitError("PDK_ROOT is not set")
    return Path(root)


def kit_dir(name=KIT):
    if name != KIT:
        raise KitError(f"unknown kit '{name}', only {KIT} is supported")
    path = pdk_root() / name
    if not path.is_dir():
        raise KitError(f"kit {name} not found under {pdk_root()}")
    return path


def klayout_dir(name=KIT):
    return kit_dir(name) / "libs.tech" / "klayout"


@lru_cache(maxsize=None)
def rules(name=KIT):
    """Rule values of the kit's own rule file, keyed as in the deck (Act.a, M1.b, ...)."""
    path = klayout_dir(name) / "python" / "sg13g2_pycell_lib" / "sg13g2_tech_mod.json"
    try:
        table = json.loads(path.read_text())["drc_rules"]
    except (OSError, ValueError, KeyError) as err:
        raise KitError(f"cannot read the kit's rule file {path}: {err}") from err
    return {key.replace("_", ".", 1): value for key, value in table.items()}


def rule(key, name=KIT):
    table = rules(name)
    if key not in table:
        raise KitError(f"rule {key} is not in the kit's rule file")
    return table[key]


@lru_cache(maxsize=None)
def layers(name=KIT):
    """Layer name (Activ.drawing, Metal1.pin, ...) to (layer, datatype), from the kit's layer properties."""
    path = klayout_dir(name) / "tech" / "sg13g2.lyp"
    text = path.read_text()
    table = {}
    for block in re.findall(r"<properties>(.*?)</properties>", text, re.S):
        found_name = re.search(r"<name>([^<]*)</name>", block)
        found_source = re.search(r"<source>(\d+)/(\d+)", block)
        if found_name and found_source:
            table[found_name.group(1)] = (int(found_source.group(1)), int(found_source.group(2)))
    if not table:
        raise KitError(f"no layers read from {path}")
    return table


def layer(key, name=KIT):
    table = layers(name)
    if key not in table:
        raise KitError(f"layer {key} is not in the kit's layer properties")
    return table[key]


@lru_cache(maxsize=None)
def site(name=KIT):
    """Width and height of CoreSite from the kit's cell LEF."""
    path = kit_dir(name) / "libs.ref" / "sg13g2_stdcell" / "lef" / "sg13g2_stdcell.lef"
    found = re.search(r"SITE\s+CoreSite.*?SIZE\s+([\d.]+)\s+BY\s+([\d.]+)", path.read_text(), re.S)
    if not found:
        raise KitError(f"no CoreSite in {path}")
    return float(found.group(1)), float(found.group(2))
