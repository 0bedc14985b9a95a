# ------------------------------------------------------------------------------
# test_transfer.py    bandwidth and peaking measurement
# ------------------------------------------------------------------------------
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
