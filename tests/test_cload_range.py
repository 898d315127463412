# ==============================================================================
# test_cload_range.py     load-capacitance range of tools/cload_range.py
# ==============================================================================
import pytest

import cload_range

CORNERS = ("tt", "ss_cold", "ff_hot")
LOADS = ((0.0, 8), (100e-6, 8), (0.0, 0))
CAPACITANCES = (10e-12, 20e-12, 30e-12, 40e-12, 50e-12)


def sweep(margin):
    """Points of a full sweep, the margin a function of corner, C_L and load."""
    return [(corner, cload, load, margin(corner, cload, load), "")
            for corner in CORNERS for cload in CAPACITANCES for load in LOADS]


def falling(corner, cload, load):
    # 2 deg less a picofarad, ff_hot 5 deg under the others, code 0 3 deg under
    return 120.0 - 2.0 * cload * 1e12 - (5.0 if corner == "ff_hot" else 0.0) - (3.0 if load[1] == 0 else 0.0)


def test_largest_capacitance_known_answer():
    # ff_hot at code 0: 112 - 2 C, at least 45 up to 33.5 pF, so 30 pF on this grid
    largest, worst = cload_range.largest_cload(sweep(falling))
    assert largest == pytest.approx(30e-12)
    pm, corner, load, _ = dict(worst)[40e-12]
    assert (pm, corner, load) == (pytest.approx(32.0), "ff_hot", (0.0, 0))


def test_points_in_both_orders():
    points = sweep(falling)
    assert cload_range.largest_cload(points) == cload_range.largest_cload(points[::-1])


def test_a_worse_corner_in_either_place_sets_the_range():
    def only_tt_bad(corner, cload, load):
        return 30.0 if (corner == "tt" and cload >= 20e-12) else 90.0

    def only_ff_bad(corner, cload, load):
        return 30.0 if (corner == "ff_hot" and cload >= 40e-12) else 90.0

    assert cload_range.largest_cload(sweep(only_tt_bad))[0] == pytest.approx(10e-12)
    assert cload_range.largest_cload(sweep(only_ff_bad))[0] == pytest.approx(30e-12)


def test_no_margin_counts_as_a_miss():
    def unstable_at_50(corner, cload, load):
        return None if cload >= 50e-12 else 80.0

    largest, worst = cload_range.largest_cload(sweep(unstable_at_50))
    assert largest == pytest.approx(40e-12)
    assert dict(worst)[50e-12][0] == float("-inf")


def test_range_ends_at_the_first_miss_even_if_a_larger_one_holds():
    def dip_at_20(corner, cload, load):
        return 40.0 if cload == 20e-12 else 80.0

    assert cload_range.largest_cload(sweep(dip_at_20))[0] == pytest.approx(10e-12)


def test_smallest_capacitance_failing_gives_none():
    assert cload_range.largest_cload(sweep(lambda *point: 44.9))[0] is None


def test_missing_point_fails():
    points = sweep(falling)
    del points[7]
    with pytest.raises(cload_range.RangeError, match="no run at"):
        cload_range.largest_cload(points)


def test_repeated_point_fails():
    points = sweep(falling)
    with pytest.raises(cload_range.RangeError, match="two runs"):
        cload_range.largest_cload(points + points[:1])


def test_no_runs_fail(tmp_path):
    with pytest.raises(cload_range.RangeError):
        cload_range.largest_cload([])
    assert cload_range.main([str(tmp_path)]) == 1
    (tmp_path / "spec" / "cload").mkdir(parents=True)
    assert cload_range.main([str(tmp_path)]) == 1


def test_run_without_a_deck_or_return_ratio_fails(tmp_path):
    run = tmp_path / "spec" / "cload" / "tt_cload_10p_iload_0"
    run.mkdir(parents=True)
    assert cload_range.main([str(tmp_path)]) == 1
    (run / "run.sp").write_text("* deck\n.param iload = 0\n.param code = 8\n.param cload=10p\n")
    assert cload_range.main([str(tmp_path)]) == 1
    (run / "run.sp").write_text("* deck\n.param iload = 0\n.param code = 8\n")
    with pytest.raises(cload_range.RangeError, match="no C_L"):
        cload_range.run_point(str(run))
