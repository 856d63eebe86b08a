import pytest

from honbit.curves import MeasureError
from honbit.march import deck_measures, judge, log_results

NAMES = ["ew00", "er01", "rd01_b0_e1", "rd01_b1_e0", "q00_00_e1", "q00_01_e0", "supply"]


def results(**overrides):
    values = {
        "ew00": -1.0e-12,
        "er01": -0.5e-12,
        "rd01_b0_e1": 1.19,
        "rd01_b1_e0": 0.01,
        "q00_00_e1": 1.2,
        "q00_01_e0": 0.0,
        "supply": 1.2,
    }
    values.update(overrides)
    return values


def test_clean_run():
    figures = judge(NAMES, results())
    assert figures["errors"] == 0
    assert figures["write_energy_pj"] == pytest.approx(1.2)
    assert figures["read_energy_pj"] == pytest.approx(0.6)


def test_wrong_bits_are_counted_in_both_directions():
    figures = judge(NAMES, results(rd01_b0_e1=0.02, q00_01_e0=1.2))
    assert figures["read_errors"] == 1
    assert figures["cell_errors"] == 1
    assert figures["errors"] == 2


def test_undecided_level_is_an_error():
    assert judge(NAMES, results(rd01_b1_e0=0.6))["read_errors"] == 1


def test_cell_checked_after_each_access():
    names = NAMES + ["q15_15_e0_a1", "q15_15_e1_a2"]
    assert judge(names, results(q15_15_e0_a1=0.0, q15_15_e1_a2=0.75, supply=0.75))["cell_errors"] == 0
    assert judge(names, results(q15_15_e0_a1=0.75, q15_15_e1_a2=0.75, supply=0.75))["cell_errors"] == 1
    with pytest.raises(MeasureError):
        judge(names, results(q15_15_e0_a1=0.0))


def test_nonoverlap_takes_the_smallest_separation():
    names = NAMES + ["no_a", "no_b"]
    assert judge(names, results(no_a=2e-10, no_b=1.5e-10))["nonoverlap_ps"] == pytest.approx(150)
    assert judge(names, results(no_a=1.5e-10, no_b=2e-10))["nonoverlap_ps"] == pytest.approx(150)


def test_missing_measure_fails():
    values = results()
    del values["rd01_b1_e0"]
    with pytest.raises(MeasureError):
        judge(NAMES, values)


def test_log_and_deck_parsing(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("* title\n.meas tran RD01_b0_e1 find v(dout0) at=1n\n.meas tran supply find v(vdd) at=1n\n")
    assert deck_measures(str(deck)) == ["rd01_b0_e1", "supply"]
    log = tmp_path / "run.log"
    log.write_text("rd01_b0_e1          =  1.190000e+00\nsupply = 1.2\nError: measure x failed!\n")
    assert log_results(str(log)) == {"rd01_b0_e1": 1.19, "supply": 1.2}
    with pytest.raises(MeasureError):
        deck_measures(str(tmp_path / "absent.sp"))
    with pytest.raises(MeasureError):
        log_results(str(tmp_path / "absent.log"))


def test_worst_of_each_timing_figure_in_either_order():
    names = NAMES + ["access_a", "access_b", "bl_1_e1", "vref_1", "bl_2_e0", "vref_2", "margin_a", "margin_b"]
    first = judge(names, results(access_a=9e-9, access_b=11e-9, bl_1_e1=0.80, vref_1=0.66, bl_2_e0=0.58,
                                 vref_2=0.66, margin_a=3e-10, margin_b=2e-10))
    second = judge(names, results(access_a=11e-9, access_b=9e-9, bl_1_e1=0.74, vref_1=0.66, bl_2_e0=0.52,
                                  vref_2=0.66, margin_a=2e-10, margin_b=3e-10))
    for figures in (first, second):
        assert figures["read_ns"] == pytest.approx(11)
        assert figures["swing_mv"] == pytest.approx(80)
        assert figures["sense_margin_ps"] == pytest.approx(200)


def test_swing_sign_follows_the_data():
    names = NAMES + ["bl_1_e1", "vref_1"]
    assert judge(names, results(bl_1_e1=0.60, vref_1=0.66))["swing_mv"] == pytest.approx(-60)
    with pytest.raises(MeasureError):
        judge(NAMES + ["bl_1_e1"], results(bl_1_e1=0.60))


def test_leakage_adds_the_supplies():
    names = NAMES + ["leak_vdd", "leak_vddd"]
    figures = judge(names, results(leak_vdd=-300e-9, leak_vddd=-150e-9))
    assert figures["leak_na"] == pytest.approx(450)
    assert figures["leak_vdd_na"] == pytest.approx(300)
    assert figures["leak_vddd_na"] == pytest.approx(150)


def test_errors_stand_when_another_figure_fails():
    names = NAMES + ["no_a", "no_b"]
    figures = judge(names, results(no_a=2e-10))
    assert figures["errors"] == 0
    assert "nonoverlap_ps" not in figures
    # a failed energy measure leaves out only its own average
    values = results()
    del values["ew00"]
    figures = judge(NAMES, values)
    assert "write_energy_pj" not in figures
    assert figures["read_energy_pj"] == pytest.approx(0.6)


def test_vref_move_and_bitline_overshoot_take_the_worst():
    names = NAMES + ["bl_1_e1", "vref_1", "vrefidle_1", "blpeak_1", "bl_2_e0", "vref_2", "vrefidle_2", "blpeak_2"]
    first = judge(names, results(bl_1_e1=1.1, vref_1=1.06, vrefidle_1=1.056, blpeak_1=1.21,
                                 bl_2_e0=0.9, vref_2=1.04, vrefidle_2=1.056, blpeak_2=1.23))
    second = judge(names, results(bl_1_e1=1.1, vref_1=1.04, vrefidle_1=1.056, blpeak_1=1.23,
                                  bl_2_e0=0.9, vref_2=1.06, vrefidle_2=1.056, blpeak_2=1.21))
    for figures in (first, second):
        assert figures["vref_move_mv"] == pytest.approx(16)
        assert figures["bl_over_mv"] == pytest.approx(30)
