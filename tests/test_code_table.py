import pytest

import bench_codes
import code_table


def test_ends_of_the_table():
    assert code_table.code(0.0) == (0, 0, 0, 0)
    assert code_table.code(1.0) == (63, 63, 63, 63)


def test_ways_start_in_order():
    starts = code_table.STARTS
    for way, start in enumerate(starts):
        assert code_table.code(start)[way] == 0
        if start + 0.05 < 1:
            assert code_table.code(start + 0.05)[way] > 0
    assert code_table.code(0.25) == (16, 0, 0, 0)


def test_cell_enables():
    assert code_table.bits(0) == (0,) * 10
    assert code_table.bits(63) == (1,) * 10
    assert code_table.bits(56) == (0, 0, 0) + (1,) * 7
    assert code_table.bits(7) == (1, 1, 1) + (0,) * 7
    assert code_table.bits(9) == (1, 0, 0, 1) + (0,) * 6


def test_bad_inputs_fail():
    with pytest.raises(ValueError):
        code_table.bits(64)
    with pytest.raises(ValueError):
        code_table.code(1.2)
    with pytest.raises(ValueError):
        code_table.check_starts(["0", "0.3", "0.5"])


def test_test_rows_change_one_way_at_the_step():
    rows = code_table.test_rows()
    assert len(rows) == 16
    for way in range(1, 5):
        start, step, unary, full = [codes for row_way, _, _, codes in rows if row_way == way]
        assert start[way - 1] == 0 and step[way - 1] == 8 and unary[way - 1] == 56 and full == (63,) * 4
        assert [a for index, a in enumerate(start) if index != way - 1] == [b for index, b in enumerate(step) if index != way - 1]


def test_stimulus_holds_each_state():
    text = bench_codes.pwl([0, 1, 1, 0], [1.0, 2.0, 1.0, 1.0], "{vdd12}")
    assert text == "0.0000n 0 1.0000n 0 1.0508n {vdd12} 4.0000n {vdd12} 4.0508n 0"
    marker = bench_codes.pwl([0, 1, 2], [1.0, 1.0, 1.0])
    assert marker == "0.0000n 0 1.0000n 0 1.0508n 1 2.0000n 1 2.0508n 2"
