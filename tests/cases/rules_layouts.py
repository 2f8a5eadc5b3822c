"""Tiny layouts for the layout rule tests."""

# the kit's GDS layer and datatype of each name (layers_def.drc)
LAYERS = {
    "Activ": (1, 0),
    "nSD.block": (7, 21),
    "Metal1": (8, 0),
    "Metal1.pin": (8, 2),
    "Metal2": (10, 0),
    "pSD": (14, 0),
    "IND": (27, 0),
    "Metal3": (30, 0),
    "NWell": (31, 0),
    "PWell.block": (46, 21),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
    "TopMetal2": (134, 0),
}


def layout(*shape_lists, cells=None, insts=None):
    """Boxes (layer name, x1, y1, x2, y2) in um in the top cell TOP, with optional child cells
    {name: boxes} placed in TOP as (cell name, dx, dy)."""
    shapes = [s for lst in shape_lists for s in lst]
    return {"shapes": shapes, "cells": cells or {}, "insts": insts or []}


# ---------------------------------------------------------------- LU.b pieces
def tie(x, y, w=1.0, h=1.0):
    """A substrate tie: P+ Activ (Activ under pSD) in the p-substrate, Activ box (x, y, w, h)."""
    return [("Activ", x, y, x + w, y + h), ("pSD", x - 0.2, y - 0.2, x + w + 0.2, y + h + 0.2)]


def nplus(x, y, w=1.0, h=1.0):
    """N+ Activ (Activ without pSD) in the p-substrate."""
    return [("Activ", x, y, x + w, y + h)]


def nwell(x1, y1, x2, y2):
    return [("NWell", x1, y1, x2, y2)]


# ---------------------------------------------------------------- wide-line pieces
def pair(layer, width, gap, run, other_width=None, length=None, x=0.0, y=0.0):
    """A line `width` wide and `length` long (default: run) and, at `gap` to its right, a
    neighbour `other_width` wide (default 0.2, or 2.0 on TopMetal2) running alongside for `run`."""
    length = run if length is None else length
    if other_width is None:
        other_width = 2.0 if layer == "TopMetal2" else 0.2
    x2 = x + width + gap
    return [(layer, x, y, x + width, y + length),
            (layer, x2, y, x2 + other_width, y + run)]


# ---------------------------------------------------------------- the layouts
# Both rules met: ties within 20 um of all N+, N+ in an NWell far away (not counted), wide lines
# of every class at exactly their space, narrow Metal1 lines at the plain 0.18 um space.
LEGAL = layout(
    tie(0, 0), nplus(5, 0), nplus(19, 0, w=2.0),                       # farthest N+ point 20.0 um
    nplus(0, 14, w=14, h=1),                                           # 14..15 above: within 20
    nwell(60, -5, 90, 20), nplus(70, 0), tie(80, 0),                   # all inside the NWell
    pair("Metal1", 0.35, 0.22, 2.0, y=30),
    pair("Metal1", 0.20, 0.18, 2.0, y=35),
    pair("Metal3", 0.40, 0.24, 2.0, y=40),
    pair("Metal2", 12.0, 0.60, 12.0, other_width=12.0, y=45),
    pair("TopMetal2", 6.0, 5.0, 60.0, y=70),
)

# LU.b: N+ 25 um from the only tie (nearest edge 25 um, farthest point 26 um).
LUB_25 = layout(tie(0, 0), nplus(26, 0))
# LU.b edges: farthest N+ point exactly 20 um from the tie passes, 20.01 um fails.
LUB_20 = layout(tie(0, 0), nplus(19, 0, w=2.0))
LUB_20_01 = layout(tie(0, 0), nplus(19, 0, w=2.01))
# Diagonal: farthest corner 15*sqrt(2) = 21.21 um away (a square growth would pass it), and
# 14*sqrt(2) = 19.80 um (passes).
LUB_DIAG_FAIL = layout(tie(0, 0), nplus(15, 15))
LUB_DIAG_PASS = layout(tie(0, 0), nplus(14, 14))
# Every part counts: a strip from 10 um to 30 um; the kit's deck code (not_interacting) lets it pass.
LUB_STRIP = layout(tie(0, 0), nplus(11, 0, w=20.0))
# A P+ Activ inside an NWell is no substrate tie: the N+ outside has no tie at all.
LUB_TIE_IN_NWELL = layout(nwell(-2, -2, 3, 3), tie(0, 0), nplus(5, 0))
# N+ under nSD.block is no N+ Activ; N+ under PWell.block is not in the p-substrate.
LUB_BLOCKED = layout(tie(0, 0), nplus(40, 0), [("nSD.block", 39, -1, 42, 2)],
                     nplus(60, 0), [("PWell.block", 59, -1, 62, 2)])


def lub_two(order):
    """Two violations, 22 um and 30 um (farthest points), in either order of drawing."""
    a, b = nplus(22, 0), nplus(-30, 0)
    return layout(tie(0, 0), *((a, b) if order == 0 else (b, a)))


# Hierarchy: the N+ sits in a child cell placed 26 um (fails) or 10 um (passes) from the tie.
def lub_hier(dx):
    return layout(tie(0, 0), cells={"NCELL": nplus(0, 0)}, insts=[("NCELL", dx, 0)])


# Wide-line space, each class: (layout, rule that must fire or None)
M1_WIDE_020 = layout(pair("Metal1", 0.35, 0.20, 2.0))       # M1.e fails
M1_WIDE_022 = layout(pair("Metal1", 0.35, 0.22, 2.0))       # passes at exactly 0.22
M1_WIDE_0219 = layout(pair("Metal1", 0.35, 0.219, 2.0))     # fails by 1 nm
M1_NARROW_018 = layout(pair("Metal1", 0.20, 0.18, 2.0))     # not wide: passes this rule
M1_W030_020 = layout(pair("Metal1", 0.30, 0.20, 2.0))       # exactly 0.30 is not wider: passes
M1_W031_020 = layout(pair("Metal1", 0.31, 0.20, 2.0))       # fails
M1_RUN1_020 = layout(pair("Metal1", 0.35, 0.20, 1.0))       # run exactly 1.0 is not above: passes
M1_RUN101_020 = layout(pair("Metal1", 0.35, 0.20, 1.01))    # fails
M1_BOTH_WIDE_020 = layout(pair("Metal1", 0.35, 0.20, 2.0, other_width=0.35))  # one violation
M1_PIN_ONLY = layout(pair("Metal1.pin", 0.35, 0.20, 2.0))   # pins are not Metal1 drawing
M3_WIDE_022 = layout(pair("Metal3", 0.40, 0.22, 2.0))       # M3.e fails
M3_WIDE_024 = layout(pair("Metal3", 0.40, 0.24, 2.0))       # passes
M3_W039_022 = layout(pair("Metal3", 0.39, 0.22, 2.0))       # not wide: passes
M1_12_05 = layout(pair("Metal1", 12.0, 0.5, 12.0, other_width=12.0))   # M1.f fails
M1_12_06 = layout(pair("Metal1", 12.0, 0.6, 12.0, other_width=12.0))   # passes
M1_12_RUN10_05 = layout(pair("Metal1", 12.0, 0.5, 10.0, other_width=12.0))  # run 10: passes
M1_W10_05 = layout(pair("Metal1", 10.0, 0.5, 12.0, other_width=10.0))  # width 10: passes
M4_12_05 = layout(pair("Metal4", 12.0, 0.5, 12.0, other_width=12.0))   # M4.f fails
TM2_4 = layout(pair("TopMetal2", 6.0, 4.0, 60.0))           # TM2.bR fails
TM2_5 = layout(pair("TopMetal2", 6.0, 5.0, 60.0))           # passes
TM2_W5_4 = layout(pair("TopMetal2", 5.0, 4.0, 60.0))        # 5.0 is not wider: passes
TM2_RUN50_4 = layout(pair("TopMetal2", 6.0, 4.0, 50.0))     # run 50 is not above: passes
TM2_IND_4 = layout(pair("TopMetal2", 6.0, 4.0, 60.0), [("IND", -1, -1, 15, 61)])  # inductor: passes


def mn_wide(layer, gap):
    """Metal2..5 line 0.40 wide with a neighbour at gap over 2 um."""
    return layout(pair(layer, 0.40, gap, 2.0))


def m1_two(order):
    """Two M1.e violations, 0.20 um and 0.18 um, in either order of drawing."""
    a = pair("Metal1", 0.35, 0.20, 2.0)
    b = pair("Metal1", 0.35, 0.18, 2.0, y=10.0)
    return layout(*((a, b) if order == 0 else (b, a)))


# Two top cells (the tool must be told which one)
TWO_TOPS_EXTRA_CELL = "OTHER"
