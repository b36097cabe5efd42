# ------------------------------------------------------------------------
# tech.py  SG13G2 layers, drawing rules and row conventions
# ------------------------------------------------------------------------
"""Layer numbers and rule values of SG13G2 used by the sg13dp generators.

Rule names follow the SG13G2 Layout Rules; every value is in um.
"""

# ========================================================================
# Layers (GDS layer, datatype)
# ========================================================================
ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
METAL1 = (8, 0)
METAL1_PIN = (8, 2)
METAL1_TEXT = (8, 25)
PSD = (14, 0)
NWELL = (31, 0)
NBULAY = (32, 0)
METAL2 = (10, 0)
METAL2_PIN = (10, 2)
VIA1 = (19, 0)
METAL3 = (30, 0)
VIA2 = (29, 0)
SALBLOCK = (28, 0)
EXTBLOCK = (111, 0)
POLYRES = (128, 0)
PR_BOUNDARY = (189, 4)

# ========================================================================
# Drawing rules
# ========================================================================
RULES = {
    "Act.a":   0.15,   # Activ width
    "Act.b":   0.21,   # Activ space
    "Act.c":   0.23,   # Activ drain/source extension past the gate
    "Gat.a":   0.13,   # GatPoly width
    "Gat.b":   0.18,   # GatPoly space
    "Gat.c":   0.18,   # GatPoly end cap past Activ
    "Gat.d":   0.07,   # GatPoly space to Activ
    "Cnt.a":   0.16,   # Cont size
    "Cnt.b":   0.18,   # Cont space
    "Cnt.c":   0.07,   # Activ enclosure of Cont
    "Cnt.d":   0.07,   # GatPoly enclosure of Cont
    "Cnt.e":   0.14,   # Cont on GatPoly space to Activ
    "Cnt.f":   0.11,   # Cont on Activ space to GatPoly
    "M1.a":    0.16,   # Metal1 width
    "M1.b":    0.18,   # Metal1 space
    "M1.c1":   0.05,   # Metal1 end cap over Cont
    "M1.d":    0.09,   # Metal1 area, um2
    "V1.a":    0.19,   # Via1 size
    "V1.c":    0.01,   # Metal1 enclosure of Via1
    "V1.c1":   0.05,   # Metal1 end cap over Via1
    "NW.c":    0.31,   # NWell enclosure of P+ Activ
    "NW.d":    0.31,   # NWell space to N+ Activ
    "NW.e":    0.24,   # NWell enclosure of an NWell tie
    "pSD.c":   0.18,   # pSD enclosure of P+ Activ in NWell
    "pSD.c1":  0.03,   # pSD enclosure of P+ Activ in PWell
    "pSD.d1":  0.03,   # pSD space to N+ Activ in NWell
    "pSD.i":   0.30,   # pSD enclosure of a PFET gate
    "pSD.d":   0.18,   # pSD space to N+ Activ in PWell
    "pSD.j":   0.30,   # pSD space to an NFET gate
    "pSD.k":   0.25,   # pSD area, um2
    "NW.b1":   1.80,   # PWell between NWells of different nets
    "NBL.c":   3.20,   # PWell between nBuLays of different nets
    "NBL.d":   2.20,   # PWell between nBuLay and NWell of different nets
    "nmosi.b": 1.24,   # nBuLay enclosure of iso-PWell Activ
    "nmosi.c": 0.39,   # NWell space to iso-PWell Activ
    "nmosi.d": 0.62,   # NWell and nBuLay ring width
    "Rppd.a":  0.50,   # rppd GatPoly width
    "Rppd.b":  0.18,   # pSD enclosure of an rppd's GatPoly
    "Rppd.c":  0.20,   # SalBlock space to Cont, least and most
    "Rppd.d":  0.18,   # EXTBlock enclosure of an rppd's GatPoly
    "Rppd.e":  0.50,   # SalBlock length
    "Sal.c":   0.20,   # SalBlock extension over GatPoly
    "Sal.d":   0.20,   # SalBlock space to unrelated Activ or GatPoly
    "EXTB.c":  0.31,   # EXTBlock space to pSD
}

GRID = 0.005           # drawing grid
L_MIN = 0.13           # sg13_lv gate length

# ========================================================================
# Row conventions
# ========================================================================
SITE_W = 0.48
ROW_H = 3.78
RAIL_W = 0.44
M1_PITCH = 0.42
M2_PITCH = 0.48
NWELL_Y0 = 1.75
NWELL_Y1 = 4.17
NWELL_EXT = 0.24       # NWell past the cell sides
TAP_H = 0.30           # tap Activ height, centred on the rail
PSD_EXT = 0.07         # tap pSD past the cell sides, as the kit's cells
PSD_Y1 = 3.60          # top of the PMOS pSD, pSD.d1 short of the NWell tap

# contacted and uncontacted strip widths between two gates
STRIP_CONTACTED = RULES["Cnt.f"] * 2 + RULES["Cnt.a"]
STRIP_PLAIN = RULES["Gat.b"]
# strip at the end of a stack, from the gate edge to the Activ edge
END_CONTACTED = RULES["Cnt.f"] + RULES["Cnt.a"] + RULES["Cnt.c"]
END_PLAIN = RULES["Act.c"]


def to_dbu(value):
    """um to database units (1 nm)."""
    return int(round(value * 1000))


def on_grid(value):
    return abs(value / GRID - round(value / GRID)) < 1e-6
