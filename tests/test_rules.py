"""Layout rule tests."""

import json
import math
import os
import pathlib
import re
import subprocess
import sys

import klayout.db as db
import pytest

import rules_layouts as L

ROOT = pathlib.Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "layout" / "rules.py"
KIT_DRC = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/tech/drc"


# ------------------------------------------------------------------ helpers

def write_gds(case, path, top="TOP", extra_top=None):
    ly = db.Layout()
    ly.dbu = 0.001
    cells = {top: ly.create_cell(top)}
    for name in case["cells"]:
        cells[name] = ly.create_cell(name)

    def put(cell, shapes):
        for lname, x1, y1, x2, y2 in shapes:
            li = ly.layer(*L.LAYERS[lname])
            cell.shapes(li).insert(db.DBox(x1, y1, x2, y2))

    put(cells[top], case["shapes"])
    for name, shapes in case["cells"].items():
        put(cells[name], shapes)
    for name, dx, dy in case["insts"]:
        cells[top].insert(db.DCellInstArray(cells[name].cell_index(), db.DTrans(dx, dy)))
    if extra_top:
        other = ly.create_cell(extra_top)
        put(other, L.nplus(0, 0))
    ly.write(str(path))
    return path


def run(*args):
    p = subprocess.run([sys.executable, str(SCRIPT), *map(str, args)],
                       capture_output=True, text=True, timeout=300)
    return p.returncode, p.stdout, p.stderr


def figures(stdout):
    """name = number lines of the output (the last file's, for one-file runs)."""
    out = {}
    for line in stdout.splitlines():
        m = re.fullmatch(r"(\w[\w.]*) = (\S+)", line.strip())
        if m:
            out[m.group(1)] = float(m.group(2))
    return out


def check(tmp_path, case, name="t.gds"):
    path = write_gds(case, tmp_path / name)
    rc, out, err = run(path)
    return rc, figures(out), out, err


def assert_pass(rc, fig, out):
    assert rc == 0, out
    assert fig["lub_violations"] == 0 and fig["wide_space_violations"] == 0, out
    assert re.search(r"^PASS ", out, re.M), out


def assert_no_pass(out):
    assert not re.search(r"^PASS ", out, re.M), out
    assert "lub_violations" not in out and "wide_space_violations" not in out, out


# ------------------------------------------------------------------ both rules met

def test_legal_layout_passes_both_rules(tmp_path):
    rc, fig, out, err = check(tmp_path, L.LEGAL)
    assert_pass(rc, fig, out)
    assert fig["lub_nplus_shapes"] == 3          # the N+ inside the NWell does not count
    assert fig["lub_ties"] == 1                  # nor does the P+ inside it
    assert fig["lub_worst_distance_um"] == pytest.approx(20.0, abs=0.01)
    assert fig["wide_space_worst_shortfall_um"] == 0
    assert "rules: LU.b" in err and "rules: M1.e" in err    # progress on stderr


# ------------------------------------------------------------------ LU.b

def test_lub_nplus_25um_from_only_tie_fails(tmp_path):
    rc, fig, out, _ = check(tmp_path, L.LUB_25)
    assert rc == 1
    assert fig["lub_violations"] == 1
    assert fig["lub_worst_distance_um"] == pytest.approx(26.0, abs=0.01)
    assert fig["wide_space_violations"] == 0
    m = re.search(r"^violation LU\.b at \(([-\d.]+), ([-\d.]+)\) um", out, re.M)
    assert m and 21.0 <= float(m.group(1)) <= 27.0 and 0 <= float(m.group(2)) <= 1.0, out
    assert re.search(r"^FAIL ", out, re.M)


def test_lub_exactly_20um_passes_and_20_01_fails(tmp_path):
    rc, fig, out, _ = check(tmp_path, L.LUB_20)
    assert_pass(rc, fig, out)
    assert fig["lub_worst_distance_um"] == pytest.approx(20.0, abs=0.006)
    rc, fig, out, _ = check(tmp_path, L.LUB_20_01)
    assert rc == 1 and fig["lub_violations"] == 1, out
    assert fig["lub_worst_distance_um"] == pytest.approx(20.01, abs=0.006)


def test_lub_distance_is_euclidean(tmp_path):
    rc, fig, out, _ = check(tmp_path, L.LUB_DIAG_FAIL)
    assert rc == 1 and fig["lub_violations"] == 1, out
    assert fig["lub_worst_distance_um"] == pytest.approx(15 * math.sqrt(2), abs=0.01)
    rc, fig, out, _ = check(tmp_path, L.LUB_DIAG_PASS)
    assert_pass(rc, fig, out)
    assert fig["lub_worst_distance_um"] == pytest.approx(14 * math.sqrt(2), abs=0.01)


def test_lub_every_part_of_the_nplus_counts(tmp_path):
    rc, fig, out, _ = check(tmp_path, L.LUB_STRIP)
    assert rc == 1 and fig["lub_violations"] == 1, out
    assert fig["lub_deck_style_violations"] == 0      # the deck's whole-shape reading misses it
    assert fig["lub_worst_distance_um"] == pytest.approx(30.0, abs=0.01)


def test_lub_pplus_in_nwell_is_no_tie(tmp_path):
    rc, fig, out, _ = check(tmp_path, L.LUB_TIE_IN_NWELL)
    assert rc == 1, out
    assert fig["lub_ties"] == 0 and fig["lub_violations"] == 1
    assert math.isinf(fig["lub_worst_distance_um"])


def test_lub_blocked_activ_is_no_nplus_in_substrate(tmp_path):
    rc, fig, out, _ = check(tmp_path, L.LUB_BLOCKED)
    assert_pass(rc, fig, out)
    assert fig["lub_nplus_shapes"] == 0
    assert math.isnan(fig["lub_worst_distance_um"])


@pytest.mark.parametrize("order", [0, 1])
def test_lub_worst_is_the_same_in_both_orders(tmp_path, order):
    rc, fig, out, _ = check(tmp_path, L.lub_two(order))
    assert rc == 1 and fig["lub_violations"] == 2, out
    assert fig["lub_worst_distance_um"] == pytest.approx(30.0, abs=0.01)


@pytest.mark.parametrize("dx, fails", [(26.0, True), (10.0, False)])
def test_lub_sees_shapes_in_child_cells(tmp_path, dx, fails):
    rc, fig, out, _ = check(tmp_path, L.lub_hier(dx))
    assert fig["lub_violations"] == (1 if fails else 0), out
    assert rc == (1 if fails else 0)


# ------------------------------------------------------------------ wide-line space

SPACE_CASES = [
    # (case, rule that fires or None, its smallest space)
    ("M1_WIDE_020", "M1.e", 0.20),
    ("M1_WIDE_022", None, None),
    ("M1_WIDE_0219", "M1.e", 0.219),
    ("M1_NARROW_018", None, None),
    ("M1_W030_020", None, None),
    ("M1_W031_020", "M1.e", 0.20),
    ("M1_RUN1_020", None, None),
    ("M1_RUN101_020", "M1.e", 0.20),
    ("M1_BOTH_WIDE_020", "M1.e", 0.20),
    ("M1_PIN_ONLY", None, None),
    ("M3_WIDE_022", "M3.e", 0.22),
    ("M3_WIDE_024", None, None),
    ("M3_W039_022", None, None),
    ("M1_12_05", "M1.f", 0.50),
    ("M1_12_06", None, None),
    ("M1_12_RUN10_05", None, None),
    ("M1_W10_05", None, None),
    ("M4_12_05", "M4.f", 0.50),
    ("TM2_4", "TM2.bR", 4.0),
    ("TM2_5", None, None),
    ("TM2_W5_4", None, None),
    ("TM2_RUN50_4", None, None),
    ("TM2_IND_4", None, None),
]


@pytest.mark.parametrize("name, rule, space", SPACE_CASES, ids=[c[0] for c in SPACE_CASES])
def test_wide_space_classes_and_edges(tmp_path, name, rule, space):
    rc, fig, out, _ = check(tmp_path, getattr(L, name))
    assert fig["lub_violations"] == 0, out
    if rule is None:
        assert_pass(rc, fig, out)
        return
    assert rc == 1, out
    assert fig["wide_space_violations"] == 1, out          # one gap, counted once
    assert fig[f"wide_space_{rule}_violations"] == 1
    assert fig[f"wide_space_{rule}_min_um"] == pytest.approx(space, abs=1e-6)
    required = {"M1.e": 0.22, "M3.e": 0.24, "M1.f": 0.6, "M4.f": 0.6, "TM2.bR": 5.0}[rule]
    assert fig["wide_space_worst_shortfall_um"] == pytest.approx(required - space, abs=1e-6)
    assert re.search(rf"^violation {re.escape(rule)} at \(", out, re.M), out
    assert re.search(r"^FAIL ", out, re.M)


@pytest.mark.parametrize("layer", ["Metal2", "Metal3", "Metal4", "Metal5"])
def test_wide_space_metal2_to_5(tmp_path, layer):
    n = layer[-1]
    rc, fig, out, _ = check(tmp_path, L.mn_wide(layer, 0.22))
    assert rc == 1 and fig[f"wide_space_M{n}.e_violations"] == 1, out
    rc, fig, out, _ = check(tmp_path, L.mn_wide(layer, 0.24))
    assert_pass(rc, fig, out)


@pytest.mark.parametrize("order", [0, 1])
def test_wide_space_worst_is_the_same_in_both_orders(tmp_path, order):
    rc, fig, out, _ = check(tmp_path, L.m1_two(order))
    assert rc == 1 and fig["wide_space_violations"] == 2, out
    assert fig["wide_space_worst_shortfall_um"] == pytest.approx(0.04, abs=1e-6)
    assert fig["wide_space_M1.e_min_um"] == pytest.approx(0.18, abs=1e-6)


# ------------------------------------------------------------------ files and cells

def test_missing_file_fails(tmp_path):
    rc, out, err = run(tmp_path / "nothere.gds")
    assert rc == 2
    assert "ERROR" in out and "no such file" in out
    assert_no_pass(out)


@pytest.mark.parametrize("content", [b"", b"this is no GDS at all\n" * 20,
                                     bytes(range(256)) * 8], ids=["empty", "text", "bytes"])
def test_garbled_file_fails(tmp_path, content):
    p = tmp_path / "garbled.gds"
    p.write_bytes(content)
    rc, out, err = run(p)
    assert rc == 2, out + err
    assert "ERROR" in out
    assert_no_pass(out)


def test_truncated_gds_fails(tmp_path):
    good = write_gds(L.LEGAL, tmp_path / "good.gds").read_bytes()
    p = tmp_path / "cut.gds"
    p.write_bytes(good[: len(good) // 2])
    rc, out, err = run(p)
    assert rc == 2, out + err
    assert_no_pass(out)


def test_top_cell_not_found_fails(tmp_path):
    p = write_gds(L.LEGAL, tmp_path / "t.gds")
    rc, out, _ = run("--top", "NOPE", p)
    assert rc == 2 and "not found" in out
    assert_no_pass(out)
    rc, out, _ = run(f"{p}:NOPE")
    assert rc == 2
    assert_no_pass(out)


def test_two_top_cells_need_a_name(tmp_path):
    p = write_gds(L.LUB_25, tmp_path / "t.gds", extra_top=L.TWO_TOPS_EXTRA_CELL)
    rc, out, _ = run(p)
    assert rc == 2 and "2 top cells" in out
    assert_no_pass(out)
    rc, out, _ = run("--top", "TOP", p)              # named: TOP fails LU.b at 26 um
    assert rc == 1 and figures(out)["lub_worst_distance_um"] == pytest.approx(26.0, abs=0.01)
    rc, out, _ = run(f"{p}:OTHER")                   # OTHER: one N+, no tie
    assert rc == 1 and figures(out)["lub_ties"] == 0


def test_layout_without_shapes_fails(tmp_path):
    p = write_gds(L.layout(), tmp_path / "empty.gds")
    rc, out, _ = run(p)
    assert rc == 2 and "nothing to check" in out
    assert_no_pass(out)


def test_several_files_in_one_call(tmp_path):
    good = write_gds(L.LEGAL, tmp_path / "good.gds")
    bad = write_gds(L.M1_WIDE_020, tmp_path / "bad.gds")
    rc, out, _ = run(good, good)
    assert rc == 0 and out.count("\nPASS ") == 2
    rc, out, _ = run(good, bad)
    assert rc == 1 and f"PASS {good}" in out and f"FAIL {bad}" in out
    rc, out, _ = run(good, tmp_path / "missing.gds", bad)
    assert rc == 2                                      # the worst outcome wins
    assert f"PASS {good}" in out and f"FAIL {bad}" in out and "ERROR" in out


# ------------------------------------------------------------------ the kit's own files

def _rules_module():
    import importlib.util
    spec = importlib.util.spec_from_file_location("bgr_layout_rules", SCRIPT)
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)
    return mod


def test_layers_and_values_match_the_kit():
    R = _rules_module()
    text = (KIT_DRC / "rule_decks/layers_def.drc").read_text()
    kit = {m.group(1): (int(m.group(2)), int(m.group(3)))
           for m in re.finditer(r"^(\w+) = get_polygons\((\d+), (\d+)\)", text, re.M)}
    ours = {"activ_drw": R.ACTIV, "nsd_block": R.NSD_BLOCK, "psd_drw": R.PSD, "nwell_drw": R.NWELL,
            "pwell_block": R.PWELL_BLOCK, "digisub_drw": R.DIGISUB, "ind_drw": R.IND,
            "metal1_drw": R.METAL1, "metal2_drw": R.METAL2, "metal3_drw": R.METAL3,
            "metal4_drw": R.METAL4, "metal5_drw": R.METAL5, "topmetal2_drw": R.TOPMETAL2}
    for name, ld in ours.items():
        assert kit[name] == ld, name
    vals = json.loads((KIT_DRC / "rule_decks/sg13g2_tech_default.json").read_text())["drc_rules"]
    assert R.LU_B_UM == vals["LU_b"]
    keys = {"M1.e": "M1_e", "M1.f": "M1_f", "TM2.bR": "TM2_bR"}
    for rule, _, _, w, run_, space, _ in R.WIDE_RULES:
        k = keys.get(rule, "Mn_e" if rule.endswith(".e") else "Mn_f")
        assert (w, run_, space) == (vals[k + "_w"], vals[k + "_cr"], vals[k]), rule
