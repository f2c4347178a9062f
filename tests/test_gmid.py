import pytest

from tools import gmid

GOOD = """
Index   v-sweep         i(vd0_0)        i(vd0_1)
--------------------------------------------------------------------------------
0\t0.000000e+00\t-1.000000e-12\t-1.100000e-12
1\t1.000000e-02\t-2.000000e-12\t-2.200000e-12
2\t2.000000e-02\t-4.000000e-12\t-4.400000e-12
"""


def test_reads_a_sweep_table():
    rows = gmid.parse(GOOD, 2)
    assert len(rows) == 3
    assert rows[2] == [0.02, -4e-12, -4.4e-12]


def test_refuses_a_short_row():
    garbled = GOOD.replace("-2.000000e-12\t-2.200000e-12", "-2.000000e-12")
    with pytest.raises(ValueError):
        gmid.parse(garbled, 2)


def test_refuses_an_unreadable_number():
    with pytest.raises(ValueError):
        gmid.parse(GOOD.replace("-4.000000e-12", "-4.0000#0e-12"), 2)


def test_refuses_a_missing_table():
    with pytest.raises(ValueError):
        gmid.parse("Error: no such vector i(vd0_0)\n", 2)


def test_refuses_a_gap_in_the_index():
    with pytest.raises(ValueError):
        gmid.parse(GOOD.replace("\n1\t", "\n5\t"), 2)


def test_gm_over_id_of_an_exponential_sweep():
    # ID doubling every 10 mV; the central difference gives (2 - 1/2) / 20 mV = 75 1/V
    rows = [[0.01 * step, 1e-9 * 2 ** step] + [1e-9 * 2 ** step] * 11 for step in range(5)]
    for row in rows:
        row[2] = row[1] * 1.02
    points = [point for point in gmid.table("nfet_01v8", rows) if point[0] == gmid.LENGTHS[0]]
    assert points[0][3] == pytest.approx(75.0, rel=1e-6)
    assert points[0][4] == pytest.approx(0.02 / gmid.VDS_STEP, rel=1e-6)
