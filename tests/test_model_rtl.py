# Real-number model in Icarus with the example parameters of tests/cases/model_example

import re
import subprocess
from pathlib import Path

import pytest

import model_fit

ROOT = Path(__file__).resolve().parents[1]
EXAMPLE = ROOT / "tests" / "cases" / "model_example"
SOURCES = [str(ROOT / "rtl" / "model" / "maetrim_model.sv"), str(ROOT / "tests" / "model_march.sv")]

# the example's delays, worked out by hand from its parameters
ACCESS_1080_NS = 2.800
ACCESS_600_NS = 10.049


@pytest.fixture(scope="module")
def program(tmp_path_factory):
    target = tmp_path_factory.mktemp("model") / "model_march.vvp"
    subprocess.run(["iverilog", "-g2012", "-I", str(EXAMPLE), "-o", str(target), *SOURCES],
                   check=True, capture_output=True, text=True)
    return target


def run(program, *arguments):
    done = subprocess.run(["vvp", "-n", str(program), *arguments], capture_output=True, text=True, timeout=120)
    return done.returncode, done.stdout + done.stderr


def march_errors(output):
    found = re.search(r"^march vdd=\S+ period_ns=\S+ reads=80 errors=(\d+)$", output, re.MULTILINE)
    assert found, output
    return int(found[1])


def test_march_passes_where_access_fits_the_period(program):
    code, output = run(program, "+vdd=1.08")
    assert code == 0
    assert march_errors(output) == 0


@pytest.mark.parametrize("arguments", [("+vdd=0.6",), ("+vdd=1.08", "+period_ns=3")])
def test_march_fails_where_access_does_not_fit(program, arguments):
    # 10.05 ns at 0.6 V against a 9 ns sample, and 2.8 ns against 2.7 ns
    code, output = run(program, *arguments)
    assert code == 0
    assert march_errors(output) > 0


def test_access_and_gauge_known_answers(program):
    code, output = run(program, "+vdd=1.2", "+pad=7", "+access0=1.08", "+access1=0.6", "+access2=0.9")
    assert code == 0
    _, results = model_fit.read_model_run(output, [1.08, 0.6, 0.9])
    assert results[1.08][0] == pytest.approx(ACCESS_1080_NS, abs=0.002)
    assert results[0.6][0] == pytest.approx(ACCESS_600_NS, abs=0.002)
    # 10 ns plus 0.127 ns of capture against 9.979 ns to the gauge, over 58.5 ps stages
    assert results[0.9][1] == 2
    assert results[1.08][1] == 16
    assert results[0.6][1] == 0


def test_padding_moves_the_gauge(program):
    code, output = run(program, "+vdd=1.2", "+pad=6", "+access0=0.9")
    assert code == 0
    _, results = model_fit.read_model_run(output, [0.9])
    # one unit less is 0.964 ns, 16 more stages than the 2 of PAD 7
    assert results[0.9][1] == 16


def test_latch_delay_takes_stages_off_the_capture(tmp_path):
    # a latch delay of one 58.5 ps stage at 0.9 V leaves 1 of the 2 stages
    params = (EXAMPLE / "model_params.svh").read_text()
    assert "localparam real LATCH_K_NS = 0.0;" in params
    (tmp_path / "model_params.svh").write_text(params.replace("LATCH_K_NS = 0.0;", "LATCH_K_NS = 0.023;"))
    target = tmp_path / "model_latch.vvp"
    subprocess.run(["iverilog", "-g2012", "-I", str(tmp_path), "-o", str(target), *SOURCES],
                   check=True, capture_output=True, text=True)
    code, output = run(target, "+vdd=1.2", "+pad=7", "+access0=0.9")
    assert code == 0
    _, results = model_fit.read_model_run(output, [0.9])
    assert results[0.9][1] == 1


def test_march_without_supply_fails(program):
    code, output = run(program)
    assert code != 0 and "no +vdd" in output


def test_model_without_parameters_does_not_compile(tmp_path):
    done = subprocess.run(["iverilog", "-g2012", "-o", str(tmp_path / "bare.vvp"), *SOURCES],
                          capture_output=True, text=True)
    assert done.returncode != 0


def test_pin_behaviour(tmp_path):
    program = tmp_path / "model_pins.vvp"
    subprocess.run(["iverilog", "-g2012", "-I", str(EXAMPLE), "-o", str(program), SOURCES[0],
                    str(ROOT / "tests" / "model_pins.sv")], check=True, capture_output=True, text=True)
    code, output = run(program)
    assert code == 0
    checks = re.findall(r"^check (\w+)\s+(ok|FAIL)$", output, re.MULTILINE)
    assert len(checks) == 18, output
    assert [name for name, verdict in checks if verdict != "ok"] == []
    assert "pins failures=0" in output
