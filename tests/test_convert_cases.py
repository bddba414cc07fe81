"""The committed convert case lists, and the reader that refuses broken ones."""

import re

import numpy as np
import pytest

from studies.budget.case_list import COLUMNS, case_inputs, read_cases
from studies.budget.cases import (CALIBRATION_LENGTH, CASES, ENDS, OPENING, SWING, TABLE1, estimator_input, grid_index,
                                  opening, opening_faults, pick_hardest, wake_faults)
from sugarcells.model import LENGTH, THETAS, decode_eq6, encode

LISTS = (CASES / "convert.csv", CASES / "convert_all.csv")


@pytest.fixture(params=LISTS, ids=lambda path: path.name)
def rows(request):
    return read_cases(request.param)


def by_input(rows):
    grouped = {}
    for row in rows:
        grouped.setdefault(row["input"], []).append(row)
    return grouped


# contents of both lists

@pytest.mark.parametrize("path", LISTS, ids=lambda path: path.name)
def test_header_names_the_generator(path):
    lines = path.read_text().splitlines()
    header = lines[:lines.index(",".join(COLUMNS))]
    assert header and all(line.startswith("#") for line in header)
    assert any("studies/budget/cases.py" in line for line in header)


def test_bits_and_decodes_follow_the_ideal_map(rows):
    for row in rows:
        bits = encode(row["input"], row["theta"])
        assert row["bits"] == "".join(str(bit) for bit in bits), row
        assert abs(row["decoded"] - float(decode_eq6(bits))) <= 1e-12, row


def test_every_input_at_every_theta_once(rows):
    for value, group in by_input(rows).items():
        assert sorted(row["theta"] for row in group) == sorted(THETAS), value
        assert len({row["wake"] for row in group}) == 1, value


def test_ends_and_table1_at_every_theta(rows):
    for theta in THETAS:
        roles = {row["input"]: row["roles"] for row in rows if row["theta"] == theta}
        for value in ENDS:
            assert "end" in roles[value]
        for value in TABLE1:
            assert "table1" in roles[value]


def test_every_theta_lists_the_same_inputs_opening_then_hardest(rows):
    orders = [[row["input"] for row in rows if row["theta"] == theta] for theta in THETAS]
    assert orders[0] == orders[1] == orders[2]
    worst = {value: max(row["budget_error"] for row in group) for value, group in by_input(rows).items()}
    rest = orders[0][OPENING:]
    hardest = [value for value in rest if "hardest" in by_input(rows)[value][0]["roles"]]
    assert rest[:len(hardest)] == hardest
    assert [worst[value] for value in hardest] == sorted((worst[value] for value in hardest), reverse=True)


def test_lists_open_with_full_swing_wake_inputs_at_both_ends(rows):
    assert opening_faults(rows) == []
    first, second, third = [row["input"] for row in rows if row["theta"] == THETAS[0]][:OPENING]
    assert SWING[0][0] <= min(first, second) <= SWING[0][1]
    assert SWING[1][0] <= max(first, second) <= SWING[1][1]
    assert third in TABLE1


def test_both_lists_open_alike_and_name_the_estimator_bits():
    openings = [[row["input"] for row in read_cases(path)][:OPENING] for path in LISTS]
    assert openings[0] == openings[1]
    assert CALIBRATION_LENGTH == 20
    for path in LISTS:
        assert f"({CALIBRATION_LENGTH} bits)" in path.read_text()


def test_case_inputs_are_the_first_rows_of_a_theta(tmp_path):
    rows = read_cases(LISTS[0])
    assert list(case_inputs()) == [row["input"] for row in rows if row["theta"] == THETAS[0]][:3]
    lines = LISTS[0].read_text().splitlines()
    header = lines.index(",".join(COLUMNS))
    first = [line for line in lines[header + 1:] if line.startswith(f"{THETAS[0]:g},")]
    short = tmp_path / "short.csv"
    short.write_text("\n".join(lines[:header + 1] + first[:3]) + "\n")
    assert len(case_inputs(short)) == 3
    short.write_text("\n".join(lines[:header + 1] + first[:2]) + "\n")
    with pytest.raises(ValueError, match=f"2 inputs at theta {THETAS[0]}, fewer than 3"):
        case_inputs(short)


def test_short_list_is_inside_the_long_one():
    short = {(row["theta"], row["input"]) for row in read_cases(LISTS[0])}
    long = {(row["theta"], row["input"]) for row in read_cases(LISTS[1])}
    assert short <= long
    assert len(short) < len(long)


def test_wake_inputs_keep_the_rules():
    wake = {value: group for value, group in by_input(read_cases(LISTS[0])).items() if group[0]["wake"]}
    assert len(wake) == 4
    for low, high in SWING:
        assert any(low <= value <= high for value in wake)
    for value, group in wake.items():
        assert abs(value - 9 / 8) >= 0.05 and abs(value - 15 / 8) >= 0.05, value
        assert all(set(row["bits"]) == {"0", "1"} for row in group), value
        assert wake_faults(value) == []


# the rules on small made-up inputs

def test_wake_rule_limits():
    assert wake_faults(9 / 8 + 0.0499) and not wake_faults(9 / 8 + 0.0501)
    assert wake_faults(15 / 8 - 0.0499) and not wake_faults(15 / 8 - 0.0501)
    assert any(f"all {LENGTH} bits" in fault for fault in wake_faults(9 / 8))

    # thirteen alternating bits decode 0.00196 and 2.99804 at 5/3, and the limit is 3/256
    assert wake_faults(0.0136) and not wake_faults(0.0138)
    assert wake_faults(2.9864) and not wake_faults(2.9862)


@pytest.mark.parametrize("first, second", [(0.9, 0.5), (0.5, 0.9)])
def test_picks_take_the_larger_peak_first(first, second):
    inputs = np.linspace(0.0, 1.0, 1001)
    errors = np.zeros_like(inputs)
    errors[200], errors[800] = first, second
    picks = pick_hardest(inputs, errors, 2)
    assert picks == ([200, 800] if first > second else [800, 200])


def test_picks_keep_their_spacing():
    inputs = np.linspace(0.0, 1.0, 1001)
    errors = np.zeros_like(inputs)
    errors[[500, 549, 600]] = (0.9, 0.8, 0.7)
    assert pick_hardest(inputs, errors, 2) == [500, 600]
    errors[551] = 0.85
    assert pick_hardest(inputs, errors, 2) == [500, 551]


def test_a_slope_beside_a_peak_is_not_picked():
    inputs = np.linspace(0.0, 1.0, 1001)
    errors = 1.0 - np.abs(inputs - 0.3)
    assert pick_hardest(inputs, errors, 2) == [300]


def opening_rows(first, second, third=0.8, wake=(True, True), thetas=THETAS):
    """Made-up rows of a list that opens with first, second and third at every theta, then x = 1.5."""
    rows = []
    for theta in thetas:
        for value, woken, roles in ((first, wake[0], ["hardest"]), (second, wake[1], ["swing"]),
                                    (third, False, ["table1"] if third in TABLE1 else ["hardest"]),
                                    (1.5, False, ["hardest"])):
            rows.append({"theta": theta, "input": value, "wake": woken, "roles": roles})
    return rows


def test_opening_rule_limits():
    assert opening_faults(opening_rows(2.9, 0.3)) == []
    assert any("outside the full-swing" in fault for fault in opening_faults(opening_rows(2.9, 0.3001)))
    assert opening_faults(opening_rows(2.7, 0.1)) == []
    assert any("outside the full-swing" in fault for fault in opening_faults(opening_rows(2.6999, 0.1)))
    assert any("not a wake input" in fault for fault in opening_faults(opening_rows(2.9, 0.1, wake=(True, False))))
    assert any("at one end" in fault for fault in opening_faults(opening_rows(2.9, 2.8)))
    assert any("not one of Table 1" in fault for fault in opening_faults(opening_rows(2.9, 0.1, third=0.81)))

    shifted = opening_rows(2.9, 0.1)
    shifted[4]["input"] = 0.2
    assert any("different inputs" in fault for fault in opening_faults(shifted))
    assert any("thresholds" in fault for fault in opening_faults(opening_rows(2.9, 0.1, thetas=THETAS[:2])))
    short = [row for row in opening_rows(2.9, 0.1) if row["input"] in (2.9, 0.1)]
    assert any("fewer than 3" in fault for fault in opening_faults(short))


@pytest.mark.parametrize("top, bottom", [(0.6, 0.4), (0.4, 0.6)])
def test_opening_takes_the_harder_end_first(top, bottom):
    grid = np.linspace(0.0, 3.0, 30001)
    worst = np.zeros_like(grid)
    worst[grid_index(2.9)], worst[grid_index(0.1)], worst[grid_index(2.8)] = top, bottom, top - 0.01
    picked = opening([0.1, 2.8, 2.9, 1.5], worst)
    assert picked == ([2.9, 0.1] if top > bottom else [0.1, 2.9])


@pytest.mark.parametrize("costs", [(3e-4, 1e-4, 2e-4), (1e-4, 3e-4, 2e-4)])
def test_estimator_input_is_the_least_error_either_way(costs):
    cost = dict(zip(TABLE1, costs))
    assert estimator_input(TABLE1, cost.get) == TABLE1[costs.index(min(costs))]


# broken lists

@pytest.mark.parametrize("change, message", [
    (lambda fields: fields[:4] + [f'"{fields[4][1:3]}2{fields[4][4:]}'] + fields[5:], "bits"),
    (lambda fields: fields[:4] + [f'"{fields[4][1:-2]}"'] + fields[5:], "bits"),
    (lambda fields: fields[:4] + [f'"{fields[4][1:-1]}0"'] + fields[5:], "bits"),
    (lambda fields: fields[:5] + fields[6:], "7 fields"),
    (lambda fields: ["1.3"] + fields[1:], "theta"),
    (lambda fields: fields[:1] + ["3.0001"] + fields[2:], "outside"),
    (lambda fields: fields[:2] + ["hard"] + fields[3:], "role"),
    (lambda fields: fields[:3] + ["2"] + fields[4:], "wake"),
    (lambda fields: fields[:7] + ["nan"], "finite"),
], ids=["bit-2", "12-bits", "14-bits", "missing-column", "theta", "input", "role", "wake", "nan"])
def test_broken_row_refused_with_file_and_line(tmp_path, change, message):
    lines = LISTS[0].read_text().splitlines()
    target = lines.index(",".join(COLUMNS)) + 2
    lines[target] = ",".join(change(lines[target].split(",")))
    broken = tmp_path / "convert.csv"
    broken.write_text("\n".join(lines) + "\n")
    with pytest.raises(ValueError, match=message) as raised:
        read_cases(broken)
    assert str(raised.value).startswith(f"{broken}:{target + 1}: ")


def test_missing_header_or_rows_refused(tmp_path):
    text = LISTS[0].read_text()
    lines = text.splitlines()
    header = lines.index(",".join(COLUMNS))
    renamed = tmp_path / "renamed.csv"
    renamed.write_text(text.replace(",".join(COLUMNS), ",".join(COLUMNS).replace("bits", "code")))
    with pytest.raises(ValueError, match=re.escape(f"{renamed}:{header + 1}: header")):
        read_cases(renamed)
    empty = tmp_path / "empty.csv"
    empty.write_text("\n".join(lines[:header + 1]) + "\n")
    with pytest.raises(ValueError, match="no rows"):
        read_cases(empty)
