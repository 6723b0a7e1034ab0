"""Replay of the logic's duty search and tracking (nbc_duty) on a duty-against-code curve."""

import csv
from pathlib import Path

CENTRE = 64
BITS = 7
TOP = (1 << BITS) - 1
WAIT_CYCLES = 128
TRACK_CYCLES = 4096
SEARCH_CYCLES = 2 * BITS * WAIT_CYCLES


class DutySearchError(Exception):
    pass


def search(decide):
    """Binary search from CENTRE. decide(code) is the comparator's duty_high at that code for one chop
    phase. A high decision clears the bit under trial, since a lower code gives a lower duty."""
    code = CENTRE
    for bit in reversed(range(BITS)):
        if decide(code):
            code &= ~(1 << bit)
        if bit:
            code |= 1 << (bit - 1)
    return code


def mean_code(a, b):
    return (a + b + 1) >> 1


def failed(code):
    return code in (0, TOP)


def decider(curve, threshold):
    """duty_high of a detector that trips at threshold (percent) on the curve."""
    return lambda code: curve[code] > threshold


def replay(curve, threshold_low, threshold_high):
    """Both searches on a curve of duty (percent) against code, with the detector's thresholds with chop
    low and chop high. Returns the code each search ended on, the applied code, its duty and the failed flag.
    When either search ends on an end code the logic applies CENTRE instead of the mean."""
    if len(curve) != TOP + 1:
        raise DutySearchError(f"a curve needs {TOP + 1} codes, not {len(curve)}")
    code_low = search(decider(curve, threshold_low))
    code_high = search(decider(curve, threshold_high))
    lost = failed(code_low) or failed(code_high)
    code = CENTRE if lost else mean_code(code_low, code_high)
    return {"code_low": code_low, "code_high": code_high, "code": code, "duty": curve[code], "failed": lost}


def track_step(code_low, code_high, high_low, high_high):
    """One tracking period. high_low and high_high are the decisions with chop low and high, both taken at
    the applied mean code. Both codes step towards an agreed decision and hold when the decisions disagree."""
    if high_low != high_high:
        return code_low, code_high
    move = -1 if high_low else 1
    return min(max(code_low + move, 0), TOP), min(max(code_high + move, 0), TOP)


def track(curve, threshold_low, threshold_high, code_low, code_high, periods):
    """Codes (low, high) after each of a number of tracking periods on a curve."""
    codes = []
    for _ in range(periods):
        applied = mean_code(code_low, code_high)
        code_low, code_high = track_step(code_low, code_high, curve[applied] > threshold_low,
                                         curve[applied] > threshold_high)
        codes.append((code_low, code_high))
    return codes


def read_curve(path):
    """Duty in percent for every code, from a CSV with the header code,duty_percent and one row a code in
    order, after any comment lines starting with #. A missing, cut or garbled file raises."""
    path = Path(path)
    if not path.exists():
        raise DutySearchError(f"{path}: no such curve")
    with path.open(newline="") as handle:
        rows = [row for row in csv.reader(handle) if not (row and row[0].startswith("#"))]
    if not rows or [cell.strip() for cell in rows[0]] != ["code", "duty_percent"]:
        raise DutySearchError(f"{path}: header is not code,duty_percent")
    curve = []
    for number, row in enumerate(rows[1:], 2):
        if not row:
            continue
        try:
            code, duty = int(row[0]), float(row[1])
            if len(row) != 2:
                raise ValueError("extra field")
        except (ValueError, IndexError) as error:
            raise DutySearchError(f"{path}:{number}: not a code and a duty ({error})") from None
        if code != len(curve):
            raise DutySearchError(f"{path}:{number}: code {code} where {len(curve)} was due")
        if not 0.0 < duty < 100.0:
            raise DutySearchError(f"{path}:{number}: duty {duty} is not a percentage")
        curve.append(duty)
    if len(curve) != TOP + 1:
        raise DutySearchError(f"{path}: {len(curve)} codes, not {TOP + 1}")
    return curve
