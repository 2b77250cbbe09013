"""A drawn cell: rectangles on the kit's layers, each with the net it belongs to, and GDS out.

Coordinates are integer nm.  The generator builds a CellLayout; the GDS and LEF writers
read it.  Nothing here knows a cell's function.
"""

from __future__ import annotations

from dataclasses import dataclass, field

from . import tech


@dataclass(frozen=True)
class Rect:
    layer: str
    x0: int
    y0: int
    x1: int
    y1: int
    net: str | None = None

    def __post_init__(self):
        if self.x1 < self.x0 or self.y1 < self.y0:
            raise ValueError(f"rectangle with negative size on {self.layer}: {self}")

    @property
    def width(self) -> int:
        return self.x1 - self.x0

    @property
    def height(self) -> int:
        return self.y1 - self.y0

    @property
    def area(self) -> int:
        return self.width * self.height

    def moved(self, dx: int, dy: int) -> "Rect":
        return Rect(self.layer, self.x0 + dx, self.y0 + dy, self.x1 + dx, self.y1 + dy, self.net)

    def overlaps(self, other: "Rect") -> bool:
        return self.x0 < other.x1 and other.x0 < self.x1 and self.y0 < other.y1 and other.y0 < self.y1

    def touches(self, other: "Rect") -> bool:
        return self.x0 <= other.x1 and other.x0 <= self.x1 and self.y0 <= other.y1 and other.y0 <= self.y1

    def distance(self, other: "Rect") -> float:
        """Euclidean distance between the two rectangles (0 where they touch or overlap)."""
        dx = max(other.x0 - self.x1, self.x0 - other.x1, 0)
        dy = max(other.y0 - self.y1, self.y0 - other.y1, 0)
        return (dx * dx + dy * dy) ** 0.5


@dataclass(frozen=True)
class Label:
    text: str
    x: int
    y: int
    layer: str = "Metal1.text"


@dataclass(frozen=True)
class DrawnDevice:
    """One transistor (one finger, if the CDL device has several) as drawn: what the LEF
    writer needs for antenna areas.  w is this finger's width."""

    name: str
    type: str                 # "n" or "p"
    gate: str
    drain: str
    source: str
    w: int
    l: int
    x: int                    # gate centre
    drain_area_nm2: int = 0
    source_area_nm2: int = 0


@dataclass
class CellLayout:
    name: str
    width: int
    height: int
    ports: list[str]
    directions: dict[str, str]
    rects: list[Rect] = field(default_factory=list)
    labels: list[Label] = field(default_factory=list)
    devices: list[DrawnDevice] = field(default_factory=list)

    def add(self, layer: str, x0: int, y0: int, x1: int, y1: int, net: str | None = None) -> Rect:
        r = Rect(layer, x0, y0, x1, y1, net)
        self.rects.append(r)
        return r

    def on(self, layer: str) -> list[Rect]:
        return [r for r in self.rects if r.layer == layer]

    def pins(self, net: str) -> list[Rect]:
        return [r for r in self.rects if r.layer == "Metal1.pin" and r.net == net]

    @property
    def sites(self) -> int:
        return self.width // tech.ROW.site_w

    @property
    def area_um2(self) -> float:
        return self.width * self.height / 1e6


def write_gds(cell: CellLayout, path, t: tech.Tech | None = None) -> None:
    """One top cell with every rectangle and label; units 1 um, precision 1 nm."""
    import gdstk

    t = t or tech.load()
    lib = gdstk.Library(name="alder", unit=1e-6, precision=1e-9)
    top = lib.new_cell(cell.name)
    for r in cell.rects:
        layer, datatype = t.layer(r.layer)
        top.add(gdstk.rectangle((r.x0 / 1000, r.y0 / 1000), (r.x1 / 1000, r.y1 / 1000),
                                layer=layer, datatype=datatype))
    for lb in cell.labels:
        layer, texttype = t.layer(lb.layer)
        top.add(gdstk.Label(lb.text, (lb.x / 1000, lb.y / 1000), layer=layer, texttype=texttype))
    lib.write_gds(str(path))
