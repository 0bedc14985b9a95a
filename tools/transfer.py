# ------------------------------------------------------------------------------
# transfer.py    closed-loop phase transfer, measured and classical
# ------------------------------------------------------------------------------
import cmath
import math
import re

POINT = re.compile(r"^point\s+(\S+)\s+(\S+)(?:\s+(\S+))?\s*$")
MIN_POINTS = 6

# Classical table: 20 points a decade from 10 kHz to 100 MHz
TABLE_DECADES = (4, 8)
TABLE_STEPS   = 20


class TransferError(Exception):
    pass


# ------------------------------------------------------------------------------
# Swept points
# ------------------------------------------------------------------------------

def swept(text):
    """(MHz, gain, phase in degrees or None) from the "point F GAIN [PHASE_DEG]" lines, sorted by frequency."""
    found = []
    for line in text.splitlines():
        if not line.startswith("point"):
            continue
        match = POINT.match(line)
        if not match:
            raise TransferError(f"unparsed transfer line: {line!r}")
        try:
            frequency, gain = float(match[1]), float(match[2])
            phase = None if match[3] is None else float(match[3])
        except ValueError:
            raise TransferError(f"unparsed transfer line: {line!r}") from None
        if not (frequency > 0 and gain > 0 and math.isfinite(gain)):
            raise TransferError(f"transfer point out of range: {line!r}")
        if phase is not None and not abs(phase) <= 180:
            raise TransferError(f"transfer phase out of range: {line!r}")
        found.append((frequency, gain, phase))
    if len(found) < MIN_POINTS:
        raise TransferError(f"{len(found)} transfer points, at least {MIN_POINTS} are needed")
    found.sort()
    if len({frequency for frequency, _, _ in found}) != len(found):
        raise TransferError("a modulation frequency appears twice")
    return found


def points(text):
    """(MHz, gain) pairs of the swept points, sorted by frequency."""
    return [(frequency, gain) for frequency, gain, _ in swept(text)]


def responses(text):
    """(MHz, complex H) of the swept points, every one of which must carry its phase."""
    found = swept(text)
    missing = [frequency for frequency, _, phase in found if phase is None]
    if missing:
        raise TransferError(f"the point at {missing[0]:g} MHz carries no phase")
    return [(frequency, cmath.rect(gain, math.radians(phase))) for frequency, gain, phase in found]


# ------------------------------------------------------------------------------
# Bandwidth and peaking
# ------------------------------------------------------------------------------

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


# ------------------------------------------------------------------------------
# Classical loop
# ------------------------------------------------------------------------------

def closed_loop(mhz, current_a, gain, kvco_hz_per_v, ratio, r1_ohm, c1_f, c2_f):
    """H = L / (1 + L) from the reference's phase to the divider's at mhz.

    L(s) = I A Kvco Z(s) / (N s), with Z the filter's impedance, R1 and C1
    in series across C2. Kvco is in Hz/V and the pump current is taken per
    cycle of phase error, so no 2 pi appears.
    """
    s = 2j * math.pi * mhz * 1e6
    series = r1_ohm * c1_f * c2_f / (c1_f + c2_f)
    impedance = (1 + s * r1_ohm * c1_f) / (s * (c1_f + c2_f) * (1 + s * series))
    loop = current_a * gain * kvco_hz_per_v * impedance / (ratio * s)
    return loop / (1 + loop)


def phase_deg(value):
    return math.degrees(cmath.phase(value))


def gaps(measured, classical):
    """Largest magnitude gap (dB) and phase gap (degrees, wrapped) of measured (MHz, H) against classical(MHz)."""
    if not measured:
        raise TransferError("no swept points to compare")
    worst_db, worst_deg = 0.0, 0.0
    for mhz, value in measured:
        expected = classical(mhz)
        worst_db = max(worst_db, abs(decibels(abs(value)) - decibels(abs(expected))))
        worst_deg = max(worst_deg, abs(phase_deg(value / expected)))
    return worst_db, worst_deg


def table_frequencies_hz():
    low, high = TABLE_DECADES
    return [10 ** (low + step / TABLE_STEPS) for step in range((high - low) * TABLE_STEPS + 1)]


def table_text(classical, header):
    """Table of H over 10 kHz to 100 MHz, each header line given as a comment."""
    lines = [f"# {line}" for line in header]
    lines.append(f"# {'frequency_hz':>12}  {'magnitude':>12}  {'magnitude_db':>12}  {'phase_deg':>10}")
    for hertz in table_frequencies_hz():
        value = classical(hertz * 1e-6)
        lines.append(f"{hertz:14.6e}  {abs(value):12.6f}  {decibels(abs(value)):12.4f}  {phase_deg(value):10.4f}")
    return "\n".join(lines) + "\n"


def read_table(text):
    """(Hz, complex H) rows of a table written by table_text."""
    rows = []
    for line in text.splitlines():
        if not line.strip() or line.startswith("#"):
            continue
        fields = line.split()
        try:
            hertz, magnitude, _, phase = (float(field) for field in fields)
        except ValueError:
            raise TransferError(f"unparsed transfer table line: {line!r}") from None
        if not (hertz > 0 and magnitude > 0 and abs(phase) <= 180):
            raise TransferError(f"transfer table line out of range: {line!r}")
        rows.append((hertz, cmath.rect(magnitude, math.radians(phase))))
    if len(rows) < MIN_POINTS:
        raise TransferError(f"{len(rows)} transfer table rows, at least {MIN_POINTS} are needed")
    return rows
