#!/usr/bin/env python3
import argparse
import os
import sys
import tempfile

import klayout.db as db

NWELL = (64, 20)
DIFF = (65, 20)
TAP = (65, 44)
PSDM = (94, 20)
LICON = (66, 44)
LI1 = (67, 20)
MCON = (67, 44)
MET1 = (68, 20)
MET1_LABEL = (68, 5)
GROUND = "VSS"

# contacts at the project's 0.36 um pitch leave at most a pitch bare between two of them,
# counting the slack where a row ends near a corner. round a corner the centre line also
# crosses the corner square, whose run is the ring's width, 0.41 um at the minimum width.
BARE_STRETCH_LIMIT_UM = 0.36 + 0.41

GDS_HEADER = b"\x00\x06\x00\x02"


class Failure(Exception):
    pass


def um(value_dbu, dbu):
    return f"{value_dbu * dbu:.4f}".rstrip("0").rstrip(".")


def read_quietly(layout, path):
    """Reads the layout and returns what the reader printed.

    KLayout's reader prints its warnings on standard output and reads on, so the check takes
    them from file descriptors 1 and 2 and fails on any.
    """
    sys.stdout.flush()
    sys.stderr.flush()
    saved = {fd: os.dup(fd) for fd in (1, 2)}
    with tempfile.TemporaryFile(mode="w+b") as capture:
        for fd in saved:
            os.dup2(capture.fileno(), fd)
        try:
            layout.read(path)
        finally:
            for fd, copy in saved.items():
                os.dup2(copy, fd)
                os.close(copy)
        capture.seek(0)
        return capture.read().decode(errors="replace")


def read_top(path):
    if not os.path.exists(path):
        raise Failure(f"{path}: no such file")
    if not os.path.isfile(path):
        raise Failure(f"{path}: not a file")
    with open(path, "rb") as stream:
        head = stream.read(4)
    if head != GDS_HEADER:
        raise Failure(f"{path}: not a GDS stream (no HEADER record at the start)")
    layout = db.Layout()
    try:
        warnings = read_quietly(layout, path)
    except RuntimeError as error:
        reason = str(error).splitlines()[0] if str(error) else "read error"
        raise Failure(f"{path}: unreadable GDS ({reason})")
    lines = [line.strip() for line in warnings.splitlines() if line.strip()]
    lines = [line for line in lines if "In file" not in line]
    if lines:
        raise Failure(f"{path}: the GDS reader warned ({lines[0]})")
    tops = list(layout.top_cells())
    if not tops:
        raise Failure(f"{path}: no top cell")
    if len(tops) > 1:
        names = ", ".join(sorted(cell.name for cell in tops))
        raise Failure(f"{path}: {len(tops)} top cells ({names}), one expected")
    return layout, tops[0]


def flat(layout, top, pair):
    return db.Region(top.begin_shapes_rec(layout.layer(*pair)))


def contour(points):
    """Drops repeated and collinear points and turns the contour counter-clockwise."""
    points = [(p.x, p.y) for p in points]
    kept = []
    for index, point in enumerate(points):
        before = points[index - 1]
        after = points[(index + 1) % len(points)]
        cross = (point[0] - before[0]) * (after[1] - point[1])
        cross -= (point[1] - before[1]) * (after[0] - point[0])
        if point != before and cross != 0:
            kept.append(point)
    area = sum(a[0] * b[1] - b[0] * a[1] for a, b in zip(kept, kept[1:] + kept[:1]))
    return kept if area > 0 else kept[::-1]


def direction(a, b):
    return ((b[0] > a[0]) - (b[0] < a[0]), (b[1] > a[1]) - (b[1] < a[1]))


def centre_line(cell, ring, dbu):
    """Pairs each corner of the outer edge with its corner on the inner edge.

    Returns the centre line's corners in half database units, and per side the outer and inner
    edge's coordinate across the side (database units).
    """
    outer = contour(ring.each_point_hull())
    inner = contour(ring.each_point_hole(0))
    count = len(outer)
    for points in (outer, inner):
        for a, b in zip(points, points[1:] + points[:1]):
            if a[0] != b[0] and a[1] != b[1]:
                raise Failure(
                    f"{cell}: the ptap ring has an edge at an angle near "
                    f"({um(a[0], dbu)}, {um(a[1], dbu)}) um, and only Manhattan rings are measured"
                )
    if len(inner) != count:
        raise Failure(
            f"{cell}: the ptap ring's outer edge has {count} corners and its inner edge "
            f"{len(inner)}, so its centre line is not defined"
        )
    unpaired = (
        f"{cell}: the ptap ring's inner edge does not follow its outer edge, so its centre line "
        "is not defined"
    )

    def edges(points):
        return [direction(points[i], points[(i + 1) % count]) for i in range(count)]

    outer_edges = edges(outer)
    inner_edges = edges(inner)
    best = None
    for shift in range(count):
        turned = inner[shift:] + inner[:shift]
        if outer_edges != inner_edges[shift:] + inner_edges[:shift]:
            continue
        spread = sum((o[0] - i[0]) ** 2 + (o[1] - i[1]) ** 2 for o, i in zip(outer, turned))
        if best is None or spread < best[0]:
            best = (spread, turned)
    if best is None:
        raise Failure(unpaired)
    paired = best[1]

    corners = [(o[0] + i[0], o[1] + i[1]) for o, i in zip(outer, paired)]
    sides = []
    for index in range(count):
        a, b = outer[index], outer[(index + 1) % count]
        inner_corner = paired[index]
        horizontal = a[1] == b[1]
        outer_across = a[1] if horizontal else a[0]
        inner_across = inner_corner[1] if horizontal else inner_corner[0]
        # counter-clockwise, so the ring lies left of each outer edge
        left = (-(b[1] - a[1]), b[0] - a[0])
        inward = (inner_across - outer_across) * (left[1] if horizontal else left[0])
        if inward <= 0:
            raise Failure(unpaired)
        sides.append((horizontal, min(outer_across, inner_across), max(outer_across, inner_across)))
    doubled = ring.transformed(db.ICplxTrans(2.0))
    for x2, y2 in corners:
        if not doubled.inside(db.Point(x2, y2)):
            raise Failure(
                f"{cell}: the ptap ring's centre line leaves the ring near "
                f"({um(x2 / 2, dbu)}, {um(y2 / 2, dbu)}) um"
            )
    return corners, sides


def bare_stretch(corners, sides, licons):
    """Longest run of the centre line whose cross-section meets no licon.

    Returns the run, where it starts and the centre line's length, in half database units.
    """
    count = len(corners)
    covered = []
    start = 0
    for index in range(count):
        a, b = corners[index], corners[(index + 1) % count]
        horizontal, across_low, across_high = sides[index]
        along = 0 if horizontal else 1
        low2, high2 = sorted((a[along], b[along]))
        if horizontal:
            band = db.Box(low2 // 2, across_low, (high2 + 1) // 2, across_high)
        else:
            band = db.Box(across_low, low2 // 2, across_high, (high2 + 1) // 2)
        for piece in (licons & db.Region(band)).each():
            box = piece.bbox()
            piece_low = max(low2, 2 * (box.left if horizontal else box.bottom))
            piece_high = min(high2, 2 * (box.right if horizontal else box.top))
            if piece_low >= piece_high:
                continue
            if b[along] > a[along]:
                covered.append((start + piece_low - a[along], start + piece_high - a[along]))
            else:
                covered.append((start + a[along] - piece_high, start + a[along] - piece_low))
        start += high2 - low2
    length = start
    if not covered:
        return length, 0, length
    covered.sort()
    longest, longest_from = 0, 0
    reach = covered[0][1]
    for low, high in covered[1:]:
        if low - reach > longest:
            longest, longest_from = low - reach, reach
        reach = max(reach, high)
    wrap = length - reach + covered[0][0]
    if wrap > longest:
        longest, longest_from = wrap, reach
    return longest, longest_from, length


def point_at(corners, arc):
    """The centre line's point at an arc length, in half database units."""
    count = len(corners)
    for index in range(count):
        a, b = corners[index], corners[(index + 1) % count]
        run = abs(b[0] - a[0]) + abs(b[1] - a[1])
        if arc <= run:
            step = direction(a, b)
            return a[0] + step[0] * arc, a[1] + step[1] * arc
        arc -= run
    return corners[0]


def extract(layout, top, with_ptap):
    """Connects licon, li1, mcon, met1 and the met1 labels, and the ptap below them when asked."""
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    layers = {}
    if with_ptap:
        tap = l2n.make_layer(layout.layer(*TAP), "tap")
        psdm = l2n.make_layer(layout.layer(*PSDM), "psdm")
        nwell = l2n.make_layer(layout.layer(*NWELL), "nwell")
        layers["ptap"] = (tap & psdm) - nwell
        l2n.register(layers["ptap"], "ptap")
    for name, pair in (("licon", LICON), ("li1", LI1), ("mcon", MCON), ("met1", MET1)):
        layers[name] = l2n.make_layer(layout.layer(*pair), name)
    labels = l2n.make_text_layer(layout.layer(*MET1_LABEL), "met1_label")
    chain = list(layers.values())
    for region in chain:
        l2n.connect(region)
    for lower, upper in zip(chain, chain[1:]):
        l2n.connect(lower, upper)
    l2n.connect(layers["met1"], labels)
    l2n.extract_netlist()
    return l2n, layers, labels


def tie(layout, top, probe):
    """Whether the ring's net reaches met1, and the met1 labels on that net."""
    l2n, layers, labels = extract(layout, top, True)
    net = l2n.probe_net(layers["ptap"], probe)
    if net is None:
        return False, []
    has_met1 = not l2n.shapes_of_net(net, layers["met1"], True).is_empty()
    texts = db.Shapes()
    l2n.shapes_of_net(net, labels, True, texts)
    names = sorted({shape.text_string for shape in texts.each() if shape.is_text()})
    return has_met1, names


def tied_licons(layout, top):
    """Licons whose li1 reaches the met1 labelled VSS through mcon.

    The tap is left out of this extraction, so that a licon whose li1 is tied only through the
    ring itself does not count as a contact.
    """
    l2n, layers, _ = extract(layout, top, False)
    tied = db.Region()
    for text in db.Texts(top.begin_shapes_rec(layout.layer(*MET1_LABEL))).each():
        if text.string != GROUND:
            continue
        net = l2n.probe_net(layers["met1"], text.position())
        if net is not None:
            tied += l2n.shapes_of_net(net, layers["licon"], True)
    return tied


def check(path):
    layout, top = read_top(path)
    cell = top.name
    dbu = layout.dbu

    diff = flat(layout, top, DIFF).merged()
    if diff.is_empty():
        raise Failure(f"{cell}: no diffusion (65/20)")
    ptap = (flat(layout, top, TAP) & flat(layout, top, PSDM)) - flat(layout, top, NWELL)
    if ptap.is_empty():
        raise Failure(f"{cell}: no ptap (tap 65/44 under psdm 94/20, outside n-well)")

    # the one closed loop
    loops = [polygon for polygon in ptap.merged().each() if polygon.holes() > 0]
    if not loops:
        raise Failure(f"{cell}: the ptap is not a closed ring (no ptap shape encloses an opening)")
    if len(loops) > 1:
        raise Failure(f"{cell}: {len(loops)} separate closed ptap rings, one expected")
    ring = loops[0]
    if ring.holes() > 1:
        raise Failure(f"{cell}: the ptap ring has {ring.holes()} openings, not one closed loop")

    # every diffusion inside
    opening = db.Region(db.Polygon([db.Point(*p) for p in contour(ring.each_point_hole(0))]))
    outside = diff.not_inside(opening)
    if not outside.is_empty():
        boxes = [polygon.bbox() for polygon in outside.each()]
        first = min(boxes, key=lambda box: (box.left, box.bottom))
        raise Failure(
            f"{cell}: {outside.count()} diffusion shape(s) not inside the ptap ring, the leftmost "
            f"within ({um(first.left, dbu)}, {um(first.bottom, dbu)}) to "
            f"({um(first.right, dbu)}, {um(first.top, dbu)}) um"
        )

    # tie to a VSS label on met1
    corners, sides = centre_line(cell, ring, dbu)
    probe = db.DPoint(corners[0][0] / 2 * dbu, corners[0][1] / 2 * dbu)
    has_met1, names = tie(layout, top, probe)
    if not has_met1:
        raise Failure(f"{cell}: the ptap ring reaches no met1 through licon, li1 and mcon")
    if GROUND not in names:
        carried = ", ".join(names) if names else "no label"
        raise Failure(
            f"{cell}: the met1 tied to the ptap ring carries {carried}, not a {GROUND} label (68/5)"
        )
    if len(names) > 1:
        others = ", ".join(name for name in names if name != GROUND)
        raise Failure(f"{cell}: the met1 tied to the ptap ring carries {others} and {GROUND}")

    # contacts all round
    licons = tied_licons(layout, top).inside(db.Region(ring))
    longest2, from2, length2 = bare_stretch(corners, sides, licons)
    limit2 = 2 * round(BARE_STRETCH_LIMIT_UM / dbu)
    if longest2 > limit2:
        a = point_at(corners, from2)
        b = point_at(corners, (from2 + longest2) % length2)
        raise Failure(
            f"{cell}: the ptap ring runs {um(longest2 / 2, dbu)} um without a licon tied to "
            f"{GROUND} (limit {um(limit2 / 2, dbu)} um), from ({um(a[0] / 2, dbu)}, "
            f"{um(a[1] / 2, dbu)}) to ({um(b[0] / 2, dbu)}, {um(b[1] / 2, dbu)}) um along its "
            "centre line"
        )

    hull = ring.bbox()
    widths = sorted({high - low for _, low, high in sides})
    width = um(widths[0], dbu)
    if len(widths) > 1:
        width += f" to {um(widths[-1], dbu)}"
    return (
        f"{cell}: pass (ring {um(hull.width(), dbu)} x {um(hull.height(), dbu)} um, {width} um "
        f"wide, {licons.count()} tied licons, longest bare stretch {um(longest2 / 2, dbu)} um of "
        f"{um(limit2 / 2, dbu)} um)"
    )


def main():
    parser = argparse.ArgumentParser(
        prog="guard_ring.py",
        description=(
            "Checks each cell's ptap guard ring (tap 65/44 under psdm 94/20). The ring must be "
            "one closed loop round every diffusion (65/20) and be tied through licon (66/44), li1, "
            "mcon and met1 to met1 labelled VSS (text on 68/5). Along its centre line, corners "
            "included, it "
            f"may run no more than {BARE_STRETCH_LIMIT_UM:.2f} um without a licon whose li1 "
            "reaches that met1. An ntap ring is not judged. Each GDS must hold one top cell."
        ),
        epilog=(
            "Prints one pass line a cell. Exits 1 at the first failure with its reason, 0 when "
            "every cell passes."
        ),
    )
    parser.add_argument("gds", nargs="+", help="GDS file of one cell")
    args = parser.parse_args()
    for path in args.gds:
        try:
            print(f"guard_ring: {check(path)}", flush=True)
        except Failure as failure:
            print(f"guard_ring: {failure}", file=sys.stderr)
            return 1
        except Exception as error:
            reason = f"{type(error).__name__}: {error}".splitlines()[0]
            print(f"guard_ring: {path}: the check broke ({reason})", file=sys.stderr)
            return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
