import re
import subprocess
import time
from pathlib import Path

from crustchar import device_table as dt
from crustchar import snm

CELL_NETLIST = Path(__file__).resolve().parents[2] / "views" / "spice" / "cc_bit8t.spice"
CELL = "cc_bit8t"
# without the read stack, whose gate only loads q in hold and a dc solution does not see
CORE_DEVICES = ("XPD1", "XPD2", "XPU1", "XPU2", "XPG1", "XPG2")
VDD_V = 1.8
TEMPERATURE_C = 27
SWEEP_STEP_V = 0.001
BISECTION_STEPS = 20
# a ramp of 20 ns is quasi-static against the cell's time constant of tens of ps
RAMP_NS = 20
HOLD_NS = 20
TRAN_STEP_NS = 0.1
NODE_CAPACITANCE_FF = 1
AGREEMENT = 0.10
# a run takes about 15 s on one core, so this only stops a hung run
NGSPICE_TIMEOUT_S = 900
SPICEINIT = dt.SPICEINIT
NOISE_LINE = re.compile(r"^(lobe[01])_noise_(low|high)_v = (\S+)$", re.MULTILINE)
STEP_LINE = re.compile(r"^(lobe[01]) step vn (\S+) q_start (\S+) qb_start (\S+) q_end (\S+) "
                       r"qb_end (\S+)$", re.MULTILINE)


def core_devices(netlist: Path) -> dict[str, list[str]]:
    """The core devices as [drain, gate, source, body, model, w=.., l=..]."""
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
    """nets renames Q, QB and the inverter inputs, G_Q of the inverter that drives Q and G_QB
    of the one that drives QB."""
    lines = []
    for name, (drain, gate, source, body, model, width, length) in devices.items():
        if gate == "QB":
            gate = nets["G_Q"]
        elif gate == "Q":
            gate = nets["G_QB"]
        else:
            gate = gate.lower()
        drain, source = (nets.get(net, net.lower()) for net in (drain, source))
        lines.append(f"{name}_{suffix} {drain} {gate} {source} {body.lower()} {model} {width} "
                     f"{length}")
    return lines


def write_deck(run_folder: Path, models: Path, devices) -> Path:
    half_v = VDD_V / 2
    copy_a = flat_copy(devices, "a", {"Q": "force", "QB": "qb_a", "G_Q": "qb_a", "G_QB": "force"})
    copy_b = flat_copy(devices, "b", {"Q": "q_b", "QB": "force", "G_Q": "force", "G_QB": "q_b"})
    copy_low = flat_copy(devices, "low", {"Q": "q_low", "QB": "qb_low", "G_Q": "g_q_low",
                                          "G_QB": "g_qb_low"})
    copy_high = flat_copy(devices, "high", {"Q": "q_high", "QB": "qb_high", "G_Q": "g_q_high",
                                            "G_QB": "g_qb_high"})

    # bisect with short transients that start where the wanted state is the only solution,
    # since in ngspice-45 a dc sweep of the noise voltage jumps between q low, q high and the
    # metastable point, and an operating point may land on the metastable point near the fold
    def bisection(lobe, copy, kept):
        ramp = f"0 -{half_v} {RAMP_NS}n $middle_s {RAMP_NS + HOLD_NS}n $middle_s"
        return f"""\
* {lobe}, bisection on vnoise_{copy}
set low_v = 0
set high_v = {half_v}
repeat {BISECTION_STEPS}
  let middle_v = ($low_v + $high_v) / 2
  set middle_s = "$&middle_v"
  alter @vnoise_{copy}[pwl] = [ {ramp} ]
  tran {TRAN_STEP_NS}n {RAMP_NS + HOLD_NS}n
  let last = length(v(q_{copy})) - 1
  let q_end_v = v(q_{copy})[last]
  let qb_end_v = v(qb_{copy})[last]
  let q_start_v = v(q_{copy})[0]
  let qb_start_v = v(qb_{copy})[0]
  echo "{lobe} step vn $middle_s q_start $&q_start_v qb_start $&qb_start_v q_end $&q_end_v \
qb_end $&qb_end_v"
  if {kept}
    set low_v = "$middle_s"
  else
    set high_v = "$middle_s"
  end
  destroy
end
* back to the one-state bias
alter @vnoise_{copy}[pwl] = [ 0 -{half_v} 1n -{half_v} ]
echo "{lobe}_noise_low_v = $low_v"
echo "{lobe}_noise_high_v = $high_v"
"""

    deck = "\n".join([
        f"* crustchar second method: hold SNM of the schematic {CELL} core at tt, two ways",
        f".lib {models} tt",
        "* mismatch off after .lib",
        ".param mc_mm_switch=0",
        f".temp {TEMPERATURE_C}",
        "",
        "* hold bias",
        f"vdd_rail vdd 0 {VDD_V}",
        "vss_rail vss 0 0",
        "vwwl wwl 0 0",
        f"vwbl wbl 0 {VDD_V}",
        f"vwblb wblb 0 {VDD_V}",
        "* forcing source",
        "vforce force 0 0",
        "* noise voltages, held at -vdd/2 where each noise copy has one state",
        f"vnoise_low noise_low 0 pwl(0 -{half_v} 1n -{half_v})",
        f"vnoise_high noise_high 0 pwl(0 -{half_v} 1n -{half_v})",
        "* copy low, lobe1",
        "e_low_gq g_q_low qb_low noise_low 0 -1",
        "e_low_gqb g_qb_low q_low noise_low 0 1",
        "* copy high, lobe0",
        "e_high_gq g_q_high qb_high noise_high 0 1",
        "e_high_gqb g_qb_high q_high noise_high 0 -1",
        "",
        "* core devices (um)",
        *copy_a, *copy_b, *copy_low, *copy_high,
        "* node capacitance for the ramps",
        f"c_q_low q_low vss {NODE_CAPACITANCE_FF}f",
        f"c_qb_low qb_low vss {NODE_CAPACITANCE_FF}f",
        f"c_q_high q_high vss {NODE_CAPACITANCE_FF}f",
        f"c_qb_high qb_high vss {NODE_CAPACITANCE_FF}f",
        "",
        ".control",
        "* butterfly",
        f"dc vforce 0 {VDD_V} {SWEEP_STEP_V}",
        "wrdata hold_a.txt v(force) v(qb_a)",
        "wrdata hold_b.txt v(force) v(q_b)",
        "destroy",
        bisection("lobe1", "low", "q_end_v < qb_end_v"),
        bisection("lobe0", "high", "q_end_v > qb_end_v"),
        ".endc",
        ".end",
        "",
    ])
    (run_folder / ".spiceinit").write_text(SPICEINIT)
    path = run_folder / "snm_second_method.cir"
    path.write_text(deck)
    return path


def check_log(log: str) -> None:
    # the deck's own step lines are data, not messages
    dt.check_log("\n".join(line for line in log.splitlines() if " step vn " not in line))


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
        # wanted state at each start
        for q_v, qb_v in starts:
            assert (q_v < 0.1 and qb_v > VDD_V - 0.1) if lobe == "lobe1" else \
                (q_v > VDD_V - 0.1 and qb_v < 0.1), (lobe, q_v, qb_v)
    bounds = {(match[1], match[2]): float(match[3]) for match in NOISE_LINE.finditer(log)}
    assert sorted(bounds) == [("lobe0", "high"), ("lobe0", "low"), ("lobe1", "high"),
                              ("lobe1", "low")], log[-2000:]
    noise_v = {}
    for lobe in ("lobe0", "lobe1"):
        low_v, high_v = bounds[(lobe, "low")], bounds[(lobe, "high")]
        # kept once, lost once
        assert 0 < low_v < high_v < VDD_V / 2, (lobe, low_v, high_v)
        assert high_v - low_v < 1e-5, (lobe, low_v, high_v)
        noise_v[lobe] = (low_v + high_v) / 2

    rotated = snm.snm("hold", tmp_path, VDD_V)
    print(f"tt hold, ngspice {elapsed_s:.1f} s: rotated axes lobe0 {rotated.lobe0_v * 1e3:.2f} mV,"
          f" lobe1 {rotated.lobe1_v * 1e3:.2f} mV; noise sources lobe0 "
          f"{noise_v['lobe0'] * 1e3:.2f} mV, lobe1 {noise_v['lobe1'] * 1e3:.2f} mV")
    for lobe, rotated_v in (("lobe0", rotated.lobe0_v), ("lobe1", rotated.lobe1_v)):
        assert abs(noise_v[lobe] - rotated_v) <= AGREEMENT * rotated_v, (lobe, noise_v, rotated)
    noise_snm_v = min(noise_v.values())
    assert abs(noise_snm_v - rotated.snm_v) <= AGREEMENT * rotated.snm_v
