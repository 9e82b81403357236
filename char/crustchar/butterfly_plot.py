"""Butterfly plot of a hold or read run, for the datasheet.

    python3 -m crustchar.butterfly_plot RUN_FOLDER BENCH OUT.png [--vdd V] [--title TEXT]

reads BENCH_a.txt and BENCH_b.txt from RUN_FOLDER (a sign-off run's folder, for example
build/signoff/sram8t/spec/hold/tt), draws both transfer curves in the Q-QB plane with the
largest square of each lobe, as crustchar.snm finds them, and writes a PNG. Fails, writing
nothing, where crustchar.snm gives no figure.
"""

from __future__ import annotations

import argparse
import sys
from pathlib import Path

from crustchar import snm


def plot(folder: Path, bench: str, out: Path, vdd_v: float, title: str) -> snm.Lobes:
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    from matplotlib.patches import Rectangle

    curve_a = snm.read_wrdata(folder / f"{bench}_a.txt", vdd_v)
    curve_b = snm.read_wrdata(folder / f"{bench}_b.txt", vdd_v)
    result = snm.lobes(curve_a, curve_b)
    fig, ax = plt.subplots(figsize=(4.2, 4.2), dpi=100)
    ax.plot(curve_a.forced_v, curve_a.recorded_v, color="tab:blue", label="QB against forced Q")
    ax.plot(curve_b.recorded_v, curve_b.forced_v, color="tab:red", label="Q against forced QB")
    for sq, lobe_v, name in ((result.square0, result.lobe0_v, "lobe0 (Q high)"),
                             (result.square1, result.lobe1_v, "lobe1 (Q low)")):
        q0, qb0, q1, qb1 = sq
        ax.add_patch(Rectangle((q0, qb0), q1 - q0, qb1 - qb0, fill=False, color="black", lw=0.8))
        ax.annotate(f"{name}\n{lobe_v * 1e3:.0f} mV", ((q0 + q1) / 2, (qb0 + qb1) / 2),
                    ha="center", va="center", fontsize=7)
    ax.set_xlim(0, vdd_v)
    ax.set_ylim(0, vdd_v)
    ax.set_aspect("equal")
    ax.set_xlabel("Q (V)")
    ax.set_ylabel("QB (V)")
    ax.set_title(title, fontsize=8)
    ax.legend(fontsize=6, loc="upper right")
    fig.tight_layout()
    tmp = out.with_name(out.name + ".tmp.png")
    fig.savefig(tmp, dpi=100)
    plt.close(fig)
    tmp.replace(out)
    return result


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m crustchar.butterfly_plot",
                                     description=__doc__.splitlines()[0])
    parser.add_argument("folder", type=Path)
    parser.add_argument("bench", choices=snm.BENCHES)
    parser.add_argument("out", type=Path)
    parser.add_argument("--vdd", type=float, default=snm.DEFAULT_VDD_V)
    parser.add_argument("--title", default="")
    args = parser.parse_args(argv)
    try:
        result = plot(args.folder, args.bench, args.out, args.vdd, args.title)
    except snm.SnmError as err:
        print(f"crustchar.butterfly_plot: {err}", file=sys.stderr)
        return err.exit_status
    print(f"wrote {args.out}: snm_mv = {result.snm_v * 1e3:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
