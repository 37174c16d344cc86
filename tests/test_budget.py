"""Current into VIN by branch"""

import pytest

from giesta.sim import ngspice
from giesta.study import budget
from giesta.study.budget import BudgetError


def figures(scale=1.0, supply=None):
    """Return printed figures where every PMOS draws 1 uA, and the supply gives their sum times scale."""
    paths = [path for group in (*budget.BRANCHES.values(), *budget.FED.values()) for path in group]
    found = {budget.model(path).lower(): 1e-6 for path in paths}
    count = sum(len(paths) for paths in budget.BRANCHES.values())
    found["supply_a"] = supply if supply is not None else count * 1e-6 * scale
    return found


def test_budget_by_hand():
    # 4 + 2 + 1 + 1 + 2 + 3 + 8 devices of 1 uA each draw from VIN; the pass device feeds 1 + 1 uA
    currents, supply = budget.budget(figures())
    assert currents["bias core"] == pytest.approx(4e-6)
    assert currents["power-up hold"] == pytest.approx(3e-6)
    assert currents["pass device"] == pytest.approx(8e-6)
    assert currents["divider and other loads of VOUT"] == pytest.approx(6e-6)
    assert supply == pytest.approx(21e-6)


@pytest.mark.parametrize("scale, fails", [(1.0019, False), (1.0021, True), (0.9981, False), (0.9979, True)])
def test_branches_must_add_up_to_the_supply(scale, fails):
    if fails:
        with pytest.raises(BudgetError):
            budget.budget(figures(scale))
    else:
        budget.budget(figures(scale))


def test_a_device_that_conducts_backwards_fails():
    found = figures()
    found[budget.model("xsrc").lower()] = -1e-6
    with pytest.raises(BudgetError, match="xsrc conducts from drain to source"):
        budget.budget(found)


@pytest.mark.parametrize("output", [
    "",
    "supply_a = 1e-5\n",
    "supply_a = 1e-5\nsupply_a = 1e-5\n",
    "supply_a = oops\n",
    "supply_a = nan\n",
])
def test_missing_or_garbled_output_fails(output):
    with pytest.raises(BudgetError) as error:
        budget.parse(output)
    print(error.value)


def test_corner_name_must_be_of_the_short_form():
    with pytest.raises(ngspice.RunError):
        ngspice.corner_lines("nokit_rtyp_ctyp", 27, "/models")
    assert ngspice.corner_lines("ss_rbcs_cbcs", 125, "/models")[:3] == [
        ".lib /models/cornerMOShv.lib mos_ss", ".lib /models/cornerRES.lib res_bcs", ".lib /models/cornerCAP.lib cap_bcs"]


def test_regulator_at_tt_adds_up(tmp_path):
    # Run the schematic: the branches must add up to the supply's current within 0.2 %
    currents, supply, vout = budget.run(tmp_path, "tt_rtyp_ctyp", 27, vin=2.7)
    print({branch: round(value * 1e6, 2) for branch, value in currents.items()}, supply)
    assert 20e-6 < supply < 60e-6
    assert currents["clamp"] < 0.01 * currents["control device"]


@pytest.mark.parametrize("line, wanted", [
    ("supply_a = 3.9e-05", ("supply_a", 3.9e-05)),
    ("@n.xldo.xmc.nsg13_hv_pmos[ids] = 4.6e-06", ("@n.xldo.xmc.nsg13_hv_pmos[ids]", 4.6e-06)),
    ("No. of Data Rows : 1", None),
])
def test_printed_figure(line, wanted):
    assert ngspice.printed_figure(line) == wanted


@pytest.mark.parametrize("line", ["supply_a = oops", "supply_a = nan", "supply_a = inf"])
def test_printed_figure_refuses_a_value_that_is_not_a_finite_number(line):
    with pytest.raises(ngspice.RunError):
        ngspice.printed_figure(line)


def test_printed_sections_by_hand():
    output = "noise = 1\nrun a 1\nx = 2\nrun b 3\nx = 4\ny = 5\n"
    found = ngspice.printed_sections(output, r"^run (\S+) (\S+)$")
    print("sections:", found)
    assert found == {("a", "1"): {"x": 2.0}, ("b", "3"): {"x": 4.0, "y": 5.0}}
    assert ngspice.printed_sections("run a\nx = 2\n", r"^run (\S+)$") == {"a": {"x": 2.0}}


@pytest.mark.parametrize("output, named", [("run a\nx = 2\nrun a\n", "section a twice"),
                                           ("run a\nx = 2\nx = 3\n", "a: x is printed twice"),
                                           ("run a\nx = oops\n", "a: x is 'oops'")])
def test_printed_sections_refuse_a_repeat_or_a_garbled_value(output, named):
    with pytest.raises(ngspice.RunError) as caught:
        ngspice.printed_sections(output, r"^run (\S+)$")
    print("refused:", caught.value)
    assert named in str(caught.value)
