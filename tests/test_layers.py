import sys
from pathlib import Path

import pytest

from usableshift import layers
from usableshift.layers import KitFileError

CASES = Path(__file__).parent / "cases"

ROUTING = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]
CUTS = ["Via1", "Via2", "Via3", "Via4", "TopVia1", "TopVia2"]


# OWN TABLE AND LOOK-UP
def test_names_used_by_drawing_code():
    assert layers.LAYERS["Metal1.drawing"] == (8, 0)
    assert layers.LAYERS["Metal1.pin"] == (8, 2)
    assert layers.LAYERS["Metal1.text"] == (8, 25)
    assert layers.LAYERS["prBoundary.boundary"] == (189, 4)
    assert layers.layer("Metal2.pin") == (10, 2)
    assert layers.layer("ThickGateOx.drawing") == (44, 0)


def test_unknown_layer_is_named():
    with pytest.raises(KeyError, match="'Metal9.drawing'"):
        layers.layer("Metal9.drawing")


def test_layers_equal_own_table():
    assert dict(layers.LAYERS) == dict(layers.OWN_LAYERS)


def test_ihp_gdsfactory_agrees_with_own_table():
    ihp = layers.ihp_layers()
    assert ihp is not None, "ihp-gdsfactory does not import; make .venv installs it"
    assert layers.SOURCE == "ihp.tech.LAYER"
    different = {name: (ihp[name], ours) for name, ours in layers.OWN_LAYERS.items() if ihp[name] != ours}
    assert different == {}


def test_ihp_gdsfactory_absent_gives_none(monkeypatch):
    monkeypatch.setitem(sys.modules, "ihp.tech", None)
    assert layers.ihp_layers() is None


def test_name_absent_from_ihp_gdsfactory_fails(monkeypatch):
    monkeypatch.setattr(layers, "OWN_LAYERS", {**layers.OWN_LAYERS, "Metal9.drawing": (99, 0)})
    with pytest.raises(LookupError, match="Metal9.drawing"):
        layers.ihp_layers()


# KIT LAYER PROPERTIES
def test_own_table_agrees_with_kit_layer_properties():
    kit = layers.read_kit_layer_properties(layers.kit_layer_properties_path())
    different = {name: (kit.get(name), ours) for name, ours in layers.OWN_LAYERS.items() if kit.get(name) != ours}
    assert different == {}


def test_missing_layer_properties_fail(tmp_path):
    with pytest.raises(KitFileError, match="absent.lyp"):
        layers.read_kit_layer_properties(tmp_path / "absent.lyp")


def test_garbled_layer_properties_name_the_line():
    with pytest.raises(KitFileError, match=r"layers_garbled\.lyp:6:"):
        layers.read_kit_layer_properties(CASES / "layers_garbled.lyp")


def test_bad_layer_source_names_the_layer():
    with pytest.raises(KitFileError, match=r"'Metal1\.pin' has source '8\.2'"):
        layers.read_kit_layer_properties(CASES / "layers_bad_source.lyp")


# KIT STREAM MAP
def test_kit_map_agrees_with_own_table():
    entries = layers.read_kit_map(layers.kit_map_path())
    assert layers.compare_kit_map(entries) == []

    names = {entry.name for entry in entries}
    for metal in ROUTING:
        for purpose in ("drawing", "pin", "text", "boundary"):
            assert f"{metal}.{purpose}" in names
    for cut in CUTS:
        assert f"{cut}.drawing" in names
    assert {"prBoundary.drawing", "prBoundary.boundary"} <= names


def test_unset_pdk_root_fails(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(KitFileError, match="PDK_ROOT is not set"):
        layers.kit_map_path()


def test_missing_map_fails(tmp_path):
    with pytest.raises(KitFileError, match="absent.map: cannot read"):
        layers.read_kit_map(tmp_path / "absent.map")


@pytest.mark.parametrize(
    ("case", "line", "message"),
    [
        ("layers_garbled.map", 3, "expected 4 fields"),
        ("layers_unknown_type.map", 2, "unknown layer type WIRE"),
        ("layers_bad_number.map", 2, "layer and datatype must be whole numbers"),
    ],
)
def test_garbled_map_names_the_line(case, line, message):
    with pytest.raises(KitFileError, match=rf"{case}:{line}: {message}"):
        layers.read_kit_map(CASES / case)


def test_map_without_entries_fails():
    with pytest.raises(KitFileError, match="layers_empty.map: no layer entries"):
        layers.read_kit_map(CASES / "layers_empty.map")


def test_wrong_metal1_number_is_reported():
    entries = layers.read_kit_map(CASES / "layers_wrong.map")
    problems = layers.compare_kit_map(entries)
    assert len(problems) == 1
    assert "layers_wrong.map:1: Metal1.drawing is 9/0 in the kit map and 8/0 in our table" in problems[0]


def test_layer_missing_from_own_table_is_reported():
    entries = layers.read_kit_map(CASES / "layers_unknown_metal.map")
    problems = layers.compare_kit_map(entries)
    assert len(problems) == 1
    assert "layers_unknown_metal.map:2: Metal6.drawing (71/0) is not in our table" in problems[0]
