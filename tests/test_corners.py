from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from andorcheck import stagebench
from andorcheck.characterise import cores

ROOT = Path(__file__).resolve().parents[1]
NETLIST = ROOT / "build" / "extracted" / "ierl_hv_buf.spice"
DECK = ROOT / "benches" / "pipeline.sp"

# corners beyond the two that signoff signs off: the fast corner of the architecture, and
# the kit's two skewed process corners at the typical supply and temperature
CORNERS = {"ff_3p60V_m40C": ("ff", 3.6, -40), "sf_3p30V_25C": ("sf", 3.3, 25),
           "fs_3p30V_25C": ("fs", 3.3, 25)}
RAMPS = {"5n": 5e-9, "20n": 20e-9, "50n": 50e-9}
CASES = [(corner, ramp) for corner in CORNERS for ramp in RAMPS]


@pytest.fixture(scope="module")
def results(tmp_path_factory):
    assert NETLIST.is_file(), f"{NETLIST} is missing; make characterise writes it"
    folder = tmp_path_factory.mktemp("corners")

    def one(case):
        corner, ramp = case
        process, vdd, temp = CORNERS[corner]
        try:
            return stagebench.own_corner(DECK, NETLIST, process, vdd, temp, RAMPS[ramp],
                                         folder / f"{corner}_{ramp}")
        except (stagebench.BenchError, stagebench.pipeline.PipelineError) as error:
            return error

    with ThreadPoolExecutor(cores()) as pool:
        return dict(zip(CASES, pool.map(one, CASES)))


@pytest.mark.parametrize("corner,ramp", CASES)
def test_pipeline_beyond_signoff_corners(results, corner, ramp):
    figures = results[(corner, ramp)]
    assert not isinstance(figures, Exception), str(figures)
    assert figures["mismatches"] == 0, f"wrong outputs at {figures['mismatch_list']}"
    assert figures["residual_pct"] <= 10
