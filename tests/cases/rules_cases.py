"""Layout rule drawings"""

import klayout.db as db

# Kit layer numbers, LAYER/DATATYPE
ACTIV = (1, 0)
PSD = (14, 0)
NSD = (7, 0)
NWELL = (31, 0)
IND = (27, 0)
METAL = {"Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0), "Metal5": (67, 0),
         "TopMetal2": (134, 0)}

DBU = 0.001


class Drawing:
    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = DBU
        self.cell = self.layout.create_cell(name)

    def box(self, layer, left, bottom, right, top):
        index = self.layout.layer(*layer)
        self.cell.shapes(index).insert(db.DBox(left, bottom, right, top))
        return self

    def tie(self, left, bottom, right, top):
        return self.box(ACTIV, left, bottom, right, top).box(PSD, left - 0.2, bottom - 0.2, right + 0.2, top + 0.2)

    def nplus(self, left, bottom, right, top):
        return self.box(ACTIV, left, bottom, right, top).box(NSD, left - 0.2, bottom - 0.2, right + 0.2, top + 0.2)


# LU.b

def lub_tie_19um():
    return Drawing("lub_tie_19um").tie(-1, 0, 0, 1).nplus(18, 0, 19, 1).layout


def lub_tie_21um():
    return Drawing("lub_tie_21um").tie(-1, 0, 0, 1).nplus(19.5, 0, 21, 1).layout


def lub_long_strip():
    # The strip's centre lies 17.5 um from the tie; its far end 30 um.
    return Drawing("lub_long_strip").tie(-1, 0, 0, 1).nplus(5, 0, 30, 1).layout


def lub_nwell_ignored():
    drawing = Drawing("lub_nwell_ignored").tie(-1, 0, 0, 1).nplus(18, 0, 19, 1)
    drawing.box(NWELL, 38, -2, 43, 3).nplus(40, 0, 41, 1)
    return drawing.layout


def lub_tie_in_nwell():
    # P+ Activ inside NWell is a PMOS source, not a substrate tie.
    drawing = Drawing("lub_tie_in_nwell").tie(-1, 0, 0, 1).nplus(24, 0, 25, 1)
    drawing.box(NWELL, 25.6, -1, 28, 2).tie(26, 0, 27, 1)
    return drawing.layout


def lub_diagonal():
    # Far corner (13, 17) lies 21.40 um from the tie corner at the origin.
    return Drawing("lub_diagonal").tie(-1, -1, 0, 0).nplus(12, 16, 13, 17).layout


def lub_no_tie():
    return Drawing("lub_no_tie").nplus(0, 0, 1, 1).layout


def lub_placed_strip():
    # The strip case as a child cell, placed twice: once as drawn, once shifted 100 um right.
    layout = lub_long_strip()
    child = layout.top_cell()
    top = layout.create_cell("lub_placed_strip")
    for shift in (0, 100):
        top.insert(db.DCellInstArray(child.cell_index(), db.DTrans(db.DVector(shift, 0))))
    return layout


def foreign_layers():
    return Drawing("foreign_layers").box((63, 0), 0, 0, 10, 10).box((235, 4), 0, 0, 1, 1).layout


# Wide-metal spacing

def metal1_wide_space(space):
    drawing = Drawing("metal1_wide_space")
    return drawing.box(METAL["Metal1"], 0, 0, 1, 5).box(METAL["Metal1"], 1 + space, 0, 1.3 + space, 5).layout


def metal1_narrow_space():
    drawing = Drawing("metal1_narrow_space")
    return drawing.box(METAL["Metal1"], 0, 0, 0.3, 5).box(METAL["Metal1"], 0.51, 0, 0.81, 5).layout


def metal1_short_run(run):
    drawing = Drawing("metal1_short_run")
    return drawing.box(METAL["Metal1"], 0, 0, 1, 5).box(METAL["Metal1"], 1.21, 2, 1.51, 2 + run).layout


def metal1_short_wide_part():
    # A 0.25 um line with a 0.5 um long wide tab, beside a neighbour over its whole 5 um.
    drawing = Drawing("metal1_short_wide_part")
    for box in ((0, 0, 0.25, 5), (0, 2, 1, 2.5), (-0.46, 0, -0.21, 5)):
        drawing.box(METAL["Metal1"], *box)
    return drawing.layout


def metal1_wide_tabs():
    # Three 0.8 um wide tabs below one 0.25 um line, all facing a neighbour 0.21 um above.
    drawing = Drawing("metal1_wide_tabs")
    drawing.box(METAL["Metal1"], 0, 0, 10, 0.25).box(METAL["Metal1"], 0, 0.46, 10, 0.76)
    for left in (1, 4, 7):
        drawing.box(METAL["Metal1"], left, -0.6, left + 0.8, 0.25)
    return drawing.layout


def metal1_both_wide():
    drawing = Drawing("metal1_both_wide")
    return drawing.box(METAL["Metal1"], 0, 0, 1, 5).box(METAL["Metal1"], 1.21, 0, 2.21, 5).layout


def metal1_notch():
    # Two wide legs of one U-shaped line, 0.21 um apart.
    drawing = Drawing("metal1_notch")
    for box in ((0, 0, 2.21, 1), (0, 0, 1, 5), (1.21, 0, 2.21, 5)):
        drawing.box(METAL["Metal1"], *box)
    return drawing.layout


def metaln_wide_space(layer):
    # Fails at 0.23 um on the left, passes at 0.25 um on the right.
    drawing = Drawing("metaln_wide_space")
    metal = METAL[layer]
    return drawing.box(metal, 0, 0, 1, 5).box(metal, -0.53, 0, -0.23, 5).box(metal, 1.25, 0, 1.55, 5).layout


def metaln_narrow_space(layer):
    drawing = Drawing("metaln_narrow_space")
    metal = METAL[layer]
    return drawing.box(metal, 0, 0, 0.39, 5).box(metal, 0.62, 0, 0.92, 5).layout


def ten_um_space(layer, space, run=20):
    drawing = Drawing("ten_um_space")
    metal = METAL[layer]
    return drawing.box(metal, 0, 0, 12, 20).box(metal, 12 + space, 0, 12.3 + space, run).layout


def topmetal2_space(space, run):
    drawing = Drawing("topmetal2_space")
    metal = METAL["TopMetal2"]
    return drawing.box(metal, 0, 0, 6, 70).box(metal, 6 + space, 0, 8 + space, run).layout


def topmetal2_inductor():
    drawing = Drawing("topmetal2_inductor")
    metal = METAL["TopMetal2"]
    return drawing.box(metal, 0, 0, 6, 70).box(metal, 10.9, 0, 12.9, 60).box(IND, -5, -5, 20, 75).layout
