import tomllib
from pathlib import Path

import pytest

from usableshift import template

CASES = Path(__file__).parent / "cases"
EDITS = tomllib.loads((CASES / "template_edits.toml").read_text())["edit"]


def test_the_template_loads():
    loaded = template.load()
    assert loaded.cell.height == 7560
    assert loaded.site.width == 480
    assert loaded.rules.contact_size == 160
    assert loaded.rules.activ_min_area == pytest.approx(0.122)
    assert loaded.site.name == "CoreSite"


def test_vddh_bar_clears_rail_pads():
    loaded = template.load()
    pin = loaded.vddh_pin
    rail_half = loaded.cell.rail_width // 2
    assert pin.via_pad_half_height == rail_half
    assert pin.bottom - rail_half >= pin.rail_clearance
    assert loaded.cell.height // 2 - rail_half - pin.top >= pin.rail_clearance


@pytest.mark.parametrize("edit", EDITS, ids=[edit["name"] for edit in EDITS])
def test_a_bad_template_fails(tmp_path, edit):
    text = template.DEFAULT_PATH.read_text()
    assert text.count(edit["line"]) == 1, f"case {edit['name']!r} no longer matches the template"
    path = tmp_path / "double_height.toml"
    path.write_text(text.replace(edit["line"], edit["replace"]))
    with pytest.raises(template.TemplateError) as error:
        template.load(path)
    for word in edit["says"]:
        assert word in str(error.value)


def test_a_missing_template_fails(tmp_path):
    with pytest.raises(template.TemplateError, match="nothere.toml"):
        template.load(tmp_path / "nothere.toml")


def test_an_unknown_key_is_named():
    loaded = template.load()
    with pytest.raises(template.TemplateError, match="rules.nothing"):
        loaded.rules.nothing
