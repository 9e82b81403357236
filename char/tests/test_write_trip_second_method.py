from pathlib import Path

import numpy as np

from crustchar import device_table as dt
from crustchar import write_trip

ROOT = Path(__file__).resolve().parents[2]
BENCH = ROOT / "benches" / "write.sp"
CELL_NETLIST = ROOT / "views" / "spice" / "cc_bit8t.spice"
CORNER = "fs"
VDD_V = 1.8
TEMPERATURE_C = 27
# WBL held at VDD, then ramped to 0 at 1 mV/ns. The cell's nodes carry a few fF charged by
# tens of uA, so they settle within about 0.1 ns, in which WBL moves 0.1 mV. The test runs a
# ramp twice as slow as well and holds the two within SLOWER_RAMP_AGREEMENT.
HOLD_NS = 10
RAMPS_NS = (1800, 3600)
TRAN_STEP_NS = 0.1
SLOWER_RAMP_AGREEMENT = 0.01
AGREEMENT = 0.10


def bench_deck(folder: Path, models: Path) -> Path:
    bench = BENCH.read_text().splitlines()
    deck = [
        f"* write bench on the schematic cc_bit8t at {CORNER}",
        f".lib {models} {CORNER}",
        ".param mc_mm_switch=0",
        f".temp {TEMPERATURE_C}",
        f".param vdd={VDD_V}",
        f".include {CELL_NETLIST}",
        *bench[1:],
        "",
    ]
    folder.mkdir(parents=True)
    (folder / ".spiceinit").write_text(dt.SPICEINIT)
    path = folder / "run.sp"
    path.write_text("\n".join(deck))
    return path


def ramp_pwl(ramp_ns: int) -> str:
    end_ns = HOLD_NS + ramp_ns
    return f"0 {VDD_V} {HOLD_NS}n {VDD_V} {end_ns}n 0 {end_ns + HOLD_NS}n 0"


def transient_deck(folder: Path, models: Path) -> Path:
    runs = []
    for ramp_ns in RAMPS_NS:
        runs += [f"alter @vwbl[pwl] = [ {ramp_pwl(ramp_ns)} ]",
                 f"tran {TRAN_STEP_NS}n {HOLD_NS + ramp_ns + HOLD_NS}n",
                 f"wrdata ramp_{ramp_ns}.txt v(wbl) v(xdut.q) v(xdut.qb)",
                 "destroy"]
    deck = [
        f"* slow transient write of the schematic cc_bit8t at {CORNER}",
        f".lib {models} {CORNER}",
        ".param mc_mm_switch=0",
        f".temp {TEMPERATURE_C}",
        f".include {CELL_NETLIST}",
        "",
        "* write bias, wbl ramped",
        f"vvdd vdd 0 {VDD_V}",
        "vvss vss 0 0",
        f"vwwl wwl 0 {VDD_V}",
        "vrwl rwl 0 0",
        f"vwbl wbl 0 pwl({ramp_pwl(RAMPS_NS[0])})",
        f"vwblb wblb 0 {VDD_V}",
        f"vrbl rbl 0 {VDD_V}",
        "xdut wwl rwl wbl wblb rbl vdd vss cc_bit8t",
        "",
        "* Q = 1 through the operating point, released at t = 0",
        f".ic v(xdut.q)={VDD_V} v(xdut.qb)=0",
        "",
        ".control",
        *runs,
        ".endc",
        ".end",
        "",
    ]
    folder.mkdir(parents=True)
    (folder / ".spiceinit").write_text(dt.SPICEINIT)
    path = folder / "transient.sp"
    path.write_text("\n".join(deck))
    return path


def transient_trip(path: Path, ramp_ns: int) -> float:
    data = np.loadtxt(path, ndmin=2)
    assert data.shape[1] == 6 and np.isfinite(data).all(), path
    time_s, wbl_v, q_v, qb_v = data[:, 0], data[:, 1], data[:, 3], data[:, 5]
    assert time_s[-1] >= (2 * HOLD_NS + ramp_ns) * 1e-9 * (1 - 1e-6), path
    dv = q_v - qb_v

    # state held through the first hold
    held = time_s <= HOLD_NS * 1e-9
    assert (dv[held] > VDD_V / 2).all(), (path, dv[held].min())

    # one flip, inside the ramp, ending written
    flips = np.nonzero(np.diff(dv > 0))[0]
    assert len(flips) == 1, (path, len(flips))
    before = int(flips[0])
    assert HOLD_NS * 1e-9 < time_s[before] < (HOLD_NS + ramp_ns) * 1e-9, (path, time_s[before])
    assert -dv[-1] > VDD_V / 2, (path, dv[-1])

    fraction = dv[before] / (dv[before] - dv[before + 1])
    return float(wbl_v[before] + fraction * (wbl_v[before + 1] - wbl_v[before]))


def test_dc_trip_agrees_with_a_slow_transient_write(tmp_path, models):
    bench = bench_deck(tmp_path / "bench", models)
    dt.run_ngspice(bench.parent, bench)
    dc = write_trip.write_trip(bench.parent, VDD_V)

    transient = transient_deck(tmp_path / "transient", models)
    dt.run_ngspice(transient.parent, transient)
    ramps_v = {ramp_ns: transient_trip(transient.parent / f"ramp_{ramp_ns}.txt", ramp_ns)
               for ramp_ns in RAMPS_NS}

    fast_v, slow_v = (ramps_v[ramp_ns] for ramp_ns in RAMPS_NS)
    print(f"\n{CORNER} write trip of the schematic cc_bit8t: dc sweep {dc.trip_v * 1e3:.1f} mV "
          f"(first Q - QB {dc.first_dv_v * 1e3:.1f} mV); transient "
          + ", ".join(f"{ramp_ns} ns ramp {trip_v * 1e3:.1f} mV"
                      for ramp_ns, trip_v in ramps_v.items()))
    assert abs(fast_v - slow_v) <= SLOWER_RAMP_AGREEMENT * slow_v, ramps_v
    assert abs(fast_v - dc.trip_v) <= AGREEMENT * dc.trip_v, (fast_v, dc)
