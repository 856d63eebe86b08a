import os
import subprocess

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

PARAMS = {
    "vdd_v": 1.2, "temp_c": 25, "t_register_ns": 1, "t_driver_ns": 1, "t_line_ns": 1,
    "t_detector_ns": 0.5, "t_sense0_ns": 2, "t_sense1_ns": 1, "t_write_ns": 3, "t_read_end_ns": 7,
    "i_read_ua": 25, "i_trip_ua": 25, "c_bitline_ff": 50, "c_replica_ff": 50, "v_trip_v": 0.5,
    "replica_ports": 2, "offset_mv": 5,
    "offset_sigma_mv": 10, "e_read_path_pj": 1, "e_write_pj": 2, "i_leak_periphery_na": 100,
    "i_leak_cell_na": 0.5,
}


def text_of(params):
    return "".join(f"{name} {value}\n" for name, value in params.items())


def run_model(tmp_path, top, bench, text, *plusargs):
    path = tmp_path / "params.txt"
    path.write_text(text)
    binary = tmp_path / f"{top}.vvp"
    sources = [os.path.join(ROOT, name) for name in (bench, "benches/honbit_tester.sv",
                                                     "model/honbit_macro.sv", "rtl/honbit_seq.sv")]
    subprocess.run(["iverilog", "-g2012", "-s", top, "-o", str(binary)] + sources, check=True)
    return subprocess.run(["vvp", "-n", str(binary), f"+params={path}", "+vdd=1.2", "+temp=25",
                           f"+vectors:{ROOT}/tests/cases/read.vec"] + list(plusargs),
                          capture_output=True, text=True)


def run_read(tmp_path, params, *plusargs):
    return run_model(tmp_path, "honbit_model_read", "benches/model_read.sv", text_of(params), *plusargs)


def run_march(tmp_path, params, *plusargs):
    return run_model(tmp_path, "honbit_model_march", "benches/model_march.sv", text_of(params), *plusargs)


def figures(run):
    values = {}
    for line in run.stdout.splitlines():
        name, _, value = line.partition(" = ")
        if value:
            values[name] = float(value)
    return values


def test_read_access_is_the_sum_of_its_delays(tmp_path):
    # replica 50 fF x 0.5 V / (2 x 25 uA) = 0.5 ns; a read of 0 takes 1 + 1 + 1 + 0.5 + 0.5 + 2
    run = run_read(tmp_path, PARAMS)
    assert run.returncode == 0, run.stdout + run.stderr
    values = figures(run)
    assert values["model_read_ns"] == pytest.approx(6.0, abs=1e-3)
    assert values["model_wrong_bits"] == 0
    # 2 x 25 uA x 1 ns on 50 fF is a 0.5 V fall: a read of 1 has 0.24 V, a read of 0 0.26 V
    assert values["model_swing_mv"] == pytest.approx(240, abs=0.1)
    assert values["model_standby_na"] == pytest.approx(100 + 256 * 0.5)


def test_march_is_clean_and_counts_wrong_reads(tmp_path):
    run = run_march(tmp_path, PARAMS)
    assert run.returncode == 0, run.stdout + run.stderr
    values = figures(run)
    assert values["march_reads"] == 320
    assert values["march_errors"] == 0
    assert values["model_write_energy_pj"] == pytest.approx(2)
    # against a 250 mV offset a read of 0 (260 mV) holds and a read of 1 (240 mV) fails:
    # two elements of 64 words read 1
    values = figures(run_march(tmp_path, dict(PARAMS, offset_mv=250)))
    assert values["march_errors"] == 2 * 64 * 4


def test_sigmas_add_to_the_offset(tmp_path):
    params = dict(PARAMS, offset_mv=200, offset_sigma_mv=20)
    assert figures(run_march(tmp_path, params))["march_errors"] == 0
    assert figures(run_march(tmp_path, params, "+offset_sigmas=3"))["march_errors"] > 0


def test_missing_or_garbled_parameters_fail(tmp_path):
    params = dict(PARAMS)
    del params["i_read_ua"]
    assert run_read(tmp_path, params).returncode != 0
    assert run_read(tmp_path, dict(PARAMS, extra_value=1)).returncode != 0
    assert run_read(tmp_path, dict(PARAMS, c_bitline_ff=-50)).returncode != 0
    garbled = text_of(PARAMS).replace("vdd_v 1.2", "vdd_v one")
    assert run_model(tmp_path, "honbit_model_read", "benches/model_read.sv", garbled).returncode != 0
