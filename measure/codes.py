# ============================================================================
# codes.py   conversion codes and their errors from ngspice records
# ============================================================================
"""Reads a record written by ngspice's wrdata (with wr_vecnames and
wr_singlescale set), finds every conversion and compares its code with the
ideal code of the differential input that was sampled."""

import argparse
import math
import os
import sys

BITS = 10
FULL_CODE = (1 << BITS) - 1


class RecordError(Exception):
    """The record is missing, cut short or not in the expected form."""


# ----------------------------------------------------------------------------
# Record
# ----------------------------------------------------------------------------

def code_columns():
    return [f"code{bit}" for bit in range(BITS - 1, -1, -1)]


def required_columns():
    return ["time", "vdd", "vinp", "vinn", "sample", "valid"] + code_columns()


def read_record(path, required=None):
    if required is None:
        required = required_columns()
    if not os.path.isfile(path):
        raise RecordError(f"{path}: no such record")
    with open(path) as handle:
        lines = [line.split() for line in handle if line.strip()]
    if not lines:
        raise RecordError(f"{path}: empty record")

    header = [name.lower() for name in lines[0]]
    missing = [name for name in required if name not in header]
    if missing:
        raise RecordError(f"{path}: columns missing from the header: {' '.join(missing)}")

    columns = {name: [] for name in header}
    last_time = -math.inf
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(header):
            raise RecordError(f"{path}:{number}: {len(fields)} fields, expected {len(header)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise RecordError(f"{path}:{number}: field that is not a number") from None
        if not all(math.isfinite(value) for value in values):
            raise RecordError(f"{path}:{number}: value that is not finite")
        if values[0] < last_time:
            raise RecordError(f"{path}:{number}: time runs backwards")
        last_time = values[0]
        for name, value in zip(header, values):
            columns[name].append(value)
    if len(columns["time"]) < 2:
        raise RecordError(f"{path}: fewer than two time points")
    return columns


# ----------------------------------------------------------------------------
# Edges and values
# ----------------------------------------------------------------------------

def crossings(record, name, rising):
    """Times at which a logic signal crosses half of vdd in one direction."""
    times, values, supply = record["time"], record[name], record["vdd"]
    found = []
    for index in range(1, len(times)):
        before = values[index - 1] - supply[index - 1] / 2
        after = values[index] - supply[index] / 2
        if (rising and before < 0 <= after) or (not rising and before > 0 >= after):
            share = before / (before - after)
            found.append(times[index - 1] + share * (times[index] - times[index - 1]))
    return found


def value_at(record, name, when):
    times, values = record["time"], record[name]
    if not times[0] <= when <= times[-1]:
        raise RecordError(f"{name} asked for at {when:g} s, outside the record")
    low, high = 0, len(times) - 1
    while high - low > 1:
        middle = (low + high) // 2
        if times[middle] <= when:
            low = middle
        else:
            high = middle
    span = times[high] - times[low]
    share = 0.0 if span == 0 else (when - times[low]) / span
    return values[low] + share * (values[high] - values[low])


def level_at(record, name, when):
    """Logic level of a signal against half of vdd."""
    return 1 if value_at(record, name, when) > value_at(record, "vdd", when) / 2 else 0


def word_at(record, columns, when):
    """Levels of the columns as one word, the first column as its MSB."""
    word = 0
    for name in columns:
        word = (word << 1) | level_at(record, name, when)
    return word


def code_at(record, when):
    return word_at(record, code_columns(), when)


# ----------------------------------------------------------------------------
# Conversions
# ----------------------------------------------------------------------------

def conversions(record):
    """(sampled differential input, code) of every conversion with a valid."""
    sample_ends = crossings(record, "sample", rising=False)
    valid_rises = crossings(record, "valid", rising=True)
    valid_falls = crossings(record, "valid", rising=False)

    found = []
    for rise in valid_rises:
        falls = [fall for fall in valid_falls if fall > rise]
        if not falls:
            raise RecordError(f"valid rises at {rise:g} s and never falls")
        sampled = [end for end in sample_ends if end < rise]
        if not sampled:
            raise RecordError(f"valid at {rise:g} s follows no sampling phase")
        taken = sampled[-1]
        differential = value_at(record, "vinp", taken) - value_at(record, "vinn", taken)
        found.append((differential, code_at(record, (rise + falls[0]) / 2)))
    return found


def ideal_code(differential, vref=1.0):
    lsb = 2 * vref / (1 << BITS)
    return min(FULL_CODE, max(0, math.floor(differential / lsb) + (1 << (BITS - 1))))


def worst_error(pairs, vref=1.0):
    """Largest code error in LSB, by magnitude, and the index where it lies."""
    if not pairs:
        raise RecordError("no conversion to judge")
    errors = [abs(code - ideal_code(differential, vref)) for differential, code in pairs]
    index = max(range(len(errors)), key=lambda position: errors[position])
    return errors[index], index


def offset_and_residual(pairs, vref=1.0):
    """Mean code error (the offset at the input, in LSB) and the largest
    error left once that offset is subtracted."""
    if not pairs:
        raise RecordError("no conversion to judge")
    errors = [code - ideal_code(differential, vref) for differential, code in pairs]
    offset = sum(errors) / len(errors)
    return offset, max(abs(error - offset) for error in errors)


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def record_path(path):
    """A bare file name is taken from the run folder, $SIGNOFF_DIR."""
    if not os.path.dirname(path) and os.environ.get("SIGNOFF_DIR"):
        return os.path.join(os.environ["SIGNOFF_DIR"], path)
    return path


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("record", help="wrdata file; a bare name is taken from $SIGNOFF_DIR")
    parser.add_argument("--conversions", type=int, required=True,
                        help="conversions that the deck must have completed")
    parser.add_argument("--skip", type=int, default=0,
                        help="leading conversions left out of the figure")
    parser.add_argument("--vref", type=float, default=1.0)
    parser.add_argument("--name", default="code_error_lsb")
    parser.add_argument("--offset", action="store_true",
                        help="also print the mean error and the rest without it")
    options = parser.parse_args(arguments)

    try:
        pairs = conversions(read_record(record_path(options.record)))
        expected = options.skip + options.conversions
        if len(pairs) != expected:
            raise RecordError(f"{len(pairs)} conversions in the record, expected {expected}")
        judged = pairs[options.skip:]
        error, index = worst_error(judged, options.vref)
    except RecordError as problem:
        print(f"codes: {problem}", file=sys.stderr)
        return 1

    for number, (differential, code) in enumerate(pairs):
        role = "skipped" if number < options.skip else "judged"
        print(f"conversion {number}: input {differential:+.6f} V, code {code}, "
              f"ideal {ideal_code(differential, options.vref)}, {role}")
    print(f"worst conversion: {options.skip + index}")
    print(f"{options.name} = {error}")
    if options.offset:
        offset, residual = offset_and_residual(judged, options.vref)
        print(f"offset_lsb = {offset:.3f}")
        print(f"residual_error_lsb = {residual:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
