from pathlib import Path

import pytest

from andorcheck import cdl
from andorcheck.cdl import CdlError

ROOT = Path(__file__).resolve().parents[1]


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
    with pytest.raises(CdlError):
        cdl.read(ROOT / "cells" / "hv_tap.cdl", "hv_inv")


def test_no_such_device():
    subckt = cdl.read(ROOT / "cells" / "hv_tap.cdl", "hv_tap")
    with pytest.raises(CdlError):
        subckt.device("MN0")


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


@pytest.mark.parametrize("value, nm", [("1n", 1), ("0.45u", 450), ("1e-6", 1000), ("1.001u", 1001)])
def test_sizes(value, nm):
    assert cdl.to_nm(value) == nm


@pytest.mark.parametrize("value", ["0.5n", "1.0005u", "0", "-1u"])
def test_size_not_whole_positive_nm(value):
    with pytest.raises(CdlError):
        cdl.to_nm(value)


@pytest.mark.parametrize("value", ["1.0q", "1.0um", "u", "", "1..0u"])
def test_unreadable_value(value):
    with pytest.raises(CdlError):
        cdl.parse_value(value)


def test_fingers_divide_width():
    assert one_device("MN0 Y A VSS VSS sg13_hv_nmos w=1.0u l=0.45u ng=2").finger_width_nm == 500
    with pytest.raises(CdlError):
        one_device("MN0 Y A VSS VSS sg13_hv_nmos w=1.001u l=0.45u ng=2")


def test_fingers_and_multiplier_at_least_one():
    assert one_device("MN0 Y A VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 m=1").fingers == 1
    with pytest.raises(CdlError):
        one_device("MN0 Y A VSS VSS sg13_hv_nmos w=1u l=0.45u ng=0")
    with pytest.raises(CdlError):
        one_device("MN0 Y A VSS VSS sg13_hv_nmos w=1u l=0.45u m=0")


@pytest.mark.parametrize("line", [
    "MN0 Y A VSS VSS nokit_nmos w=1u l=0.45u",
    "MN0 Y A VSS VSS sg13_hv_nmos l=0.45u",
    "MN0 Y A VSS VSS sg13_hv_nmos w=1u",
    "MN0 Y A VSS VSS sg13_hv_nmos w=1.0q l=0.45u",
    "MN0 Y A VSS VSS sg13_hv_nmos w=1u l=0.45u as=1p",
    "MN0 Y A VSS VSS sg13_hv_nmos w=1u l=0.45u ng",
    "MN0 Y A VSS VSS",
    "XI0 Y A VSS inverter",
], ids=["unknown-model", "no-w", "no-l", "garbled-w", "unknown-parameter", "bare-word", "short", "instance"])
def test_bad_device_line(line):
    with pytest.raises(CdlError):
        cdl.parse(deck(line))


@pytest.mark.parametrize("word", ["ng=two", "m=1.5"])
def test_garbled_count(word):
    with pytest.raises(CdlError):
        cdl.parse(deck(f"MN0 Y A VSS VSS sg13_hv_nmos w=1u l=0.45u {word}"))


def test_device_named_twice():
    with pytest.raises(CdlError):
        cdl.parse(deck("MN0 Y A VSS VSS sg13_hv_nmos w=1u l=0.45u", "MN0 Y A VSS VSS sg13_hv_nmos w=2u l=0.45u"))


def test_missing_ends():
    with pytest.raises(CdlError):
        cdl.parse(".SUBCKT cell A\n*.PININFO A:I\n")


def test_missing_ends_before_next_subcircuit():
    with pytest.raises(CdlError):
        cdl.parse(".SUBCKT cell A\n*.PININFO A:I\n.SUBCKT tap VSS\n*.PININFO VSS:B\n.ENDS\n")


def test_port_without_direction():
    with pytest.raises(CdlError):
        cdl.parse(deck(pininfo="*.PININFO A:I Y:O"))


@pytest.mark.parametrize("pininfo", ["*.PININFO A:I Y:O VSS:X", "*.PININFO A:I Y:O VSS:B Z:I"])
def test_bad_pininfo(pininfo):
    with pytest.raises(CdlError):
        cdl.parse(deck(pininfo=pininfo))


@pytest.mark.parametrize("text", [
    ".ENDS\n",
    "MN0 Y A VSS VSS sg13_hv_nmos w=1u l=0.45u\n",
    "+ w=1u\n",
    ".SUBCKT\n.ENDS\n",
], ids=["stray-ends", "device-outside", "leading-continuation", "unnamed"])
def test_bad_structure(text):
    with pytest.raises(CdlError):
        cdl.parse(text)
