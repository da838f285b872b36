import pytest

from model import behaviour, bench, noise

TABLE = [[1.3e9, 1.5e9, 1.7e9], [1.6e9, 1.8e9, 2.0e9], [1.9e9, 2.1e9, 2.4e9], [2.2e9, 2.43e9, 2.7e9],
         [2.5e9, 2.84e9, 3.2e9], [2.9e9, 3.2e9, 3.6e9], [3.3e9, 3.7e9, 4.1e9], [3.7e9, 4.0e9, 4.4e9]]
LOOP = {"r1_ohm": 3.9e3, "c1_f": 94e-12, "c2_f": 3.1e-12, "r3_ohm": 5e3, "c3_f": 0.8e-12,
        "icp_up_a": [30e-6] * 4, "icp_dn_a": [30e-6] * 4, "selector_delay_s": 0.0}


def test_point_puts_the_ring_on_the_word():
    band, control, gain = bench.point(TABLE, (0.3, 0.9), 24.3)
    assert band == 3
    assert control == pytest.approx(0.6, abs=2e-4)
    assert gain == pytest.approx((2.7e9 - 2.2e9) / 0.6, rel=0.02)


def test_margins_take_each_band_with_its_own_gain():
    entries = bench.margins(LOOP, TABLE, (0.3, 0.9))
    assert [entry[0] for entry in entries] == list(range(8))
    assert entries[7][3] == pytest.approx(0.7e9 / 0.6)
    # a higher gain at the same division ratio moves the crossover up
    doubled = bench.margins(LOOP, [[2 * low - 2.43e9, 2.43e9, 2 * high - 2.43e9] for low, _, high in TABLE[3:4]],
                            (0.3, 0.9))
    assert doubled[0][2] > entries[3][2]


@pytest.mark.parametrize("first, second", [(9e-12, 12e-12), (12e-12, 9e-12)])
def test_worst_case_is_the_largest_jitter_in_either_order(first, second):
    cases = {("sta", 18.3): (None, None, None, first), ("sta", 29.9): (None, None, None, second),
             ("fallback", 24.3): (None, None, None, 30e-12)}
    assert bench.worst_case(cases, "sta") == (("sta", 18.3) if first > second else ("sta", 29.9))
    with pytest.raises(noise.NoiseError):
        bench.worst_case(cases, "other")


@pytest.mark.parametrize("order", [1, -1])
def test_worst_settle_prefers_a_run_that_never_settled(order):
    runs = [{"settle_s": 1.7e-6, "settled": True}, {"settle_s": 1.2e-6, "settled": True}][::order]
    assert behaviour.worst_settle(runs)["settle_s"] == pytest.approx(1.7e-6)
    unsettled = runs + [{"settle_s": 1.0e-6, "settled": False}]
    assert not behaviour.worst_settle(unsettled[::order])["settled"]
    with pytest.raises(behaviour.ModelError):
        behaviour.worst_settle([])
