"""Second method: the hold SNM of the schematic cell at tt by Seevinck's series noise sources.

One ngspice run (kit models, section tt, 27 C, VDD = 1.8 V) on flat copies of the six core
devices of views/spice/cc_bit8t.spice (PD1, PD2, PU1, PU2, PG1, PG2 with the file's w and l,
read from it; the read stack RD/RA is left out: in hold RWL is low and RD's gate only loads Q,
which a DC solution does not see). The cell file is one subcircuit, so no source can be put
inside it: the test writes the devices flat, one copy per use, with the nets renamed.
Hold conditions: WWL = 0, WBL = WBLB = VDD = 1.8 V (RWL and RBL only reach the read stack).

    copy a:  Q forced by the sweep source, QB recorded: curve A, wrdata hold_a.txt
    copy b:  QB forced by the same sweep source, Q recorded: curve B, wrdata hold_b.txt
    copy lo: a DC noise source in series with each inverter input (Seevinck): the inverter
             that drives Q sees QB - Vn, the one that drives QB sees Q + Vn. This polarity
             pushes the Q-low state towards Q high: the largest Vn at which the Q-low state
             still exists is the Q-low lobe (lobe1).
    copy hi: the other polarity (QB + Vn, Q - Vn): the Q-high lobe (lobe0).

Each noise copy has its own source Vn (one E source per inverter input copies it, gain +1 or
-1), so the two inverter inputs carry the same noise voltage. The noise SNM of a copy is found
by a bisection on Vn in the deck's control block, BISECTION_STEPS steps between 0 and VDD/2.
Each step is a short transient, a quasi-static sweep of Vn: the operating point at t = 0 has
Vn = -VDD/2, where the noise helps the wanted state so much that it is the only solution; Vn
then ramps to the candidate in RAMP_NS and holds for HOLD_NS (the cell's own time constant is
tens of ps). The state is kept when the last point still has Q below QB (copy lo) or above it
(copy hi); a state that no longer exists flips during the ramp or the hold.

Why a transient and not a DC sweep of Vn or a DC operating point with .nodeset: in ngspice-45
a `dc` sweep of Vn over this bistable copy does not follow the branch it started on: with
5 mV and with 1 mV steps it jumped between Q low, Q high and the metastable point at the
same Vn values (-0.725 V, -0.56 V, -0.04 V, +0.04 V, where the Q-low state exists throughout),
so each point is solved without memory of the previous one; an operating point has no memory
of the state either and may land on the metastable point near the fold. The butterfly sweeps
of copies a and b have one solution at each point and are DC sweeps.

The rotated-axis figure comes from crustchar.snm on copies a and b of the same run. The two
must agree within 10 % on the smaller lobe and on each lobe.
"""

import os
import re
import subprocess
import time
from pathlib import Path

import pytest

from crustchar import device_table as dt
from crustchar import snm

CELL_NETLIST = Path(__file__).resolve().parents[2] / "views" / "spice" / "cc_bit8t.spice"
CELL = "cc_bit8t"
CORE_DEVICES = ("XPD1", "XPD2", "XPU1", "XPU2", "XPG1", "XPG2")
VDD_V = 1.8
TEMP_C = 27
SWEEP_STEP_V = 0.001
BISECTION_STEPS = 20
# each bisection step: Vn ramps from -VDD/2 to the candidate in RAMP_NS, then holds for HOLD_NS;
# the cell's own time constant is tens of ps, so the ramp is quasi-static
RAMP_NS = 20
HOLD_NS = 20
TRAN_STEP_NS = 0.1
NODE_CAP_FF = 1
AGREEMENT = 0.10
# a hung ngspice is a failure, never a pass; one run takes about 35 s on one core (20 s of it
# loading the kit's tt section), so this guard only stops a run that has stopped progressing
NGSPICE_TIMEOUT_S = 900
# the run folder's .spiceinit and the one harmless warning are the device table's
SPICEINIT = dt.SPICEINIT
KNOWN_WARNINGS = dt.KNOWN_WARNINGS
ERROR_WORDS = re.compile(
    r"error|abort|fatal|singular|iteration limit|too small|not found|could not|cannot|"
    r"can't|unknown|no such|failed|undefined|interrupted|no convergence|warning",
    re.IGNORECASE,
)
NOISE_LINE = re.compile(r"^(lobe[01])_noise_(lo|hi)_v = (\S+)$", re.MULTILINE)
STEP_LINE = re.compile(r"^(lobe[01]) step vn (\S+) q_start (\S+) qb_start (\S+) q_end (\S+) "
                       r"qb_end (\S+)$", re.MULTILINE)


def core_devices(netlist: Path) -> dict[str, list[str]]:
    """The six core devices of cc_bit8t as [drain, gate, source, body, model, w=.., l=..]."""
    devices: dict[str, list[str]] = {}
    inside = False
    for line in netlist.read_text().splitlines():
        fields = line.split()
        if fields[:2] == [".subckt", CELL]:
            assert fields[2:] == ["WWL", "RWL", "WBL", "WBLB", "RBL", "VDD", "VSS"], line
            inside = True
        elif fields[:1] == [".ends"]:
            inside = False
        elif inside and fields and fields[0] in CORE_DEVICES:
            assert len(fields) == 8, line
            assert fields[6].startswith("w=") and fields[7].startswith("l="), line
            devices[fields[0]] = fields[1:]
    assert sorted(devices) == sorted(CORE_DEVICES), f"{netlist}: core devices {sorted(devices)}"
    return devices


def flat_copy(devices: dict[str, list[str]], suffix: str, nets: dict[str, str]) -> list[str]:
    """The six devices with their nets renamed: nets maps Q, QB, the inverter inputs G_Q (the
    gate of the inverter that drives Q, QB in the cell) and G_QB (gate of the one driving QB)."""
    lines = []
    for name, (drain, gate, source, body, model, w, l) in devices.items():
        if gate == "QB":
            gate = nets["G_Q"]
        elif gate == "Q":
            gate = nets["G_QB"]
        else:
            gate = gate.lower()
        drain, source = (nets.get(n, n.lower()) for n in (drain, source))
        lines.append(f"{name}_{suffix} {drain} {gate} {source} {body.lower()} {model} {w} {l}")
    return lines


def write_deck(run_dir: Path, models: Path, devices) -> Path:
    half_v = VDD_V / 2
    copy_a = flat_copy(devices, "a", {"Q": "force", "QB": "qb_a", "G_Q": "qb_a", "G_QB": "force"})
    copy_b = flat_copy(devices, "b", {"Q": "q_b", "QB": "force", "G_Q": "force", "G_QB": "q_b"})
    copy_lo = flat_copy(devices, "lo", {"Q": "q_lo", "QB": "qb_lo", "G_Q": "g_q_lo",
                                        "G_QB": "g_qb_lo"})
    copy_hi = flat_copy(devices, "hi", {"Q": "q_hi", "QB": "qb_hi", "G_Q": "g_q_hi",
                                        "G_QB": "g_qb_hi"})

    def bisection(lobe, copy, kept):
        ramp = f"0 -{half_v} {RAMP_NS}n $mid_s {RAMP_NS + HOLD_NS}n $mid_s"
        return f"""\
* {lobe}: bisection on vnoise_{copy}; each step ramps Vn from -VDD/2 (the op at t = 0 has one
* solution, the wanted state) up to the candidate and holds it
set lo_v = 0
set hi_v = {half_v}
repeat {BISECTION_STEPS}
  let mid_v = ($lo_v + $hi_v) / 2
  set mid_s = "$&mid_v"
  alter @vnoise_{copy}[pwl] = [ {ramp} ]
  tran {TRAN_STEP_NS}n {RAMP_NS + HOLD_NS}n
  let last = length(v(q_{copy})) - 1
  let q_end_v = v(q_{copy})[last]
  let qb_end_v = v(qb_{copy})[last]
  let q_start_v = v(q_{copy})[0]
  let qb_start_v = v(qb_{copy})[0]
  echo "{lobe} step vn $mid_s q_start $&q_start_v qb_start $&qb_start_v q_end $&q_end_v \
qb_end $&qb_end_v"
  if {kept}
    set lo_v = "$mid_s"
  else
    set hi_v = "$mid_s"
  end
  destroy
end
* the copy goes back to its one-state bias for the next loop
alter @vnoise_{copy}[pwl] = [ 0 -{half_v} 1n -{half_v} ]
echo "{lobe}_noise_lo_v = $lo_v"
echo "{lobe}_noise_hi_v = $hi_v"
"""

    deck = "\n".join([
        f"* crustchar second method: hold SNM of the schematic {CELL} core at tt, two ways",
        "* Butterfly curves for the rotated-axis method (copies a, b) and Seevinck's series noise",
        "* sources (copies lo, hi), on flat copies of the cell's six core devices.",
        f".lib {models} tt",
        "* mismatch off: this top-level line wins over the corner section's",
        ".param mc_mm_switch=0",
        f".temp {TEMP_C}",
        "",
        "* hold: write word line low, write bitlines and supply at VDD",
        f"vdd_rail vdd 0 {VDD_V}",
        "vss_rail vss 0 0",
        "vwwl wwl 0 0",
        f"vwbl wbl 0 {VDD_V}",
        f"vwblb wblb 0 {VDD_V}",
        "* the forcing sweep: Q of copy a, QB of copy b",
        "vforce force 0 0",
        "* noise voltages, one for each noise copy; E sources put them in series with the inputs",
        "* (at -VDD/2, where each noise copy has only its wanted state, until a step ramps it)",
        f"vnoise_lo noise_lo 0 pwl(0 -{half_v} 1n -{half_v})",
        f"vnoise_hi noise_hi 0 pwl(0 -{half_v} 1n -{half_v})",
        "* copy lo: the Q inverter sees QB - Vn, the QB inverter sees Q + Vn",
        "e_lo_gq g_q_lo qb_lo noise_lo 0 -1",
        "e_lo_gqb g_qb_lo q_lo noise_lo 0 1",
        "* copy hi: the Q inverter sees QB + Vn, the QB inverter sees Q - Vn",
        "e_hi_gq g_q_hi qb_hi noise_hi 0 1",
        "e_hi_gqb g_qb_hi q_hi noise_hi 0 -1",
        "",
        "* device under test: flat copies of the core devices, w and l in um",
        *copy_a, *copy_b, *copy_lo, *copy_hi,
        "* node capacitance of the noise copies, for the ramps (a DC state does not see it)",
        f"c_q_lo q_lo vss {NODE_CAP_FF}f",
        f"c_qb_lo qb_lo vss {NODE_CAP_FF}f",
        f"c_q_hi q_hi vss {NODE_CAP_FF}f",
        f"c_qb_hi qb_hi vss {NODE_CAP_FF}f",
        "",
        ".control",
        "* butterfly: force Q (copy a) and QB (copy b) from 0 to VDD",
        f"dc vforce 0 {VDD_V} {SWEEP_STEP_V}",
        "wrdata hold_a.txt v(force) v(qb_a)",
        "wrdata hold_b.txt v(force) v(q_b)",
        "destroy",
        bisection("lobe1", "lo", "q_end_v < qb_end_v"),
        bisection("lobe0", "hi", "q_end_v > qb_end_v"),
        ".endc",
        ".end",
        "",
    ])
    (run_dir / ".spiceinit").write_text(SPICEINIT)
    path = run_dir / "snm_second_method.cir"
    path.write_text(deck)
    return path


def check_log(log: str) -> None:
    for line in log.splitlines():
        if line.strip() in KNOWN_WARNINGS or " step vn " in line:
            continue
        assert not ERROR_WORDS.search(line), f"ngspice: {line.strip()}"


def test_noise_source_snm_agrees_with_rotated_axis(tmp_path, models):
    devices = core_devices(CELL_NETLIST)
    deck = write_deck(tmp_path, models, devices)
    started = time.monotonic()
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True,
                          text=True, timeout=NGSPICE_TIMEOUT_S)
    elapsed_s = time.monotonic() - started
    log = done.stdout + done.stderr
    (tmp_path / "snm_second_method.log").write_text(log)
    assert done.returncode == 0, log[-2000:]
    check_log(log)

    steps = STEP_LINE.findall(log)
    for lobe in ("lobe0", "lobe1"):
        starts = [(float(q), float(qb)) for name, _, q, qb, _, _ in steps if name == lobe]
        assert len(starts) == BISECTION_STEPS, (lobe, len(starts))
        # every step starts in the wanted state: Q low for lobe1, Q high for lobe0
        for q_v, qb_v in starts:
            assert (q_v < 0.1 and qb_v > VDD_V - 0.1) if lobe == "lobe1" else \
                (q_v > VDD_V - 0.1 and qb_v < 0.1), (lobe, q_v, qb_v)
    bounds = {(m[1], m[2]): float(m[3]) for m in NOISE_LINE.finditer(log)}
    assert sorted(bounds) == [("lobe0", "hi"), ("lobe0", "lo"), ("lobe1", "hi"),
                              ("lobe1", "lo")], log[-2000:]
    noise_v = {}
    for lobe in ("lobe0", "lobe1"):
        lo_v, hi_v = bounds[(lobe, "lo")], bounds[(lobe, "hi")]
        # both ends of the bisection were tried: the state was kept once and lost once
        assert 0 < lo_v < hi_v < VDD_V / 2, (lobe, lo_v, hi_v)
        assert hi_v - lo_v < 1e-5, (lobe, lo_v, hi_v)
        noise_v[lobe] = (lo_v + hi_v) / 2

    rotated = snm.snm("hold", tmp_path, VDD_V)
    print(f"tt hold, ngspice {elapsed_s:.1f} s: rotated axes lobe0 {rotated.lobe0_v * 1e3:.2f} mV,"
          f" lobe1 {rotated.lobe1_v * 1e3:.2f} mV; noise sources lobe0 "
          f"{noise_v['lobe0'] * 1e3:.2f} mV, lobe1 {noise_v['lobe1'] * 1e3:.2f} mV")
    for lobe, rotated_v in (("lobe0", rotated.lobe0_v), ("lobe1", rotated.lobe1_v)):
        assert abs(noise_v[lobe] - rotated_v) <= AGREEMENT * rotated_v, (lobe, noise_v, rotated)
    noise_snm_v = min(noise_v.values())
    assert abs(noise_snm_v - rotated.snm_v) <= AGREEMENT * rotated.snm_v
