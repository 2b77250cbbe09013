from ..generate import Family

# Each family gives its column order: which NMOS and PMOS share a poly column.
#
# In the slice the transmission gates sit side by side so that N1 is one shared
# diffusion, MN1 sits between them and INV1 so that N1 stays short, and the output
# inverters share their supply diffusion.  With the 0.21 um pin bars, spreads under 2
# grid steps leave N1 too close to another net; starting at 2 saves the two failing
# attempts.
SLICE2F0 = Family(spread=2, order=[
    ("MT1N", "MT1P"),
    ("MT0N", "MT0P"),
    ("MN1", None),
    ("MI1N", "MI1P"),
    ("MI2N", "MI2P"),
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

# The shared decoder: each NOR2 one diffusion, GC outside and SIN or SINB inside, the
# SIN inverter between the two, the select inverters at the ends and the GCB inverter
# at the left end.  In the run of issue 8 this order routed at spread 2 only; with the
# GCB inverter at the right end or beside the SIN inverter it did not route at 1 to 3.
GCDEC = Family(spread=2, order=[
    ("MGN", "MGP"),
    ("MB0N", "MB0P"),
    ("MS0NB1", "MS0PA1"),
    ("MS0NA1", "MS0PB1"),
    ("MS0NA2", "MS0PB2"),
    ("MS0NB2", "MS0PA2"),
    ("MDIN", "MDIP"),
    ("MS1NB1", "MS1PA1"),
    ("MS1NA1", "MS1PB1"),
    ("MS1NA2", "MS1PB2"),
    ("MS1NB2", "MS1PA2"),
    ("MB1N", "MB1P"),
])

FAMILIES = {
    "alder_slice2f0_1": SLICE2F0,
    "alder_mux2f0_1": MUX2F0,
    "alder_mux2f0_2": MUX2F0_2,
    "alder_gcdec_1": GCDEC,
}
