import re
from pathlib import Path

import pytest

from andorcheck import cdl
from andorcheck.cdl import CdlError

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "bad_cdl"


def deck(*devices, pininfo="*.PININFO A:I Y:O VSS:B"):
    lines = [".SUBCKT cell A Y VSS", pininfo, *devices, ".ENDS"]
    return "\n".join(lines) + "\n"


def one_device(line):
    return cdl.parse(deck(line))["cell"].devices[0]


def test_hv_inv():
    subckt = cdl.read(ROOT / "cells" / "hv_inv.cdl", "hv_inv")
    assert subckt.ports == ["A", "Y", "VDD", "VSS"]
    assert subckt.directions == {"A": "INPUT", "Y": "OUTPUT", "VDD": "INOUT", "VSS": "INOUT"}
    nmos = subckt.device("MN0")
    pmos = subckt.device("MP0")
    assert (nmos.kind, nmos.width_nm, nmos.length_nm) == ("nmos", 1000, 450)
    assert (pmos.kind, pmos.width_nm, pmos.length_nm) == ("pmos", 2000, 400)
    assert (nmos.drain, nmos.gate, nmos.source, nmos.bulk) == ("Y", "A", "VSS", "VSS")


def test_hv_tap_has_no_devices():
    subckt = cdl.read(ROOT / "cells" / "hv_tap.cdl", "hv_tap")
    assert subckt.devices == []
    assert subckt.directions == {"VDD": "INOUT", "VSS": "INOUT"}


def test_read_without_the_cell():
    path = ROOT / "cells" / "hv_tap.cdl"
    with pytest.raises(CdlError, match=f"^{re.escape(str(path))}: no subcircuit hv_inv$"):
        cdl.read(path, "hv_inv")


def test_no_such_device():
    path = ROOT / "cells" / "hv_tap.cdl"
    subckt = cdl.read(path, "hv_tap")
    with pytest.raises(CdlError, match=f"^{re.escape(str(path))}:2: hv_tap has no device MN0$"):
        subckt.device("MN0")


def test_no_such_device_without_file():
    with pytest.raises(CdlError, match="^cell has no device MN9$"):
        cdl.parse(deck())["cell"].device("MN9")


# reading a file

def test_read_missing_file(tmp_path):
    path = tmp_path / "hv_inv.cdl"
    with pytest.raises(CdlError, match=f"^{re.escape(str(path))}: cannot read, no such file"):
        cdl.read(path, "hv_inv")


def test_read_folder(tmp_path):
    with pytest.raises(CdlError, match=f"^{re.escape(str(tmp_path))}: cannot read"):
        cdl.read(tmp_path, "hv_inv")


@pytest.mark.parametrize("text", ["", "\n  \n\t\n"], ids=["empty", "blank"])
def test_read_empty_file(tmp_path, text):
    path = tmp_path / "hv_inv.cdl"
    path.write_text(text)
    with pytest.raises(CdlError, match=f"^{re.escape(str(path))}: empty file$"):
        cdl.read(path, "hv_inv")


def test_read_comments_only(tmp_path):
    path = tmp_path / "hv_inv.cdl"
    path.write_text("* hv_inv\n")
    with pytest.raises(CdlError, match=f"^{re.escape(str(path))}: no subcircuit hv_inv$"):
        cdl.read(path, "hv_inv")


def test_read_binary_file(tmp_path):
    path = tmp_path / "hv_inv.cdl"
    path.write_bytes(b".SUBCKT hv_inv A\n\x88\xff\n")
    with pytest.raises(CdlError, match=f"^{re.escape(str(path))}: not a text file$"):
        cdl.read(path, "hv_inv")


@pytest.mark.parametrize("name, message", [
    ("cut_in_subckt.cdl", r":4: the file ends inside hv_inv, which has no \.ENDS$"),
    ("cut_in_word.cdl", r":2: line outside a subcircuit: '\.SUBC'$"),
    ("w_5x.cdl", r":4: hv_inv: device MN0 w: unreadable value '5X'$"),
    ("w_empty.cdl", r":5: hv_inv: device MP0 w: unreadable value ''$"),
])
def test_read_names_file_and_line(name, message):
    path = CASES / name
    with pytest.raises(CdlError, match=f"^{re.escape(str(path))}{message}"):
        cdl.read(path, "hv_inv")


# error locations

def test_error_carries_path_and_line():
    text = deck("MN0 Y A VSS VSS sg13_hv_nmos w=1u l=0.45u", "MN1 Y A VSS VSS sg13_hv_nmos w=1q l=0.45u")
    with pytest.raises(CdlError, match="^cell.cdl:4: cell: device MN1 w: unreadable value '1q'$"):
        cdl.parse(text, "cell.cdl")
    with pytest.raises(CdlError, match="^line 4: "):
        cdl.parse(text)


def test_error_in_continuation_names_first_line():
    text = deck("MN0 Y A VSS VSS sg13_hv_nmos\n* note\n+ w=1u l=0.45um")
    with pytest.raises(CdlError, match="^cell.cdl:3: cell: device MN0 l: unreadable value '0.45um'$"):
        cdl.parse(text, "cell.cdl")


def test_leading_continuation_names_line():
    with pytest.raises(CdlError, match="^cell.cdl:2: continuation line with nothing to continue$"):
        cdl.parse("* cell\n+ w=1u\n", "cell.cdl")


def test_subckt_remembers_its_line():
    text = "* two cells\n" + deck() + ".SUBCKT tap VSS\n*.PININFO VSS:B\n.ENDS\n"
    cells = cdl.parse(text, "cells.cdl")
    assert (cells["cell"].path, cells["cell"].line) == ("cells.cdl", 2)
    assert (cells["tap"].path, cells["tap"].line) == ("cells.cdl", 5)


def test_fingers_and_multiplier():
    device = one_device("MN0 Y A VSS VSS sg13_hv_nmos w=3.5u l=0.45u ng=2 m=3")
    assert (device.width_nm, device.fingers, device.multiplier) == (3500, 2, 3)
    assert device.finger_width_nm == 1750


def test_continuation_and_case():
    device = one_device("mn0 Y A VSS VSS sg13_hv_nmos W=1.0U\n+ L=450N")
    assert (device.name, device.width_nm, device.length_nm) == ("mn0", 1000, 450)


def test_comments_and_blank_lines():
    text = "* header\n\n" + deck("* a note", "MN0 Y A VSS VSS sg13_hv_nmos w=1u l=0.45u")
    assert len(cdl.parse(text)["cell"].devices) == 1


def test_two_subcircuits():
    text = deck("MN0 Y A VSS VSS sg13_hv_nmos w=1u l=0.45u") + ".SUBCKT tap VSS\n*.PININFO VSS:B\n.ENDS\n"
    assert sorted(cdl.parse(text)) == ["cell", "tap"]


# values

@pytest.mark.parametrize("value, metres", [
    ("1f", 1e-15), ("1p", 1e-12), ("1n", 1e-9), ("1u", 1e-6), ("1m", 1e-3), ("1", 1.0),
    ("1F", 1e-15), ("1P", 1e-12), ("1N", 1e-9), ("1U", 1e-6), ("1M", 1e-3),
    ("3", 3.0), ("-1", -1.0), ("1e-3", 1e-3), (" 1u ", 1e-6),
])
def test_suffix_scales(value, metres):
    assert cdl.parse_value(value) == metres


@pytest.mark.parametrize("value, nm", [
    ("1n", 1), ("0.45u", 450), ("1e-6", 1000), ("1.001u", 1001), ("0.001m", 1000), ("1000p", 1),
    ("1000000f", 1), ("1.0000009u", 1000),
])
def test_sizes(value, nm):
    assert cdl.to_nm(value) == nm


@pytest.mark.parametrize("value", ["0.5n", "1.0005u", "1.0000011u", "0", "0n", "-1n", "-1u", "1f"])
def test_size_not_whole_positive_nm(value):
    with pytest.raises(CdlError, match="is not a positive whole number of nm"):
        cdl.to_nm(value)


@pytest.mark.parametrize("value", ["1.0q", "1.0um", "1uu", "1meg", "u", "", "1..0u", "5X", "1 u"])
def test_unreadable_value(value):
    with pytest.raises(CdlError, match="unreadable value"):
        cdl.parse_value(value)


def test_fingers_divide_width():
    assert one_device("MN0 Y A VSS VSS sg13_hv_nmos w=1.0u l=0.45u ng=2").finger_width_nm == 500
    assert one_device("MN0 Y A VSS VSS sg13_hv_nmos w=1.002u l=0.45u ng=2").finger_width_nm == 501
    with pytest.raises(CdlError, match="width does not divide into 2 fingers"):
        one_device("MN0 Y A VSS VSS sg13_hv_nmos w=1.001u l=0.45u ng=2")


def test_fingers_and_multiplier_at_least_one():
    device = one_device("MN0 Y A VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 m=1")
    assert (device.fingers, device.multiplier) == (1, 1)
    with pytest.raises(CdlError, match="ng or m below 1"):
        one_device("MN0 Y A VSS VSS sg13_hv_nmos w=1u l=0.45u ng=0")
    with pytest.raises(CdlError, match="ng or m below 1"):
        one_device("MN0 Y A VSS VSS sg13_hv_nmos w=1u l=0.45u m=0")


def test_device_line_length():
    with pytest.raises(CdlError, match="short device line 'MN0 Y A VSS VSS'"):
        cdl.parse(deck("MN0 Y A VSS VSS"))
    with pytest.raises(CdlError, match="device MN0 has no w$"):
        cdl.parse(deck("MN0 Y A VSS VSS sg13_hv_nmos"))


def test_size_of_length_named():
    with pytest.raises(CdlError, match="device MN0 l: size '0.5n'"):
        cdl.parse(deck("MN0 Y A VSS VSS sg13_hv_nmos w=1u l=0.5n"))


@pytest.mark.parametrize("line, message", [
    ("MN0 Y A VSS VSS nokit_nmos w=1u l=0.45u", "unknown model 'nokit_nmos'"),
    ("MN0 Y A VSS VSS sg13_hv_nmos l=0.45u", "has no w"),
    ("MN0 Y A VSS VSS sg13_hv_nmos w=1u", "has no l"),
    ("MN0 Y A VSS VSS sg13_hv_nmos w=1.0q l=0.45u", "w: unreadable value '1.0q'"),
    ("MN0 Y A VSS VSS sg13_hv_nmos w=1u=1u l=0.45u", "w: unreadable value '1u=1u'"),
    ("MN0 Y A VSS VSS sg13_hv_nmos w=1u l=0.45u as=1p", r"unknown parameters \['as'\]"),
    ("MN0 Y A VSS VSS sg13_hv_nmos w=1u l=0.45u ng", "bare word 'ng'"),
    ("MN0 Y A VSS VSS", "short device line"),
    ("XI0 Y A VSS inverter", "unsupported line 'XI0 Y A VSS inverter'"),
], ids=["unknown-model", "no-w", "no-l", "garbled-w", "two-equals", "unknown-parameter", "bare-word", "short", "instance"])
def test_bad_device_line(line, message):
    with pytest.raises(CdlError, match=f"^line 3: cell: .*{message}"):
        cdl.parse(deck(line))


@pytest.mark.parametrize("word", ["ng=two", "m=1.5", "ng=-1", "m="])
def test_garbled_count(word):
    with pytest.raises(CdlError, match=f"garbled {word}$"):
        cdl.parse(deck(f"MN0 Y A VSS VSS sg13_hv_nmos w=1u l=0.45u {word}"))


def test_device_named_twice():
    with pytest.raises(CdlError, match="^line 4: cell: device MN0 is named twice$"):
        cdl.parse(deck("MN0 Y A VSS VSS sg13_hv_nmos w=1u l=0.45u", "MN0 Y A VSS VSS sg13_hv_nmos w=2u l=0.45u"))


def test_missing_ends():
    with pytest.raises(CdlError, match=r"^line 2: the file ends inside cell, which has no \.ENDS$"):
        cdl.parse(".SUBCKT cell A\n*.PININFO A:I\n")


def test_missing_ends_before_next_subcircuit():
    with pytest.raises(CdlError, match=r"^line 3: cell has no \.ENDS$"):
        cdl.parse(".SUBCKT cell A\n*.PININFO A:I\n.SUBCKT tap VSS\n*.PININFO VSS:B\n.ENDS\n")


def test_subcircuit_defined_twice():
    with pytest.raises(CdlError, match="^line 4: subcircuit cell is defined twice$"):
        cdl.parse(deck() + deck())


def test_port_without_direction():
    with pytest.raises(CdlError, match=r"^line 3: cell: no PININFO direction for \['VSS'\]$"):
        cdl.parse(deck(pininfo="*.PININFO A:I Y:O"))


@pytest.mark.parametrize("pininfo, word", [
    ("*.PININFO A:I Y:O VSS:X", "VSS:X"),
    ("*.PININFO A:I Y:O VSS:B Z:I", "Z:I"),
    ("*.PININFO A:I Y:O VSS", "VSS"),
])
def test_bad_pininfo(pininfo, word):
    with pytest.raises(CdlError, match=f"^line 2: cell: bad PININFO entry '{word}'$"):
        cdl.parse(deck(pininfo=pininfo))


@pytest.mark.parametrize("text, message", [
    (".ENDS\n", r"^line 1: \.ENDS outside a subcircuit$"),
    ("MN0 Y A VSS VSS sg13_hv_nmos w=1u l=0.45u\n", "^line 1: line outside a subcircuit"),
    ("+ w=1u\n", "^line 1: continuation line with nothing to continue$"),
    (".SUBCKT\n.ENDS\n", r"^line 1: \.SUBCKT without a name$"),
], ids=["stray-ends", "device-outside", "leading-continuation", "unnamed"])
def test_bad_structure(text, message):
    with pytest.raises(CdlError, match=message):
        cdl.parse(text)


def test_subcircuit_without_ports():
    assert cdl.parse(".SUBCKT cell\n.ENDS\n")["cell"].ports == []
