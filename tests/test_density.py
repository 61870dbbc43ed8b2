# ============================================================================
# test_density.py   tests of the code-density measurement
# ============================================================================

import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from measure import codes, density  # noqa: E402

FULL_CODE = codes.FULL_CODE
PER_CODE = 16
LSB = 2.0 / (1 << codes.BITS)


# ----------------------------------------------------------------------------
# Synthetic ramps
# ----------------------------------------------------------------------------

def ideal_ramp(per_code=PER_CODE, beyond=4):
    """Codes of the project's ideal transfer on a ramp of per_code steps a
    code, each step half a step off the transitions."""
    step = LSB / per_code
    start = -1.0 - beyond * LSB
    count = per_code * ((1 << codes.BITS) + 2 * beyond)
    return [codes.ideal_code(start + (index + 0.5) * step) for index in range(count)]


def ramp_with_hits(special):
    """A ramp in code order with PER_CODE hits each, except the codes given."""
    result = []
    for code in range(FULL_CODE + 1):
        result += [code] * special.get(code, PER_CODE)
    return result


def write_record(path, code_list, end=None):
    lines = ["code"] + [str(code) for code in code_list]
    lines.append(f"end {len(code_list) if end is None else end}")
    path.write_text("\n".join(lines) + "\n")
    return str(path)


def figures(code_list):
    dnl, inl = density.linearity(density.histogram(code_list))
    return {
        "dnl_max": density.worst(dnl, True),
        "dnl_min": density.worst(dnl, False),
        "inl_max": density.worst(inl, True),
        "inl_min": density.worst(inl, False),
    }


# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------

def test_ideal_ramp_is_linear():
    result = figures(ideal_ramp())
    for name in ("dnl_max", "dnl_min", "inl_max", "inl_min"):
        assert abs(result[name][0]) <= 0.01, name
    assert density.missing_codes(density.histogram(ideal_ramp())) == []


def test_missing_code_gives_dnl_of_minus_one():
    ramp = [301 if code == 300 else code for code in ideal_ramp()]
    hits = density.histogram(ramp)
    dnl, _ = density.linearity(hits)
    assert dnl[300] == pytest.approx(-1.0, abs=0.01)
    assert density.missing_codes(hits) == [300]
    assert figures(ramp)["dnl_min"] == (pytest.approx(-1.0, abs=0.01), 300)


def test_wide_code_is_caught_at_a_factor_of_two():
    result = figures(ramp_with_hits({500: 2 * PER_CODE}))
    value, code = result["dnl_max"]
    assert code == 500
    assert value == pytest.approx(1.0, abs=0.01)


def test_command_prints_every_figure(tmp_path, capsys):
    record = write_record(tmp_path / "ramp.txt", ideal_ramp())
    assert density.main([record]) == 0
    out = capsys.readouterr().out
    for name in ("dnl_max", "dnl_min", "inl_max", "inl_min", "missing_codes"):
        assert f"\n{name} = " in out
    assert "missing_codes = 0" in out


# ----------------------------------------------------------------------------
# Worst values in either order
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("first, second", [(200, 700), (700, 200)])
def test_worst_dnl_in_both_orders(first, second):
    # each code's neighbour 50 codes up takes what it gains or loses, as on
    # a ramp, which keeps the mean at PER_CODE
    wide = figures(ramp_with_hits({first: 24, first + 50: 8, second: 20, second + 50: 12}))
    assert wide["dnl_max"] == (pytest.approx(0.5, abs=0.01), first)
    narrow = figures(ramp_with_hits({first: 8, first + 50: 24, second: 12, second + 50: 20}))
    assert narrow["dnl_min"] == (pytest.approx(-0.5, abs=0.01), first)


@pytest.mark.parametrize("large, small", [(200, 700), (700, 200)])
def test_worst_inl_in_both_orders(large, small):
    # a bump of 0.5 LSB held over 100 codes and one of 0.25 LSB, in either
    # order, then the same bumps below the line
    above = figures(ramp_with_hits({large: 24, large + 100: 8, small: 20, small + 100: 12}))
    assert above["inl_max"] == (pytest.approx(0.5, abs=0.01), large)
    below = figures(ramp_with_hits({large: 8, large + 100: 24, small: 12, small + 100: 20}))
    assert below["inl_min"] == (pytest.approx(-0.5, abs=0.01), large)


def test_worst_picks_the_largest_magnitude_of_each_sign():
    values = [None, 0.1, -0.3, 0.2, -0.1, None]
    assert density.worst(values, True) == (0.2, 3)
    assert density.worst(values, False) == (-0.3, 2)
    assert density.worst(list(reversed(values)), True) == (0.2, 2)
    assert density.worst(list(reversed(values)), False) == (-0.3, 3)


# ----------------------------------------------------------------------------
# Records that must be refused
# ----------------------------------------------------------------------------

def test_truncated_record_fails(tmp_path, capsys):
    path = tmp_path / "cut.txt"
    path.write_text("code\n" + "\n".join(str(code) for code in ideal_ramp()[:5000]) + "\n")
    with pytest.raises(codes.RecordError, match="cut short"):
        density.read_codes(str(path))
    assert density.main([str(path)]) == 1
    assert "cut short" in capsys.readouterr().err


def test_count_that_differs_from_the_end_line_fails(tmp_path):
    record = write_record(tmp_path / "short.txt", ideal_ramp()[:-3], end=len(ideal_ramp()))
    with pytest.raises(codes.RecordError, match="the end line gives"):
        density.read_codes(record)


@pytest.mark.parametrize("garbage", ["51x", "1024", "-3", "12 13", "nan"])
def test_garbled_code_fails(tmp_path, garbage):
    ramp = [str(code) for code in ideal_ramp()]
    ramp[100] = garbage
    path = tmp_path / "garbled.txt"
    path.write_text("code\n" + "\n".join(ramp) + f"\nend {len(ramp)}\n")
    with pytest.raises(codes.RecordError, match=":102:"):
        density.read_codes(str(path))


def test_missing_header_fails(tmp_path):
    path = tmp_path / "bare.txt"
    path.write_text("0\n1\nend 2\n")
    with pytest.raises(codes.RecordError, match="first line"):
        density.read_codes(str(path))


def test_ramp_short_of_an_end_fails():
    ramp = [code for code in ideal_ramp() if code != FULL_CODE]
    with pytest.raises(codes.RecordError, match="both end codes"):
        density.linearity(density.histogram(ramp))


def test_too_few_hits_fail():
    with pytest.raises(codes.RecordError, match="fewer than"):
        density.linearity(density.histogram(ideal_ramp(per_code=8)))
