import os
import re
from pathlib import Path

import pytest

from andorcheck import liberty

ROOT = Path(__file__).resolve().parents[1]
KIT = (Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
       / "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib")
POINT = (1.0, 0.02)


def comparison_table():
    text = (ROOT / "doc" / "cells.rst").read_text()
    section = text.split("Comparison with the kit", 1)[1]
    rows = {}
    for block in re.findall(r"   \* - (.+?)\n((?:     - .+\n)+)", section):
        rows[block[0]] = [cell.strip() for cell in re.findall(r"     - (.+)", block[1])]
    return rows


def figures(path, cell):
    group = liberty.parse(Path(path).read_text()).one("cell", cell)
    output = group.one("pin", "Y")
    timing, power = output.one("timing"), output.one("internal_power")

    def at(table):
        return liberty.interpolate(liberty.table(table), *POINT)

    return {
        "area (um2)": f"{group.number('area'):.5g}",
        "rise delay (ps)": f"{at(timing.one('cell_rise')) * 1e3:.1f}",
        "fall delay (ps)": f"{at(timing.one('cell_fall')) * 1e3:.1f}",
        "input capacitance (fF)": f"{group.one('pin', 'A').number('capacitance') * 1e3:.3f}",
        "leakage (pW)": f"{group.number('cell_leakage_power'):#.3g}",
        "internal energy (fJ)": f"{(at(power.one('rise_power')) + at(power.one('fall_power'))) * 1e3:.4g}",
    }


@pytest.mark.parametrize("column, path, cell", [
    (0, ROOT / "lib" / "andorcheck_tt_3p30V_25C.lib", "hv_inv"),
    (1, ROOT / "lib" / "andorcheck_ss_3p00V_125C.lib", "hv_inv"),
    (2, KIT, "sg13g2_inv_1"),
])
def test_kit_comparison(column, path, cell):
    rows = comparison_table()
    expected = figures(path, cell)
    assert set(expected) <= set(rows)
    for figure, value in expected.items():
        assert rows[figure][column] == value, figure
