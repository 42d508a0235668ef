import importlib.util
import pathlib
import subprocess
import sys

import klayout.db as db
import pytest

SCRIPT = pathlib.Path(__file__).resolve().parent.parent / "layout" / "rules.py"
spec = importlib.util.spec_from_file_location("rules", SCRIPT)
rules = importlib.util.module_from_spec(spec)
spec.loader.exec_module(rules)

ACTIV, PSD, NSD_BLOCK, NWELL, IND = (1, 0), (14, 0), (7, 21), (31, 0), (27, 0)
METAL1, METAL2, METAL5, TOPMETAL2 = (8, 0), (10, 0), (67, 0), (134, 0)


def gds(tmp_path, shapes, cells=("top",), name="case.gds"):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(cells[0])
    for extra in cells[1:]:
        layout.create_cell(extra)
    for layer, box in shapes:
        top.shapes(layout.layer(*layer)).insert(db.DBox(*box))
    path = tmp_path / name
    layout.write(str(path))
    return str(path)


def run(capsys, path, *options):
    code = rules.main([path, *options])
    captured = capsys.readouterr()
    return code, captured.out, captured.err


def line(out, rule):
    return next(text for text in out.splitlines() if text.startswith(rule + ":"))


def findings(out, rule):
    return [text.strip() for text in out.splitlines() if text.strip().startswith(rule + " at")]


def reached(out):
    [finding] = findings(out, "LU.b")
    return float(finding.split("N+ reaches ")[1].split()[0])


def spot(out):
    [finding] = findings(out, "LU.b")
    x, y = finding.split("(")[1].split(")")[0].split(", ")
    return float(x), float(y)


def tie(x, y, size=1.0):
    return [(ACTIV, (x, y, x + size, y + size)), (PSD, (x - 0.2, y - 0.2, x + size + 0.2, y + size + 0.2))]


def nplus(x, y, width=1.0, height=1.0):
    return [(ACTIV, (x, y, x + width, y + height))]


# Clean layout

def test_clean_layout_passes_every_rule(capsys, tmp_path):
    shapes = tie(0, 0) + nplus(5, 0, 2, 1)
    shapes += [(METAL1, (0, 5, 0.4, 10)), (METAL1, (0.7, 5, 0.9, 10))]
    shapes += [(METAL2, (0, 5, 0.5, 10)), (METAL2, (0.8, 5, 1.0, 10))]
    code, out, _ = run(capsys, gds(tmp_path, shapes))

    assert code == 0
    assert line(out, "LU.b") == "LU.b: 0 violations (1 N+ area, 1 tie)"
    assert line(out, "M1.e") == "M1.e: 0 violations (1 Metal1 part wider than 0.3 um)"
    names = [name for name, *_ in rules.WIDE_RULES]
    assert names == ["M1.e", "M1.f", "M2.e", "M2.f", "M3.e", "M3.f", "M4.e", "M4.f", "M5.e", "M5.f", "TM2.bR"]
    for name in ["LU.b"] + names:
        assert "0 violations" in line(out, name)


def test_command_line_exit_codes(tmp_path):
    clean = gds(tmp_path, tie(0, 0) + nplus(5, 0), name="clean.gds")
    failing = gds(tmp_path, tie(0, 0) + nplus(30, 0), name="failing.gds")
    results = [subprocess.run([sys.executable, str(SCRIPT), path], capture_output=True, text=True)
               for path in (clean, failing, str(tmp_path / "absent.gds"))]

    assert [result.returncode for result in results] == [0, 1, 2]
    assert "LU.b: 1 violation" in results[1].stdout
    assert "error" in results[2].stderr


# LU.b

@pytest.mark.parametrize("gap, violations", [(19.5, 0), (20.5, 1)])
def test_tie_reach_along_an_axis(capsys, tmp_path, gap, violations):
    # The far side of the N+ area is gap um from the tie's right edge
    shapes = tie(0, 0) + nplus(gap, 0)
    code, out, _ = run(capsys, gds(tmp_path, shapes))

    assert code == violations
    assert line(out, "LU.b").startswith(f"LU.b: {violations} violation")
    if violations:
        assert spot(out)[0] == pytest.approx(gap + 1, abs=0.002)
        assert findings(out, "LU.b")[0].endswith(f"N+ reaches {gap:.3f} um from the nearest substrate tie")


@pytest.mark.parametrize("dx, dy, violations", [(14.0, 14.0, 0), (14.5, 14.5, 1), (18.1, 7.5, 0), (19.0, 7.9, 1)])
def test_tie_reach_is_euclidean(capsys, tmp_path, dx, dy, violations):
    # The far N+ corner is dx and dy um from the tie's corner (19.80, 20.51, 19.59 and 20.58 um)
    shapes = tie(0, 0) + nplus(dx, dy)
    code, out, _ = run(capsys, gds(tmp_path, shapes))

    assert code == violations
    if violations:
        assert reached(out) == pytest.approx((dx ** 2 + dy ** 2) ** 0.5, abs=0.003)


@pytest.mark.parametrize("gap, violations", [(19.5, 0), (20.5, 1)])
def test_tie_reach_beside_a_long_tie(capsys, tmp_path, gap, violations):
    # The N+ area faces the middle of a 60 um tie strip, far from its corners
    shapes = [(ACTIV, (0, 0, 1, 60)), (PSD, (-0.2, -0.2, 1.2, 60.2))] + nplus(gap, 29.5)
    code, out, _ = run(capsys, gds(tmp_path, shapes))

    assert code == violations
    assert line(out, "LU.b").startswith(f"LU.b: {violations} violation")


@pytest.mark.parametrize("left, right", [(20.3, 25.0), (25.0, 20.3)])
def test_nearest_of_two_ties_counts(capsys, tmp_path, left, right):
    # A 1 um N+ square with ties left and right um beyond its sides, so its worst point is 21.3 um away
    shapes = tie(-left - 1, 0) + tie(1 + right, 0) + nplus(0, 0)
    code, out, _ = run(capsys, gds(tmp_path, shapes))

    assert code == 1
    assert line(out, "LU.b") == "LU.b: 1 violation (1 N+ area, 2 ties)"
    assert spot(out)[0] == pytest.approx(1.0 if left < right else 0.0, abs=0.002)
    assert reached(out) == pytest.approx(21.3, abs=0.003)


def test_area_without_any_tie_fails(capsys, tmp_path):
    code, out, _ = run(capsys, gds(tmp_path, nplus(0, 0) + nplus(5, 0)))

    assert code == 1
    assert line(out, "LU.b") == "LU.b: 2 violations (2 N+ areas, 0 ties)"
    assert all("no substrate tie" in text for text in findings(out, "LU.b"))


def test_p_activ_in_nwell_is_no_tie(capsys, tmp_path):
    shapes = nplus(0, 0) + tie(5, 0) + [(NWELL, (4, -1, 7, 2))]
    code, out, _ = run(capsys, gds(tmp_path, shapes))

    assert code == 1
    assert line(out, "LU.b") == "LU.b: 1 violation (1 N+ area, 0 ties)"


def test_activ_in_nwell_or_under_nsd_block_is_no_n_plus(capsys, tmp_path):
    shapes = nplus(0, 0) + [(NWELL, (-1, -1, 2, 2))]
    shapes += nplus(10, 0) + [(NSD_BLOCK, (9.5, -0.5, 11.5, 1.5))]
    code, out, _ = run(capsys, gds(tmp_path, shapes))

    assert code == 0
    assert line(out, "LU.b") == "LU.b: 0 violations (0 N+ areas, 0 ties)"


def test_drawn_nsd_and_pwell_override_the_blocks(capsys, tmp_path):
    shapes = nplus(0, 0) + [(NSD_BLOCK, (-1, -1, 2, 2)), ((7, 0), (-0.5, -0.5, 1.5, 1.5))]
    shapes += nplus(10, 0) + [(NWELL, (9, -1, 12, 2)), ((46, 0), (9.5, -0.5, 11.5, 1.5))]
    code, out, _ = run(capsys, gds(tmp_path, shapes))

    assert code == 1
    assert line(out, "LU.b") == "LU.b: 2 violations (2 N+ areas, 0 ties)"


def test_tie_ring_leaves_its_centre_uncovered(capsys, tmp_path):
    # A 60 um ring of tie around an N+ area whose middle is 27 um from the ring
    ring = [(ACTIV, (0, 0, 60, 3)), (ACTIV, (0, 57, 60, 60)), (ACTIV, (0, 0, 3, 60)), (ACTIV, (57, 0, 60, 60))]
    shapes = ring + [(PSD, box) for _, box in ring] + nplus(25, 25, 10, 10)
    code, out, _ = run(capsys, gds(tmp_path, shapes))

    assert code == 1
    assert line(out, "LU.b") == "LU.b: 1 violation (1 N+ area, 1 tie)"
    assert spot(out) == pytest.approx((30.0, 30.0), abs=0.002)
    assert reached(out) == pytest.approx(27.0, abs=0.003)


# Wide-metal spacing

METAL_CLASSES = [
    ("M1.e", METAL1, 0.30, 0.22),
    ("M2.e", METAL2, 0.39, 0.24),
    ("M5.e", METAL5, 0.39, 0.24),
]


def pair(layer, width, space, run=5.0, neighbour=0.2, wide_left=True):
    """A line of the given width and a neighbour side by side, sharing run um."""
    left, right = (width, neighbour) if wide_left else (neighbour, width)
    return [(layer, (0, 0, left, 5.0)), (layer, (left + space, 0, left + space + right, run))]


@pytest.mark.parametrize("wide_left", [True, False])
@pytest.mark.parametrize("rule, layer, width, space", METAL_CLASSES)
def test_space_beside_a_wide_line(capsys, tmp_path, rule, layer, width, space, wide_left):
    under = gds(tmp_path, pair(layer, width + 0.01, space - 0.01, wide_left=wide_left), name="under.gds")
    over = gds(tmp_path, pair(layer, width + 0.01, space + 0.01, wide_left=wide_left), name="over.gds")

    code, out, _ = run(capsys, under)
    assert code == 1
    assert line(out, rule).startswith(f"{rule}: 1 violation")
    x = width + 0.01 + (space - 0.01) / 2 if wide_left else 0.2 + (space - 0.01) / 2
    assert findings(out, rule) == [
        f"{rule} at ({x:.3f}, 2.500) um: space {space - 0.01:.3f} um < {space} um over a run of 5.000 um"]

    code, out, _ = run(capsys, over)
    assert code == 0


@pytest.mark.parametrize("rule, layer, width, space", METAL_CLASSES)
def test_line_not_wider_than_the_limit_is_not_wide(capsys, tmp_path, rule, layer, width, space):
    for line_width, violations in [(width - 0.01, 0), (width, 0), (width + 0.01, 1)]:
        code, out, _ = run(capsys, gds(tmp_path, pair(layer, line_width, space - 0.02)))
        assert code == violations, line_width
        assert line(out, rule).startswith(f"{rule}: {violations} violation")


@pytest.mark.parametrize("rule, layer, width, space", METAL_CLASSES)
def test_parallel_run_must_exceed_one_micron(capsys, tmp_path, rule, layer, width, space):
    for run_um, violations in [(0.9, 0), (1.0, 0), (1.1, 1)]:
        code, out, _ = run(capsys, gds(tmp_path, pair(layer, 1.0, 0.18, run=run_um)))
        assert code == violations, run_um
        assert line(out, rule).startswith(f"{rule}: {violations} violation")


def test_two_wide_lines_count_once(capsys, tmp_path):
    shapes = [(METAL1, (0, 0, 0.5, 5)), (METAL1, (0.7, 0, 1.2, 5))]
    code, out, _ = run(capsys, gds(tmp_path, shapes))

    assert code == 1
    assert line(out, "M1.e") == "M1.e: 1 violation (2 Metal1 parts wider than 0.3 um)"


def test_notch_of_a_wide_shape_is_checked(capsys, tmp_path):
    shapes = [(METAL2, (0, 0, 3, 0.5)), (METAL2, (0, 0, 0.5, 3)), (METAL2, (0.7, 0, 3, 3))]
    code, out, _ = run(capsys, gds(tmp_path, shapes))

    assert code == 1
    assert findings(out, "M2.e") == ["M2.e at (0.600, 1.750) um: space 0.200 um < 0.24 um over a run of 2.500 um"]


def check_wide_spacing(capsys, tmp_path, layer, rule, cases, wide_length, neighbour_width):
    """A wide line and a neighbour beside it, for each (width, space, run, violations) case; returns the outputs."""
    outputs = []
    for width, space, run_um, violations in cases:
        shapes = [(layer, (0, 0, width, wide_length)),
                  (layer, (width + space, 0, width + space + neighbour_width, run_um))]
        code, out, _ = run(capsys, gds(tmp_path, shapes))
        assert code == violations, (width, space, run_um)
        assert line(out, rule).startswith(f"{rule}: {violations} violation")
        outputs.append(out)
    return outputs


@pytest.mark.parametrize("rule, layer", [("M1.f", METAL1), ("M4.f", (50, 0))])
def test_very_wide_line_needs_0_6_um(capsys, tmp_path, rule, layer):
    cases = [
        (10.01, 0.59, 12.0, 1),
        (10.01, 0.61, 12.0, 0),
        (10.0, 0.59, 12.0, 0),
        (10.01, 0.59, 10.0, 0),
        (10.01, 0.59, 10.1, 1),
    ]
    check_wide_spacing(capsys, tmp_path, layer, rule, cases, wide_length=12.0, neighbour_width=0.5)


def test_top_metal2_wide_spacing(capsys, tmp_path):
    cases = [
        (5.01, 4.99, 51.0, 1),
        (5.01, 5.01, 51.0, 0),
        (5.0, 4.0, 51.0, 0),
        (5.01, 4.0, 50.0, 0),
        (5.01, 4.0, 50.1, 1),
    ]
    outputs = check_wide_spacing(capsys, tmp_path, TOPMETAL2, "TM2.bR", cases, wide_length=60.0,
                                 neighbour_width=2.0)
    for (width, space, run_um, violations), out in zip(cases, outputs):
        if violations:
            assert f"space {space:.3f} um < 5.0 um over a run of {run_um:.3f} um" in findings(out, "TM2.bR")[0]


def test_top_metal2_inside_inductor_is_not_checked(capsys, tmp_path):
    shapes = [(TOPMETAL2, (0, 0, 6, 60)), (TOPMETAL2, (10, 0, 12, 60)), (IND, (-1, -1, 13, 61))]
    code, out, _ = run(capsys, gds(tmp_path, shapes))

    assert code == 0
    assert line(out, "TM2.bR") == "TM2.bR: 0 violations (0 TopMetal2 parts wider than 5.0 um)"


# Unusable input

def test_missing_file_fails(capsys, tmp_path):
    code, out, err = run(capsys, str(tmp_path / "absent.gds"))

    assert code == 2
    assert out == ""
    assert "cannot read" in err


def test_garbled_file_fails(capsys, tmp_path):
    garbled = tmp_path / "garbled.gds"
    garbled.write_text("this is no layout\n" * 20)
    code, out, err = run(capsys, str(garbled))

    assert code == 2
    assert "cannot read" in err


def test_truncated_gds_fails(capsys, tmp_path):
    whole = pathlib.Path(gds(tmp_path, tie(0, 0) + nplus(5, 0))).read_bytes()
    cut = tmp_path / "cut.gds"
    cut.write_bytes(whole[: len(whole) // 2])
    code, out, err = run(capsys, str(cut))

    assert code == 2
    assert "cannot read" in err


def test_empty_layout_fails(capsys, tmp_path):
    code, out, err = run(capsys, gds(tmp_path, []))

    assert code == 2
    assert "empty" in err


def test_layout_without_measured_layers_fails(capsys, tmp_path):
    code, out, err = run(capsys, gds(tmp_path, [((5, 0), (0, 0, 1, 1))]))

    assert code == 2
    assert "no Activ and no metal" in err


def test_missing_cell_fails(capsys, tmp_path):
    path = gds(tmp_path, tie(0, 0) + nplus(5, 0))
    code, _, err = run(capsys, path, "--cell", "sense_amp")

    assert code == 2
    assert "no cell sense_amp" in err
    assert run(capsys, path, "--cell", "top")[0] == 0


def test_several_top_cells_need_a_choice(capsys, tmp_path):
    path = gds(tmp_path, tie(0, 0) + nplus(5, 0), cells=("top", "spare"))
    code, _, err = run(capsys, path)

    assert code == 2
    assert "several top cells" in err
