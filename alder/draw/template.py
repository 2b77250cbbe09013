"""The row frame every alder cell sits in: rails, taps, wells, implant and boundary.

Measured on sg13g2_stdcell (tech.RowTemplate) so that alder cells abut the kit's.  Each
cell ties its own wells: a ptap strip under VSS and an ntap strip under VDD, contacted
once per site, as every kit cell does.  The device bands are this library's own: the
NMOS band hangs from N_TOP, the PMOS band stands on P_BOT, and the channel between them
carries the gate contacts and the Metal1 tracks.
"""

from __future__ import annotations

from dataclasses import dataclass

from . import tech
from .layout import CellLayout

T = tech.load()
R = T.rules
ROW = T.row

# Routing and device grid: a gate centre and a diffusion-contact centre are 255 nm apart
# at the least (Gat.a/2 + Cnt.f + Cnt.a/2), three steps of this grid.
PITCH = 85


@dataclass(frozen=True)
class Bands:
    n_top: int
    p_bot: int
    n_low: int       # lowest NMOS Activ edge
    p_high: int      # highest PMOS Activ edge: pSD.i round the gate under the pSD edge

    def n_max_w(self) -> int:
        return self.n_top - self.n_low

    def p_max_w(self) -> int:
        return self.p_high - self.p_bot


# Where the bands may reach.  NMOS: Gat.d of its end cap and pSD.j of its gate off the
# ptap; its top under pSD.j of the PMOS pSD and NW.d of the NWell.  PMOS: inside NW.c and
# pSD.i.
N_LOW = max(ROW.tap_half + R["Gat.d"] + R["Gat.c"], ROW.psd_tap_half + R["pSD.j"])
N_TOP_MAX = min(ROW.psd_bottom - R["pSD.j"], ROW.nwell_bottom - R["NW.d"])
P_BOT_MIN = max(ROW.nwell_bottom + R["NW.c"], ROW.psd_bottom + R["pSD.i"])
P_HIGH = ROW.psd_top - R["pSD.i"]


class BandError(ValueError):
    pass


def bands_for(wn: int, wp: int) -> Bands:
    """Bands as tall as a cell's widest NMOS and PMOS finger and no taller, so that a
    cell of small devices gets a taller channel for its gate contacts and tracks."""
    n_top = -(-(N_LOW + wn) // PITCH) * PITCH
    p_bot = ((P_HIGH - wp) // PITCH) * PITCH
    if n_top > N_TOP_MAX:
        raise BandError(f"an NMOS finger of {wn} nm does not fit the row (at most {N_TOP_MAX - N_LOW} nm)")
    if p_bot < P_BOT_MIN:
        raise BandError(f"a PMOS finger of {wp} nm does not fit the row (at most {P_HIGH - P_BOT_MIN} nm)")
    return Bands(n_top=n_top, p_bot=p_bot, n_low=N_LOW, p_high=P_HIGH)


# The bands of a drive-1 output stage (700/1080): the slice's.
BANDS = bands_for(700, 1080)


def sites_for(width_nm: int) -> int:
    return -(-width_nm // ROW.site_w)


def draw_frame(cell: CellLayout) -> None:
    """Rails, tap strips with one Cont per site, NWell, pSD and prBoundary."""
    w, h = cell.width, cell.height
    if w % ROW.site_w or h != ROW.height:
        raise ValueError(f"{cell.name}: frame {w} x {h} nm is not whole CoreSites")
    rh, th = ROW.rail_half, ROW.tap_half
    cell.add("Metal1", 0, -rh, w, rh, "VSS")
    cell.add("Metal1", 0, h - rh, w, h + rh, "VDD")
    cell.add("Activ", 0, -th, w, th, "VSS")
    cell.add("Activ", 0, h - th, w, h + th, "VDD")
    cell.add("pSD", -ROW.psd_side, -ROW.psd_tap_half, w + ROW.psd_side, ROW.psd_tap_half)
    cell.add("pSD", -ROW.psd_side, ROW.psd_bottom, w + ROW.psd_side, ROW.psd_top)
    cell.add("NWell", -ROW.nwell_side, ROW.nwell_bottom, w + ROW.nwell_side, ROW.nwell_top)
    c = R["Cnt.a"] // 2
    for k in range(w // ROW.site_w):
        x = k * ROW.site_w + ROW.site_w // 2
        cell.add("Cont", x - c, -c, x + c, c, "VSS")
        cell.add("Cont", x - c, h - c, x + c, h + c, "VDD")
    cell.add("prBoundary", 0, 0, w, h)
