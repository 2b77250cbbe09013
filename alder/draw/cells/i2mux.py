from ..generate import Family

# Each family gives its column order: which NMOS and PMOS share a poly column.
#
# In the slice the transmission gates sit side by side so that N1 is one shared
# diffusion, MN1 sits between them and INV1 so that N1 stays short, and the output
# inverters share their supply diffusion.  The output inverters stand at the left end:
# with TG1 there instead, port Metal1 kept clear of the sides (review row R36) needs 13
# sites.  The force-0 slice starts at spread 3, a site wider than at spread 2: GC's
# wiring beside N1 slows OUT's fall from GC in a word on strong operand holders, which
# the gating arc does not follow, and of the layouts run in bench word_context with
# their own Liberty this one kept it least.
SLICE2F0 = Family(spread=3, order=[
    ("MI2N", "MI2P"),
    ("MI1N", "MI1P"),
    ("MN1", None),
    ("MT0N", "MT0P"),
    ("MT1N", "MT1P"),
])

# The force-1 slice: MP1 in MN1's column, from spread 2.
SLICE2F1 = Family(spread=2, order=[
    ("MI2N", "MI2P"),
    ("MI1N", "MI1P"),
    (None, "MP1"),
    ("MT0N", "MT0P"),
    ("MT1N", "MT1P"),
])

# The own-decoder cell, mirrored round the SIN inverter: each transmission gate beside
# the inverter that makes its PMOS select, the two NOR2s back to back round the SIN
# inverter so that SIN and SINB stay short, MN1 beside the GC pull-downs; the output
# inverters after TG1.  INV2 is drawn as two halves.  Spreads under 3 grid steps did
# not give a clean layout in the run of issue 2, so the search starts at 3.
MUX2F0 = Family(spread=3, order=[
    ("MT0N", "MT0P"),
    ("MB0N", "MB0P"),
    ("MS0NB", "MS0PA"),
    ("MS0NA", "MS0PB"),
    ("MDIN", "MDIP"),
    ("MS1NA", "MS1PB"),
    ("MS1NB", "MS1PA"),
    ("MN1", None),
    ("MB1N", "MB1P"),
    ("MT1N", "MT1P"),
    ("MI1N", "MI1P"),
    ("MI2NA", "MI2PA"),
    ("MI2NB", "MI2PB"),
])

# Drive 2: the same order, INV1 and INV2 in fingers.
MUX2F0_2 = Family(spread=3, order=MUX2F0.order[:-2] + [("MI2N", "MI2P")])

# The force-1 own-decoder cell: alder_mux2f0_1's order without MN1, the GC inverter and
# MP1 at the left end, so that GCB runs one column from the inverter to MP1's gate.  Of
# eleven orders tried on 2026-12-20, nine found no clean layout at spreads 2 to 7: the two
# in MN1's place, MP1 beside either transmission gate, the two at the right end, before
# INV2, split round the SIN inverter or MP1 first.  GC inverter first at the left end, and
# MP1 then the GC inverter between TG1 and INV1, route at 29 sites.
MUX2F1 = Family(spread=2, order=[("MGN", "MGP"), (None, "MP1")] + MUX2F0.order[:7] + MUX2F0.order[8:])

# The shared decoder, NAND complements: NOR2 S0, NAND2 S1B, the SIN and GC inverters,
# NAND2 S0B, NOR2 S1, so that GCBI stays in the middle and only GC reaches both ends,
# then the GCB driver on GC beside NOR2 S1.  This order routes at spread 5 and not at 2
# to 4; the GCB driver at the left end routed at none of spreads 2 to 5 (trials of
# 2026-12-21).  Without the GCB driver the order routed at spread 5 and not at 2 to 4
# or 6 (2026-12-20); with smaller gates (candidate a of the sizing sweep) four other
# orders, an inverter at an end, the NAND2s outside the NOR2s or the GC inverter first,
# did not route at spreads 1 to 4 and were not tried further.
GCDEC = Family(spread=5, order=[
    ("MS0NB", "MS0PB"),
    ("MS0NA", "MS0PA"),
    ("MS1BNA", "MS1BPA"),
    ("MS1BNB", "MS1BPB"),
    ("MDIN", "MDIP"),
    ("MGN", "MGP"),
    ("MS0BNB", "MS0BPB"),
    ("MS0BNA", "MS0BPA"),
    ("MS1NA", "MS1PA"),
    ("MS1NB", "MS1PB"),
    ("MGBN", "MGBP"),
])

FAMILIES = {
    "alder_slice2f0_1": SLICE2F0,
    "alder_slice2f1_1": SLICE2F1,
    "alder_mux2f0_1": MUX2F0,
    "alder_mux2f0_2": MUX2F0_2,
    "alder_mux2f1_1": MUX2F1,
    "alder_gcdec_1": GCDEC,
}
