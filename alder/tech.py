import math

# LAYERS (GDS layer, datatype)
ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
METAL1 = (8, 0)
METAL1_PIN = (8, 2)
METAL1_TEXT = (8, 25)
METAL2 = (10, 0)
METAL2_PIN = (10, 2)
METAL2_TEXT = (10, 25)
PSD = (14, 0)
VIA1 = (19, 0)
VIA2 = (29, 0)
METAL3 = (30, 0)
METAL3_PIN = (30, 2)
METAL3_TEXT = (30, 25)
NWELL = (31, 0)
NBULAY = (32, 0)
PRBOUNDARY = (189, 4)

METAL_LAYERS = {
    "Metal1": (METAL1, METAL1_PIN, METAL1_TEXT),
    "Metal2": (METAL2, METAL2_PIN, METAL2_TEXT),
    "Metal3": (METAL3, METAL3_PIN, METAL3_TEXT),
}

# RULES
GRID = 0.005
RULES = {
    "Act.a": 0.15,      # Activ width
    "Act.b": 0.21,      # Activ space
    "Act.c": 0.23,      # Activ drain/source extension past the gate
    "Act.d": 0.122,     # Activ area, um2
    "Gat.a": 0.13,      # GatPoly width (L of sg13_lv_*)
    "Gat.b": 0.18,      # GatPoly space
    "Gat.c": 0.18,      # GatPoly end cap past Activ
    "Gat.d": 0.07,      # GatPoly space to Activ
    "Cnt.a": 0.16,      # Cont size
    "Cnt.b": 0.18,      # Cont space
    "Cnt.c": 0.07,      # Activ enclosure of Cont
    "Cnt.d": 0.07,      # GatPoly enclosure of Cont
    "Cnt.e": 0.14,      # Cont on GatPoly space to Activ
    "Cnt.f": 0.11,      # Cont on Activ space to GatPoly
    "M1.a": 0.16,       # Metal1 width
    "M1.b": 0.18,       # Metal1 space
    "M1.c1": 0.05,      # Metal1 end enclosure of Cont
    "M1.d": 0.09,       # Metal1 area, um2
    "M1.e": 0.22,       # Metal1 space beside a line wider than 0.3 um
    "V1.a": 0.19,       # Via1 size
    "V1.b": 0.22,       # Via1 space
    "V1.c": 0.01,       # Metal1 enclosure of Via1
    "V1.c1": 0.05,      # Metal1 end enclosure of Via1
    "M2.a": 0.20,       # Metal2 width
    "M2.b": 0.21,       # Metal2 space
    "M2.c": 0.005,      # Metal2 enclosure of Via1
    "M2.c1": 0.05,      # Metal2 end enclosure of Via1
    "M2.d": 0.144,      # Metal2 area, um2
    "V2.a": 0.19,       # Via2 size
    "V2.b": 0.22,       # Via2 space
    "V2.c": 0.005,      # Metal2 enclosure of Via2
    "V2.c1": 0.05,      # Metal2 end enclosure of Via2
    "M3.a": 0.20,       # Metal3 width
    "M3.c": 0.005,      # Metal3 enclosure of Via2
    "NW.a": 0.62,       # NWell width
    "NW.c": 0.31,       # NWell enclosure of P+Activ
    "NW.d": 0.31,       # NWell space to N+Activ outside it
    "NW.e": 0.24,       # NWell enclosure of an N+ tie
    "NW.f": 0.24,       # NWell space to a substrate tie
    "NBL.a": 1.00,      # nBuLay width
    "NBL.f": 0.50,      # nBuLay space to unrelated P+Activ
    "pSD.a": 0.31,      # pSD width
    "pSD.c": 0.18,      # pSD enclosure of P+Activ in NWell
    "pSD.c1": 0.03,     # pSD enclosure of P+Activ in PWell
    "pSD.d": 0.18,      # pSD space to N+Activ in PWell
    "pSD.i": 0.30,      # pSD enclosure of a PFET gate
    "pSD.j": 0.30,      # pSD space to an NFET gate
    "pSD.k": 0.25,      # pSD area, um2
    "nmosi.b": 1.24,    # nBuLay enclosure of Iso-PWell-Activ
    "nmosi.c": 0.39,    # NWell space to Iso-PWell-Activ
    "nmosi.d": 0.62,    # NWell over nBuLay ring width
}

# DEVICES
NMOS = "sg13_lv_nmos"
PMOS = "sg13_lv_pmos"
L_MIN = RULES["Gat.a"]


def snap(value):
    """Round a length in um to the manufacturing grid."""
    return round(round(value / GRID) * GRID, 3)


def snap_up(value):
    """Round a length in um up to the manufacturing grid."""
    return round(math.ceil(round(value / GRID, 6)) * GRID, 3)


def snap_down(value):
    """Round a length in um down to the manufacturing grid."""
    return round(math.floor(round(value / GRID, 6)) * GRID, 3)


def nm(value):
    """A length in um as integer database units of 1 nm."""
    return int(round(value * 1000))
