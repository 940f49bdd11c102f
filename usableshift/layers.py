import os
import re
import xml.etree.ElementTree as ElementTree
from collections.abc import Mapping
from pathlib import Path
from types import MappingProxyType
from typing import NamedTuple

# OWN TABLE
FRONT_END = {
    "Activ.drawing": (1, 0),
    "GatPoly.drawing": (5, 0),
    "Cont.drawing": (6, 0),
    "nSD.drawing": (7, 0),
    "pSD.drawing": (14, 0),
    "NWell.drawing": (31, 0),
    "Substrate.drawing": (40, 0),
    "ThickGateOx.drawing": (44, 0),
    "TEXT.drawing": (63, 0),
    "Recog.diode": (99, 31),
    "EXTBlock.drawing": (111, 0),
    "prBoundary.drawing": (189, 0),
    "prBoundary.boundary": (189, 4),
}

METALS = {
    "Metal1": 8,
    "Metal2": 10,
    "Metal3": 30,
    "Metal4": 50,
    "Metal5": 67,
    "TopMetal1": 126,
    "TopMetal2": 134,
}

CUTS = {
    "Via1": 19,
    "Via2": 29,
    "Via3": 49,
    "Via4": 66,
    "TopVia1": 125,
    "TopVia2": 133,
}

# The boundary purpose is what the kit's map calls LEFOBS.
METAL_PURPOSES = {
    "drawing": 0,
    "pin": 2,
    "boundary": 4,
    "filler": 22,
    "text": 25,
}


def _own_table() -> dict[str, tuple[int, int]]:
    table = dict(FRONT_END)
    for metal, number in METALS.items():
        for purpose, datatype in METAL_PURPOSES.items():
            table[f"{metal}.{purpose}"] = (number, datatype)
    for cut, number in CUTS.items():
        table[f"{cut}.drawing"] = (number, 0)
    return table


OWN_LAYERS: Mapping[str, tuple[int, int]] = MappingProxyType(_own_table())


# IHP-GDSFACTORY
def ihp_layers() -> dict[str, tuple[int, int]] | None:
    """Our layer names looked up in ihp-gdsfactory, or None where it does not import."""
    try:
        from ihp.tech import LAYER
    except ImportError:
        return None

    table = {}
    missing = []
    for name in OWN_LAYERS:
        member = getattr(LAYER, name.replace(".", ""), None)
        if member is None:
            missing.append(name)
            continue
        layer_number, datatype = tuple(member)
        table[name] = (int(layer_number), int(datatype))
    if missing:
        raise LookupError(f"ihp.tech.LAYER has no entry for {', '.join(missing)}")
    return table


# Importing ihp takes several seconds, because it loads gdsfactory, sax and jax.
_ihp = ihp_layers()
LAYERS: Mapping[str, tuple[int, int]] = MappingProxyType(_ihp) if _ihp is not None else OWN_LAYERS
SOURCE = "ihp.tech.LAYER" if _ihp is not None else "usableshift.layers.OWN_LAYERS"


class UnknownLayerError(KeyError):
    def __str__(self) -> str:
        return self.args[0]


def layer(name: str) -> tuple[int, int]:
    try:
        return LAYERS[name]
    except KeyError:
        raise UnknownLayerError(
            f"unknown layer {name!r}; names are LAYER.PURPOSE, such as 'Metal1.drawing' or 'Metal1.pin'"
        ) from None


# KIT FILES
class KitFileError(Exception):
    pass


def kit_path(*parts: str) -> Path:
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitFileError("PDK_ROOT is not set; it must name the folder that holds ihp-sg13g2")
    return Path(root, "ihp-sg13g2", *parts)


def kit_map_path() -> Path:
    return kit_path("libs.tech", "klayout", "tech", "sg13g2.map")


def kit_layer_properties_path() -> Path:
    return kit_path("libs.tech", "klayout", "tech", "sg13g2.lyp")


class KitMapEntry(NamedTuple):
    name: str
    layer: int
    datatype: int
    where: str


MAP_TYPES = {"NET", "SPNET", "PIN", "LEFPIN", "VIA", "FILL", "LEFOBS"}
MAP_METAL = re.compile(r"(Top)?Metal\d+")
MAP_CUT = re.compile(r"(Top)?Via\d+")


def _map_name(edi_name: str, edi_type: str) -> str:
    if edi_name == "NAME":
        if edi_type == "COMP":
            return "TEXT.drawing"
        target, slash, purpose = edi_type.partition("/")
        if slash and purpose == "PIN" and MAP_METAL.fullmatch(target):
            return f"{target}.text"
        raise ValueError(f"NAME entry for {edi_type!r}, expected METAL/PIN or COMP")

    if edi_name in ("COMP", "DIEAREA"):
        if edi_type != "ALL":
            raise ValueError(f"{edi_name} with type {edi_type!r}, expected ALL")
        return "prBoundary.drawing" if edi_name == "COMP" else "prBoundary.boundary"

    types = set(edi_type.split(","))
    unknown = types - MAP_TYPES
    if unknown:
        raise ValueError(f"unknown layer type {', '.join(sorted(unknown))}")

    if MAP_CUT.fullmatch(edi_name):
        return f"{edi_name}.drawing"
    if not MAP_METAL.fullmatch(edi_name):
        raise ValueError(f"unknown layer name {edi_name!r}")
    if types & {"NET", "SPNET", "VIA"}:
        return f"{edi_name}.drawing"
    if types <= {"PIN", "LEFPIN"}:
        return f"{edi_name}.pin"
    if types == {"FILL"}:
        return f"{edi_name}.filler"
    if types == {"LEFOBS"}:
        return f"{edi_name}.boundary"
    raise ValueError(f"type list {edi_type!r} mixes purposes")


def read_kit_map(path: str | os.PathLike) -> list[KitMapEntry]:
    """Entries of the kit's stream layer map, named as in our table."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise KitFileError(f"{path}: cannot read the kit's layer map ({error.strerror})") from None

    entries = []
    for number, line in enumerate(text.splitlines(), start=1):
        stripped = line.strip()
        if not stripped or stripped.startswith("#"):
            continue
        where = f"{path}:{number}"
        fields = stripped.split()
        if len(fields) != 4:
            raise KitFileError(f"{where}: expected 4 fields (name, types, layer, datatype), found {len(fields)}: {stripped!r}")
        edi_name, edi_type, layer_text, datatype_text = fields
        if not (layer_text.isdigit() and datatype_text.isdigit()):
            raise KitFileError(f"{where}: layer and datatype must be whole numbers: {stripped!r}")
        try:
            name = _map_name(edi_name, edi_type)
        except ValueError as error:
            raise KitFileError(f"{where}: {error}: {stripped!r}") from None
        entries.append(KitMapEntry(name, int(layer_text), int(datatype_text), where))

    if not entries:
        raise KitFileError(f"{path}: no layer entries")
    return entries


def compare_kit_map(entries: list[KitMapEntry], table: Mapping[str, tuple[int, int]] = OWN_LAYERS) -> list[str]:
    problems = []
    for entry in entries:
        ours = table.get(entry.name)
        kit = f"{entry.layer}/{entry.datatype}"
        if ours is None:
            problems.append(f"{entry.where}: {entry.name} ({kit}) is not in our table")
        elif ours != (entry.layer, entry.datatype):
            problems.append(f"{entry.where}: {entry.name} is {kit} in the kit map and {ours[0]}/{ours[1]} in our table")
    return problems


LYP_SOURCE = re.compile(r"(\d+)/(\d+)(@\d+)?")


def read_kit_layer_properties(path: str | os.PathLike) -> dict[str, tuple[int, int]]:
    """Layer names and numbers of a KLayout layer properties file."""
    path = Path(path)
    try:
        root = ElementTree.parse(path).getroot()
    except OSError as error:
        raise KitFileError(f"{path}: cannot read the kit's layer properties ({error.strerror})") from None
    except ElementTree.ParseError as error:
        line, column = error.position
        raise KitFileError(f"{path}:{line}: not readable as XML (column {column})") from None

    table = {}
    for properties in root.iter("properties"):
        name = (properties.findtext("name") or "").strip()
        source = (properties.findtext("source") or "").strip()
        if not name:
            continue
        match = LYP_SOURCE.fullmatch(source)
        if not match:
            raise KitFileError(f"{path}: layer {name!r} has source {source!r}, expected LAYER/DATATYPE")
        numbers = (int(match.group(1)), int(match.group(2)))
        if table.get(name, numbers) != numbers:
            raise KitFileError(f"{path}: layer {name!r} is given as both {table[name]} and {numbers}")
        table[name] = numbers

    if not table:
        raise KitFileError(f"{path}: no layer properties")
    return table
