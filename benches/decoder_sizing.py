from __future__ import annotations

import argparse
import re
import subprocess
import sys
from collections.abc import Mapping, Sequence
from dataclasses import dataclass
from pathlib import Path

from alder.word import WordError, read_delays

CELL = "alder_gcdec_1"
BENCH = "decoder_sizing"
CORNER = "typ_1p20V_25C"
SITE_UM2 = 0.48 * 3.78
# the decoder's sites beside 8 alder_slice2f0_1 (19.958 um2 each) inside 8 x (mux2_1 +
# and2_1) + inv_1 of the kit, 223.2 um2: one decoder for 8 slices, or two for 4 each
SITES = {8: 34, 4: 17}
SPREAD = 2                   # the first spread tried; the generator tries six
ARCS = ("sin_out_rise", "sin_out_fall", "gc_out_fall", "gc_out_rise")
KIT = {arc: f"kit_{arc}" for arc in ARCS}
FOUR = {arc: f"{arc}_4" for arc in ARCS}
MEASURES = ARCS + tuple(FOUR.values()) + tuple(KIT.values())
_NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class SweepError(RuntimeError):
    pass


@dataclass(frozen=True)
class Sizing:
    name: str
    sin: tuple[int, int]        # SIN inverter, NMOS and PMOS W in nm
    gc: tuple[int, int]         # GC inverter (GCBI, into the NAND2s)
    nor: tuple[int, int]        # each device of a NOR2 half (S0, S1)
    nand: tuple[int, int]       # each device of a NAND2 half (S0B, S1B)
    nor_halves: int = 1
    nand_halves: int = 1
    gcb: tuple[int, int] = (420, 640)   # the GCB pin's own inverter on GC


# fixed: 8 candidates from drive 1 to about drive 2, the NOR2s (SIN -> S1 rising) and the
# NAND2s (GC -> S1B falling) apart
CANDIDATES = (
    Sizing("a", sin=(420, 640), gc=(420, 640), nor=(420, 1000), nand=(600, 640)),
    Sizing("b", sin=(420, 640), gc=(420, 640), nor=(500, 1160), nand=(800, 800)),
    Sizing("c", sin=(420, 640), gc=(420, 640), nor=(420, 1000), nand=(600, 640), nor_halves=2),
    Sizing("d", sin=(420, 640), gc=(420, 640), nor=(420, 1000), nand=(600, 640), nand_halves=2),
    Sizing("e", sin=(420, 640), gc=(420, 640), nor=(500, 1160), nand=(800, 800), nand_halves=2),
    Sizing("f", sin=(420, 640), gc=(420, 640), nor=(420, 1000), nand=(600, 640), nor_halves=2,
           nand_halves=2),
    Sizing("g", sin=(420, 640), gc=(420, 640), nor=(600, 1160), nand=(880, 880)),
    Sizing("h", sin=(420, 640), gc=(500, 760), nor=(500, 1160), nand=(800, 800)),
)


def _suffixes(halves: int) -> list[str]:
    return [""] if halves == 1 else [str(k + 1) for k in range(halves)]


def _inner(prefix: str, halves: int) -> list[str]:
    return [prefix] if halves == 1 else [f"{prefix}{chr(ord('A') + k)}" for k in range(halves)]


def devices(s: Sizing) -> list[str]:
    """CDL device lines: SIN and GC inverters, NOR2 S0 and S1 (GC at VDD, SIN or SINB at
    the output), NAND2 S0B and S1B (SINB or SIN at VSS, GCBI at the output), the GCB
    driver.  In each gate A is the device on SIN or SINB and B the one on GC or GCBI."""
    n, p = "sg13_lv_nmos", "sg13_lv_pmos"
    out = [f"MDIN SINB SIN VSS VSS {n} w={s.sin[0]}n l=130n",
           f"MDIP SINB SIN VDD VDD {p} w={s.sin[1]}n l=130n",
           f"MGN GCBI GC VSS VSS {n} w={s.gc[0]}n l=130n",
           f"MGP GCBI GC VDD VDD {p} w={s.gc[1]}n l=130n"]
    for sel, data in (("S0", "SIN"), ("S1", "SINB")):
        x = f"X{sel[1]}"
        for k, inner in zip(_suffixes(s.nor_halves), _inner(x, s.nor_halves)):
            out += [f"M{sel}NA{k} {sel} {data} VSS VSS {n} w={s.nor[0]}n l=130n",
                    f"M{sel}NB{k} {sel} GC VSS VSS {n} w={s.nor[0]}n l=130n",
                    f"M{sel}PA{k} {sel} {data} {inner} VDD {p} w={s.nor[1]}n l=130n",
                    f"M{sel}PB{k} {inner} GC VDD VDD {p} w={s.nor[1]}n l=130n"]
    for sel, data in (("S0B", "SINB"), ("S1B", "SIN")):
        y = f"Y{sel[1]}"
        for k, inner in zip(_suffixes(s.nand_halves), _inner(y, s.nand_halves)):
            out += [f"M{sel}NA{k} {inner} {data} VSS VSS {n} w={s.nand[0]}n l=130n",
                    f"M{sel}NB{k} {sel} GCBI {inner} VSS {n} w={s.nand[0]}n l=130n",
                    f"M{sel}PA{k} {sel} {data} VDD VDD {p} w={s.nand[1]}n l=130n",
                    f"M{sel}PB{k} {sel} GCBI VDD VDD {p} w={s.nand[1]}n l=130n"]
    out += [f"MGBN GCB GC VSS VSS {n} w={s.gcb[0]}n l=130n",
            f"MGBP GCB GC VDD VDD {p} w={s.gcb[1]}n l=130n"]
    return out


def cdl(s: Sizing) -> str:
    return "\n".join([f".SUBCKT {CELL} SIN GC S0 S0B S1 S1B GCB VDD VSS",
                      "*.PININFO SIN:I GC:I S0:O S0B:O S1:O S1B:O GCB:O VDD:B VSS:B",
                      "*.FUNCTION S0 = !(SIN|GC)",
                      "*.FUNCTION S0B = SIN|GC",
                      "*.FUNCTION S1 = !(!SIN|GC)",
                      "*.FUNCTION S1B = !SIN|GC",
                      "*.FUNCTION GCB = !GC",
                      *devices(s), ".ENDS"]) + "\n"


def order(s: Sizing) -> list[tuple[str, str]]:
    """Column order: NOR2 S0, NAND2 S1B, the SIN and GC inverters, NAND2 S0B, NOR2 S1, the
    GCB driver, so that GCBI stays in the middle and only GC reaches both ends.  Halves of
    a gate alternate mirrored, so that each NOR2 and NAND2 is one diffusion."""
    def gate(sel: str, halves: int, first: str, second: str) -> list[tuple[str, str]]:
        cols = []
        for k, suffix in enumerate(_suffixes(halves)):
            pair = [(f"M{sel}N{first}{suffix}", f"M{sel}P{first}{suffix}"),
                    (f"M{sel}N{second}{suffix}", f"M{sel}P{second}{suffix}")]
            cols += pair if k % 2 == 0 else pair[::-1]
        return cols
    return (gate("S0", s.nor_halves, "B", "A") + gate("S1B", s.nand_halves, "A", "B")
            + [("MDIN", "MDIP"), ("MGN", "MGP")]
            + gate("S0B", s.nand_halves, "B", "A") + gate("S1", s.nor_halves, "A", "B")
            + [("MGBN", "MGBP")])


def parse_measures(text: str, names: Sequence[str] = MEASURES) -> dict[str, float]:
    """One `name = number` line per measure in the bench's log, in ns."""
    try:
        return read_delays(text, {name: "decoder_sizing" for name in names})
    except WordError as e:
        raise SweepError(str(e)) from None


def parse_area(lef: str) -> float:
    sizes = re.findall(rf"^\s*SIZE\s+({_NUMBER})\s+BY\s+({_NUMBER})\s*;", lef, re.M)
    if len(sizes) != 1:
        raise SweepError(f"LEF has {len(sizes)} SIZE lines, expected 1")
    return float(sizes[0][0]) * float(sizes[0][1])


def worst_ratio(figures: Mapping[str, float], slices: int = 8) -> float:
    """The largest of the word's four far-slice delays over the kit word's."""
    names = ARCS if slices == 8 else tuple(FOUR[a] for a in ARCS)
    for name in list(names) + list(KIT.values()):
        if name not in figures:
            raise SweepError(f"{name}: no figure")
    return max(figures[n] / figures[KIT[a]] for n, a in zip(names, ARCS))


def best(results: Mapping[str, tuple[float, Mapping[str, float]]], slices: int = 8) -> tuple[str, bool]:
    """Among the candidates inside the decoder's sites, the least area no slower than the
    kit word; if none is, the least worst ratio.  Returns the name and whether it met."""
    fitting = [name for name, (area, _) in results.items() if area <= SITES[slices] * SITE_UM2 + 1e-6]
    if not fitting:
        raise SweepError(f"no candidate fits {SITES[slices]} sites")
    ratios = {name: worst_ratio(results[name][1], slices) for name in fitting}
    meeting = [name for name in fitting if ratios[name] <= 1]
    if meeting:
        return min(meeting, key=lambda name: (results[name][0], ratios[name])), True
    return min(fitting, key=lambda name: (ratios[name], results[name][0])), False


def run(s: Sizing, root: Path, work: Path) -> tuple[float, dict[str, float]]:
    """Writes the CDL, draws, simulates the word at typ; the decoder's area and figures."""
    from alder.draw import lef as lefview
    from alder.draw.generate import Family, build_layout
    from alder.draw.layout import write_gds
    from alder.draw.netlist import read_cell

    (root / "cells" / f"{CELL}.cdl").write_text(cdl(s))
    layout = build_layout(read_cell(root / "cells" / f"{CELL}.cdl", CELL), Family(order=order(s), spread=SPREAD))
    write_gds(layout, root / "build" / "gds" / f"{CELL}.gds")
    lefview.write_lef(layout, root / "build" / "lef" / f"{CELL}.lef")
    area = parse_area((root / "build" / "lef" / f"{CELL}.lef").read_text())
    out = work / s.name
    proc = subprocess.run(["signoff", "sim", "signoff/alder.toml", BENCH, "--corner", CORNER, "-j", "1",
                           "--out", str(out)], cwd=root, capture_output=True, text=True)
    (work / f"{s.name}.log").write_text(proc.stdout + proc.stderr)
    log = out / "spec" / BENCH / CORNER / "run.log"
    if not log.is_file():
        raise SweepError(f"{s.name}: no bench log (signoff sim exit {proc.returncode}; {work / s.name}.log)")
    return area, parse_measures(log.read_text())


def table(results: Mapping[str, tuple[float, Mapping[str, float]]]) -> str:
    rows = ["| candidate | SIN inv | GC inv | NOR2 n/p x halves | NAND2 n/p x halves | sites | um2 "
            "| 8: SIN rise/fall ps | 8: GC fall/rise ps | 4: SIN rise/fall ps | 4: GC fall/rise ps |",
            "|---|---|---|---|---|---|---|---|---|---|---|"]
    by_name = {s.name: s for s in CANDIDATES}
    for name, (area, f) in results.items():
        s = by_name[name]
        ps = lambda a, b: f"{f[a] * 1e3:.0f} / {f[b] * 1e3:.0f}"
        rows.append(f"| {name} | {s.sin[0]}/{s.sin[1]} | {s.gc[0]}/{s.gc[1]} | "
                    f"{s.nor[0]}/{s.nor[1]} x {s.nor_halves} | {s.nand[0]}/{s.nand[1]} x {s.nand_halves} | "
                    f"{round(area / SITE_UM2)} | {area:.2f} | {ps('sin_out_rise', 'sin_out_fall')} | "
                    f"{ps('gc_out_fall', 'gc_out_rise')} | {ps('sin_out_rise_4', 'sin_out_fall_4')} | "
                    f"{ps('gc_out_fall_4', 'gc_out_rise_4')} |")
    if results:
        f = next(iter(results.values()))[1]
        ps = lambda a, b: f"{f[a] * 1e3:.0f} / {f[b] * 1e3:.0f}"
        rows.append(f"| kit word | | | | | | | {ps(KIT['sin_out_rise'], KIT['sin_out_fall'])} | "
                    f"{ps(KIT['gc_out_fall'], KIT['gc_out_rise'])} | | |")
    return "\n".join(rows) + "\n"


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog="python3 benches/decoder_sizing.py",
                                 description="alder_gcdec_1 candidates drawn, extracted and simulated in the word")
    ap.add_argument("names", nargs="*", help="candidates (default: all)")
    ap.add_argument("--root", type=Path, default=Path.cwd())
    ap.add_argument("--work", type=Path, default=Path("build/sweep"))
    args = ap.parse_args(argv)

    known = {s.name: s for s in CANDIDATES}
    unknown = [n for n in args.names if n not in known]
    if unknown:
        print(f"decoder_sizing: unknown candidates {unknown}", file=sys.stderr)
        return 1
    chosen = [known[n] for n in args.names] if args.names else list(CANDIDATES)
    root = args.root.resolve()
    sys.path.insert(0, str(root))
    work = (root / args.work).resolve()
    work.mkdir(parents=True, exist_ok=True)
    schematic = root / "cells" / f"{CELL}.cdl"
    kept = schematic.read_text()
    results = {}
    try:
        for s in chosen:
            try:
                results[s.name] = run(s, root, work)
            except Exception as err:          # a candidate that cannot be drawn or measured stays out
                print(f"{s.name}: {err}", file=sys.stderr)
                continue
            print(f"{s.name}: {results[s.name][0]:.2f} um2 "
                  + " ".join(f"{k}={v:.4g}" for k, v in results[s.name][1].items()), flush=True)
    finally:
        schematic.write_text(kept)
    (work / "table.md").write_text(table(results))
    print(table(results))
    if not results:
        print("decoder_sizing: no candidate gave figures", file=sys.stderr)
        return 1
    for slices in (8, 4):
        try:
            name, met = best(results, slices)
        except SweepError as err:
            print(f"best for {slices} slices: none, {err}")
            continue
        print(f"best for {slices} slices: {name} ({'meets' if met else 'misses'} the kit word, "
              f"worst ratio {worst_ratio(results[name][1], slices):.3f})")
    failed = [s.name for s in chosen if s.name not in results]
    if failed:
        print(f"not drawn or not measured: {', '.join(failed)}")
    return 0 if not failed else 1


if __name__ == "__main__":
    sys.exit(main())
