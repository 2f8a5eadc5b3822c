#!/usr/bin/env python3
"""Layout rules LU.b and wide-line space, measured on a GDS."""

import argparse
import math
import os
import sys

import klayout.db as db

# ---- layers (layers_def.drc) ----
# only the drawing datatypes count, as in the kit's deck (not pins 8/2 or fillers 8/22)
ACTIV = (1, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
DIGISUB = (60, 0)
IND = (27, 0)
METAL1 = (8, 0)
METAL2 = (10, 0)
METAL3 = (30, 0)
METAL4 = (50, 0)
METAL5 = (67, 0)
TOPMETAL2 = (134, 0)

# ---- rule values (sg13g2_tech_default.json) ----
LU_B_UM = 20.0  # LU_b (feol/7_2_latchup.drc)
CIRCLE_POINTS = 256

# (rule, layer name, layer, wider than [um], run above [um], space [um], exclude layer or None)
# as the beol decks code them (5_16_metal1, 5_17_metaln, 5_25_topmetal2); TM2.bR is the deck's
# recommended rule, and TopMetal2 under IND is no wide line there
WIDE_RULES = [
    ("M1.e", "Metal1", METAL1, 0.30, 1.0, 0.22, None),
    ("M1.f", "Metal1", METAL1, 10.0, 10.0, 0.60, None),
]
for _n, _l in ((2, METAL2), (3, METAL3), (4, METAL4), (5, METAL5)):
    WIDE_RULES.append((f"M{_n}.e", f"Metal{_n}", _l, 0.39, 1.0, 0.24, None))
    WIDE_RULES.append((f"M{_n}.f", f"Metal{_n}", _l, 10.0, 10.0, 0.60, None))
WIDE_RULES.append(("TM2.bR", "TopMetal2", TOPMETAL2, 5.0, 50.0, 5.0, IND))


class CheckError(Exception):
    """The file cannot be checked: reported as ERROR, exit code 2."""


def progress(msg):
    print(f"rules: {msg}", file=sys.stderr, flush=True)


def to_dbu(value_um, dbu, what):
    """A rule value in database units; it must lie on the grid, or the check cannot be exact."""
    n = value_um / dbu
    if abs(n - round(n)) > 1e-6:
        raise CheckError(f"{what} = {value_um} um is not a multiple of the database unit {dbu} um")
    return int(round(n))


def fmt(x):
    if isinstance(x, float) and (math.isinf(x) or math.isnan(x)):
        return str(x)
    return f"{x:.3f}"


# ---------------------------------------------------------------- reading
def load(path, top_name):
    """Read a layout; return (layout, top cell). Raise CheckError when that cannot be done."""
    if not os.path.isfile(path):
        raise CheckError(f"no such file: {path}")
    layout = db.Layout()
    try:
        layout.read(path)
    except Exception as e:  # klayout raises RuntimeError on a garbled or unknown stream
        raise CheckError(f"cannot read {path}: {str(e).strip()}") from None
    if layout.cells() == 0:
        raise CheckError(f"{path} holds no cell")
    if top_name:
        top = layout.cell(top_name)
        if top is None:
            raise CheckError(f"top cell {top_name!r} not found in {path}")
    else:
        tops = list(layout.top_cells())
        if len(tops) != 1:
            names = ", ".join(c.name for c in tops[:10]) + (" ..." if len(tops) > 10 else "")
            raise CheckError(f"{path} has {len(tops)} top cells ({names}): name one with --top or FILE:CELL")
        top = tops[0]
    if top.bbox().empty():
        raise CheckError(f"top cell {top.name!r} of {path} has no shapes: nothing to check")
    return layout, top


def region(layout, top, ld):
    """All shapes of one layer/datatype under top, flattened into top's coordinates (merged)."""
    li = layout.find_layer(ld[0], ld[1])
    if li is None:
        return db.Region()
    r = db.Region(top.begin_shapes_rec(li))
    r.merge()
    return r


# ---------------------------------------------------------------- LU.b
def circle(r_dbu, npoints=CIRCLE_POINTS):
    """An npoints-gon inscribed in the circle of radius r_dbu (vertices rounded inwards).

    A growth by it never covers a point farther than r_dbu. At 256 points it is exact along the
    axes and at 45 degrees, and at most 1.5 nm short elsewhere."""
    pts = []
    for k in range(npoints):
        a = 2.0 * math.pi * k / npoints
        pts.append(db.Point(int(r_dbu * math.cos(a)), int(r_dbu * math.sin(a))))  # int(): towards 0
    return db.Polygon(pts)


def near_ties(ties, reg, r_dbu):
    """The ties that can lie within r_dbu of reg (they touch a box of reg enlarged by r_dbu)."""
    boxes = db.Region()
    for p in reg.each():
        boxes.insert(p.bbox().enlarged(r_dbu, r_dbu))
    return ties.interacting(boxes)


def uncovered(reg, ties, r_dbu):
    """The part of reg farther than r_dbu from every tie (Euclidean, to the 256-gon's accuracy).

    A coarse 32-gon growth (inside the circle too, so whatever it covers is truly within r_dbu)
    settles most of reg cheaply; what it leaves is tried against the 256-gon growth of the ties
    near it only."""
    if r_dbu <= 0:
        return (reg - ties).merged()
    rest = reg - ties.minkowski_sum(circle(r_dbu, 32))
    if rest.is_empty():
        return rest
    return (rest - near_ties(ties, rest, r_dbu).minkowski_sum(circle(r_dbu))).merged()


def check_lub(layout, top):
    """LU.b as the deck derives its layers: N+ Activ in the p-substrate (nact_fet) against P+
    Activ there (ptap), at a Euclidean distance."""
    dbu = layout.dbu
    activ = region(layout, top, ACTIV)
    psd = region(layout, top, PSD)
    nsd_block = region(layout, top, NSD_BLOCK)
    nwell = region(layout, top, NWELL)
    pwell_block = region(layout, top, PWELL_BLOCK)
    digisub = region(layout, top, DIGISUB)

    chip = db.Region(top.bbox())
    one_nm = max(1, int(round(0.001 / dbu)))
    digisub_gap = digisub - digisub.sized(-one_nm)
    pwell = chip - pwell_block - nwell - digisub_gap
    nactiv = activ - (psd + nsd_block)
    pactiv = activ & psd
    ptap = (pactiv & pwell).merged()
    nact = (nactiv & pwell).merged()
    progress(f"LU.b: {nact.count()} N+ area(s) outside a well, {ptap.count()} substrate tie(s)")

    res = {"nplus": nact.count(), "ties": ptap.count(), "violations": [], "deck_style": 0}
    if nact.is_empty():
        res["worst"] = float("nan")
        return res
    if ptap.is_empty():
        res["worst"] = float("inf")
        res["deck_style"] = nact.count()
        for p in nact.each():
            res["violations"].append((p.bbox(), "no substrate tie in the layout"))
        return res

    limit = to_dbu(LU_B_UM, dbu, "LU.b distance")
    outside = uncovered(nact, ptap, limit)
    # the deck's reading: whole N+ shapes of which no part is within the limit
    # Printed for information only. The verdict counts every piece of N+ beyond the limit, as the
    # rule's words say ("any portion of N+Activ"), while the deck's code grows the ties in 0.5 um
    # octagon steps and flags only shapes with no part near a tie.
    res["deck_style"] = nact.not_interacting(nact - outside).count()
    for p in outside.each():
        res["violations"].append((p.bbox(), f"N+ beyond {LU_B_UM:g} um of every substrate tie"))

    # Worst distance: the smallest radius whose grown ties cover all N+, by bisection to 5 nm.
    # Invariant: every N+ point is within hi of a tie, and the points farther than lo are in rest;
    # so only rest and the ties within hi of it (ties touching its boxes enlarged by hi) matter.
    if outside.is_empty():
        lo, hi, rest = 0, limit, nact
    else:
        lo, rest = limit, outside
        box = nact.bbox() + ptap.bbox()
        hi = int(math.ceil(math.hypot(box.width(), box.height()))) + 1
        if not uncovered(rest, ptap, hi).is_empty():  # cannot happen with ties; never pass silently
            raise CheckError("LU.b: could not bound the N+ to tie distance")
    tol = max(1, int(round(0.005 / dbu)))
    n = 0
    while hi - lo > tol:
        mid = (lo + hi) // 2
        left = uncovered(rest, near_ties(ptap, rest, hi), mid)
        if left.is_empty():
            hi = mid
        else:
            lo, rest = mid, left
        n += 1
    progress(f"LU.b: worst distance bracketed in {n} steps")
    res["worst"] = hi * dbu
    return res


# ---------------------------------------------------------------- wide-line space
def edge_key(e):
    a, b = (e.p1.x, e.p1.y), (e.p2.x, e.p2.y)
    return (a, b) if a <= b else (b, a)


def check_wide(layout, top):
    """Wide-line space as the deck codes it: a wide line is the metal left after an opening by
    w/2 (a line exactly w wide is not wide), the parallel run must exceed the value by at least
    one database unit, and a space strictly below the value is a violation."""
    dbu = layout.dbu
    cache = {}

    def reg(ld):
        if ld not in cache:
            cache[ld] = region(layout, top, ld)
        return cache[ld]

    results = []  # (rule, description, required um, [(distance um, edge pair)])
    for rule, lname, ld, w, run, space, excl in WIDE_RULES:
        metal = reg(ld)
        if metal.is_empty():
            progress(f"{rule}: no {lname} shapes")
            results.append((rule, lname, space, []))
            continue
        half = to_dbu(w / 2.0, dbu, f"{rule} half width")
        d = to_dbu(space, dbu, f"{rule} space")
        min_proj = to_dbu(run, dbu, f"{rule} run") + 1  # run strictly above the value
        src = metal - reg(excl) if excl else metal
        wide = src.sized(-half).sized(half)
        found = []
        if not wide.is_empty():
            # run without shielding and count each gap once
            # The deck keeps KLayout's default shielding, so the metal's own edges shield the wide
            # region on it and a wide line beside another wide line goes unflagged (checked with
            # the kit's run_drc.py on two 0.35 um Metal1 lines 0.20 um apart). A gap that breaks
            # two rules counts once under each.
            eps = metal.separation_check(wide, d, False, db.Metrics.Euclidian, None,
                                         min_proj, None, False)
            seen = set()
            for ep in eps.each():
                key = tuple(sorted((edge_key(ep.first), edge_key(ep.second))))
                if key in seen:
                    continue
                seen.add(key)
                found.append((ep.distance() * dbu, ep))
        found.sort(key=lambda t: (t[0], t[1].bbox().center().x, t[1].bbox().center().y))
        progress(f"{rule}: {lname} {metal.count()} shape(s), {wide.count()} wider than {w:g} um, "
                 f"{len(found)} space(s) below {space:g} um over a run above {run:g} um")
        results.append((rule, f"{lname} line wider than {w:g} um, run above {run:g} um", space, found))
    return results


# ---------------------------------------------------------------- one file
def check_file(path, top_name, max_list):
    """Print the report of one file; return 0 (pass), 1 (rule fails) or 2 (cannot check)."""
    progress(f"reading {path}")
    try:
        layout, top = load(path, top_name)
        progress(f"{path}: top cell {top.name}, dbu {layout.dbu:g} um, extent {top.dbbox()}")
        lub = check_lub(layout, top)
        wide = check_wide(layout, top)
    except CheckError as e:
        print(f"ERROR {path}: {e}", flush=True)
        progress(f"ERROR {path}: {e}")
        return 2
    except Exception as e:  # anything unexpected is an error too, never a pass
        print(f"ERROR {path}: {type(e).__name__}: {e}", flush=True)
        progress(f"ERROR {path}: {type(e).__name__}: {e}")
        return 2

    dbu = layout.dbu
    out = [f"== {path} (top {top.name}, dbu {dbu:g} um)"]
    out.append(f"lub_nplus_shapes = {lub['nplus']}")
    out.append(f"lub_ties = {lub['ties']}")
    out.append(f"lub_violations = {len(lub['violations'])}")
    out.append(f"lub_worst_distance_um = {fmt(lub['worst'])}")
    out.append(f"lub_deck_style_violations = {lub['deck_style']}")

    total = sum(len(f) for _, _, _, f in wide)
    shortfall = 0.0
    for _, _, req, found in wide:
        for dist, _ in found:
            shortfall = max(shortfall, req - dist)
    out.append(f"wide_space_violations = {total}")
    out.append(f"wide_space_worst_shortfall_um = {fmt(shortfall)}")
    for rule, _, _, found in wide:
        if found:
            out.append(f"wide_space_{rule}_violations = {len(found)}")
            out.append(f"wide_space_{rule}_min_um = {fmt(found[0][0])}")

    listed = 0
    for box, why in lub["violations"]:
        if max_list and listed >= max_list:
            break
        b = box.to_dtype(dbu)
        c = b.center()
        out.append(f"violation LU.b at ({c.x:.3f}, {c.y:.3f}) um: {why}; piece "
                   f"({b.left:.3f}, {b.bottom:.3f})-({b.right:.3f}, {b.top:.3f})")
        listed += 1
    for rule, what, req, found in wide:
        for dist, ep in found:
            if max_list and listed >= max_list:
                break
            c = ep.bbox().to_dtype(dbu).center()
            out.append(f"violation {rule} at ({c.x:.3f}, {c.y:.3f}) um: space {dist:.3f} um "
                       f"< {req:g} um beside a {what}")
            listed += 1
    nviol = len(lub["violations"]) + total
    if listed < nviol:
        out.append(f"... {nviol - listed} more violation(s) not listed (--max-list {max_list})")
    ok = nviol == 0
    out.append(f"{'PASS' if ok else 'FAIL'} {path}")
    print("\n".join(out), flush=True)
    progress(f"{'PASS' if ok else 'FAIL'} {path}: LU.b {len(lub['violations'])}, wide space {total}")
    return 0 if ok else 1


def split_arg(arg, top_default):
    """FILE or FILE:CELL (the colon form only when FILE itself is not an existing path)."""
    if not os.path.exists(arg) and ":" in arg:
        path, cell = arg.rsplit(":", 1)
        if cell:
            return path, cell
    return arg, top_default


def main(argv=None):
    ap = argparse.ArgumentParser(description="Measure LU.b and the wide-line space rules on GDS files.")
    ap.add_argument("files", nargs="+", help="GDS file(s); FILE:CELL names the top cell of that file")
    ap.add_argument("--top", default=None, help="top cell for every file (default: the single top cell)")
    ap.add_argument("--max-list", type=int, default=0, help="list at most N violations per file (0: all)")
    args = ap.parse_args(argv)
    worst = 0
    for arg in args.files:
        path, cell = split_arg(arg, args.top)
        worst = max(worst, check_file(path, cell, args.max_list))
    if len(args.files) > 1:
        print(f"files = {len(args.files)}")
    progress("done" if worst == 0 else f"done, exit {worst}")
    return worst


if __name__ == "__main__":
    sys.exit(main())
