import os
from pathlib import Path

import klayout.db as db
import pytest

from andorcheck import cdl, magic
from andorcheck.magic import MagicError

ROOT = Path(__file__).resolve().parents[1]


@pytest.fixture
def inverter():
    return cdl.read(ROOT / "cells" / "hv_inv.cdl", "hv_inv").devices


def earlier_run(run):
    run.mkdir(parents=True)
    (run / "dev_MN0.gds").write_bytes(b"earlier")
    (run / "magic.log").write_text("earlier\n")
    return run


def files(folder):
    return {path.name: path.read_bytes() for path in folder.iterdir()}


def fake_magic(folder, body):
    folder.mkdir()
    script = folder / "magic"
    script.write_text("#!/bin/sh\n" + body + "\n")
    script.chmod(0o755)
    return folder


def test_script_contacts_gates_away_from_the_well(inverter):
    script = magic.device_script(inverter)
    assert "magic::gencell sg13g2::sg13_hv_nmos MN0 w 1.000 l 0.450 nf 1 m 1 topc 1 botc 0" in script
    assert "magic::gencell sg13g2::sg13_hv_pmos MP0 w 2.000 l 0.400 nf 1 m 1 topc 0 botc 1" in script
    assert "gds write dev_MN0.gds" in script
    assert script.endswith("quit -noprompt\n")


def test_script_per_finger_width():
    device = cdl.Device("Mp1", "X", "Y", "PC", "PC", "sg13_hv_pmos", 3500, 400, fingers=2)
    assert " w 1.750 l 0.400 nf 2 " in magic.device_script([device])


def test_script_unknown_model():
    device = cdl.Device("MN0", "Y", "A", "VSS", "VSS", "nokit_nmos", 1000, 450)
    with pytest.raises(MagicError):
        magic.device_script([device])


def test_generate(inverter, tmp_path):
    run = tmp_path / "run"
    run.mkdir()
    (run / "stale").write_text("")
    paths = magic.generate(inverter, str(run))
    assert sorted(paths) == ["MN0", "MP0"]
    assert paths["MP0"] == str(run / "dev_MP0.gds")
    assert not (run / "stale").exists()
    assert sorted(path.name for path in tmp_path.iterdir()) == ["run"]
    layout = db.Layout()
    layout.read(paths["MP0"])
    assert [cell.name for cell in layout.top_cells()] == ["dev_MP0"]


def test_magic_not_on_path(inverter, tmp_path, monkeypatch):
    empty = tmp_path / "bin"
    empty.mkdir()
    monkeypatch.setenv("PATH", str(empty))
    with pytest.raises(MagicError):
        magic.generate(inverter, str(tmp_path / "run"))


def test_pdk_root_unset(inverter, tmp_path, monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(MagicError):
        magic.magicrc()
    with pytest.raises(MagicError):
        magic.generate(inverter, str(tmp_path / "run"))


def test_pdk_root_without_magic_setup(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(MagicError):
        magic.magicrc()


def test_wrong_kit_keeps_earlier_run(inverter, tmp_path, monkeypatch):
    run = earlier_run(tmp_path / "run")
    monkeypatch.setenv("PDK_ROOT", "/nokit")
    with pytest.raises(MagicError, match="^no Magic start-up file at /nokit/ihp-sg13g2/"):
        magic.generate(inverter, str(run))
    assert files(run) == {"dev_MN0.gds": b"earlier", "magic.log": b"earlier\n"}
    assert sorted(path.name for path in tmp_path.iterdir()) == ["run"]


def test_magic_fails(inverter, tmp_path, monkeypatch):
    folder = fake_magic(tmp_path / "bin", "echo cannot load; exit 3")
    monkeypatch.setenv("PATH", f"{folder}{os.pathsep}{os.environ['PATH']}")
    run = earlier_run(tmp_path / "run")
    log = tmp_path / "run.partial" / "magic.log"
    with pytest.raises(MagicError, match=f"^magic exited 3, see {log}$"):
        magic.generate(inverter, str(run))
    assert files(run) == {"dev_MN0.gds": b"earlier", "magic.log": b"earlier\n"}
    assert log.read_text() == "cannot load\n"


def test_magic_runs_over_time(inverter, tmp_path, monkeypatch):
    folder = fake_magic(tmp_path / "bin", "exec sleep 10")
    monkeypatch.setenv("PATH", f"{folder}{os.pathsep}{os.environ['PATH']}")
    run = earlier_run(tmp_path / "run")
    with pytest.raises(MagicError, match="^magic ran over 1 s, see "):
        magic.generate(inverter, str(run), timeout=1)
    assert files(run)["dev_MN0.gds"] == b"earlier"


def test_earlier_partial_run_replaced(inverter, tmp_path):
    run = tmp_path / "run"
    (tmp_path / "run.partial").mkdir()
    (tmp_path / "run.partial" / "stale").write_text("")
    magic.generate(inverter, str(run))
    assert sorted(files(run)) == ["dev_MN0.gds", "dev_MP0.gds", "devices.tcl", "magic.log"]
    assert sorted(path.name for path in tmp_path.iterdir()) == ["run"]


def test_replace_folder(tmp_path):
    work, target = tmp_path / "work", tmp_path / "target"
    work.mkdir()
    (work / "new").write_text("")
    magic.replace_folder(str(work), str(target))
    assert files(target) == {"new": b""}
    work.mkdir()
    (work / "newer").write_text("")
    magic.replace_folder(str(work), str(target))
    assert files(target) == {"newer": b""}
    assert sorted(path.name for path in tmp_path.iterdir()) == ["target"]


def test_magic_writes_nothing(inverter, tmp_path, monkeypatch):
    folder = fake_magic(tmp_path / "bin", "exit 0")
    monkeypatch.setenv("PATH", f"{folder}{os.pathsep}{os.environ['PATH']}")
    run = earlier_run(tmp_path / "run")
    with pytest.raises(MagicError, match="^magic wrote no layout for MN0, see "):
        magic.generate(inverter, str(run))
    assert files(run)["dev_MN0.gds"] == b"earlier"


def test_magic_writes_empty_layout(inverter, tmp_path, monkeypatch):
    folder = fake_magic(tmp_path / "bin", ": > dev_MN0.gds\n: > dev_MP0.gds")
    monkeypatch.setenv("PATH", f"{folder}{os.pathsep}{os.environ['PATH']}")
    with pytest.raises(MagicError):
        magic.generate(inverter, str(tmp_path / "run"))
