from __future__ import annotations

import os
import re
import shutil
import subprocess
import xml.etree.ElementTree as ET
from dataclasses import fields
from pathlib import Path

import pytest

from alder.draw import tech


def kit_file(relative: str) -> Path:
    path = tech.kit_root() / relative
    assert path.is_file(), f"the kit has no {relative} under $PDK_ROOT/{tech.KIT}"
    return path


# The kit names each layer by purpose; we name drawing layers by the layer alone.
KIT_NAME_EXCEPTIONS = {"prBoundary": "prBoundary.boundary"}


def kit_layer_name(ours: str) -> str:
    if ours in KIT_NAME_EXCEPTIONS:
        return KIT_NAME_EXCEPTIONS[ours]
    return ours if "." in ours else ours + ".drawing"


@pytest.fixture(scope="module")
def kit_layers() -> dict[str, tuple[int, int]]:
    root = ET.parse(kit_file("libs.tech/klayout/tech/sg13g2.lyp")).getroot()
    layers = {}
    for properties in root.iter("properties"):
        name = (properties.findtext("name") or "").strip()
        match = re.match(r"^(\d+)/(\d+)", (properties.findtext("source") or "").strip())
        if name and match:
            layers[name] = (int(match.group(1)), int(match.group(2)))
    assert layers, "sg13g2.lyp gave no named layers"
    return layers


@pytest.mark.parametrize("ours", sorted(tech.LAYERS))
def test_layer_matches_kit_layer_map(ours, kit_layers):
    kit_name = kit_layer_name(ours)
    assert kit_name in kit_layers, f"{kit_name} is not in the kit's sg13g2.lyp"
    assert tech.LAYERS[ours] == kit_layers[kit_name], (
        f"{ours}: alder draws {tech.LAYERS[ours]}, the kit's {kit_name} is {kit_layers[kit_name]}")


def test_layer_lookup():
    technology = tech.load()
    assert technology.layer("Metal1.pin") == (8, 2)
    with pytest.raises(KeyError, match="Metal2"):
        technology.layer("Metal2")


# kit names

def test_load_default_kit():
    assert tech.load().name == "ihp-sg13g2"
    assert tech.kit_root() == Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2"


def test_load_unknown_kit():
    with pytest.raises(tech.UnknownKit, match="'nokit'"):
        tech.load("nokit")
    with pytest.raises(tech.UnknownKit, match="'nokit'"):
        tech.kit_root("nokit")


# A rule line of the document: name, description, value, in columns.
RULE_LINE = re.compile(r"^\s*(?P<name>[A-Za-z][A-Za-z0-9]*\.[a-z][a-z0-9]*)\s{2,}"
                       r"(?P<desc>\S.*?)\s{2,}(?P<value>\d+(?:\.\d+)?)\s*$")
AREA_RULES = {"M1.d", "Gat.e"}  # um2 in the document, nm2 in RULES_NM


@pytest.fixture(scope="module")
def rules_text(tmp_path_factory) -> list[str]:
    pdf = kit_file("libs.doc/doc/SG13G2_os_layout_rules.pdf")
    assert shutil.which("pdftotext"), "pdftotext (poppler-utils) is needed to read the rules document"
    out = tmp_path_factory.mktemp("rules") / "rules.txt"
    subprocess.run(["pdftotext", "-layout", str(pdf), str(out)], check=True)
    return out.read_text(errors="replace").splitlines()


@pytest.fixture(scope="module")
def section5(rules_text) -> tuple[int, int]:
    # Headings appear twice: in the contents with a page number, in the body without.
    start = [number for number, line in enumerate(rules_text)
             if re.match(r"^5 Physical Layer Design Rules\s*$", line)]
    end = [number for number, line in enumerate(rules_text) if re.match(r"^6 Device Layout Rules\s*$", line)]
    assert start and end, "section 5 headings not found in the rules document"
    return start[0], end[0]


@pytest.fixture(scope="module")
def document_rules(rules_text) -> dict[str, tuple[int, float, str]]:
    # Later sections (DigiBnd, LBE) reuse names with other values; the first is section 5's.
    found: dict[str, tuple[int, float, str]] = {}
    for number, line in enumerate(rules_text):
        match = RULE_LINE.match(line)
        if match and match.group("name") not in found:
            found[match.group("name")] = (number, float(match.group("value")), match.group("desc"))
    return found


def test_rule_lines_are_read(document_rules):
    # A guard on the parser itself: values known from the document's section 5 tables.
    assert document_rules["Act.d"][1] == 0.122
    assert document_rules["M1.f"][1] == 0.60


@pytest.mark.parametrize("name", sorted(tech.RULES_NM))
def test_rule_matches_document(name, document_rules, section5):
    assert name in document_rules, f"{name} has no rule line in the SG13G2 layout rules"
    line, value, desc = document_rules[name]
    assert section5[0] < line < section5[1], f"{name} first appears outside section 5"
    scale = 1e6 if name in AREA_RULES else 1e3
    assert tech.RULES_NM[name] == round(value * scale), (
        f"{name} ({desc}): document {value}, RULES_NM {tech.RULES_NM[name]}")


def test_rule_lookup():
    technology = tech.load()
    assert technology.rule("Gat.a") == tech.DEVICES["sg13_lv_nmos"]["l_nm"]
    with pytest.raises(KeyError, match="Gat.z"):
        technology.rule("Gat.z")


def test_rules_on_grid():
    technology = tech.load()
    lengths = {k: v for k, v in tech.RULES_NM.items() if k not in AREA_RULES}
    assert all(technology.on_grid(v) for v in lengths.values()), lengths


# row template

def kit_core_site() -> tuple[int, int]:
    lef_dir = "libs.ref/sg13g2_stdcell/lef/"
    for name in ("sg13g2_tech.lef", "sg13g2_stdcell.lef"):
        path = tech.kit_root() / lef_dir / name
        if not path.is_file():
            continue
        match = re.search(r"^\s*SITE\s+CoreSite\b(.*?)^\s*END\s+CoreSite",
                      path.read_text(), re.S | re.M)
        if match:
            size = re.search(r"SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)", match.group(1))
            assert size, f"{name}: SITE CoreSite has no SIZE"
            return round(float(size.group(1)) * 1000), round(float(size.group(2)) * 1000)
    pytest.fail(f"no SITE CoreSite in the kit's {lef_dir}")


def test_row_matches_core_site():
    assert (tech.ROW.site_w, tech.ROW.height) == (480, 3780)
    assert (tech.ROW.site_w, tech.ROW.height) == kit_core_site()


def test_row_on_grid():
    technology = tech.load()
    values = {field.name: getattr(technology.row, field.name) for field in fields(technology.row)}
    off = {name: value for name, value in values.items() if not technology.on_grid(value)}
    assert not off, off


# port keepout from the cells' sides

def flow_platform_file(relative: str) -> Path:
    home = os.environ.get("FLOW_HOME")
    assert home, "FLOW_HOME is not set; the flow's platform files are read from $FLOW_HOME/platforms"
    path = Path(home) / "platforms" / tech.KIT / relative
    assert path.is_file(), f"the flow has no {relative} under $FLOW_HOME/platforms/{tech.KIT}"
    return path


def lef_rects(block: str, layer: str) -> list[tuple[int, int, int, int]]:
    rects = []
    for part in re.split(r"^\s*LAYER\s+", block, flags=re.M)[1:]:
        if part.split()[0] == layer:
            rects += [tuple(round(float(v) * 1000) for v in m.groups())
                      for m in re.finditer(r"RECT\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s*;", part)]
    return rects


def test_filler_metal1_is_the_kits_least_filler_inset():
    config = flow_platform_file("config.mk").read_text()
    fillers = re.search(r"^export FILL_CELLS\s*\?=\s*(.+)$", config, re.M).group(1).split()
    assert "sg13g2_decap_4" in fillers, fillers
    text = kit_file("libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef").read_text()
    insets = {}
    for name in fillers:
        macro = re.search(rf"^MACRO {name}\s*$(.*?)^END {name}\s*$", text, re.S | re.M).group(1)
        width = round(float(re.search(r"SIZE\s+(\S+)\s+BY", macro).group(1)) * 1000)
        inside = [r for r in lef_rects(macro, "Metal1")
                  if r[1] < tech.ROW.height - tech.ROW.rail_half and r[3] > tech.ROW.rail_half]
        if inside:
            insets[name] = min(min(r[0], width - r[2]) for r in inside)
    assert insets, fillers
    assert min(insets.values()) == tech.ROW.filler_metal1, insets


def test_port_keepout_leaves_m1_b_between_a_pin_via_and_a_filler():
    text = flow_platform_file("lef/sg13g2_tech.lef").read_text()
    vias = re.findall(r"^Via\s+(Via1_\w+)\s+DEFAULT\s*$(.*?)^\s*END\s+\1\s*$", text, re.S | re.M)
    single = {name: block for name, block in vias if "_DC" not in name}
    assert {"Via1_XX", "Via1_XY", "Via1_YX", "Via1_YY"} <= set(single), sorted(single)
    reach = max(max(-r[0], r[2]) for block in single.values() for r in lef_rects(block, "Metal1"))
    assert reach == tech.RULES_NM["V1.a"] // 2 + tech.RULES_NM["V1.c1"]
    keep = tech.EDGE_PORT_METAL1_NM
    assert keep - reach + tech.ROW.filler_metal1 == tech.RULES_NM["M1.b"]
    assert keep > tech.ROW.edge_metal1
