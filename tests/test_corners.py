import hashlib
import re
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from andorcheck import stagebench, sweep
from support import jobs

ROOT = Path(__file__).resolve().parents[1]
NETLIST = ROOT / "build" / "extracted" / "ierl_hv_buf.spice"
DECK = ROOT / "benches" / "pipeline.sp"
TABLE = ROOT / "doc" / "sweeps" / "ierl_hv_buf.txt"

# corners beyond the two that signoff signs off: the fast corner of the architecture, and
# the kit's two skewed process corners at the typical supply and temperature
CORNERS = {"ff_3p60V_m40C": ("ff", 3.6, -40), "sf_3p30V_25C": ("sf", 3.3, 25),
           "fs_3p30V_25C": ("fs", 3.3, 25)}
RAMPS = {"5n": 5e-9, "20n": 20e-9, "50n": 50e-9}
CASES = [(corner, ramp) for corner in CORNERS for ramp in RAMPS]

# the CI run of the worst point repeats the sweep's run on the same netlist
TABLE_AGREEMENT_PCT = 0.05


@pytest.fixture(scope="module")
def worst():
    """The worst row of each corner in the committed sweep table (make sweep)."""
    return sweep.worst_rows(sweep.read_table(TABLE, corners=tuple(CORNERS)))


@pytest.fixture(scope="module")
def results(tmp_path_factory, worst):
    assert NETLIST.is_file(), f"{NETLIST} is missing; make characterise writes it"
    folder = tmp_path_factory.mktemp("corners")
    points = {(corner, RAMPS[ramp]) for corner, ramp in CASES}
    points |= {(corner, row["T_ns"] * 1e-9) for corner, row in worst.items()}
    points = sorted(points)

    def one(point):
        corner, ramp = point
        process, vdd, temp = CORNERS[corner]
        try:
            return stagebench.own_corner(DECK, NETLIST, process, vdd, temp, ramp,
                                         folder / f"{corner}_{ramp * 1e9:g}n")
        except (stagebench.BenchError, stagebench.pipeline.PipelineError) as error:
            return error

    with ThreadPoolExecutor(jobs()) as pool:
        return dict(zip(points, pool.map(one, points)))


def judge(figures):
    assert not isinstance(figures, Exception), str(figures)
    assert figures["mismatches"] == 0, f"wrong outputs at {figures['mismatch_list']}"
    assert figures["residual_pct"] <= 10


@pytest.mark.parametrize("corner,ramp", CASES)
def test_pipeline_beyond_signoff_corners(results, corner, ramp):
    judge(results[(corner, RAMPS[ramp])])


@pytest.mark.parametrize("corner", CORNERS)
def test_pipeline_at_worst_ramp_of_sweep(results, worst, corner):
    row = worst[corner]
    figures = results[(corner, row["T_ns"] * 1e-9)]
    judge(figures)
    assert figures["mismatches"] == row["wrong"]
    assert figures["residual_pct"] == pytest.approx(row["residual_pct"], abs=TABLE_AGREEMENT_PCT)


def test_sweep_table_is_of_the_built_cell():
    """The committed table names the sha256 of the netlist it ran on, which must be the one
    that this build extracted, or the worst ramps above are stale."""
    assert NETLIST.is_file(), f"{NETLIST} is missing; make characterise writes it"
    found = re.search(r"\(sha256 ([0-9a-f]{12})\)", TABLE.read_text())
    assert found, f"{TABLE} names no netlist digest"
    assert found.group(1) == hashlib.sha256(NETLIST.read_bytes()).hexdigest()[:12], (
        f"{TABLE} was made on another netlist; rerun make sweep")


def test_sweep_keeps_the_margin():
    """Less than 2 points of VDD under the 10% limit anywhere in the sweep calls for the
    gated clear of the architecture."""
    least = sweep.margin(sweep.read_table(TABLE))
    assert least is not None, "the sweep has wrong outputs"
    assert least >= sweep.MARGIN_PCT


# hot fast-process points outside the five corners of the architecture, where a review probe
# found the residual over the limit: on a flip, X_N rises while X still recovers and turns the
# clear of node A on early (design review, row W)
HOT = {"ff_3p30V_125C_49n": ("ff", 3.3, 125, 49e-9), "ff_3p60V_125C_35n5": ("ff", 3.6, 125, 35.5e-9)}


@pytest.mark.parametrize("point", HOT)
def test_pipeline_at_hot_fast_points(point, tmp_path):
    process, vdd, temp, ramp = HOT[point]
    judge(stagebench.own_corner(DECK, NETLIST, process, vdd, temp, ramp, tmp_path / point))
