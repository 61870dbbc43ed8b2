# ============================================================================
# test_model.py   tests of the real-number model in Icarus
# ============================================================================

import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from measure import codes  # noqa: E402

SOURCES = [os.path.join(ROOT, "model", "model_tb.sv"),
           os.path.join(ROOT, "model", "sar_adc_model.sv"),
           os.path.join(ROOT, "rtl", "sar_logic.sv")]

INPUTS = [-0.969727, 0.700195, -0.432617, 0.969727, -0.129883, 0.426758, -0.706055, 0.133789]
UNIT_F = 2.1e-15


# ----------------------------------------------------------------------------
# Parameter files
# ----------------------------------------------------------------------------

def ideal_parameters(**changes):
    """A converter with binary capacitors, a quiet comparator with no offset
    and a fast gate."""
    values = {
        "cmp_threshold_held0_fast": 0.0, "cmp_threshold_held1_fast": 0.0,
        "cmp_threshold_held0_slow": 0.0, "cmp_threshold_held1_slow": 0.0,
        "cmp_noise_fast": 0.0, "cmp_noise_slow": 0.0,
        "cmp_delay_fast": 2e-9, "cmp_delay_slow": 3e-9,
        "c_att_p": 1.7e-12, "c_att_n": 1.7e-12, "c_par_p": 20e-15, "c_par_n": 20e-15,
    }
    for level in range(11):
        values[f"r_gate_{level // 10}v{level % 10}"] = 150.0
    for side in "pn":
        for level in range(25):
            values[f"i_leak_{side}_{25 * level:03d}mv"] = 0.0
    for side in "pn":
        for bit in range(11):
            values[f"c_{side}_b{bit}"] = UNIT_F * (1 if bit == 0 else 1 << (bit - 1))
    values.update(changes)
    return values


def write_parameters(path, values, extra_lines=()):
    with open(path, "w") as handle:
        handle.write("# test parameters\n")
        for name, value in values.items():
            if value is not None:
                handle.write(f"{name} {value!r}  # SI\n")
        for line in extra_lines:
            handle.write(line + "\n")


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

@pytest.fixture(scope="module")
def model(tmp_path_factory):
    folder = tmp_path_factory.mktemp("model")
    vvp = folder / "model_tb.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(vvp)] + SOURCES, check=True)
    return vvp


def run_dc(model, folder, values, speed=1, extra_lines=(), params=None):
    if params is None:
        params = folder / "model.params"
        write_parameters(params, values, extra_lines)
    inputs = folder / "inputs.txt"
    inputs.write_text("".join(f"{value}\n" for value in INPUTS))
    record = folder / "codes.txt"
    result = subprocess.run(["vvp", "-n", str(model), f"+model_params={params}", f"+speed={speed}",
                             f"+codes={record}", f"+dc={inputs}"],
                            capture_output=True, text=True)
    pairs = []
    if result.returncode == 0:
        for line in record.read_text().splitlines():
            if line.startswith("#"):
                continue
            code, sampled = line.split()
            pairs.append((int(code), float(sampled)))
    return result, pairs


# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("speed", [1, 0])
def test_ideal_model_gives_ideal_codes(model, tmp_path, speed):
    result, pairs = run_dc(model, tmp_path, ideal_parameters(), speed)
    assert result.returncode == 0, result.stdout + result.stderr
    assert [code for code, _ in pairs] == [codes.ideal_code(value) for value in INPUTS]
    for (_, sampled), value in zip(pairs, INPUTS):
        assert sampled == pytest.approx(value, abs=1e-5)


@pytest.mark.parametrize("speed", [1, 0])
def test_project_ideal_parameters_give_ideal_codes(model, tmp_path, speed):
    result, pairs = run_dc(model, tmp_path, None, speed, params=os.path.join(ROOT, "model", "ideal.params"))
    assert result.returncode == 0, result.stdout + result.stderr
    assert [code for code, _ in pairs] == [codes.ideal_code(value) for value in INPUTS]


def test_offset_moves_the_codes(model, tmp_path):
    # one LSB at the input, referred through the attenuation; every input
    # lies mid-code, so each code falls by exactly one
    shift = 2.0 / 1024 * 1024 * UNIT_F / (1024 * UNIT_F + 1.72e-12)
    values = ideal_parameters(cmp_threshold_held0_fast=shift, cmp_threshold_held1_fast=shift)
    result, pairs = run_dc(model, tmp_path, values)
    assert result.returncode == 0, result.stdout + result.stderr
    assert [code for code, _ in pairs] == [codes.ideal_code(value) - 1 for value in INPUTS]


def test_late_decision_is_missed(model, tmp_path):
    # longer than the low half of a fast period, so no decision reaches the
    # logic and every bit keeps the latch's start value of 0
    result, pairs = run_dc(model, tmp_path, ideal_parameters(cmp_delay_fast=25e-9))
    assert result.returncode == 0, result.stdout + result.stderr
    assert [code for code, _ in pairs] == [0] * len(INPUTS)


def test_leakage_onto_the_p_plate_lowers_the_codes(model, tmp_path):
    # 20 nA raises top_p by about 1 mV over the ten trials, so late
    # decisions drop bits that the ideal converter keeps
    leak = {f"i_leak_p_{25 * level:03d}mv": 20e-9 for level in range(25)}
    result, pairs = run_dc(model, tmp_path, ideal_parameters(**leak))
    assert result.returncode == 0, result.stdout + result.stderr
    ideal = [codes.ideal_code(value) for value in INPUTS]
    found = [code for code, _ in pairs]
    assert all(code <= expected for code, expected in zip(found, ideal))
    assert found != ideal


# ----------------------------------------------------------------------------
# Parameter file errors
# ----------------------------------------------------------------------------

def test_missing_key_stops_the_run(model, tmp_path):
    result, _ = run_dc(model, tmp_path, ideal_parameters(cmp_noise_slow=None))
    assert result.returncode != 0
    assert "no parameter cmp_noise_slow" in result.stdout + result.stderr


def test_one_mode_converts_in_that_mode(model, tmp_path):
    slow = {f"cmp_{name}_slow": None for name in ("threshold_held0", "threshold_held1", "noise", "delay")}
    result, pairs = run_dc(model, tmp_path, ideal_parameters(**slow), speed=1)
    assert result.returncode == 0, result.stdout + result.stderr
    assert [code for code, _ in pairs] == [codes.ideal_code(value) for value in INPUTS]


def test_conversion_in_a_missing_mode_stops_the_run(model, tmp_path):
    fast = {f"cmp_{name}_fast": None for name in ("threshold_held0", "threshold_held1", "noise", "delay")}
    result, _ = run_dc(model, tmp_path, ideal_parameters(**fast), speed=1)
    assert result.returncode != 0
    assert "no comparator figures of fast mode" in result.stdout + result.stderr


def test_unparsed_line_stops_the_run(model, tmp_path):
    result, _ = run_dc(model, tmp_path, ideal_parameters(), extra_lines=["c_par_n 20e-15 fF"])
    assert result.returncode != 0
    assert "expected 'name value'" in result.stdout + result.stderr


def test_missing_file_stops_the_run(model, tmp_path):
    result = subprocess.run(["vvp", "-n", str(model), f"+model_params={tmp_path / 'none'}", "+speed=1",
                            f"+codes={tmp_path / 'codes.txt'}", "+sine", "+samples=4", "+cycles=1",
                            "+amplitude=0.5"], capture_output=True, text=True)
    assert result.returncode != 0
    assert "cannot open parameter file" in result.stdout + result.stderr


# ----------------------------------------------------------------------------
# Sampling distortion
# ----------------------------------------------------------------------------

def run_sine(model, folder, values, samples=256, cycles=127):
    params = folder / "model.params"
    write_parameters(params, values)
    record = folder / "codes.txt"
    subprocess.run(["vvp", "-n", str(model), f"+model_params={params}", "+speed=1", f"+codes={record}",
                    "+sine", f"+samples={samples}", f"+cycles={cycles}", "+amplitude=0.944"],
                   check=True, capture_output=True)
    tone = [int(line) for line in record.read_text().splitlines() if not line.startswith("#")]
    assert len(tone) == samples
    return tone


def third_harmonic_dbc(tone, cycles):
    numpy = pytest.importorskip("numpy")
    values = numpy.asarray(tone, dtype=float)
    power = numpy.abs(numpy.fft.rfft(values - values.mean())) ** 2
    third = (3 * cycles) % len(tone)
    third = min(third, len(tone) - third)
    return 10 * numpy.log10(power[third] / power[cycles])


def test_steady_gate_gives_no_third_harmonic(model, tmp_path):
    tone = run_sine(model, tmp_path, ideal_parameters())
    assert third_harmonic_dbc(tone, 127) < -65


def test_gate_dead_at_mid_scale_gives_a_third_harmonic(model, tmp_path):
    # 2.8 kohm more at mid-scale on the MSB's 1.08 pF, a 3 ns change of the
    # time constant, which a near-Nyquist tone turns into about -46 dBc
    gate = {f"r_gate_{level // 10}v{level % 10}": 200.0 + 2800.0 * max(0.0, 1 - abs(level - 5) / 5)
            for level in range(11)}
    tone = run_sine(model, tmp_path, ideal_parameters(**gate))
    assert -52 < third_harmonic_dbc(tone, 127) < -40
