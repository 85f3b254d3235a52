import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches"))

import crossed  # noqa: E402


def read(name):
    return (CASES / name).read_text()


def test_known_log_gives_its_figures():
    figures, error = crossed.outcome(read("crossed_ser84.log"))
    assert error is None
    keys, error = crossed.key_figures("tb_ser84", figures)
    assert error is None
    assert keys["wrong_bits_1000ps"] == 0
    assert keys["capture_margin_1000ps"] == pytest.approx(4.74e-10, rel=1e-9)
    assert keys["hold_droop_1000ps"] == pytest.approx(0.017156, rel=1e-9)
    assert figures["input_setup_1600ps"] == pytest.approx(1.822e-9, rel=1e-9)


def test_failed_operating_point_gives_its_first_error_line():
    figures, error = crossed.outcome(read("crossed_op_failed.log"))
    assert figures is None
    assert error == "Error: Transient op failed, timestep too small"


def test_nan_figure_fails():
    figures, error = crossed.outcome(read("crossed_nan.log"))
    assert figures is None
    assert error == "window_error = nan"


def test_singular_matrix_fails():
    figures, error = crossed.outcome(read("crossed_singular.log"))
    assert figures is None
    assert "singular matrix" in error


def test_log_without_figures_fails():
    assert crossed.outcome(read("crossed_truncated.log")) == (None, "no figure printed")
    assert crossed.outcome("") == (None, "no figure printed")


def test_garbled_figure_is_missing_not_zero():
    figures, error = crossed.outcome(read("crossed_garbled.log"))
    assert error is None
    assert crossed.key_figures("tb_ser84", figures) == (None, "no wrong_bits_1000ps")


def test_bench_without_key_figures_fails():
    figures, _ = crossed.outcome(read("crossed_ser84.log"))
    keys, error = crossed.key_figures("tb_nothing", figures)
    assert keys is None and "tb_nothing" in error


def test_crossings_cross_the_locked_corners():
    corners = crossed.CROSSINGS
    assert (corners["slow_cold"]["process"], corners["slow_cold"]["temp"]) == ("ss", -40)
    assert (corners["fast_hot_low"]["process"], corners["fast_hot_low"]["vdd"],
            corners["fast_hot_low"]["temp"]) == ("ff", 1.14, 125)
    assert (corners["ss_bcs"]["process"], corners["ss_bcs"]["res"]) == ("ss", "bcs")
    assert (corners["ff_wcs"]["process"], corners["ff_wcs"]["cap"]) == ("ff", "wcs")
    header = crossed.spice.model_header("ss_bcs", corners["ss_bcs"])
    assert "mos_ss" in header and "res_bcs" in header and "cap_bcs" in header
    assert ".temp 125" in header and ".param vdd=1.14" in header


def test_ramped_deck_drops_rshunt_and_ramps_only_the_supplies():
    deck = "\n".join([
        ".options rshunt=1e12",
        "vsupply vdd 0 {vdd}",
        "vck0 source_ck0 0 pulse(0 {vdd} 0.5n 40p 40p 0.76n 1.6n)",
        "vbuffers vddclk 0 {vdd}",
        ".control",
        "tran 1p 5.6n 0 2p",
        "let mid = 0.5*v(vdd)[0]",
        ".endc",
    ])
    lines = crossed.ramped(deck).splitlines()
    assert "rshunt" not in crossed.ramped(deck)
    assert lines[0] == "vsupply vdd 0 " + crossed.RAMP
    assert lines[1] == "vck0 source_ck0 0 pulse(0 {vdd} 0.5n 40p 40p 0.76n 1.6n)"
    assert lines[2] == "vbuffers vddclk 0 " + crossed.RAMP
    assert lines[4] == "tran 1p 5.6n 0 2p uic"
    assert lines[5] == "let mid = 0.5*vecmax(v(vdd))"


def test_report_reads_the_run_folder_and_fails_without_a_log(tmp_path, monkeypatch):
    monkeypatch.setattr(crossed, "RUNS", tmp_path)
    assert crossed.read("tb_ser84", "slow_cold") == (None, "no log")
    folder = tmp_path / "tb_ser84-slow_cold"
    folder.mkdir()
    (folder / "tb_ser84.log").write_text(read("crossed_ser84.log"))
    keys, error = crossed.read("tb_ser84", "slow_cold")
    assert error is None and keys["capture_margin_1000ps"] == pytest.approx(4.74e-10)
    assert crossed.read("tb_ser84", "ff_wcs") == (None, "no log")
    assert crossed.read("tb_ser84", "slow_cold", ramp=True) == (None, "no log")


def test_measure_lines_give_their_value_not_trig_or_targ():
    figures, error = crossed.outcome(read("crossed_pgen.log"))
    assert error is None
    keys, error = crossed.key_figures("tb_pgen", figures)
    assert error is None
    assert keys["pd_width"] == pytest.approx(3.912933e-10, rel=1e-9)
    assert keys["pd_tfall"] == pytest.approx(3.813452e-11, rel=1e-9)
    assert keys["nopd_tfall"] > keys["pd_tfall"]


def test_driver_runs_at_the_given_codes():
    deck = (ROOT / "benches" / "tb_driver.sp").read_text()
    changed = crossed.at_codes(deck, 22, 9)
    assert ".param zpu_code = 22" in changed.splitlines()
    assert ".param zpd_code = 9" in changed.splitlines()
    assert changed.count("vdd < 1.17") == 0
    with pytest.raises(ValueError, match="zpu_code"):
        crossed.at_codes("* no codes\n", 22, 9)


@pytest.mark.parametrize("bench", ["tb_cmp", "tb_calmux", "tb_ladder"])
def test_calibration_benches_print_their_key_figures(bench):
    deck = (ROOT / "benches" / f"{bench}.sp").read_text()
    printed = set(re.findall(r'^echo "(\w+) = ', deck, flags=re.M))
    missing = [name for name in crossed.FIGURES[bench] if name not in printed]
    assert not missing
