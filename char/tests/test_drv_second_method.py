import subprocess
from pathlib import Path

import pytest

from crustchar import device_table as dt
from crustchar import drv, snm

HOLD_DECK = Path(__file__).resolve().parents[2] / "benches" / "hold.sp"
VDD_V = 1.8
# the drv bench's grid, from the row's 500 mV limit down
START_V = 0.5
STEP_V = 0.01
LOWEST_V = 0.02
# snm prints the lobes to 0.01 mV
LOBE_ZERO_V = 0.005e-3
# a run takes about 4 s on one core, so this only stops a hung run
NGSPICE_TIMEOUT_S = 900


def hold_butterfly(folder: Path, header: str, supply_v: float) -> tuple[str, float | None]:
    """("two lobes", the smaller lobe), ("collapsed", None or a lobe of 0) or ("refused",
    None) where snm gives no figure for another reason."""
    folder.mkdir()
    title, body = HOLD_DECK.read_text().split("\n", 1)
    (folder / ".spiceinit").write_text(dt.SPICEINIT)
    (folder / "hold.sp").write_text(f"{title}\n{header}{body}")
    done = subprocess.run(["ngspice", "-b", "hold.sp"], cwd=folder, capture_output=True,
                          text=True, timeout=NGSPICE_TIMEOUT_S, stdin=subprocess.DEVNULL)
    log = done.stdout + done.stderr
    assert done.returncode == 0, log[-2000:]
    dt.check_log(log)
    try:
        lobe_v = snm.snm("hold", folder, supply_v).snm_v
    except snm.OneStableState:
        return "collapsed", None
    except snm.SnmError as error:
        print(f"{supply_v * 1e3:.0f} mV: {error}")
        return "refused", None
    return ("collapsed" if lobe_v <= LOBE_ZERO_V else "two lobes"), lobe_v


def test_butterfly_collapses_within_one_step_of_the_retention_search(tmp_path, tt_header,
                                                                     drv_tt_run, capsys):
    folder, _ = drv_tt_run
    searched = drv.retention(drv.read_steps(folder / drv.STEP_FILE, VDD_V))
    assert not searched.bound

    # descend until the smaller lobe is gone
    results = []
    supply_v = START_V
    while supply_v >= LOWEST_V:
        outcome, lobe_v = hold_butterfly(tmp_path / f"hold_{supply_v * 1e3:.0f}mv",
                                         tt_header(supply_v), supply_v)
        results.append((supply_v, outcome, lobe_v))
        if outcome == "collapsed":
            break
        supply_v = round(supply_v - STEP_V, 6)
    for supply_v, outcome, lobe_v in results:
        print(f"hold at {supply_v * 1e3:.0f} mV: {outcome}"
              f"{'' if lobe_v is None else f', smaller lobe {lobe_v * 1e3:.2f} mV'}")
    assert results[0][1] == "two lobes", "no lobe at the start"
    assert results[-1][1] == "collapsed", "no collapse down to 20 mV"
    collapse_v = results[-1][0]

    # Next to the collapse of this symmetric cell the two curves lie within the 5 mV sweep's
    # interpolation error of each other, and snm may find five crossings there or refuse them
    # as crossing more often. One refused step is allowed, directly above the collapse.
    kept = [supply_v for supply_v, outcome, _ in results if outcome == "two lobes"]
    refused = [supply_v for supply_v, outcome, _ in results if outcome == "refused"]
    assert refused in ([], [pytest.approx(collapse_v + STEP_V, abs=1e-9)]), refused
    butterfly_drv_v = kept[-1]

    print(f"tt schematic: retention search drv {searched.drv_v * 1e3:.0f} mV, lost at "
          f"{searched.lost_v * 1e3:.0f} mV; butterfly two lobes down to "
          f"{butterfly_drv_v * 1e3:.0f} mV, collapsed at {collapse_v * 1e3:.0f} mV")
    assert abs(searched.drv_v - butterfly_drv_v) <= STEP_V + 1e-9
    assert abs(searched.lost_v - collapse_v) <= STEP_V + 1e-9
