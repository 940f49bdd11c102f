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


# One supply history only: VDD never on, A tied to VSS and VDDH up in 10 ns, with Y and x read at 1 us.
# With VDD off both pull-downs are off and the core floats, so Y depends on how the supplies came up.
@pytest.mark.xfail(strict=True, raises=AssertionError, reason="listed as plan:cells:lsup_vdd_off: at tt with VDD never on "
                                                              "and VDDH up in 10 ns, Y of the schematic is above "
                                                              "10% of VDDH at 1 us")
def test_the_schematic_output_is_low_with_vdd_off(tmp_path):
    found = run(tmp_path, ROOT / "cells/us_lsup_x1.spice")
    assert found["y_v"] < 0.1 * 3.3, found


@pytest.mark.xfail(strict=True, raises=AssertionError, reason="listed as plan:cells:lsup_vdd_off: at tt with VDD never on "
                                                              "and VDDH up in 10 ns, Y of the extracted cell is above "
                                                              "10% of VDDH at 1 us")
def test_the_extracted_output_is_low_with_vdd_off(tmp_path, extracted):
    found = run(tmp_path, extracted / "us_lsup_x1.spice")
    assert found["y_v"] < 0.1 * 3.3, found
