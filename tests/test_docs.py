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


def models_table():
    text = (ROOT / "doc" / "cells.rst").read_text()
    section = text.split("\nModels\n~~~~~~\n", 1)[1].split("\nSign-off\n", 1)[0]
    rows = {}
    for block in re.findall(r"   \* - (.+?)\n((?:     - .+\n)+)", section):
        rows[block[0]] = [cell.strip() for cell in re.findall(r"     - (.+)", block[1])]
    return rows


def clocked_figures(path):
    group = liberty.parse(Path(path).read_text()).one("cell", "ierl_hv_buf")

    def arc(output):
        timing = group.one("pin", output).one("timing")
        return [liberty.interpolate(liberty.table(timing.one(table)), 8.0, 0.02)
                for table in ("cell_rise", "cell_fall")]

    def constraint(kind):
        timing = [entry for entry in group.one("pin", "A").find("timing")
                  if entry.attributes["timing_type"] == f"{kind}_rising"]
        assert len(timing) == 1
        return [liberty.table(timing[0].one(table))[2][0][0]
                for table in ("rise_constraint", "fall_constraint")]

    pin = {name: group.one("pin", name) for name in ("PC", "PCN", "A")}
    return {
        "PC to X, rise and fall at 8 ns and 20 fF (ns)": "{:.3f}, {:.3f}".format(*arc("X")),
        "PC to X_N, rise and fall at 8 ns and 20 fF (ns)": "{:.3f}, {:.3f}".format(*arc("X_N")),
        "setup of a rising and a falling A at 4 ns and 1 ns (ns)":
            "{:.2f}, {:.2f}".format(*constraint("setup")),
        "hold of a rising and a falling A at 4 ns and 1 ns (ns)":
            "{:.2f}, {:.2f}".format(*constraint("hold")),
        "max_capacitance of X and X_N (fF)": "{:.0f}, {:.0f}".format(
            *(group.one("pin", name).number("max_capacitance") * 1e3 for name in ("X", "X_N"))),
        "capacitance of PC, PCN (fF)": "{:.1f}, {:.1f}".format(
            pin["PC"].number("capacitance") * 1e3, pin["PCN"].number("capacitance") * 1e3),
        "capacitance of A, rise and fall (fF)": "{:.2f}, {:.2f}".format(
            pin["A"].number("rise_capacitance") * 1e3, pin["A"].number("fall_capacitance") * 1e3),
    }


@pytest.mark.parametrize("column, path", [
    (0, ROOT / "lib" / "andorcheck_tt_3p30V_25C.lib"),
    (1, ROOT / "lib" / "andorcheck_ss_3p00V_125C.lib"),
])
def test_ierl_models_table(column, path):
    rows = models_table()
    for figure, value in clocked_figures(path).items():
        assert rows[figure][column] == value, figure
