# ============================================================================
# test_sequence.py   tests of the wake sequence check
# ============================================================================

import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from measure import codes, sequence  # noqa: E402

PERIOD = 40e-9
SUPPLY = 1.2
PATTERN = 0b1001101011
ENABLE = 10e-9


# ----------------------------------------------------------------------------
# Synthetic records
# ----------------------------------------------------------------------------

def outputs(cycle, pattern, shift=0):
    """The ideal logic, cycle counted from the third edge after en_logic."""
    return sequence.expected(cycle - shift, pattern)


def write_record(path, pattern=PATTERN, shift=0, damage=None, cycles=16):
    columns = sequence.required_columns()
    rows = []
    first_edge = ENABLE + 5e-9
    for step in range(cycles * 8):
        time = step * PERIOD / 8
        cycle = sequence.FIRST_CYCLE + int((time - first_edge) // PERIOD)
        state = outputs(cycle, pattern, shift) if time >= first_edge else outputs(-9, pattern)
        if damage and time >= first_edge:
            state = damage(cycle, dict(state))
        phase = ((time - first_edge) % PERIOD) / PERIOD
        values = {
            "time": time, "vdd": SUPPLY, "pattern": pattern,
            "en_logic": SUPPLY if time >= ENABLE else 0.0,
            "clk_run": SUPPLY if time >= first_edge and phase < 0.5 else 0.0,
            "sample": SUPPLY * state["sample"], "cmp_en": SUPPLY * state["cmp_en"],
            "valid": SUPPLY * state["valid"],
        }
        for index, name in enumerate(sequence.dac_columns()):
            values[name] = SUPPLY * ((state["dac_p"] >> (codes.BITS - 1 - index)) & 1)
        for index, name in enumerate(sequence.code_columns()):
            values[name] = SUPPLY * ((state["code"] >> (codes.BITS - 1 - index)) & 1)
        rows.append(" ".join(f"{values[name]:.6e}" for name in columns))
    path.write_text(" ".join(columns) + "\n" + "\n".join(rows) + "\n")
    return path


def count(path):
    return sequence.mismatches(codes.read_record(str(path), sequence.required_columns()))[0]


# ----------------------------------------------------------------------------
# Expected sequence
# ----------------------------------------------------------------------------

def test_trial_codes_walk_down_from_the_msb():
    trials = [sequence.expected(cycle, PATTERN)["dac_p"] for cycle in range(2, 12)]
    assert trials[0] == 0b1000000000
    assert trials[1] == 0b1100000000
    assert trials[2] == 0b1010000000
    assert trials[-1] == 0b1001101011


def test_valid_cycle_carries_the_pattern():
    assert sequence.expected(12, PATTERN) == {
        "sample": 1, "cmp_en": 0, "dac_p": 0, "code": PATTERN, "valid": 1}


# ----------------------------------------------------------------------------
# Records
# ----------------------------------------------------------------------------

def test_ideal_record_has_no_mismatch(tmp_path):
    assert count(write_record(tmp_path / "ideal.txt")) == 0


def test_late_start_is_caught(tmp_path):
    assert count(write_record(tmp_path / "late.txt", shift=1)) > 0


def test_stale_code_is_caught(tmp_path):
    def stale(cycle, state):
        state["code"] = 1023 if cycle < 12 else state["code"]
        return state
    assert count(write_record(tmp_path / "stale.txt", damage=stale)) == 14 * 10


def test_short_record_counts_what_is_missing(tmp_path):
    assert count(write_record(tmp_path / "short.txt", cycles=10)) > 0


def test_command_prints_the_figure(tmp_path, capsys):
    assert sequence.main([str(write_record(tmp_path / "ideal.txt"))]) == 0
    assert "mismatches = 0" in capsys.readouterr().out


def test_record_without_enable_is_refused(tmp_path):
    path = write_record(tmp_path / "ideal.txt")
    lines = path.read_text().splitlines()
    index = lines[0].split().index("en_logic")
    rows = [line.split() for line in lines[1:]]
    for row in rows:
        row[index] = "0"
    path.write_text(lines[0] + "\n" + "\n".join(" ".join(row) for row in rows) + "\n")
    with pytest.raises(codes.RecordError):
        count(path)
