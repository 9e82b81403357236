import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

SCRIPT = Path(__file__).resolve().parents[1] / "guard_ring.py"

PITCH = 360
LICON = 170
WIDTH = 290
MARGIN = (WIDTH - LICON) // 2
RING_X = WIDTH + 10 * PITCH
RING_Y = WIDTH + 6 * PITCH
LIMIT = 770


def pitch_positions(span):
    return list(range(MARGIN, span - MARGIN - LICON + 1, PITCH))


def draw(
    name="cc_test",
    gap=None,
    stray_diff=False,
    label="VSS",
    mcon=True,
    top_licons=None,
    psdm=True,
    ntap_ring=False,
    ring_y=RING_Y,
    bare_left=False,
):
    """A ptap ring 0.29 um wide round one diffusion, with licons at the 0.36 um pitch all round.

    The licons sit in the corners too, so with `bare_left` the left side runs bare from corner
    to corner for the ring's height less 0.46 um.
    """
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(name)

    def add(pair, box):
        cell.shapes(layout.layer(*pair)).insert(box)

    # ring sides
    sides = [
        db.Box(0, 0, RING_X, WIDTH),
        db.Box(0, ring_y - WIDTH, RING_X, ring_y),
        db.Box(0, WIDTH, WIDTH, ring_y - WIDTH),
        db.Box(RING_X - WIDTH, WIDTH, RING_X, ring_y - WIDTH),
    ]
    for index, side in enumerate(sides):
        if index == 0 and gap is not None:
            add((65, 44), db.Box(0, 0, gap, WIDTH))
            add((65, 44), db.Box(gap + 5, 0, RING_X, WIDTH))
        else:
            add((65, 44), side)
        add((94, 20) if psdm else (93, 44), side.enlarged(125, 125))
        add((67, 20), side)
        add((68, 20), side)

    # contacts
    top_row = pitch_positions(RING_X) if top_licons is None else top_licons
    cuts = set()
    for x in pitch_positions(RING_X):
        cuts.add((x, MARGIN))
    for x in top_row:
        cuts.add((x, ring_y - WIDTH + MARGIN))
    for y in pitch_positions(ring_y)[1:-1]:
        if not bare_left:
            cuts.add((MARGIN, y))
        cuts.add((RING_X - WIDTH + MARGIN, y))
    for x, y in sorted(cuts):
        cut = db.Box(x, y, x + LICON, y + LICON)
        add((66, 44), cut)
        if mcon:
            add((67, 44), cut)
    if label:
        cell.shapes(layout.layer(68, 5)).insert(db.Text(label, db.Trans(RING_X // 2, WIDTH // 2)))

    # device
    middle = ring_y // 2 // 5 * 5
    add((65, 20), db.Box(1000, middle - 210, 1420, middle + 210))
    if stray_diff:
        add((65, 20), db.Box(RING_X + 500, 0, RING_X + 920, 420))

    # ntap ring with a pfet in its well, inside the ptap ring
    if ntap_ring:
        add((64, 20), db.Box(1900, 600, 3400, 1850))
        for side in [
            db.Box(2100, 800, 3200, 1090),
            db.Box(2100, 1360, 3200, 1650),
            db.Box(2100, 1090, 2390, 1360),
            db.Box(2910, 1090, 3200, 1360),
        ]:
            add((65, 44), side)
            add((93, 44), side.enlarged(125, 125))
        add((65, 20), db.Box(2500, 1150, 2800, 1300))
    return layout


def write(layout, directory, name="cc_test"):
    path = directory / f"{name}.gds"
    layout.write(str(path))
    return path


def run(*paths):
    command = [sys.executable, str(SCRIPT), *map(str, paths)]
    return subprocess.run(command, capture_output=True, text=True)


def assert_fails(result, *words):
    assert result.returncode != 0, result.stdout
    reason = result.stderr.strip()
    assert len(reason.splitlines()) == 1, reason
    for word in words:
        assert word in reason, reason


def test_closed_contacted_ring_passes(tmp_path):
    result = run(write(draw(), tmp_path))
    assert result.returncode == 0, result.stderr
    assert result.stdout == (
        "guard_ring: cc_test: pass (ring 3.89 x 2.45 um, 0.29 um wide, 32 tied licons, "
        "longest bare stretch 0.19 um of 0.77 um)\n"
    )


def test_gap_of_one_grid_step_fails(tmp_path):
    assert_fails(run(write(draw(gap=1800), tmp_path)), "cc_test", "not a closed ring")


def test_diffusion_outside_the_ring_fails(tmp_path):
    result = run(write(draw(stray_diff=True), tmp_path))
    reason = "1 diffusion shape(s) not inside the ptap ring, the leftmost within (4.39, 0) to"
    assert_fails(result, "cc_test", reason)


def top_row_with_bare_stretch(stretch):
    """Licons at the pitch on the top side, but one run of `stretch` nm between two of them."""
    before = [MARGIN, MARGIN + PITCH, MARGIN + 2 * PITCH]
    resume = before[-1] + LICON + stretch
    last = RING_X - MARGIN - LICON
    after = list(range(resume, last - PITCH + 1, PITCH))
    return before + after + [last]


def test_bare_stretch_at_the_limit_passes(tmp_path):
    result = run(write(draw(top_licons=top_row_with_bare_stretch(LIMIT)), tmp_path))
    assert result.returncode == 0, result.stderr
    assert "longest bare stretch 0.77 um of 0.77 um" in result.stdout


def test_bare_stretch_one_step_past_the_limit_fails(tmp_path):
    result = run(write(draw(top_licons=top_row_with_bare_stretch(LIMIT + 5)), tmp_path))
    assert_fails(result, "cc_test", "runs 0.775 um without a licon tied to VSS (limit 0.77 um)")


@pytest.mark.parametrize("height, passes", [(460 + LIMIT, True), (460 + LIMIT + 5, False)])
def test_side_bare_from_corner_to_corner(tmp_path, height, passes):
    result = run(write(draw(ring_y=height, bare_left=True), tmp_path))
    stretch = f"{(height - 460) / 1000:g}"
    if passes:
        assert result.returncode == 0, result.stderr
        assert f"longest bare stretch {stretch} um of 0.77 um" in result.stdout
    else:
        assert_fails(result, "cc_test", f"runs {stretch} um without a licon tied to VSS")


@pytest.mark.parametrize("missing, stretch, passes", [(1, "0.55", True), (2, "0.91", False)])
def test_missing_contacts_on_a_side(tmp_path, missing, stretch, passes):
    row = pitch_positions(RING_X)
    del row[4 : 4 + missing]
    result = run(write(draw(top_licons=row), tmp_path))
    if passes:
        assert result.returncode == 0, result.stderr
        assert f"longest bare stretch {stretch} um" in result.stdout
    else:
        assert_fails(result, "cc_test", f"runs {stretch} um without a licon tied to VSS")


def test_ring_without_licons_fails(tmp_path):
    layout = draw()
    layout.clear_layer(layout.layer(66, 44))
    assert_fails(run(write(layout, tmp_path)), "cc_test", "reaches no met1")


def test_side_without_li1_fails(tmp_path):
    """The top side's licons have no li1 over them, so they tie nothing."""
    layout = draw()
    li1 = layout.layer(67, 20)
    top_side = db.Region(db.Box(0, RING_Y - WIDTH, RING_X, RING_Y))
    kept = db.Region(layout.top_cell().begin_shapes_rec(li1)) - top_side
    layout.clear_layer(li1)
    layout.top_cell().shapes(li1).insert(kept)
    reason = "runs 4.15 um without a licon tied to VSS (limit 0.77 um), from (3.745, 2.03) to"
    assert_fails(run(write(layout, tmp_path)), "cc_test", reason)


def test_vdd_label_fails(tmp_path):
    assert_fails(run(write(draw(label="VDD"), tmp_path)), "cc_test", "carries VDD, not a VSS label")


def test_vss_and_vdd_labels_fail(tmp_path):
    layout = draw()
    label = db.Text("VDD", db.Trans(RING_X // 2, RING_Y - WIDTH // 2))
    layout.top_cell().shapes(layout.layer(68, 5)).insert(label)
    assert_fails(run(write(layout, tmp_path)), "cc_test", "carries VDD and VSS")


def test_unlabelled_ring_fails(tmp_path):
    assert_fails(run(write(draw(label=None), tmp_path)), "cc_test", "carries no label")


def test_vss_label_without_mcon_fails(tmp_path):
    assert_fails(run(write(draw(mcon=False), tmp_path)), "cc_test", "reaches no met1")


def test_ntap_ring_is_not_judged(tmp_path):
    result = run(write(draw(ntap_ring=True), tmp_path))
    assert result.returncode == 0, result.stderr


def test_ntap_ring_alone_fails(tmp_path):
    assert_fails(run(write(draw(psdm=False), tmp_path)), "cc_test", "no ptap")


def test_no_diffusion_fails(tmp_path):
    layout = draw()
    layout.clear_layer(layout.layer(65, 20))
    assert_fails(run(write(layout, tmp_path)), "cc_test", "no diffusion")


def test_two_top_cells_fail(tmp_path):
    layout = draw()
    layout.create_cell("cc_other")
    assert_fails(run(write(layout, tmp_path)), "2 top cells (cc_other, cc_test)")


def test_no_top_cell_fails(tmp_path):
    layout = db.Layout()
    assert_fails(run(write(layout, tmp_path)), "no top cell")


def test_missing_file_fails(tmp_path):
    assert_fails(run(tmp_path / "cc_absent.gds"), "cc_absent.gds: no such file")


def test_text_file_fails(tmp_path):
    path = tmp_path / "cc_text.gds"
    path.write_text("not a layout\n")
    assert_fails(run(path), "not a GDS stream")


def test_truncated_gds_fails(tmp_path):
    whole = write(draw(), tmp_path).read_bytes()
    path = tmp_path / "cc_cut.gds"
    path.write_bytes(whole[: len(whole) // 2])
    assert_fails(run(path), "cc_cut.gds: unreadable GDS")


def test_gds_the_reader_warns_on_fails(tmp_path):
    """The first ENDEL left out: KLayout warns, assumes it and reads on."""
    whole = write(draw(), tmp_path).read_bytes()
    records, position = [], 0
    while position < len(whole):
        length = int.from_bytes(whole[position : position + 2], "big")
        records.append(whole[position : position + length])
        position += length
    records.remove(b"\x00\x04\x11\x00")
    path = tmp_path / "cc_warned.gds"
    path.write_bytes(b"".join(records))
    assert_fails(run(path), "cc_warned.gds: the GDS reader warned (Warning: ENDEL record expected")


def test_stops_at_the_first_failure(tmp_path):
    good = write(draw(), tmp_path)
    bad = write(draw(label="VDD", name="cc_bad"), tmp_path, "cc_bad")
    result = run(good, bad, good)
    assert_fails(result, "cc_bad")
    assert result.stdout.count("pass") == 1


@pytest.mark.parametrize("flag", ["-h", "--help"])
def test_help_says_what_it_checks(flag):
    result = subprocess.run([sys.executable, str(SCRIPT), flag], capture_output=True, text=True)
    assert result.returncode == 0
    for word in ["ptap", "closed", "licon", "VSS", "0.77 um"]:
        assert word in result.stdout
