from __future__ import annotations

import re

import pytest

from alder.draw import device, layout, netlist, place, tech
from alder.draw.device import Band, DeviceError
from alder.draw.template import BANDS

R = tech.RULES_NM
L = 130
BANDS_UNDER_TEST = [("n", BANDS.n_top), ("p", BANDS.p_bot)]


def fresh() -> layout.CellLayout:
    return layout.CellLayout("t", 1440, tech.ROW.height, ["A"], {"A": "I"})


def names(message: str, word: str) -> bool:
    return re.search(rf"\b{re.escape(word)}\b", message) is not None


# drawn W and L

@pytest.mark.parametrize("kind, edge", BANDS_UNDER_TEST)
@pytest.mark.parametrize("w", [150, 300, 420])
def test_drawn_w_and_l(kind, edge, w):
    cell = fresh()
    band = Band(kind, edge)
    device.draw_channel(cell, band, 100, 700, w)
    device.draw_gate(cell, "A", 400, band, w)
    (activ,) = cell.on("Activ")
    (poly,) = cell.on("GatPoly")
    assert activ.height == w
    # NMOS hang from the band edge, PMOS stand on it
    assert (activ.y1 if kind == "n" else activ.y0) == edge
    assert poly.width == L
    assert poly.x0 > activ.x0 and poly.x1 < activ.x1, "the gate crosses the channel"
    assert activ.y0 - poly.y0 == R["Gat.c"]
    assert poly.y1 - activ.y1 == R["Gat.c"]
    assert poly.net == "A"


# size limits

@pytest.mark.parametrize("model", sorted(tech.DEVICES))
def test_least_w_is_drawn(model):
    device.check_size("MN1", model, R["Act.a"], L)
    cell = fresh()
    kind = tech.DEVICES[model]["type"]
    band = Band(kind, BANDS.n_top if kind == "n" else BANDS.p_bot)
    device.draw_channel(cell, band, 100, 700, R["Act.a"])
    assert cell.on("Activ")[0].height == R["Act.a"] == 150


@pytest.mark.parametrize("model", sorted(tech.DEVICES))
def test_w_one_step_under_act_a_is_refused(model):
    with pytest.raises(DeviceError) as err:
        device.check_size("MN1", model, R["Act.a"] - tech.GRID_NM, L)
    assert names(str(err.value), "MN1"), err.value
    assert "145" in str(err.value), err.value


@pytest.mark.parametrize("l", [120, 125, 135, 150, 260])
def test_l_other_than_130_is_refused(l):
    with pytest.raises(DeviceError) as err:
        device.check_size("MP1", "sg13_lv_pmos", 420, l)
    assert names(str(err.value), "MP1"), err.value


@pytest.mark.parametrize("w", [152, 301, 419])
def test_w_off_grid_is_refused(w):
    with pytest.raises(DeviceError) as err:
        device.check_size("MN1", "sg13_lv_nmos", w, L)
    assert names(str(err.value), "MN1"), err.value


def test_unknown_model_is_refused():
    with pytest.raises(DeviceError) as err:
        device.check_size("MN1", "nokit_nmos", 300, L)
    assert names(str(err.value), "MN1"), err.value


# diffusion contacts

def test_one_cont_in_the_least_span():
    least = R["Cnt.a"] + 2 * R["Cnt.c"]
    assert least == 300
    lo = BANDS.n_top - least
    (y,) = device.contact_centres(lo, lo + least)
    half = R["Cnt.a"] // 2
    assert (y - half) - lo == R["Cnt.c"]
    assert (lo + least) - (y + half) == R["Cnt.c"]


def test_one_nm_under_the_least_span_takes_no_cont():
    lo = BANDS.n_top - 300
    with pytest.raises(DeviceError):
        device.contact_centres(lo, lo + 299)


@pytest.mark.parametrize("lo", [BANDS.n_top - 740, BANDS.p_bot])
def test_conts_at_the_least_pitch(lo):
    hi = lo + 740
    ys = device.contact_centres(lo, hi)
    assert len(ys) == 2
    assert [b - a for a, b in zip(ys, ys[1:])] == [R["Cnt.a"] + R["Cnt.b"]] == [340]
    half = R["Cnt.a"] // 2
    assert all(y % tech.GRID_NM == 0 for y in ys)
    assert ys[0] - half - lo >= R["Cnt.c"]
    assert hi - (ys[-1] + half) >= R["Cnt.c"]


# gate to contact

@pytest.mark.parametrize("w", [300, 420, 740])
def test_gate_to_contacted_slot_as_tall_as_the_device(w):
    d = device.gate_to_slot(w, w, True)
    assert d == R["Gat.a"] // 2 + R["Cnt.f"] + R["Cnt.a"] // 2 == 255
    assert d % 85 == 0


@pytest.mark.parametrize("w", [150, 200, 295])
def test_gate_to_dog_bone_slot(w):
    slot_h = device.slot_height([w], True)
    assert slot_h == 300 > w
    d = device.gate_to_slot(w, slot_h, True)
    # the slot's side faces the gate's end cap, so Gat.d, not Cnt.f, sets the space
    assert d >= R["Gat.a"] // 2 + R["Gat.d"] + R["Cnt.a"] // 2 + R["Cnt.c"]
    assert d % 85 == 0


# through the placer

INV = """\
.SUBCKT t A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
MN Y A VSS VSS sg13_lv_nmos w={wn} l=130n
MP Y A VDD VDD sg13_lv_pmos w=420n l=130n
.ENDS
"""


def inverter(wn: str):
    return netlist.parse(INV.format(wn=wn), "t.cdl")["t"]


@pytest.mark.parametrize("wn", ["150n", "300n", "0.5u"])
def test_placed_width_is_whole_sites(wn):
    p = place.place(inverter(wn), [("MN", "MP")])
    assert p.width > 0
    assert p.width % tech.ROW.site_w == 0, p.width
    assert all(0 < x < p.width for x in p.xs)
    assert all(0 < s.x < p.width for row in p.slots.values() for s in row)


def test_placer_refuses_w_under_act_a():
    with pytest.raises((DeviceError, place.PlaceError)) as err:
        place.place(inverter("145n"), [("MN", "MP")])
    assert names(str(err.value), "MN"), err.value


@pytest.mark.parametrize("spread", [0, 32])
def test_port_straps_keep_the_port_keepout(spread):
    # Y, VDD and VSS are ports; at spread 32 the Activ's own margin (edge_activ) would
    # leave the right-hand straps 185 nm from the side
    p = place.place(inverter("300n"), [("MN", "MP")], spread)
    keep = tech.EDGE_PORT_METAL1_NM
    straps = [s for row in p.slots.values() for s in row if s.contacted]
    assert straps
    for s in straps:
        assert s.x - device.HALF_CONT >= keep and p.width - s.x - device.HALF_CONT >= keep, (s.net, s.x, p.width)
