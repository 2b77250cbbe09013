"""Reads back the parts of a one-macro LEF that the tests check: SIZE, PINs, OBS.

Independent of alder.lef on purpose, so a writer bug is not mirrored by its own reader.
"""

from __future__ import annotations


def read_macro(text: str) -> dict:
    macro = {"name": None, "size": None, "pins": {}, "obs": []}
    pin = None
    in_obs = False
    for raw in text.splitlines():
        words = raw.split("#", 1)[0].replace(";", " ").split()
        if not words:
            continue
        key = words[0]
        if key == "MACRO":
            macro["name"] = words[1]
        elif key == "SIZE":
            macro["size"] = (float(words[1]), float(words[3]))
        elif key == "PIN":
            pin = {"direction": None, "use": None, "rects": [], "gate_area": None, "diff_area": None}
            macro["pins"][words[1]] = pin
        elif key == "OBS":
            in_obs = True
        elif key == "END":
            if pin is not None and len(words) == 2 and words[1] in macro["pins"]:
                pin = None
            elif in_obs and len(words) == 1:
                in_obs = False
        elif key == "RECT":
            rect = tuple(float(v) for v in words[1:5])
            if in_obs:
                macro["obs"].append(rect)
            elif pin is not None:
                pin["rects"].append(rect)
            else:
                raise ValueError(f"RECT outside PIN and OBS: {raw!r}")
        elif pin is not None and key == "DIRECTION":
            pin["direction"] = words[1]
        elif pin is not None and key == "USE":
            pin["use"] = words[1]
        elif pin is not None and key == "ANTENNAGATEAREA":
            pin["gate_area"] = float(words[1])
        elif pin is not None and key == "ANTENNADIFFAREA":
            pin["diff_area"] = float(words[1])
    return macro


def um(rect) -> tuple[float, float, float, float]:
    """A layout Rect's corners in um, as the reader gives them."""
    return (rect.x0 / 1000, rect.y0 / 1000, rect.x1 / 1000, rect.y1 / 1000)
