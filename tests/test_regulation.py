"""Regulation, dropout and current definitions"""

import math

import pytest

from giesta.study import regulation
from giesta.study.regulation import Point, SweepError

# Table 6.8 of the dissertation: VOUT at 0, 1 and 2 A at 25, 125 and 225 C,
# and the load regulation in % at 1 and 2 A
TABLE_6_8 = {
    25: ((14.76, 14.66, 14.54), (0.68, 1.49)),
    125: ((14.75, 14.61, 14.26), (0.95, 3.32)),
    225: ((14.76, 14.41, 14.19), (2.37, 3.86)),
}


def sweep_down(dropout_v, load=10e-3, regulated=1.2, first=2.7, last=1.25):
    """Return a dropout sweep of the deck's grid where VOUT = min(regulated, VIN - dropout_v)."""
    vins = [first - 0.05 * step for step in range(21)]
    vins += [1.7 - 0.005 * step for step in range(1, round((1.7 - last) / 0.005) + 1)]
    return [Point(vin, load, min(regulated, vin - dropout_v), load + 40e-6) for vin in vins]


def test_table_6_8_load_regulation_column():
    for temperature, (vouts, percentages) in TABLE_6_8.items():
        found = [round(regulation.load_regulation_pct(vouts[0], vout), 2) for vout in vouts[1:]]
        print(f"Table 6.8 at {temperature} C: {found} against {list(percentages)}")
        assert found == list(percentages)


def test_load_regulation_by_hand():
    # 14.76 V to 14.66 V from 0 to 1 A: 100 mV over 1000 mA
    assert regulation.load_regulation_mv_per_ma(14.76, 14.66, 0.0, 1.0) == pytest.approx(0.1, rel=1e-9)
    assert regulation.load_regulation_mv_per_a(14.76, 14.66, 0.0, 1.0) == pytest.approx(100.0, rel=1e-9)

    # 1.2 V to 1.19901 V from 10 uA to 1 mA: 0.99 mV over 0.99 mA
    assert regulation.load_regulation_mv_per_ma(1.2, 1.19901, 10e-6, 1e-3) == pytest.approx(1.0, rel=1e-9)


def test_load_regulation_percentage_keeps_its_sign():
    assert regulation.load_regulation_pct(1.2, 1.194) == pytest.approx(0.5, rel=1e-9)
    assert regulation.load_regulation_pct(1.2, 1.206) == pytest.approx(-0.5, rel=1e-9)


def test_load_regulation_is_absolute_in_both_directions():
    falling = regulation.load_regulation_mv_per_ma(1.2, 1.1995, 10e-6, 1e-3)
    rising = regulation.load_regulation_mv_per_ma(1.2, 1.2005, 10e-6, 1e-3)
    assert falling == rising > 0


@pytest.mark.parametrize("change_v, past", [(0.000495 - 1e-7, False), (0.000495 + 1e-7, True)])
def test_load_regulation_just_inside_and_past_its_limit(change_v, past):
    # 0.5 mV/mA between 10 uA and 1 mA is 0.495 mV
    value = regulation.load_regulation_mv_per_ma(1.2, 1.2 - change_v, 10e-6, 1e-3)
    print(f"load regulation {value:.6f} mV/mA for {change_v * 1e6:.1f} uV")
    assert (value > 0.5) is past


@pytest.mark.parametrize("change_v, past", [(0.0045 - 1e-6, False), (0.0045 + 1e-6, True)])
def test_line_regulation_just_inside_and_past_its_limit(change_v, past):
    # 5 mV/V over 0.9 V is 4.5 mV, in both directions
    for vout_high in (1.2 + change_v, 1.2 - change_v):
        value = regulation.line_regulation_mv_per_v(2.7, 1.2, 3.6, vout_high)
        assert (value > 5) is past


def test_line_regulation_by_hand():
    assert regulation.line_regulation_mv_per_v(2.7, 1.2, 3.6, 1.2018) == pytest.approx(2.0, rel=1e-9)


@pytest.mark.parametrize("dropout_v, past", [(0.399, False), (0.401, True)])
def test_dropout_just_inside_and_past_its_limit(dropout_v, past):
    found = regulation.dropout(sweep_down(dropout_v))
    print(f"dropout {found.dropout_mv:.3f} mV at VIN {found.point.vin_v:.3f} V")
    assert (found.dropout_mv > 400) is past


def test_dropout_by_hand():
    # VOUT = VIN - 0.3 V first falls below 0.98 x 1.2 = 1.176 V at VIN 1.475 V, the first 5 mV step below 1.476 V
    found = regulation.dropout(sweep_down(0.3))
    assert found.point.vin_v == pytest.approx(1.475)
    assert found.point.vout_v == pytest.approx(1.175)
    assert found.dropout_mv == pytest.approx(300.0)
    assert found.reference_v == pytest.approx(1.2)


def test_dropout_takes_the_first_fall():
    # A dip at VIN 2.0 V comes before the fall at VIN 1.475 V
    sweep = sweep_down(0.3)
    dipped = [Point(p.vin_v, p.load_a, 1.17 if math.isclose(p.vin_v, 2.0) else p.vout_v, p.iin_a) for p in sweep]
    assert regulation.dropout(dipped).point.vin_v == pytest.approx(2.0)


@pytest.mark.parametrize("case", ["empty", "one point", "rising", "load changes", "never falls", "reference off"])
def test_dropout_refuses_a_bad_sweep(case):
    sweep = sweep_down(0.3)
    bad = {
        "empty": [],
        "one point": sweep[:1],
        "rising": sweep[::-1],
        "load changes": [*sweep[:30], *(Point(p.vin_v, 1e-3, p.vout_v, p.iin_a) for p in sweep[30:])],
        "never falls": sweep_down(0.3, last=1.5),
        "reference off": [Point(p.vin_v, p.load_a, 0.0, p.iin_a) for p in sweep],
    }[case]
    with pytest.raises(SweepError) as error:
        regulation.dropout(bad)
    print(f"{case}: {error.value}")


def test_current_without_load():
    assert regulation.current_ua(Point(2.7, 0.0, 1.2, 39.2e-6)) == pytest.approx(39.2)
    with pytest.raises(SweepError):
        regulation.current_ua(Point(2.7, 10e-6, 1.2, 49.2e-6))


@pytest.mark.parametrize("values", [{"a": 0.2, "b": 0.3, "c": 0.1}, {"c": 0.1, "b": 0.3, "a": 0.2},
                                    {"b": 0.3, "a": 0.2, "c": 0.1}])
def test_worst_is_the_greatest_in_any_order(values):
    assert regulation.worst(values) == ("b", 0.3)


@pytest.mark.parametrize("values", [{}, {"a": 0.2, "b": math.nan}, {"a": math.inf}])
def test_worst_refuses_no_value_or_a_value_that_is_not_finite(values):
    with pytest.raises(SweepError):
        regulation.worst(values)


def test_ordering_of_arguments_is_checked():
    with pytest.raises(SweepError):
        regulation.load_regulation_mv_per_ma(1.2, 1.19, 1e-3, 10e-6)
    with pytest.raises(SweepError):
        regulation.line_regulation_mv_per_v(3.6, 1.2, 2.7, 1.2)
    with pytest.raises(SweepError):
        regulation.load_regulation_pct(0.0, 1.2)


HEADER = " v-sweep                vin_v                  load_a                 vout_v                 iin_a"


def test_read_sweep(tmp_path):
    path = tmp_path / "dc.data"
    path.write_text(f"{HEADER}\n 0.0 2.7 0.0 1.2005 3.9e-05\n 1.0 2.7 1e-05 1.2004 4.9e-05\n")
    points = regulation.read_sweep(path)
    assert points == [Point(2.7, 0.0, 1.2005, 3.9e-05), Point(2.7, 1e-05, 1.2004, 4.9e-05)]


@pytest.mark.parametrize("text", [
    None,
    "",
    " v-sweep vin_v load_a vout_v\n 0 2.7 0 1.2\n",
    f"{HEADER}\n",
    f"{HEADER}\n 0 2.7 0 1.2 oops\n",
    f"{HEADER}\n 0 2.7 0 1.2\n",
    f"{HEADER}\n 0 2.7 0 nan 3e-5\n",
])
def test_read_sweep_refuses_a_missing_or_garbled_file(tmp_path, text):
    path = tmp_path / "dc.data"
    if text is not None:
        path.write_text(text)
    with pytest.raises(SweepError) as error:
        regulation.read_sweep(path)
    print(error.value)
