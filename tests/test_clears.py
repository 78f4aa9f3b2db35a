"""MN13 and MN14 are needed: the pipeline at ff gives wrong outputs on a copy of the extracted
ierl_hv_buf from which a patch in tests/faults removes them. This tests the bench and the cell;
it is not a fault of the specification."""

import shutil
import subprocess
from pathlib import Path

import pytest

from andorcheck import stagebench

ROOT = Path(__file__).resolve().parents[1]
NETLIST = Path("build") / "extracted" / "ierl_hv_buf.spice"
PATCH = ROOT / "tests" / "faults" / "ierl_no_clears.patch"
DECK = ROOT / "benches" / "pipeline.sp"

# the clears as the extraction names them: drain, gate and source
CLEARS = {("na", "X_N", "VSS"), ("nb", "X", "VSS")}


def clears(text):
    """Devices whose gate and channel are those of MN13 or MN14, in either channel order."""
    found = []
    for line in text.splitlines():
        words = line.split()
        if len(words) > 5 and words[0].upper().startswith("X") and words[5] == "sg13_hv_nmos":
            drain, gate, source = words[1:4]
            for clear in CLEARS:
                if gate == clear[1] and {drain, source} == {clear[0], clear[2]}:
                    found.append(clear)
    return sorted(found)


@pytest.fixture(scope="module")
def patched(tmp_path_factory):
    assert (ROOT / NETLIST).is_file(), f"{NETLIST} is missing; make characterise writes it"
    folder = tmp_path_factory.mktemp("no_clears")
    copy = folder / NETLIST
    copy.parent.mkdir(parents=True)
    shutil.copy(ROOT / NETLIST, copy)
    done = subprocess.run(["patch", "-p1", "--forward", "--no-backup-if-mismatch", "-i",
                           str(PATCH)], cwd=folder, capture_output=True, text=True)
    assert done.returncode == 0, f"{PATCH.name} does not apply: {done.stdout}{done.stderr}"
    return copy


def test_patch_says_it_is_a_test_bug():
    assert PATCH.read_text().startswith("Deliberate test bug")


def test_extracted_cell_has_both_clears():
    assert clears((ROOT / NETLIST).read_text()) == sorted(CLEARS)


def test_patch_removes_both_clears_and_nothing_else(patched):
    before = (ROOT / NETLIST).read_text().splitlines()
    after = patched.read_text().splitlines()
    assert clears("\n".join(after)) == []
    gone = [line for line in before if line not in after]
    assert len(after) == len(before) - 2 and clears("\n".join(gone)) == sorted(CLEARS)


def test_pipeline_at_ff_fails_without_clears(patched, tmp_path):
    figures = stagebench.own_corner(DECK, patched, "ff", 3.6, -40, 20e-9, tmp_path / "ff")
    assert figures["mismatches"] > 0


def test_clears_shape_matches_netlist_format():
    line = "X9 na X_N VSS VSS sg13_hv_nmos ad=0.1p pd=1.3u as=0.1p ps=1.3u w=0.2u l=0.45u"
    assert clears(line) == [("na", "X_N", "VSS")]
    assert clears(line.replace("na X_N VSS", "VSS X_N na")) == [("na", "X_N", "VSS")]
    assert clears(line.replace("X_N", "X")) == []
    assert clears(line.replace("sg13_hv_nmos", "sg13_hv_pmos")) == []
