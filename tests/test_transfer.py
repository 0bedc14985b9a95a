# ------------------------------------------------------------------------------
# test_transfer.py    bandwidth and peaking measurement
# ------------------------------------------------------------------------------
import cmath
import math

import pytest

from tools import transfer

CASES = transfer.__file__.rsplit("/", 2)[0] + "/tests/cases/"


def second_order():
    return transfer.points(open(CASES + "transfer_second_order.txt").read())


def test_bandwidth_interpolates_between_points():
    # -2 dB at 8 MHz and -4 dB at 10 MHz put -3 dB midway on a log axis.
    assert transfer.bandwidth_mhz(second_order()) == pytest.approx(math.sqrt(80), rel=1e-3)


def test_peaking_is_the_largest_gain():
    assert transfer.peaking_db(second_order()) == pytest.approx(1.0, abs=1e-3)


def test_order_of_lines_does_not_matter():
    text = open(CASES + "transfer_second_order.txt").read()
    reversed_text = "\n".join(reversed(text.splitlines()))
    assert transfer.points(reversed_text) == second_order()


def test_a_dip_before_the_peak_is_not_the_bandwidth():
    sweep = [(1, 1.0), (2, 0.9), (3, 1.3), (5, 0.8), (8, 0.5), (12, 0.2)]
    assert 5 < transfer.bandwidth_mhz(sweep) < 8


def test_no_peaking_below_0_db():
    assert transfer.peaking_db([(1, 0.99), (2, 0.9), (4, 0.5)]) == 0.0


def test_garbled_line_fails():
    with pytest.raises(transfer.TransferError, match="unparsed"):
        transfer.points(open(CASES + "transfer_garbled.txt").read())


def test_too_few_points_fail():
    with pytest.raises(transfer.TransferError, match="at least"):
        transfer.points("point 1 1.0\npoint 2 0.5\n")


def test_sweep_that_never_falls_fails():
    with pytest.raises(transfer.TransferError, match="never falls"):
        transfer.bandwidth_mhz([(f, 1.0) for f in (1, 2, 3, 4, 5, 6)])


def test_sweep_that_starts_below_fails():
    with pytest.raises(transfer.TransferError, match="lowest"):
        transfer.bandwidth_mhz([(f, 0.5) for f in (1, 2, 3, 4, 5, 6)])


def test_duplicate_frequency_fails():
    text = "\n".join(f"point {f} 1.0" for f in (1, 2, 3, 4, 5, 5))
    with pytest.raises(transfer.TransferError, match="twice"):
        transfer.points(text)


# ------------------------------------------------------------------------------
# Complex transfer
# ------------------------------------------------------------------------------

# I A Kvco / (N C1) = 1.6e14 s^-2 puts fn at 2.013 MHz, and R1 = 790.6 Ohm sets z = 0.5
SECOND_ORDER = (20e-6, 4.0, 4e9, 20, 790.569, 100e-12, 1e-18)
NATURAL_MHZ = math.sqrt(1.6e14) / (2 * math.pi) * 1e-6


def test_closed_loop_at_the_natural_frequency():
    # H(j wn) = 1 - j / (2 z): 3 dB up and 45 degrees behind at z = 0.5
    value = transfer.closed_loop(NATURAL_MHZ, *SECOND_ORDER)
    assert value.real == pytest.approx(1.0, abs=1e-4)
    assert value.imag == pytest.approx(-1.0, abs=1e-4)


def test_closed_loop_follows_the_second_order_case():
    for mhz, value in transfer.responses(open(CASES + "transfer_with_phase.txt").read()):
        expected = transfer.closed_loop(mhz * NATURAL_MHZ / 2.0, *SECOND_ORDER)
        assert abs(value - expected) < 1e-4, mhz


def test_closed_loop_doubles_the_natural_frequency_with_four_times_the_current():
    current, *rest = SECOND_ORDER
    value = transfer.closed_loop(2 * NATURAL_MHZ, 4 * current, *rest)
    # z doubles too, so H = 1 - j / 2
    assert value == pytest.approx(1 - 0.5j, abs=1e-4)


def test_phase_column_is_read():
    found = transfer.responses(open(CASES + "transfer_with_phase.txt").read())
    mhz, value = found[3]
    assert mhz == 2.0
    assert abs(value) == pytest.approx(math.sqrt(2), rel=1e-6)
    assert transfer.phase_deg(value) == pytest.approx(-45.0, abs=1e-4)


def test_points_still_give_the_gain_of_a_phased_sweep():
    pairs = transfer.points(open(CASES + "transfer_with_phase.txt").read())
    assert pairs[3] == (2.0, 1.414214)


def test_garbled_phase_fails():
    with pytest.raises(transfer.TransferError, match="unparsed"):
        transfer.responses(open(CASES + "transfer_phase_garbled.txt").read())


def test_missing_phase_fails():
    with pytest.raises(transfer.TransferError, match="no phase"):
        transfer.responses(open(CASES + "transfer_second_order.txt").read())


def test_phase_beyond_a_half_turn_fails():
    text = open(CASES + "transfer_with_phase.txt").read().replace("-82.8750", "-262.8750")
    with pytest.raises(transfer.TransferError, match="phase out of range"):
        transfer.responses(text)


def test_gaps_take_the_worst_point_in_either_order():
    classical = lambda mhz: 1.0 + 0j
    near = (1.0, cmath.rect(10 ** (0.2 / 20), math.radians(-3.0)))
    far = (2.0, cmath.rect(10 ** (-0.6 / 20), math.radians(8.0)))
    for measured in ([near, far], [far, near]):
        gap_db, gap_deg = transfer.gaps(measured, classical)
        assert gap_db == pytest.approx(0.6, abs=1e-9)
        assert gap_deg == pytest.approx(8.0, abs=1e-9)


def test_gaps_wrap_the_phase():
    gap_db, gap_deg = transfer.gaps([(1.0, cmath.rect(1.0, math.radians(179.0)))],
                                    lambda mhz: cmath.rect(1.0, math.radians(-179.0)))
    assert gap_deg == pytest.approx(2.0, abs=1e-9)


def test_a_sign_slip_in_the_phase_is_a_gap():
    classical = lambda mhz: transfer.closed_loop(mhz, *SECOND_ORDER)
    flipped = [(mhz, classical(mhz).conjugate()) for mhz in (1.0, 2.0, 4.0)]
    assert transfer.gaps(flipped, classical)[1] > 60


def test_table_spans_10_khz_to_100_mhz_and_reads_back():
    classical = lambda mhz: transfer.closed_loop(mhz, *SECOND_ORDER)
    text = transfer.table_text(classical, ["a test"])
    rows = transfer.read_table(text)
    assert rows[0][0] == pytest.approx(1e4) and rows[-1][0] == pytest.approx(1e8)
    assert len(rows) == 81
    for hertz, value in rows:
        assert abs(value - classical(hertz * 1e-6)) < 1e-5 * max(1.0, abs(value))


def test_garbled_table_fails():
    text = transfer.table_text(lambda mhz: transfer.closed_loop(mhz, *SECOND_ORDER), ["a test"])
    lines = text.splitlines()
    lines[10] = lines[10].replace("e+0", "x+0")
    with pytest.raises(transfer.TransferError, match="unparsed"):
        transfer.read_table("\n".join(lines))
