# ------------------------------------------------------------------------------
# transfer.py    bandwidth and peaking from a measured phase transfer
# ------------------------------------------------------------------------------
import math
import re

POINT = re.compile(r"^point\s+(\S+)\s+(\S+)\s*$")
MIN_POINTS = 6


class TransferError(Exception):
    pass


def points(text):
    """(MHz, gain) pairs from the model bench's "point F GAIN" lines, sorted by frequency."""
    found = []
    for line in text.splitlines():
        if not line.startswith("point"):
            continue
        match = POINT.match(line)
        if not match:
            raise TransferError(f"unparsed transfer line: {line!r}")
        try:
            frequency, gain = float(match[1]), float(match[2])
        except ValueError:
            raise TransferError(f"unparsed transfer line: {line!r}") from None
        if not (frequency > 0 and gain > 0 and math.isfinite(gain)):
            raise TransferError(f"transfer point out of range: {line!r}")
        found.append((frequency, gain))
    if len(found) < MIN_POINTS:
        raise TransferError(f"{len(found)} transfer points, at least {MIN_POINTS} are needed")
    found.sort()
    if len({frequency for frequency, _ in found}) != len(found):
        raise TransferError("a modulation frequency appears twice")
    return found


def decibels(gain):
    return 20 * math.log10(gain)


def bandwidth_mhz(transfer):
    """First frequency where the gain falls through -3 dB, interpolated in dB over log frequency."""
    if decibels(transfer[0][1]) <= -3:
        raise TransferError("the gain is already below -3 dB at the lowest frequency")
    for (f_low, g_low), (f_high, g_high) in zip(transfer, transfer[1:]):
        low, high = decibels(g_low), decibels(g_high)
        if high <= -3 < low:
            share = (low + 3) / (low - high)
            return math.exp(math.log(f_low) + share * (math.log(f_high) - math.log(f_low)))
    raise TransferError("the gain never falls below -3 dB in the sweep")


def peaking_db(transfer):
    """Largest gain above the low-frequency 0 dB of a type-2 loop, never below 0."""
    return max(0.0, max(decibels(gain) for _, gain in transfer))
