import ast
import math
import operator
import re
from decimal import Decimal
from pathlib import Path

import pytest

from crustchar import device_table as dt

EPS0_F_PER_M = 8.8541878128e-12
MODEL = "sky130_fd_pr__nfet_01v8"
# a factor of 2, or the pfet's figure in the nfet's place (0.41 of it at tt), falls far outside
TOLERANCE = 0.20
SOURCE_DROP_ITERATIONS = 50
ASSIGNMENT = re.compile(r"(\w+)\s*=\s*(\{[^}]*\}|\S+)")
OPERATORS = {ast.Add: operator.add, ast.Sub: operator.sub, ast.Mult: operator.mul,
             ast.Div: operator.truediv, ast.Pow: operator.pow, ast.USub: operator.neg,
             ast.UAdd: operator.pos}


def statements(lines) -> list[str]:
    joined = []
    for line in lines:
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        elif line.strip() and not line.lstrip().startswith("*"):
            joined.append(line)
    return joined


def section(models: Path, corner: str) -> list[str]:
    lines = models.read_text().splitlines()
    fields = [line.split() for line in lines]
    start = fields.index([".lib", corner])
    end = fields.index([".endl", corner], start)
    return statements(lines[start + 1:end])


def included(models: Path, section_statements, name: str) -> Path:
    fields = [statement.split() for statement in section_statements]
    paths = [models.parent / field[1].strip('"') for field in fields
             if field[0].lower() == ".include" and field[1].strip('"').endswith(name)]
    assert len(paths) == 1, f"{models}: {len(paths)} includes of {name} in the section"
    return paths[0]


def parameters(section_statements) -> dict[str, str]:
    """`.param NAME = VALUE` statements as name (lower case) -> the whole value text."""
    found = {}
    for statement in section_statements:
        match = re.fullmatch(r"\.param\s+(\w+)\s*=\s*(.+)", statement.strip(), re.IGNORECASE)
        if match:
            found[match.group(1).lower()] = match.group(2).strip()
    return found


def subcircuit(path: Path, name: str) -> list[str]:
    lines = path.read_text().splitlines()
    start = next(index for index, line in enumerate(lines)
                 if line.split()[:2] == [".subckt", name])
    end = next(index for index in range(start, len(lines)) if lines[index].startswith(".ends"))
    return statements(lines[start:end])


def assignments(statement: str) -> dict[str, str]:
    return {name.lower(): value for name, value in ASSIGNMENT.findall(statement)}


class Scope:
    """The kit's SPICE expressions, evaluated with +, -, *, /, ** and names only.

    A name resolves from the first layer (lower-case name -> value text) that holds it. A name
    that no layer holds, or any other construct (a function such as AGAUSS), fails the test:
    nothing is read as 0.
    """

    def __init__(self, *layers: dict[str, str]):
        self.layers = layers

    def value(self, name: str) -> float:
        for layer in self.layers:
            if name.lower() in layer:
                return self.evaluate(layer[name.lower()], name)
        raise AssertionError(f"{name}: set neither by the deck, the subcircuit, the parameter "
                             f"file nor the section")

    def evaluate(self, text: str, name: str) -> float:
        # a corner parameter is {nominal} + process_mc_factor*MC_PR_SWITCH*AGAUSS(...), and the
        # process term is 0 only while the section keeps MC_PR_SWITCH at 0
        match = re.fullmatch(r"\{([^}]*)\}(\s*\+\s*process_mc_factor\*MC_PR_SWITCH\*.*)?",
                             text.strip(), re.IGNORECASE)
        if match and match.group(2):
            assert self.value("MC_PR_SWITCH") == 0, f"{name} = {text} with MC_PR_SWITCH set"
        expression = match.group(1) if match else text
        try:
            tree = ast.parse(expression.strip(), mode="eval").body
        except SyntaxError as error:
            raise AssertionError(f"{name} = {text}: unparsed ({error})") from None
        return self.node(tree, f"{name} = {text}")

    def node(self, tree, where: str) -> float:
        if isinstance(tree, ast.Constant) and isinstance(tree.value, (int, float)):
            return float(tree.value)
        if isinstance(tree, ast.Name):
            return self.value(tree.id)
        if isinstance(tree, ast.BinOp) and type(tree.op) in OPERATORS:
            return OPERATORS[type(tree.op)](self.node(tree.left, where),
                                            self.node(tree.right, where))
        if isinstance(tree, ast.UnaryOp) and type(tree.op) in OPERATORS:
            return OPERATORS[type(tree.op)](self.node(tree.operand, where))
        raise AssertionError(f"{where}: cannot evaluate {ast.unparse(tree)}")


@pytest.mark.parametrize("switch, text", [
    ("0", "{known + sw_unset}"),
    ("0", "{AGAUSS(0, 1, 1)}"),
    ("1", "{known} + process_mc_factor*MC_PR_SWITCH*AGAUSS(0,1,1)"),
    (None, "{known} + process_mc_factor*MC_PR_SWITCH*AGAUSS(0,1,1)"),
])
def test_kit_expression_with_an_unset_name_or_a_function_is_refused(switch, text):
    layers = [{"known": "1"}] + ([{"mc_pr_switch": switch}] if switch is not None else [])
    with pytest.raises(AssertionError):
        Scope(*layers).evaluate(text, "probe")


def test_kit_expression_with_its_process_term_off_is_the_nominal():
    scope = Scope({"known": "1", "mc_pr_switch": "0"})
    assert scope.evaluate("{known+2*known}", "probe") == pytest.approx(3.0, rel=1e-9)
    # the nominal's own literal, so exact
    assert scope.evaluate("{known} + process_mc_factor*MC_PR_SWITCH*AGAUSS(0,1,1)", "probe") == 1


def test_nfet_idsat_tt_matches_hand_calculation(tmp_path, models):
    """The table's nfet Idsat per um at tt (W = 0.42 um, L = 0.15 um, Vgs = Vds = 1.8 V) against
    a velocity-saturated hand estimate from the combined library's card, within 20 %. With
    ngspice-45 and the kit under /opt/pdk the ratio is 1.006 (184.9 uA simulated, 183.8 uA by
    hand).

    The card is the bin of nshort_model in continuous/models_fet.spice that ngspice picks
    (0.42 um <= W < 0.55 um, 0.15 um <= L < 0.18 um), binunit = 2, so
    p = p0 + pl/Leff + pw/Weff + pp/(Leff Weff). Its sw_* terms come from the parameter file
    of the tt section.
        Leff = L - 2 lint, Weff = W - 2 wint, Cox = epsrox eps0 / toxe
        ueff = u0 / (1 + ua (Vgt + 2 Vth)/toxe + ub ((Vgt + 2 Vth)/toxe)^2)    (mobmod = 0)
        Esat = 2 vsat / ueff
        Id0  = Weff Cox vsat Vgt^2 / (Vgt + Esat Leff)
        Vdsat = Esat Leff Vgt / (Esat Leff + Vgt)
        Rds  = rdsw (1 + prwg Vgt) / (Weff / 1 um)^wr                          (rdsmod = 0)
        Id   = Id0 / (1 + Rds Id0 / Vdsat)
    with Vgt = Vgs' - Vth and Vgs' = 1.8 V - Id Rs, solved by iteration. Rs is the source's
    diffusion resistance rsh nrs, about 219 ohm (the subcircuit's rsh = 89.1 nf/w + 443.5 and
    nrs = 0.14/w, w in um). Vth is the model's own threshold at this bias, read from the same
    operating point (@m...[vth], about 0.78 V, with the instance's delvto, which is 0 at tt).
    The bin's vth0 (about 0.41 V binned) leaves out the narrow-width and short-channel terms.
    Channel-length modulation and the drain's resistance are left out.
    """
    figures = dt.run_bench(tmp_path, "tt", "nfet", models)
    # um to m in decimal: 0.42 * 1e-6 in binary floating point falls just under wmin = 4.2e-07
    w_m = float(Decimal(str(dt.W_UM)) * Decimal("1e-6"))
    l_m = float(Decimal(str(dt.L_UM)) * Decimal("1e-6"))

    tt = section(models, "tt")
    fet_parameters = included(models, tt, "parameters_fet_tt.spice").read_text().splitlines()
    device = subcircuit(included(models, tt, "models_fet.spice"), MODEL)
    defaults = assignments(next(line for line in device if line.lower().startswith(".param")))
    instance = next(line for line in device if line.lower().startswith("m" + MODEL)).split()
    model_name = instance[5]
    # deck w and l (um)
    scope = Scope({"w": str(dt.W_UM), "l": str(dt.L_UM)}, defaults,
                  parameters(statements(fet_parameters)), parameters(tt))

    cards = [assignments(line) for line in device
             if line.lower().startswith(f".model {model_name.lower()}.")]
    bins = [card for card in cards
            if scope.evaluate(card["lmin"], "lmin") <= l_m < scope.evaluate(card["lmax"], "lmax")
            and scope.evaluate(card["wmin"], "wmin") <= w_m < scope.evaluate(card["wmax"], "wmax")]
    assert len(bins) == 1, f"{len(bins)} bins of {model_name} cover W = {w_m}, L = {l_m}"
    card = bins[0]

    def value(name):
        assert name in card, f"{model_name}: no {name} in the bin"
        return scope.evaluate(card[name], name)

    # the bin ngspice uses for this device (its showmod gives nshort_model.48, wmin 4.2e-07,
    # wmax 5.5e-07)
    assert [value(name) for name in ("wmin", "wmax", "lmin", "lmax")] == pytest.approx(
        [4.2e-7, 5.5e-7, 1.5e-7, 1.8e-7], rel=1e-9, abs=0)
    assert [value(name) for name in ("binunit", "mobmod", "rdsmod")] == [2, 0, 0]

    leff_m = l_m - 2 * value("lint")
    weff_m = w_m - 2 * value("wint")

    def binned(name):
        # an absent binning coefficient is 0 in BSIM4
        def coefficient(prefix):
            return value(prefix + name) if prefix + name in card else 0.0
        return (value(name) + coefficient("l") / leff_m + coefficient("w") / weff_m
                + coefficient("p") / (leff_m * weff_m))

    toxe_m = value("toxe")
    cox_f_per_m2 = value("epsrox") * EPS0_F_PER_M / toxe_m
    source_ohm = value("rsh") * scope.evaluate(assignments(" ".join(instance[6:]))["nrs"], "nrs")
    vth_v = figures.vth_idsat_v

    def drain_current(vgs_v):
        vgt_v = vgs_v - vth_v
        field_v_per_m = (vgt_v + 2 * vth_v) / toxe_m
        ueff_m2 = binned("u0") / (1 + binned("ua") * field_v_per_m
                                  + binned("ub") * field_v_per_m**2)
        vsat_m_per_s = binned("vsat")
        esat_l_v = 2 * vsat_m_per_s / ueff_m2 * leff_m
        id0_a = weff_m * cox_f_per_m2 * vsat_m_per_s * vgt_v**2 / (vgt_v + esat_l_v)
        vdsat_v = esat_l_v * vgt_v / (esat_l_v + vgt_v)
        rds_ohm = binned("rdsw") * (1 + binned("prwg") * vgt_v) / (weff_m * 1e6) ** value("wr")
        return id0_a / (1 + rds_ohm * id0_a / vdsat_v)

    hand_a = 0.0
    for _ in range(SOURCE_DROP_ITERATIONS):
        previous_a, hand_a = hand_a, drain_current(dt.VDD_V - hand_a * source_ohm)
        if abs(hand_a - previous_a) <= 1e-9 * hand_a:
            break
    else:
        raise AssertionError(f"source drop unsolved after {SOURCE_DROP_ITERATIONS} iterations")

    simulated_ua_per_um = dt.per_um(figures)["idsat_ua_per_um"]
    hand_ua_per_um = hand_a * 1e6 / dt.W_UM
    ratio = simulated_ua_per_um / hand_ua_per_um
    assert math.isfinite(ratio) and abs(ratio - 1) <= TOLERANCE, (
        f"simulated {simulated_ua_per_um:.2f} uA/um, hand {hand_ua_per_um:.2f} uA/um "
        f"(Vth {vth_v:.3f} V, Rs {source_ohm:.0f} ohm)")
