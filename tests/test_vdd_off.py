import os
from pathlib import Path

import pytest

from usableshift import ngspice

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases" / "vdd_off"


def run(tmp_path, netlist):
    models = Path(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/ngspice/models")
    header = tmp_path / "header.spice"
    header.write_text(f".lib {models}/cornerMOSlv.lib mos_tt\n.lib {models}/cornerMOShv.lib mos_tt\n.temp 25\n")
    deck = ngspice.fill(CASES / "us_lsup_x1_vdd_off.sp", {"header": header, "netlist": netlist})
    log = ngspice.run(tmp_path / "vdd_off.sp", deck)
    return {name: value for name, (_, value) in ngspice.printed(log, ["y_v", "x_v"]).items()}


# With VDD off both pull-downs are off, and the floating core settles during the VDDH ramp
# with xb at VDDH, which the first inverter takes as high.
@pytest.mark.xfail(strict=True, raises=AssertionError, reason="listed as plan:cells:lsup_vdd_off: the schematic settles "
                                                              "with xb at VDDH and Y at 3.3 V at tt")
def test_the_schematic_output_is_low_with_vdd_off(tmp_path):
    found = run(tmp_path, ROOT / "cells/us_lsup_x1.spice")
    assert found["y_v"] < 0.1 * 3.3, found


@pytest.mark.xfail(strict=True, raises=AssertionError, reason="listed as plan:cells:lsup_vdd_off: the extracted cell "
                                                              "settles with xb at VDDH and Y at 3.3 V at tt")
def test_the_extracted_output_is_low_with_vdd_off(tmp_path, extracted):
    found = run(tmp_path, extracted / "us_lsup_x1.spice")
    assert found["y_v"] < 0.1 * 3.3, found
