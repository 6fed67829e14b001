import math

import pytest

from ganmatch import supplies, waves


def rows_with(**columns):
    """Ten rows, 1 us apart, zero where a column is not given."""
    count = 10
    table = {name: columns.get(name, [0.0] * count) for name in supplies.COLUMNS}
    return [[index * 1e-6] + [table[name][index] for name in supplies.COLUMNS] for index in range(count)]


def pulse(peak, at=4):
    return [peak if index == at else 0.0 for index in range(10)]


# SUPPLY RAMPS

def test_orders_are_exactly_swapped():
    assert supplies.ORDERS["vdda_first"] == (0.0, supplies.LATE)
    assert supplies.ORDERS["vddd_first"] == (supplies.LATE, 0.0)


def test_late_supply_waits_then_ramps():
    assert supplies.supply(100e-6, 1.2) == "pwl(0 0 0.0001 0 0.00011 1.2)"
    assert supplies.supply(0.0, 1.89) == "pwl(0 0 1e-05 1.89)"


def test_stop_time_covers_the_late_ramp():
    assert supplies.stop_time("vdda_first") == pytest.approx(130e-6)
    with pytest.raises(ValueError):
        supplies.stop_time("nokit")


@pytest.mark.parametrize("start, level", [(-1e-6, 1.8), (0.0, 0.0), (0.0, float("nan"))])
def test_bad_supply_fails(start, level):
    with pytest.raises(ValueError):
        supplies.supply(start, level)


# PATH GATE DRIVE

def test_path_gate_off_on_the_dump():
    # pon low and pon_b at VDDA with c4 at VDDA: the PMOS sees no drive
    assert supplies.path_drive(0.0, 1.8, 1.8, 1.5) == pytest.approx(0.0)


def test_path_gate_on_reads_either_device():
    assert supplies.path_drive(0.0, 0.0, 1.8, 1.5) == pytest.approx(1.8)
    assert supplies.path_drive(1.8, 1.8, 1.0, 1.5) == pytest.approx(0.8)


# FIGURES OF ONE RUN

def test_atest_current_out_of_the_pin_is_positive():
    # the tester's branch current runs into its positive node, which faces the pin
    found = supplies.figures(rows_with(i_force=pulse(2.5e-6)))
    assert found["atest_max_ua"] == pytest.approx(2.5)
    assert found["atest_in_max_ua"] == pytest.approx(0.0)


def test_atest_current_into_the_pin_is_apart():
    found = supplies.figures(rows_with(i_force=[-40e-6 if index == 4 else -1e-9 for index in range(10)]))
    assert found["atest_max_ua"] == 0.0
    assert found["atest_in_max_ua"] == pytest.approx(40.0)


def test_supply_currents_are_delivered_current_in_ma():
    found = supplies.figures(rows_with(i_vdda=pulse(-6.2e-3), i_vddd=pulse(-0.35e-6, at=7)))
    assert found["idda_max_ma"] == pytest.approx(6.2)
    assert found["iddd_max_ua"] == pytest.approx(0.35)


def test_supply_sinking_current_is_not_its_greatest():
    found = supplies.figures(rows_with(i_vdda=[-3e-3] * 5 + [8e-3] * 5))
    assert found["idda_max_ma"] == pytest.approx(3.0)


def test_path_drive_over_a_run():
    count = 10
    found = supplies.figures(rows_with(pon=[0.0] * count, pon_b=[1.8] * 9 + [0.9], c4=[1.8] * count, pad=[1.5] * count))
    assert found["path_vgs_max_v"] == pytest.approx(0.9)


@pytest.mark.parametrize("rows", [[], [[0.0, 1.0]], [[0.0] * 8, [1e-6] * 7]])
def test_missing_columns_fail(rows):
    with pytest.raises(waves.WaveError):
        supplies.figures(rows)


def test_garbled_values_fail():
    rows = rows_with(i_vdda=[0.0] * 9 + [math.nan])
    with pytest.raises(waves.WaveError):
        supplies.figures(rows)


def test_time_running_backwards_fails():
    rows = rows_with()
    rows[3][0], rows[4][0] = rows[4][0], rows[3][0]
    with pytest.raises(waves.WaveError):
        supplies.figures(rows)


# WORST OF BOTH ORDERS

@pytest.mark.parametrize("first, second, expected", [
    (5.0, 2.0, (5.0, "vdda_first")),
    (1.0, 4.0, (4.0, "vddd_first")),
])
def test_worst_order_is_picked(first, second, expected):
    found = supplies.worst({"vdda_first": {"idda_max_ma": first, "iddd_max_ua": second},
                            "vddd_first": {"idda_max_ma": second, "iddd_max_ua": first}})
    assert found["idda_max_ma"] == expected
    other = (expected[0], "vddd_first" if expected[1] == "vdda_first" else "vdda_first")
    assert found["iddd_max_ua"] == other


@pytest.mark.parametrize("per_order", [
    {},
    {"vdda_first": {"idda_max_ma": 1.0}, "vddd_first": {}},
    {"vdda_first": {"idda_max_ma": 1.0}, "vddd_first": {"idda_max_ma": math.nan}},
])
def test_worst_of_missing_or_garbled_orders_fails(per_order):
    with pytest.raises(ValueError):
        supplies.worst(per_order)
