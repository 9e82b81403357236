from __future__ import annotations

import argparse
import sys
from pathlib import Path

from crustchar import post, snm


def plot(folder: Path, bench: str, out: Path, vdd_v: float, title: str) -> snm.Lobes:
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    from matplotlib.patches import Rectangle

    curve_a = snm.read_wrdata(folder / f"{bench}_a.txt", vdd_v)
    curve_b = snm.read_wrdata(folder / f"{bench}_b.txt", vdd_v)
    result = snm.lobes(curve_a, curve_b)
    figure, axes = plt.subplots(figsize=(4.2, 4.2), dpi=100)
    axes.plot(curve_a.forced_v, curve_a.recorded_v, color="tab:blue", label="QB against forced Q")
    axes.plot(curve_b.recorded_v, curve_b.forced_v, color="tab:red", label="Q against forced QB")
    for square, lobe_v, name in ((result.square0, result.lobe0_v, "lobe0 (Q high)"),
                                 (result.square1, result.lobe1_v, "lobe1 (Q low)")):
        q0, qb0, q1, qb1 = square
        axes.add_patch(Rectangle((q0, qb0), q1 - q0, qb1 - qb0, fill=False, color="black",
                                 lw=0.8))
        axes.annotate(f"{name}\n{lobe_v * 1e3:.0f} mV", ((q0 + q1) / 2, (qb0 + qb1) / 2),
                      ha="center", va="center", fontsize=7)
    if result.third_state is not None:
        axes.plot(*result.third_state, "o", color="black", markersize=3)
        axes.annotate("third stable state", result.third_state, xytext=(8, 8),
                      textcoords="offset points", fontsize=7)
    axes.set_xlim(0, vdd_v)
    axes.set_ylim(0, vdd_v)
    axes.set_aspect("equal")
    axes.set_xlabel("Q (V)")
    axes.set_ylabel("QB (V)")
    axes.set_title(title, fontsize=8)
    axes.legend(fontsize=6, loc="upper right")
    figure.tight_layout()

    # write under a temporary name
    temporary = out.with_name(out.name + ".tmp.png")
    figure.savefig(temporary, dpi=100)
    plt.close(figure)
    temporary.replace(out)
    return result


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(
        prog="python3 -m crustchar.butterfly_plot",
        description="Draw the butterfly of a hold, read or disturb run, with the largest "
                    "square of each lobe as crustchar.snm finds it, into a PNG.",
        epilog="Exit status 0 when the PNG is written, 2 on bad arguments, else crustchar.snm's "
               "1 or 3 with nothing written.")
    parser.add_argument("folder", type=Path,
                        help="run folder holding BENCH_a.txt and BENCH_b.txt, for example "
                             "build/signoff/sram8t/spec/hold/tt")
    parser.add_argument("bench", choices=snm.BENCHES, help="the bench whose sweeps are read")
    parser.add_argument("out", type=Path, help="the PNG to write")
    parser.add_argument("--vdd", default=None,
                        help=f"supply in V (default: $SIGNOFF_VDD, else {post.DEFAULT_VDD_V})")
    parser.add_argument("--title", default="", help="plot title")
    arguments = parser.parse_args(argv)
    try:
        result = plot(arguments.folder, arguments.bench, arguments.out,
                      post.supply(arguments.vdd), arguments.title)
    except post.PostError as error:
        print(f"crustchar.butterfly_plot: {error}", file=sys.stderr)
        return error.exit_status
    print(f"wrote {arguments.out}: snm_mv = {result.snm_v * 1e3:.2f}, "
          f"stable_states = {result.stable_states}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
