# SG13G2 layers and rules
#
# Rule values are those of the SG13G2 Layout Rules (Rev. 0.4), named by rule in each comment.

import klayout.db as db

DBU = 0.001
GRID = 0.005

LAYERS = {
    "Activ": (1, 0),
    "Activ.mask": (1, 20),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "nSD.block": (7, 21),
    "Metal1": (8, 0),
    "Metal1.pin": (8, 2),
    "Metal1.text": (8, 25),
    "Metal2": (10, 0),
    "Metal2.pin": (10, 2),
    "Metal2.text": (10, 25),
    "pSD": (14, 0),
    "Via1": (19, 0),
    "TRANS": (26, 0),
    "SalBlock": (28, 0),
    "Via2": (29, 0),
    "Metal3": (30, 0),
    "Metal3.text": (30, 25),
    "NWell": (31, 0),
    "EmWind": (33, 0),
    "MIM": (36, 0),
    "ThickGateOx": (44, 0),
    "Via3": (49, 0),
    "Metal4": (50, 0),
    "Metal4.text": (50, 25),
    "HeatTrans": (51, 0),
    "TEXT": (63, 0),
    "Via4": (66, 0),
    "Metal5": (67, 0),
    "Metal5.text": (67, 25),
    "EXTBlock": (111, 0),
    "TopVia1": (125, 0),
    "TopMetal1": (126, 0),
    "TopMetal1.text": (126, 25),
    "TopVia2": (133, 0),
    "TopMetal2": (134, 0),
    "TopMetal2.text": (134, 25),
    "PolyRes": (128, 0),
    "Vmim": (129, 0),
}

METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]

# Cut layers between neighbouring metals: size, space, enclosure by the metal below and above
# Via1: V1.a, V1.b1, V1.c1; Via2 to Via4: Vn.a, Vn.b1, Vn.c1 and Mn.c1; TopVia1: TV1.a, TV1.b, TV1.c, TV1.d;
# TopVia2: TV2.a, TV2.b, TV2.c, TV2.d
CUTS = {
    ("Metal1", "Metal2"): ("Via1", 0.19, 0.29, 0.05, 0.05),
    ("Metal2", "Metal3"): ("Via2", 0.19, 0.29, 0.05, 0.05),
    ("Metal3", "Metal4"): ("Via3", 0.19, 0.29, 0.05, 0.05),
    ("Metal4", "Metal5"): ("Via4", 0.19, 0.29, 0.05, 0.05),
    ("Metal5", "TopMetal1"): ("TopVia1", 0.42, 0.42, 0.10, 0.42),
    ("TopMetal1", "TopMetal2"): ("TopVia2", 0.90, 1.06, 0.50, 0.50),
}

MIN_WIDTH = {"Metal1": 0.16, "Metal2": 0.20, "Metal3": 0.20, "Metal4": 0.20, "Metal5": 0.20, "TopMetal1": 1.64,
             "TopMetal2": 2.00}

# TopMetal1 and TopMetal2 space (TM1.b, TM2.b)
TOP_SPACE = {"TopMetal1": 1.64, "TopMetal2": 2.00}

# Contacts on Activ: Cnt.a, Cnt.b, Cnt.c, and Metal1 endcap M1.c1
CONT_SIZE = 0.16
CONT_SPACE = 0.18
CONT_ACTIV_ENCLOSURE = 0.07
CONT_METAL1_ENCLOSURE = 0.05

# pSD enclosure of Activ inside an NPN substrate tie (npnG2.c)
TIE_PSD_ENCLOSURE = 0.20

# MOS gates: Gat.a1, Gat.a3, Gat.a4, and the endcap Gat.c
LEAST_GATE_LENGTH = {"sg13_lv_nmos": 0.13, "sg13_hv_nmos": 0.45, "sg13_hv_pmos": 0.40}
GATE_ENDCAP = 0.18

# Contacts next to and on gates: Cnt.f, Cnt.d
CONT_GATE_SPACE = 0.11
CONT_POLY_ENCLOSURE = 0.07

# Metal1 spacing next to a line wider than 0.3 um over a parallel run of more than 1.0 um (M1.e),
# and least area (M1.d)
METAL1_WIDE_LINE = 0.30
METAL1_WIDE_SPACE = 0.22
METAL1_AREA = 0.09

# Metal2 to Metal5 spacing next to a line wider than 0.39 um over a parallel run of more than 1.0 um (Mn.e)
METALN_WIDE_LINE = 0.39
METALN_WIDE_SPACE = 0.24
WIDE_SPACE_RUN = 1.0

# PMOS in NWell, thick oxide: pSD.i1, pSD.d1, NW.c1, NW.e1
PSD_THICK_PFET_ENCLOSURE = 0.40
PSD_NTIE_SPACE = 0.03
NWELL_THICK_PACTIV_ENCLOSURE = 0.62
NWELL_THICK_TIE_ENCLOSURE = 0.62

# pSD space to an NFET gate in thick oxide (pSD.j1)
PSD_THICK_NFET_SPACE = 0.40

# ThickGateOx: TGO.a, TGO.b, TGO.c
THICK_OXIDE_ACTIV_EXTENSION = 0.27
THICK_OXIDE_ACTIV_SPACE = 0.27
THICK_OXIDE_GATE_EXTENSION = 0.34

# Rppd: Rppd.a, Rppd.b, Rppd.c (least and most), Rppd.d, Rppd.e, and Sal.c
RPPD_LEAST_WIDTH = 0.50
RPPD_PSD_ENCLOSURE = 0.18
RPPD_SALBLOCK_CONT_SPACE = 0.20
RPPD_EXTBLOCK_ENCLOSURE = 0.18
RPPD_LEAST_LENGTH = 0.50
SALBLOCK_POLY_EXTENSION = 0.20

# implant and block spacing: pSD.b, EXTB.b, EXTB.c, Sal.b
PSD_SPACE = 0.31
EXTBLOCK_SPACE = 0.31
EXTBLOCK_PSD_SPACE = 0.31
SALBLOCK_SPACE = 0.42

# MIM: MIM.c, MIM.d, MIM.g, MIM.b
MIM_METAL5_ENCLOSURE = 0.60
MIM_VIA_ENCLOSURE = 0.36
MIM_MAX_AREA = 5625.0
MIM_SPACE = 0.60


def on_grid(value):
    return abs(round(value / GRID) * GRID - value) < 1e-6


def snap(value):
    return round(value / GRID) * GRID


def layer(layout, name):
    number, datatype = LAYERS[name]
    return layout.layer(number, datatype)


def box(cell, name, left, bottom, right, top):
    cell.shapes(layer(cell.layout(), name)).insert(db.DBox(left, bottom, right, top))


def polygon(cell, name, points):
    cell.shapes(layer(cell.layout(), name)).insert(db.DPolygon([db.DPoint(x, y) for x, y in points]))


def label(cell, metal, text, x, y):
    cell.shapes(layer(cell.layout(), metal + ".text")).insert(db.DText(text, x, y))


def new_layout():
    layout = db.Layout()
    layout.dbu = DBU
    layout.technology_name = "sg13g2"
    return layout
