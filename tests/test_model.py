import math

import pytest

from honbit.curves import MeasureError
from honbit.model import (assemble, error_pct, load_parameters, measured, mismatch_header,
                          offset_parameter, path_parameters, read_figures, replica_ports,
                          sense_parameters, sense_point_s, write_parameters)

PATH = {
    "t_register": 0.25e-9, "t_driver": 0.75e-9, "t_line": 0.5e-9, "t_replica": 0.3e-9,
    "t_detector": 0.15e-9, "v_trip": 0.4, "q_test": 2.4e-15, "vr_before": 1.2, "vr_after": 1.15,
    "drwl_peak": 0.01, "t_write_end": 3.5e-9, "t_read_end": 4.5e-9,
    "q_write": -2e-12, "q_read": -2.5e-12, "i_idle": -80e-9, "i_idle_logic": -20e-9, "supply": 1.2,
}

LOAD = {"q_test": 5e-15, "v_before": 1.25, "v_after": 1.15, "t_trip": 2e-9, "i_cell": 30e-12, "supply": 1.2}

SENSE = {"t_discharge": 0.5e-9, "v_start": 1.3, "v_sense": 0.9, "t_sense0": 0.3e-9, "t_sense1": 0.35e-9,
         "supply": 1.2}


def test_path_parameters_known_answer():
    params = path_parameters(PATH)
    assert params["t_register_ns"] == pytest.approx(0.25)
    assert params["t_line_ns"] == pytest.approx(0.5)
    assert params["v_trip_v"] == pytest.approx(0.8)
    assert params["c_replica_ff"] == pytest.approx(48)
    assert params["e_write_pj"] == pytest.approx((2e-12 - 2.4e-15) * 1.2e12)
    assert params["e_read_path_pj"] == pytest.approx(3.0)
    assert params["i_leak_periphery_na"] == pytest.approx(100)


@pytest.mark.parametrize("name, value", [("t_line", -1e-10), ("v_trip", 1.3), ("v_trip", -0.1), ("supply", 0),
                                         ("vr_after", 1.25), ("q_test", 0), ("drwl_peak", 0.5)])
def test_path_parameters_reject_garbled(name, value):
    with pytest.raises(MeasureError):
        path_parameters(dict(PATH, **{name: value}))


def test_load_parameters_known_answer():
    params = load_parameters(LOAD, 0.8)
    # 5 fC moved the bitline by 100 mV: 50 fF; a 0.8 V fall in 2 ns on 50 fF: 20 uA
    assert params["c_bitline_ff"] == pytest.approx(50)
    assert params["i_trip_ua"] == pytest.approx(20)
    assert params["i_leak_cell_na"] == pytest.approx(0.03)


@pytest.mark.parametrize("name, value", [("v_after", 1.3), ("q_test", 0), ("t_trip", -1e-9), ("i_cell", -1e-12)])
def test_load_parameters_reject_garbled(name, value):
    with pytest.raises(MeasureError):
        load_parameters(dict(LOAD, **{name: value}), 0.8)
    with pytest.raises(MeasureError):
        load_parameters(LOAD, 0)


def test_sense_parameters_known_answer():
    # 0.4 V in 0.5 ns on 50 fF: 40 uA
    params = sense_parameters(SENSE, 50)
    assert params["i_read_ua"] == pytest.approx(40)
    assert params["t_sense0_ns"] == pytest.approx(0.3)
    assert params["t_sense1_ns"] == pytest.approx(0.35)


@pytest.mark.parametrize("name, value", [("v_sense", 1.4), ("t_discharge", 0), ("t_sense0", 0),
                                         ("t_sense1", -1e-10)])
def test_sense_parameters_reject_garbled(name, value):
    with pytest.raises(MeasureError):
        sense_parameters(dict(SENSE, **{name: value}), 50)


def test_sense_point():
    # 48 fF x 0.8 V / (2 x 20 uA) = 0.96 ns, and 0.15 ns of detector
    params = {"c_replica_ff": 48, "v_trip_v": 0.8, "replica_ports": 2, "i_trip_ua": 20, "t_detector_ns": 0.15}
    assert sense_point_s(params) == pytest.approx(1.11e-9)


def test_offset_from_samples_in_either_order():
    flips = [0.01, -0.01, 0.03, -0.03]
    forward = offset_parameter({f"flip{index}": value for index, value in enumerate(flips)}, 4)
    backward = offset_parameter({f"flip{index}": value for index, value in enumerate(reversed(flips))}, 4)
    assert forward == backward
    assert forward["offset_mv"] == pytest.approx(0)
    assert forward["offset_sigma_mv"] == pytest.approx(math.sqrt(2000 / 3 * 1e-6) * 1e3)


def test_offset_mean_is_systematic_part():
    params = offset_parameter({"flip0": 0.02, "flip1": 0.02, "flip2": 0.02}, 3)
    assert params["offset_mv"] == pytest.approx(20)
    assert params["offset_sigma_mv"] == pytest.approx(0)


def test_offset_with_a_sample_missing_fails():
    with pytest.raises(MeasureError):
        offset_parameter({"flip0": 0.01, "flip2": 0.02}, 3)


def test_error_pct_both_ways():
    assert error_pct(11.0, 10.0) == pytest.approx(10)
    assert error_pct(9.0, 10.0) == pytest.approx(10)
    assert error_pct(10.0, 11.0) == pytest.approx(100 / 11)
    with pytest.raises(MeasureError):
        error_pct(10.0, 0.0)


def test_measured_needs_every_name(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("t_line              =  5.0e-10 targ= 1 trig= 0\nsupply = 1.2\n")
    assert measured(str(log), ["t_line", "supply"]) == {"t_line": 5e-10, "supply": 1.2}
    with pytest.raises(MeasureError):
        measured(str(log), ["t_line", "t_driver"])
    with pytest.raises(MeasureError):
        measured(str(tmp_path / "none.log"), ["t_line"])


def test_read_figures_skips_other_lines():
    text = "access at edge 5: 2.3 ns\nmodel_read_ns = 2.3380\nmodel_reads = 3\nmodel_read_ns = x\n"
    assert read_figures(text) == {"model_read_ns": 2.338, "model_reads": 3}


NETLIST = """* cells
.subckt honbit_timer start rbl VDD VSS
XM66 rbl rel VDD VDD sg13_lv_pmos w=3u l=0.13u
XM67 rbl drwl net15 VSS sg13_lv_nmos w=0.6u l=0.13u
XM68 net15 VDD drgnd VSS sg13_lv_nmos w=0.6u l=0.13u
XM110 net26 drwl rbl VSS sg13_lv_nmos w=0.6u l=0.13u
XM70 sensed rbl VSS VSS sg13_lv_nmos w=0.6u l=0.13u
.ends
.subckt honbit_tile4x4 bl0 vdd vss
.ends
"""


def test_replica_ports_counted(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(NETLIST)
    assert replica_ports(str(netlist)) == 2
    netlist.write_text(NETLIST.replace("drwl", "dwl"))
    with pytest.raises(MeasureError):
        replica_ports(str(netlist))


def test_assemble_orders_and_resolves(tmp_path):
    root = tmp_path
    (root / "spice").mkdir()
    (root / "spice" / "tile.sp").write_text(".subckt honbit_tile4x4 bl0 vdd vss\n.ends\n")
    (root / "spice" / "columns.sp").write_text(".subckt honbit_columns a b\n.ends\n")
    deck = root / "deck.sp"
    deck.write_text("* title\n.param tfire=2n\n.include spice/tile.sp\n.include spice/columns.sp\n"
                    "a1 [x] [y] m sim_args=[\"$ROOT/build/t.vvp\"]\n.end\n")
    header = root / "header.spice"
    header.write_text("* tt\n.temp 25\n")
    netlist = root / "cells.spice"
    netlist.write_text(NETLIST)
    lines = assemble(str(deck), str(header), str(netlist), root=str(root), params={"tfire": "4e-10"},
                     kit_root="/kit").splitlines()
    assert lines[0] == "* title"
    assert lines[1:3] == ["* tt", ".temp 25"]
    assert lines[3] == f".include {netlist}"
    assert lines[4].startswith(".include /kit/")
    assert ".param tfire=4e-10" in lines
    assert f".include {root}/spice/columns.sp" in lines
    assert not any("tile.sp" in line for line in lines)
    assert f'a1 [x] [y] m sim_args=["{root}/build/t.vvp"]' in lines


def test_assemble_rejects_unknown_parameter_and_missing_include(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("* title\n.param tfire=2n\n.end\n")
    header = tmp_path / "header.spice"
    header.write_text("* tt\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(NETLIST)
    with pytest.raises(MeasureError):
        assemble(str(deck), str(header), str(netlist), root=str(tmp_path), params={"tstep": "1n"})
    deck.write_text("* title\n.include spice/none.sp\n.end\n")
    with pytest.raises(MeasureError):
        assemble(str(deck), str(header), str(netlist), root=str(tmp_path))


def test_mismatch_header(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* ss\n.lib /k/cornerMOSlv.lib mos_ss\n.lib /k/cornerMOShv.lib mos_ss\n"
                      ".lib /k/cornerRES.lib res_wcs\n")
    text = open(mismatch_header(str(tmp_path), str(header))).read()
    assert "cornerMOSlv.lib mos_ss_mismatch" in text
    assert "cornerMOShv.lib mos_ss_mismatch" in text
    assert "res_wcs_mismatch" not in text
    header.write_text("* ss\n.lib /k/cornerRES.lib res_wcs\n")
    with pytest.raises(MeasureError):
        mismatch_header(str(tmp_path), str(header))


def test_write_parameters_rejects_nan(tmp_path):
    path = tmp_path / "params.txt"
    write_parameters(str(path), {"b_value": 2.0, "a_value": 1.5})
    assert path.read_text() == "a_value 1.5\nb_value 2\n"
    with pytest.raises(MeasureError):
        write_parameters(str(path), {"a_value": float("nan")})
