import re
import subprocess
from pathlib import Path

import pytest

from crustchar import device_table as dt
from crustchar import leak

ROOT = Path(__file__).resolve().parents[2]
DECK = ROOT / "benches" / "leak.sp"
CELL_NETLIST = ROOT / "views" / "spice" / "cc_bit8t.spice"
CELL = "cc_bit8t"
VDD_V = 1.8
# the bench's options
OPTIONS = "gmin=1e-15 abstol=1e-17 reltol=1e-6"
# a run takes about 5 s on one core, so this only stops a hung run
NGSPICE_TIMEOUT_S = 900
# both ways solve the same devices at the same bias, so they agree far closer than this, which
# still catches a factor of 2 in either figure or a sign error in the gap
LEAKAGE_AGREEMENT = 0.01
GAP_AGREEMENT = 0.05
# the read stack shares its middle node, so RD and RA are solved as a pair
READ_STACK = ("XRD", "XRA")
RAILS = {"VDD": VDD_V, "WBL": VDD_V, "WBLB": VDD_V, "RBL": VDD_V, "VSS": 0.0, "WWL": 0.0,
         "RWL": 0.0}
STATE_NETS = {"q1": {"Q": VDD_V, "QB": 0.0}, "q0": {"Q": 0.0, "QB": VDD_V}}
# off devices and their Vds in each state; PG1 at Q = 1 and PG2 at Q = 0 have VDD on both
# ends, so only their junctions leak, and the rest sit with both ends on one rail
OFF = {
    "q1": {"XPD1": "Vds = VDD", "XPU2": "|Vds| = VDD", "XPG2": "Vds = VDD",
           "XRD+XRA": "RA at Vds = VDD over RD on", "XPG1": "junctions only, both ends at VDD"},
    "q0": {"XPD2": "Vds = VDD", "XPU1": "|Vds| = VDD", "XPG1": "Vds = VDD",
           "XRD+XRA": "RA over RD, both off", "XPG2": "junctions only, both ends at VDD"},
}
CURRENT_LINE = re.compile(r"^(q[01])_(\w+)_a (\S+)$", re.MULTILINE)


def cell_devices(netlist: Path) -> dict[str, list[str]]:
    """Every device as [drain, gate, source, body, model, w=.., l=..]."""
    devices: dict[str, list[str]] = {}
    inside = False
    for line in netlist.read_text().splitlines():
        fields = line.split()
        if fields[:2] == [".subckt", CELL]:
            assert fields[2:] == ["WWL", "RWL", "WBL", "WBLB", "RBL", "VDD", "VSS"], line
            inside = True
        elif fields[:1] == [".ends"]:
            inside = False
        elif inside and fields and fields[0].startswith("X"):
            assert len(fields) == 8, line
            devices[fields[0]] = fields[1:]
    assert len(devices) == 8, f"{netlist}: devices {sorted(devices)}"
    return devices


def circuits(devices: dict[str, list[str]]) -> dict[str, list[str]]:
    """The single devices, and the read stack as one, by name."""
    groups = {name: [name] for name in devices if name not in READ_STACK}
    groups["+".join(READ_STACK)] = list(READ_STACK)
    return groups


def write_deck(run_folder: Path, models: Path, devices) -> Path:
    lines = [f"* crustchar second method: hold leakage of the schematic {CELL} as the sum of "
             "its devices apart, at tt",
             f".lib {models} tt",
             "* mismatch off after .lib",
             ".param mc_mm_switch=0",
             ".temp 27",
             f".options {OPTIONS}",
             ""]
    sources = []
    for state, state_nets in STATE_NETS.items():
        voltages = {**RAILS, **state_nets}
        for group, members in circuits(devices).items():
            tag = f"{state}_{group.lower().replace('+', '_')}"
            nets = set()
            lines.append(f"* {state}, {group}")
            for member in members:
                drain, gate, source, body, model, width, length = devices[member]
                terminals = [f"{tag}_{net.lower()}" for net in (drain, gate, source, body)]
                nets.update(net for net in (drain, gate, source, body))
                lines.append(f"{member}_{tag} {' '.join(terminals)} {model} {width} {length}")
            # every net but the stack's middle node is held at its voltage in this state
            for net in sorted(nets):
                if net in voltages:
                    name = f"v_{tag}_{net.lower()}"
                    lines.append(f"{name} {tag}_{net.lower()} 0 {voltages[net]}")
                    if voltages[net] > 0:
                        sources.append((state, group, name))
    lines += ["", ".control", "op"]
    for state, group, name in sources:
        lines.append(f"let delivered_a = -i({name})")
        lines.append(f'echo "{state}_{group.lower().replace("+", "_")}_a $&delivered_a"')
    lines += [".endc", ".end", ""]
    (run_folder / ".spiceinit").write_text(dt.SPICEINIT)
    path = run_folder / "leak_devices.cir"
    path.write_text("\n".join(lines))
    return path


def run_ngspice(run_folder: Path, deck: Path) -> str:
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=run_folder, capture_output=True,
                          text=True, timeout=NGSPICE_TIMEOUT_S, stdin=subprocess.DEVNULL)
    log = done.stdout + done.stderr
    (run_folder / f"{deck.stem}.log").write_text(log)
    assert done.returncode == 0, log[-2000:]
    dt.check_log(log)
    return log


def bench_leakage(run_folder: Path, models: Path) -> leak.Leakage:
    title, body = DECK.read_text().split("\n", 1)
    header = (f".lib {models} tt\n.param mc_mm_switch=0\n.temp 27\n.param vdd={VDD_V}\n"
              f".include {CELL_NETLIST}\n")
    (run_folder / ".spiceinit").write_text(dt.SPICEINIT)
    deck = run_folder / "leak.sp"
    deck.write_text(f"{title}\n{header}{body}")
    run_ngspice(run_folder, deck)
    return leak.leakage(leak.read_values(run_folder / leak.LEAK_FILE, VDD_V), VDD_V)


def test_leakage_is_the_sum_of_the_devices_apart(tmp_path, models):
    devices = cell_devices(CELL_NETLIST)
    log = run_ngspice(tmp_path, write_deck(tmp_path, models, devices))
    per_device: dict[str, dict[str, float]] = {"q0": {}, "q1": {}}
    for state, group, text in CURRENT_LINE.findall(log):
        per_device[state][group] = per_device[state].get(group, 0.0) + float(text)
    for state in ("q0", "q1"):
        assert len(per_device[state]) == len(circuits(devices)), per_device[state]

    (tmp_path / "bench").mkdir()
    bench = bench_leakage(tmp_path / "bench", models)
    total = {state: sum(per_device[state].values()) for state in ("q0", "q1")}
    for state in ("q0", "q1"):
        off = {name.lower().replace("+", "_") for name in OFF[state]}
        rows = ", ".join(f"{group} {current * 1e12:.6f} pA" for group, current in
                         sorted(per_device[state].items(), key=lambda item: -item[1]))
        print(f"{state}: {rows}; sum {total[state] * 1e12:.6f} pA")
        # the devices not listed as off carry nothing
        others = sum(current for group, current in per_device[state].items() if group not in off)
        assert abs(others) < 1e-4 * total[state], (state, per_device[state])
    print(f"bench: q0 {bench.q0_a * 1e12:.6f} pA, q1 {bench.q1_a * 1e12:.6f} pA")

    # abs=0, as approx otherwise adds 1e-12 absolute, more than these currents
    assert total["q0"] == pytest.approx(bench.q0_a, rel=LEAKAGE_AGREEMENT, abs=0)
    assert total["q1"] == pytest.approx(bench.q1_a, rel=LEAKAGE_AGREEMENT, abs=0)
    assert total["q1"] - total["q0"] == pytest.approx(bench.q1_a - bench.q0_a,
                                                      rel=GAP_AGREEMENT, abs=0)
