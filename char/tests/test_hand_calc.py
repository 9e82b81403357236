"""The tt nfet's simulated Idsat held against a hand calculation from its model card."""

import math
import re
from decimal import Decimal
from pathlib import Path

from crustchar import device_table as dt

EPS0_F_PER_M = 8.8541878128e-12
FLOAT = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
# |simulated / hand| - 1 allowed: a factor of 2, or the pfet's figure in the nfet's place
# (0.43 of it at tt), falls far outside
TOLERANCE = 0.20


def card_file(models: Path, corner: str, model: str) -> Path:
    """The model card that the corner section includes for the device (corners/<corner>.spice)."""
    corner_file = models.parent / "corners" / f"{corner}.spice"
    match = re.search(rf'^\.include\s+"([^"]*/{model}__{corner}\.pm3\.spice)"',
                      corner_file.read_text(), re.MULTILINE)
    assert match, f"{corner_file} includes no {model}__{corner}.pm3.spice"
    return (corner_file.parent / match.group(1)).resolve()


def model_cards(path: Path) -> list[dict[str, float]]:
    """Every .model of the file as name -> value; a {expr} value is its leading number, the
    nominal value with mc_mm_switch = 0 (each such expr is nominal + MC_MM_SWITCH * ...)."""
    statements, cards = [], []
    for line in path.read_text().splitlines():
        if line.startswith("+") and statements:
            statements[-1] += " " + line[1:]
        elif line.strip() and not line.startswith("*"):
            statements.append(line)
    for statement in statements:
        if not statement.lower().startswith(".model"):
            continue
        card = {}
        for name, value in re.findall(r"(\w+)\s*=\s*(\{[^}]*\}|\S+)", statement):
            # a plain number, or {number} or {number+MC_MM_SWITCH*...}; any other expr is left
            # out, so a parameter the estimate needs and can't read fails with a KeyError
            number = re.fullmatch(rf"\{{?\s*({FLOAT})\s*(\+\s*MC_MM_SWITCH\*.*)?\}}?", value,
                                  re.IGNORECASE)
            if number:
                card[name.lower()] = float(number.group(1))
        cards.append(card)
    return cards


def bin_of(cards, w_m: float, l_m: float) -> dict[str, float]:
    """The bin with lmin <= L < lmax and wmin <= W < wmax (ngspice's rule), exactly one."""
    hits = [c for c in cards if c["lmin"] <= l_m < c["lmax"] and c["wmin"] <= w_m < c["wmax"]]
    assert len(hits) == 1, f"{len(hits)} bins cover W = {w_m}, L = {l_m}"
    return hits[0]


def test_nfet_idsat_tt_matches_hand_calculation(tmp_path, models):
    """Compared: the nfet's Idsat per um at tt (W = 0.42 um, L = 0.15 um, Vgs = Vds = 1.8 V)
    as the table gets it (run_bench, then per_um), against a velocity-saturated hand estimate
    divided by the drawn 0.42 um; the two must agree within +-20 % (TOLERANCE). With ngspice-45
    and the kit under /opt/pdk the ratio is 0.995 (196.5 uA simulated, 197.5 uA from the hand estimate).

    Hand estimate, from the bin of sky130_fd_pr__nfet_01v8__tt.pm3.spice that covers W and L
    (0.42 um <= W < 0.52 um, 0.15 um <= L < 0.18 um, the bin ngspice uses; binunit = 2, so
    p = p0 + pl/Leff + pw/Weff + pp/(Leff Weff)):
        Leff = L - 2 lint, Weff = W - 2 wint, Cox = epsrox eps0 / toxe
        ueff = u0 / (1 + ua (Vgt + 2 Vth)/toxe + ub ((Vgt + 2 Vth)/toxe)^2)    (mobmod = 0)
        Esat = 2 vsat / ueff
        Id0  = Weff Cox vsat Vgt^2 / (Vgt + Esat Leff)
        Vdsat = Esat Leff Vgt / (Esat Leff + Vgt)
        Rds  = rdsw (1 + prwg Vgt) / (Weff / 1 um)^wr                          (rdsmod = 0)
        Id   = Id0 / (1 + Rds Id0 / Vdsat)
    with Vgt = 1.8 V - Vth. Vth is the model's own threshold at this bias, read from the same
    operating point (@m...[vth], about 0.77 V): the bin's vth0 (about 0.41 V binned) leaves out
    the narrow-width and short-channel terms, and with it the estimate is 1.9 times too high.
    Channel-length modulation is left out (a few per cent).
    """
    figures = dt.run_bench(tmp_path, "tt", "nfet", models)
    # um to m in decimal: 0.42 * 1e-6 in binary floating point falls just under wmin = 4.2e-07
    w_m = float(Decimal(str(dt.W_UM)) * Decimal("1e-6"))
    l_m = float(Decimal(str(dt.L_UM)) * Decimal("1e-6"))
    card = bin_of(model_cards(card_file(models, "tt", "sky130_fd_pr__nfet_01v8")), w_m, l_m)
    # the bin ngspice uses for this device (its showmod gives wmin 4.2e-07, wmax 5.2e-07)
    assert (card["wmin"], card["wmax"], card["lmin"], card["lmax"]) == (4.2e-7, 5.2e-7, 1.5e-7,
                                                                       1.8e-7)
    assert card["binunit"] == 2 and card["mobmod"] == 0 and card["rdsmod"] == 0

    leff_m = l_m - 2 * card["lint"]
    weff_m = w_m - 2 * card["wint"]

    def binned(name):
        return (card[name] + card.get("l" + name, 0.0) / leff_m + card.get("w" + name, 0.0) / weff_m
                + card.get("p" + name, 0.0) / (leff_m * weff_m))

    toxe_m = card["toxe"]
    cox_f_per_m2 = card["epsrox"] * EPS0_F_PER_M / toxe_m
    vth_v = figures.vth_idsat_v
    vgt_v = dt.VDD_V - vth_v
    field_v_per_m = (vgt_v + 2 * vth_v) / toxe_m
    ueff_m2 = binned("u0") / (1 + binned("ua") * field_v_per_m + binned("ub") * field_v_per_m**2)
    vsat_m_per_s = binned("vsat")
    esat_l_v = 2 * vsat_m_per_s / ueff_m2 * leff_m
    id0_a = weff_m * cox_f_per_m2 * vsat_m_per_s * vgt_v**2 / (vgt_v + esat_l_v)
    vdsat_v = esat_l_v * vgt_v / (esat_l_v + vgt_v)
    rds_ohm = binned("rdsw") * (1 + binned("prwg") * vgt_v) / (weff_m * 1e6) ** card["wr"]
    hand_a = id0_a / (1 + rds_ohm * id0_a / vdsat_v)

    # the table's figure, per um of the drawn 0.42 um
    simulated_ua_per_um = dt.per_um(figures)["idsat_ua_per_um"]
    hand_ua_per_um = hand_a * 1e6 / 0.42
    ratio = simulated_ua_per_um / hand_ua_per_um
    assert math.isfinite(ratio) and abs(ratio - 1) <= TOLERANCE, (
        f"simulated {simulated_ua_per_um:.2f} uA/um, hand {hand_ua_per_um:.2f} uA/um "
        f"(Vth {vth_v:.3f} V, ueff {ueff_m2 * 1e4:.0f} cm2/Vs, Rds {rds_ohm:.0f} ohm)")
