"""IHP SG13G2 as data: layer numbers by the kit's names, rule values by the rules' names.

Rule values are from the SG13G2 layout rules document (Rev. 0.4), section 5 (NWell,
Activ, GatPoly, pSD, Cont, Metal1), in nm.  Row-template values are measured on the
kit's sg13g2_stdcell cells, as the design review's closing paragraph records, so that
our cells abut the kit's.  Every coordinate of the generator derives from here.
"""

from __future__ import annotations

import os
from dataclasses import dataclass, field
from pathlib import Path

KIT = "ihp-sg13g2"

GRID_NM = 5

LAYERS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "Metal1": (8, 0),
    "Metal1.pin": (8, 2),
    "Metal1.text": (8, 25),
    "pSD": (14, 0),
    "NWell": (31, 0),
    "prBoundary": (189, 4),
}

RULES_NM = {
    "NW.c": 310,    # NWell enclosure of P+Activ
    "NW.d": 310,    # NWell space to external N+Activ
    "NW.e": 240,    # NWell enclosure of an NWell tie
    "Act.a": 150,   # Activ width
    "Act.b": 210,   # Activ space or notch
    "Act.c": 230,   # Activ drain/source extension
    "Gat.a": 130,   # GatPoly width
    "Gat.b": 180,   # GatPoly space or notch
    "Gat.c": 180,   # GatPoly extension over Activ (end cap)
    "Gat.d": 70,    # GatPoly space to Activ
    "Gat.e": 90000, # GatPoly area, nm2
    "pSD.c": 180,   # pSD enclosure of P+Activ in NWell
    "pSD.i": 300,   # pSD enclosure of PFET gate
    "pSD.j": 300,   # pSD space to NFET gate
    "Cnt.a": 160,   # Cont width (min. and max.)
    "Cnt.b": 180,   # Cont space
    "Cnt.c": 70,    # Activ enclosure of Cont
    "Cnt.d": 70,    # GatPoly enclosure of Cont
    "Cnt.e": 140,   # Cont on GatPoly space to Activ
    "Cnt.f": 110,   # Cont on Activ space to GatPoly
    "M1.a": 160,    # Metal1 width
    "M1.b": 180,    # Metal1 space or notch
    "M1.c1": 50,    # Metal1 endcap enclosure of Cont
    "M1.d": 90000,  # Metal1 area, nm2
    "M1.e": 220,    # Metal1 space where one line is wider than 300 nm over a run of 1 um
    "V1.a": 190,    # Via1 width (min. and max.)
    "V1.c": 10,     # Metal1 enclosure of Via1
    "V1.c1": 50,    # Metal1 endcap enclosure of Via1
}

# Metal1 wider than this takes M1.e spacing.
M1_WIDE_NM = 300

# Devices of the kit that the generator draws, and their limits.
DEVICES = {
    "sg13_lv_nmos": {"type": "n", "l_nm": 130, "w_min_nm": RULES_NM["Act.a"]},
    "sg13_lv_pmos": {"type": "p", "l_nm": 130, "w_min_nm": RULES_NM["Act.a"]},
}


@dataclass(frozen=True)
class RowTemplate:
    """The row frame of sg13g2_stdcell as measured on the kit's cells (nm)."""

    site_w: int = 480          # CoreSite 0.48 x 3.78
    height: int = 3780
    rail_half: int = 220       # Metal1 rails 0.44 um, centred on y = 0 and y = height
    tap_half: int = 150        # tap Activ strips, 0.30 um, under each rail
    psd_tap_half: int = 180    # pSD over the ptap strip
    psd_side: int = 70         # pSD runs past the cell's sides, so neighbours merge
    nwell_bottom: int = 1750   # NWell from here past the top edge
    nwell_top: int = 4170      # 240 over the ntap strip (NW.e)
    nwell_side: int = 240
    psd_bottom: int = 1760     # pSD over the PMOS region
    psd_top: int = 3600
    edge_activ: int = 110      # pSD.c less psd_side, and over half of Act.b; kit cells keep 110
    edge_poly: int = 90        # half of Gat.b: kit cells keep GatPoly 105 from their sides
    edge_metal1: int = 90      # half of M1.b: kit cells keep Metal1 105 from their sides
    filler_metal1: int = 130   # sg13g2_decap_4 keeps Metal1 130 from its sides, decap_8 155


ROW = RowTemplate()

# Port Metal1 keeps this far from a cell's left and right sides (rails excepted).  The
# detailed router may centre a Via1_XX on a pin, whose Metal1 reaches V1.a/2 + V1.c1 across
# the cell, and the flow's fillers (sg13g2_fill_1/2, sg13g2_decap_4/8) come after routing,
# so the router never sees them: the via's Metal1 must leave M1.b to a filler's.
EDGE_PORT_METAL1_NM = RULES_NM["V1.a"] // 2 + RULES_NM["V1.c1"] + RULES_NM["M1.b"] - ROW.filler_metal1


class UnknownKit(ValueError):
    pass


@dataclass(frozen=True)
class Tech:
    name: str
    layers: dict = field(default_factory=lambda: dict(LAYERS))
    rules: dict = field(default_factory=lambda: dict(RULES_NM))
    row: RowTemplate = ROW
    grid: int = GRID_NM

    def layer(self, name: str) -> tuple[int, int]:
        try:
            return self.layers[name]
        except KeyError:
            raise KeyError(f"layer {name!r} is not a {self.name} layer this generator draws") from None

    def rule(self, name: str) -> int:
        try:
            return self.rules[name]
        except KeyError:
            raise KeyError(f"rule {name!r} is not in the {self.name} rule table") from None

    def on_grid(self, value_nm: int) -> bool:
        return value_nm % self.grid == 0


def load(kit: str = KIT) -> Tech:
    """The technology for a kit name; only the kit this library is for is known."""
    if kit != KIT:
        raise UnknownKit(f"unknown kit {kit!r}: alder draws for {KIT} only")
    return Tech(name=KIT)


def kit_root(kit: str = KIT) -> Path:
    """The kit's folder under $PDK_ROOT; fails if it is not installed."""
    load(kit)
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise FileNotFoundError("PDK_ROOT is not set; the kit's files are read from $PDK_ROOT/" + kit)
    path = Path(root) / kit
    if not path.is_dir():
        raise FileNotFoundError(f"kit {kit} not found at {path}")
    return path
