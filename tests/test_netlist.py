from __future__ import annotations

from pathlib import Path

import pytest

from alder.draw import netlist, tech

CELLS = Path(__file__).resolve().parents[1] / "cells"

INV = (Path(__file__).resolve().parent / "cases" / "netlist" / "t_inv.cdl").read_text()


def refused(text: str, line: int, *words: str) -> str:
    with pytest.raises(netlist.NetlistError) as err:
        netlist.parse(text, "t.cdl")
    message = str(err.value)
    assert f"t.cdl:{line}:" in message, message
    for w in words:
        assert w in message, message
    return message


def test_good_cdl():
    cells = netlist.parse(INV, "t.cdl")
    c = cells["t_inv"]
    assert c.ports == ["A", "Y", "VDD", "VSS"]
    assert c.directions == {"A": "I", "Y": "O", "VDD": "B", "VSS": "B"}
    assert c.supplies == ["VDD", "VSS"]
    assert c.nets == ["Y", "A", "VSS", "VDD"]
    n, p = c.device("MN1"), c.device("MP1")
    assert (n.drain, n.gate, n.source, n.bulk, n.w, n.l, n.nf, n.line) == ("Y", "A", "VSS", "VSS", 740, 130, 1, 5)
    assert (p.model, p.type, p.w, p.l, p.nf, p.line) == ("sg13_lv_pmos", "p", 1120, 130, 2, 7)
    assert n.type == "n"
    with pytest.raises(KeyError, match="MX"):
        c.device("MX")


def test_read_cell(tmp_path):
    path = tmp_path / "t_inv.cdl"
    path.write_text(INV)
    assert netlist.read_cell(path).path == str(path)
    with pytest.raises(netlist.NetlistError, match="no .SUBCKT t_nand"):
        netlist.read_cell(path, "t_nand")


def test_missing_file(tmp_path):
    path = tmp_path / "absent.cdl"
    with pytest.raises(netlist.NetlistError, match=str(path)):
        netlist.read(path)


@pytest.mark.parametrize("bad", ["R1 a b", "C1 Y VSS 1f"])
def test_garbled_line(bad):
    refused(INV.replace(".ENDS", bad + "\n.ENDS"), 8, bad)


def test_garbled_parameter():
    refused(INV.replace("nf=2", "w500n"), 7, "w500n")


def test_unknown_model():
    refused(INV.replace("sg13_lv_pmos", "nokit_nmos"), 7, "nokit_nmos")


def test_bulk_not_a_port():
    refused(INV.replace("VDD VDD sg13_lv_pmos", "VDD NW sg13_lv_pmos"), 7, "MP1", "NW")


def test_bulk_on_a_signal_port():
    refused(INV.replace("VDD VDD sg13_lv_pmos", "VDD Y sg13_lv_pmos"), 7, "MP1", "supply")


def test_pininfo_pin_not_a_port():
    refused(INV.replace("Y:O", "Y:O Z:O"), 3, "Z")


def test_port_without_direction():
    refused(INV.replace("+ VDD:B VSS:B", "+ VDD:B"), 8, "VSS")


@pytest.mark.parametrize("w", ["500.5n", "0.7405u", "0n"])
def test_width_not_whole_positive_nm(w):
    refused(INV.replace("w=0.74u", f"w={w}"), 5, w)


def test_continuation_after_comment():
    # Joined to the comment, nf=2 would be lost without a word.
    refused(INV.replace(" nf=2", "\n* two fingers\n+ nf=2"), 9, "comment")


def test_continuation_at_start():
    refused("+ w=1u\n" + INV, 1, "continuation")


def test_device_named_twice():
    refused(INV.replace("MP1", "mn1"), 7, "mn1", "line 5")


def test_subckt_defined_twice():
    refused(INV + INV, 10, "t_inv")


def test_missing_ends():
    refused(INV.replace(".ENDS\n", ""), 2, "t_inv", ".ENDS")


def test_nf_ng_disagree():
    refused(INV.replace("nf=2", "nf=2 ng=3"), 7, "nf=2", "ng=3")


# Nets beyond the ports, by cell; a cell that is not listed gets the structural checks only.
INTERNAL_NETS = {
    "alder_slice2f0_1": {"N1", "N1B"},
    "alder_mux2f0_1": {"N1", "N1B", "S0", "S0B", "S1", "S1B", "SINB", "X0", "X1"},
}

CDL_FILES = sorted(CELLS.glob("*.cdl"))


def test_cells_present():
    assert CELLS / "alder_slice2f0_1.cdl" in CDL_FILES


@pytest.mark.parametrize("path", CDL_FILES, ids=lambda p: p.stem)
def test_library_cell(path):
    cell = netlist.read_cell(path)
    assert cell.name == path.stem
    assert cell.supplies == ["VDD", "VSS"]
    assert all(d.model in tech.DEVICES for d in cell.devices)
    assert all(d.bulk == ("VSS" if d.type == "n" else "VDD") for d in cell.devices)

    terminals = [n for d in cell.devices for n in (d.drain, d.gate, d.source)]
    diffusion = {n for d in cell.devices for n in (d.drain, d.source)}
    gates = {d.gate for d in cell.devices}
    for p in cell.ports:
        assert p in terminals, f"{cell.name}: port {p} reaches no device terminal"
        if cell.directions[p] == "O":
            assert p in diffusion, f"{cell.name}: output {p} is driven by no drain or source"
    internal = set(cell.nets) - set(cell.ports)
    for n in internal:
        # An internal net on one terminal only, or on gates only, floats.
        assert terminals.count(n) >= 2, f"{cell.name}: {n} is on one terminal"
        assert n in diffusion, f"{cell.name}: {n} is driven by no drain or source"
        # a net that reaches no gate is only a series node: two diffusion terminals
        if n not in gates:
            assert terminals.count(n) == 2, f"{cell.name}: {n} reaches no gate but {terminals.count(n)} terminals"
    if cell.name in INTERNAL_NETS:
        assert internal == INTERNAL_NETS[cell.name]


def test_slice2f0_devices():
    cell = netlist.read_cell(CELLS / "alder_slice2f0_1.cdl")
    mn1 = cell.device("MN1")
    assert (mn1.drain, mn1.gate, mn1.source, mn1.w) == ("N1", "GC", "VSS", tech.RULES_NM["Act.a"])
    # Each operand reaches N1 only through its transmission gate, the isolation of OP0 and OP1.
    for op, sel, selb in (("OP0", "S0", "S0B"), ("OP1", "S1", "S1B")):
        on_op = sorted((d.type, d.gate) for d in cell.devices if op in (d.drain, d.source))
        assert on_op == [("n", sel), ("p", selb)]
        assert all({d.drain, d.source} == {op, "N1"} for d in cell.devices if op in (d.drain, d.source))
    assert all(d.l == tech.DEVICES[d.model]["l_nm"] for d in cell.devices)


# Transistors per cell, as the architecture counts them (section 1.1, design review R11);
# a device drawn as parallel halves counts once.
DEVICE_COUNTS = {"alder_slice2f0_1": 9, "alder_mux2f0_1": 23}


@pytest.mark.parametrize("name", sorted(DEVICE_COUNTS))
def test_device_count(name):
    cell = netlist.read_cell(CELLS / f"{name}.cdl")
    # parallel halves: one device per (model, drain, gate, source) with either terminal order
    logical = {(d.model, d.gate, frozenset((d.drain, d.source))) for d in cell.devices}
    assert len(logical) == DEVICE_COUNTS[name]
