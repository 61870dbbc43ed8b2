# ============================================================================
# test_codes.py   tests of the code extraction
# ============================================================================

import os
import shutil
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from measure import codes  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases")
KNOWN = [(-0.969727, 15), (0.000977, 512), (0.969727, 1008)]


def case(name):
    return os.path.join(CASES, name)


# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------

def test_known_record_is_reproduced_exactly():
    pairs = codes.conversions(codes.read_record(case("known_codes.txt")))
    assert [code for _, code in pairs] == [code for _, code in KNOWN]
    for (found, _), (written, _) in zip(pairs, KNOWN):
        assert found == pytest.approx(written, abs=1e-6)


@pytest.mark.parametrize("differential, code", [
    (-1.0, 0), (-0.969727, 15), (-0.000977, 511), (0.0, 512),
    (0.000977, 512), (0.001954, 513), (0.969727, 1008), (0.999, 1023), (1.2, 1023),
])
def test_ideal_code(differential, code):
    assert codes.ideal_code(differential) == code


def test_ideal_code_follows_vref():
    # half the reference doubles the code step, so a factor of 2 shows
    assert codes.ideal_code(0.25, vref=0.5) == 768
    assert codes.ideal_code(0.25, vref=1.0) == 640


def test_command_prints_zero_error(capsys):
    assert codes.main([case("known_codes.txt"), "--conversions", "3"]) == 0
    assert "code_error_lsb = 0" in capsys.readouterr().out


# ----------------------------------------------------------------------------
# Faults that must be caught
# ----------------------------------------------------------------------------

def test_swapped_msb_is_caught(tmp_path):
    with open(case("known_codes.txt")) as handle:
        lines = handle.read().splitlines()
    header = lines[0].split()
    first, second = header.index("code9"), header.index("code8")
    header[first], header[second] = header[second], header[first]
    swapped = tmp_path / "swapped.txt"
    swapped.write_text("\n".join([" ".join(header)] + lines[1:]) + "\n")

    error, index = codes.worst_error(codes.conversions(codes.read_record(str(swapped))))
    # only mid-scale (512) has unequal bits 9 and 8
    assert error == 256
    assert index == 1


def test_sign_of_input_is_caught():
    flipped = [(-differential, code) for differential, code in KNOWN]
    error, _ = codes.worst_error(flipped)
    assert error > 900


@pytest.mark.parametrize("errors", [(-3, 2), (2, -3)])
def test_worst_of_unequal_errors_in_both_orders(errors):
    pairs = [(0.0, 512 + offset) for offset in errors]
    error, index = codes.worst_error(pairs)
    assert error == 3
    assert errors[index] == -3


def test_offset_and_residual():
    # errors +1, +1, +3, -1: offset 1, largest rest 2
    pairs = [(0.0, 513), (0.0, 513), (0.0, 515), (0.0, 511)]
    offset, residual = codes.offset_and_residual(pairs)
    assert offset == pytest.approx(1.0)
    assert residual == pytest.approx(2.0)


def test_offset_of_a_shifted_converter_leaves_no_rest():
    pairs = [(differential, codes.ideal_code(differential) - 2)
             for differential, _ in KNOWN]
    offset, residual = codes.offset_and_residual(pairs)
    assert offset == pytest.approx(-2.0)
    assert residual == pytest.approx(0.0)


# ----------------------------------------------------------------------------
# Broken records
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("name", ["truncated.txt", "garbled.txt"])
def test_broken_record_fails(name, capsys):
    with pytest.raises(codes.RecordError):
        codes.read_record(case(name))
    assert codes.main([case(name), "--conversions", "3"]) == 1
    assert "codes:" in capsys.readouterr().err


def test_missing_record_fails(tmp_path):
    assert codes.main([str(tmp_path / "absent.txt"), "--conversions", "3"]) == 1


def test_empty_record_fails(tmp_path):
    empty = tmp_path / "empty.txt"
    empty.write_text("")
    with pytest.raises(codes.RecordError):
        codes.read_record(str(empty))


def test_missing_column_fails(tmp_path):
    with open(case("known_codes.txt")) as handle:
        lines = handle.read().splitlines()
    cut = tmp_path / "cut.txt"
    cut.write_text("\n".join(" ".join(line.split()[:-1]) for line in lines) + "\n")
    with pytest.raises(codes.RecordError, match="columns missing"):
        codes.read_record(str(cut))


def test_record_ending_before_last_conversion_fails(tmp_path):
    with open(case("known_codes.txt")) as handle:
        lines = handle.read().splitlines()
    short = tmp_path / "short.txt"
    short.write_text("\n".join(lines[: len(lines) * 3 // 4]) + "\n")
    assert codes.main([str(short), "--conversions", "3"]) == 1


def test_missing_conversion_fails(capsys):
    assert codes.main([case("known_codes.txt"), "--conversions", "4"]) == 1
    assert "expected 4" in capsys.readouterr().err


def test_record_is_read_from_run_folder(tmp_path, monkeypatch, capsys):
    shutil.copy(case("known_codes.txt"), tmp_path / "adc_dc.txt")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert codes.main(["adc_dc.txt", "--conversions", "2", "--skip", "1"]) == 0
    assert "code_error_lsb = 0" in capsys.readouterr().out
