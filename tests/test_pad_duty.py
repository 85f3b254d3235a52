import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import crossed  # noqa: E402
import pad_duty  # noqa: E402

PAD_OUTPUT = "corner typ\nslots = 72\n" + "".join(
    f"{name} = {0.5 * k:.4g}\n" for k, name in enumerate(pad_duty.wanted("padpd")))
MUX = {"wrong_bits": 0.0, "edge_spread": 1.0e-11, "glitch_pct": 3.0, "dcd": -6.5e-12}


def test_every_corner_crossing_and_skew_is_run():
    assert len(pad_duty.CORNERS) == 15
    assert set(crossed.SKEWED) <= set(pad_duty.CORNERS)
    assert {"typ", "slow", "fast", "slow_cold", "ff_wcs"} <= set(pad_duty.CORNERS)


def test_skewed_corners_cross_both_supplies_and_temperatures_with_typical_passives():
    found = {(c["process"], c["vdd"], c["temp"], c["res"], c["cap"]) for c in crossed.SKEWED.values()}
    assert found == {(p, v, t, "typ", "typ") for p in ("sf", "fs") for v in (1.14, 1.26)
                     for t in (-40, 125)}
    assert not set(crossed.SKEWED) & set(crossed.CROSSINGS)
    header = crossed.spice.model_header("fs_low_cold", crossed.SKEWED["fs_low_cold"])
    assert "mos_fs" in header and ".temp -40" in header and ".param vdd=1.14" in header


def test_figures_are_taken_by_name():
    figures, reason = pad_duty.judged("padpd", 0, PAD_OUTPUT, "")
    assert reason is None
    assert figures["pd_diff_dcd_ps"] == 0.5 * pad_duty.wanted("padpd").index("pd_diff_dcd_ps")
    figures, reason = pad_duty.judged("tb_mux41", 0, MUX, "")
    assert reason is None and figures["dcd"] == -6.5e-12


def test_failed_or_silent_runs_fail():
    assert pad_duty.judged("padpd", 1, PAD_OUTPUT, "Traceback\nValueError: no usable waveform\n") == \
        (None, "ValueError: no usable waveform")
    assert pad_duty.judged("padpd", 0, "corner typ\n", "") == (None, "no figure printed")
    missing = PAD_OUTPUT.replace("pd_diff_dcd_ps", "pd_diff_dcd")
    assert pad_duty.judged("padpd", 0, missing, "") == (None, "no pd_diff_dcd_ps")
    assert pad_duty.judged("padpd", 0, PAD_OUTPUT + "nopd_p_dcd_ps = nan\n", "")[0] is None
    assert pad_duty.judged("tb_mux41", 0, {"wrong_bits": 0.0}, "")[0] is None


def test_table_names_every_failure_and_keeps_the_others():
    good_pad = pad_duty.judged("padpd", 0, PAD_OUTPUT, "")[0]
    results = {("padpd", "typ"): (good_pad, None, 150.0),
               ("tb_mux41", "typ"): (MUX, None, 70.0),
               ("padpd", "slow"): (None, "no figure printed", 3.0),
               ("tb_mux41", "slow"): (MUX, None, 71.0)}
    lines, failures = pad_duty.table(results, ["typ", "slow"])
    assert failures == ["padpd at slow: no figure printed"]
    assert len(lines) == 3 and "failed" in lines[2] and "failed" not in lines[1]
    assert "-6.50" in lines[1]
