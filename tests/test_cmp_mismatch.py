import re
import sys
import tomllib
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import cmp_mismatch  # noqa: E402
import spice  # noqa: E402

LIMITS = Path(__file__).resolve().parent.parent / "signoff" / "lane.limits.toml"


def test_spread_known_answer():
    mean, sigma = cmp_mismatch.spread([1.0, 3.0, 5.0])
    assert mean == pytest.approx(3.0)
    assert sigma == pytest.approx(2.0)


def test_spread_order_does_not_matter():
    assert cmp_mismatch.spread([4.0, -2.0]) == cmp_mismatch.spread([-2.0, 4.0])
    mean, sigma = cmp_mismatch.spread([-2.0, 4.0])
    assert mean == pytest.approx(1.0)
    assert sigma == pytest.approx(4.242640687)


@pytest.mark.parametrize("values", [[], [1.0], [1.0, float("nan")], ["x", 1.0]])
def test_spread_refuses_missing_or_garbled(values):
    with pytest.raises(ValueError):
        cmp_mismatch.spread(values)


def test_header_holds_seed_and_mismatch_models():
    text = cmp_mismatch.mismatch_header(7)
    assert "mos_tt_mismatch" in text and "res_typ_mismatch" in text
    assert ".option seed=7" in text and ".param vdd=1.2" in text


# CORNER HEADERS

def test_typ_header_is_the_one_of_the_typical_figures():
    models = spice.MODELS
    assert cmp_mismatch.mismatch_header(7, "typ") == cmp_mismatch.mismatch_header(7) == "\n".join([
        "* typ with mismatch, seed 7",
        f".lib {models}/cornerMOSlv.lib mos_tt_mismatch",
        f".lib {models}/cornerMOShv.lib mos_tt",
        f".lib {models}/cornerRES.lib res_typ_mismatch",
        f".lib {models}/cornerCAP.lib cap_typ",
        ".temp 25",
        ".param vdd=1.2",
        ".option seed=7",
        "",
    ])


@pytest.mark.parametrize("corner, sections, temp, vdd", [
    ("slow", ["mos_ss_mismatch", "mos_ss", "res_wcs_mismatch", "cap_wcs"], "125", "1.14"),
    ("fast", ["mos_ff_mismatch", "mos_ff", "res_bcs_mismatch", "cap_bcs"], "-40", "1.26"),
])
def test_corner_header_known_answer(corner, sections, temp, vdd):
    lines = cmp_mismatch.mismatch_header(11, corner).splitlines()
    assert lines[0] == f"* {corner} with mismatch, seed 11"
    assert [line.split()[-1] for line in lines[1:5]] == sections
    assert lines[5:] == [f".temp {temp}", f".param vdd={vdd}", ".option seed=11"]


@pytest.mark.parametrize("corner", cmp_mismatch.CORNERS)
def test_corner_header_follows_the_locked_corner(corner):
    locked = {entry["name"]: entry for entry in tomllib.loads(LIMITS.read_text())["corner"]}[corner]
    text = cmp_mismatch.mismatch_header(3, corner)
    process = locked["process"]
    passives = {kind: locked.get(kind, "typ") for kind in ("res", "cap")}
    assert f"cornerMOSlv.lib mos_{process}_mismatch\n" in text
    assert f"cornerMOShv.lib mos_{process}\n" in text
    assert f"cornerRES.lib res_{passives['res']}_mismatch\n" in text
    assert f"cornerCAP.lib cap_{passives['cap']}\n" in text
    assert float(re.search(r"^\.temp (\S+)$", text, re.M)[1]) == locked["temp"]
    assert float(re.search(r"^\.param vdd=(\S+)$", text, re.M)[1]) == locked["vdd"]


@pytest.mark.parametrize("corner", cmp_mismatch.CORNERS)
def test_corner_header_names_sections_of_the_kit(corner):
    for line in cmp_mismatch.mismatch_header(3, corner).splitlines():
        if line.startswith(".lib "):
            _, path, section = line.split()
            names = re.findall(r"^\.lib\s+(\S+)", Path(path).read_text(), re.M | re.I)
            assert section in names, f"{section} is not a section of {path}"


@pytest.mark.parametrize("corner", ["nokit", "slow_cold", "TYP", ""])
def test_unknown_corner_fails(corner):
    with pytest.raises(ValueError):
        cmp_mismatch.mismatch_header(3, corner)
    with pytest.raises(ValueError):
        cmp_mismatch.main([1], 1, corner)


def test_corners_run_in_their_own_folders():
    folders = {cmp_mismatch.run_folder(5, corner) for corner in cmp_mismatch.CORNERS}
    assert len(folders) == 3
    assert all(folder.name == "seed5" for folder in folders)


# SIGMA BOUND AND FLAG OFFSET

def test_sigma_upper_known_answer():
    # chi-squared 5 % point with 29 degrees of freedom is 17.708
    assert cmp_mismatch.sigma_upper(1.0, 30) == pytest.approx((29 / 17.7084) ** 0.5, rel=1e-4)
    assert cmp_mismatch.sigma_upper(2.0, 30) == pytest.approx(2 * 1.27972, rel=1e-4)
    assert cmp_mismatch.sigma_upper(1.0, 5) == pytest.approx((4 / 0.710723) ** 0.5, rel=1e-4)


def test_sigma_upper_loosens_with_fewer_samples():
    assert cmp_mismatch.sigma_upper(1.0, 5) > 2 > cmp_mismatch.sigma_upper(1.0, 30) > 1.2


@pytest.mark.parametrize("sigma, count", [(1.0, 1), (1.0, 0), (float("nan"), 30), (-1.0, 30),
                                          (float("inf"), 30), (1.0, 30.0)])
def test_sigma_upper_refuses_too_few_or_garbled(sigma, count):
    with pytest.raises(ValueError):
        cmp_mismatch.sigma_upper(sigma, count)


def test_flag_offset_known_answer():
    assert cmp_mismatch.flag_offset(0.0, 1.0) == pytest.approx(3.29053, rel=1e-5)
    assert cmp_mismatch.flag_offset(0.0, 2.0, share=0.05) == pytest.approx(2 * 1.95996, rel=1e-5)
    assert cmp_mismatch.flag_offset(0.0, 1.0, share=0.00025) == pytest.approx(3.66226, rel=1e-5)


def test_flag_offset_with_a_mean_of_either_sign():
    # far from zero the other tail is negligible: mean + 3.0902 sigma for 0.1 %
    assert cmp_mismatch.flag_offset(10.0, 1.0) == pytest.approx(13.0902, rel=1e-5)
    assert cmp_mismatch.flag_offset(-10.0, 1.0) == pytest.approx(13.0902, rel=1e-5)
    assert cmp_mismatch.flag_offset(0.5, 1.0) == cmp_mismatch.flag_offset(-0.5, 1.0)
    assert cmp_mismatch.flag_offset(0.5, 1.0) > cmp_mismatch.flag_offset(0.0, 1.0)


@pytest.mark.parametrize("mean, sigma, share", [(0.0, 0.0, 0.001), (float("nan"), 1.0, 0.001),
                                                (0.0, float("nan"), 0.001), (0.0, 1.0, 0.0),
                                                (0.0, 1.0, 1.5)])
def test_flag_offset_refuses_garbled(mean, sigma, share):
    with pytest.raises(ValueError):
        cmp_mismatch.flag_offset(mean, sigma, share)


# SEED LINES AND SUMMARY

def seed_text(offsets):
    """Seed lines as a run prints them, straight = own + mean and swapped = mean - own."""
    lines = []
    for seed, (own, mean) in enumerate(offsets, start=1):
        for level in cmp_mismatch.COMMON_MODES:
            lines += [f"seed{seed}_offset_cm{level}_straight_mv = {mean + own:.6g}",
                      f"seed{seed}_offset_cm{level}_swapped_mv = {mean - own:.6g}",
                      f"seed{seed}_offset_cm{level}_mean_mv = {mean:.6g}"]
        lines.append(f"seed{seed}_decision_max_ps = 1900")
    return "\n".join(lines + ["cpu_s = 100"])


def figures_of(lines):
    return {key: float(value) for key, value in (line.split(" = ") for line in lines)}


def test_own_offset_is_half_the_orders_difference():
    figures = cmp_mismatch.with_own_offsets({
        "offset_cm25_straight_mv": 7.0, "offset_cm25_swapped_mv": -5.0,
        "offset_cm50_straight_mv": -1.0, "offset_cm50_swapped_mv": 3.0,
        "offset_cm75_straight_mv": 2.0, "offset_cm75_swapped_mv": 2.0})
    assert figures["offset_cm25_own_mv"] == pytest.approx(6.0)
    assert figures["offset_cm50_own_mv"] == pytest.approx(-2.0)
    assert figures["offset_cm75_own_mv"] == pytest.approx(0.0)


def test_summary_known_answer():
    by_seed = {seed: cmp_mismatch.with_own_offsets(figures)
               for seed, figures in cmp_mismatch.parse(seed_text([(1.0, 0.5), (3.0, 0.5), (5.0, 0.5)])).items()}
    found = figures_of(cmp_mismatch.summary(by_seed))
    assert found["seeds"] == 3
    assert found["offset_cm50_own_mv_mean"] == pytest.approx(3.0)
    assert found["offset_cm50_own_mv_sigma"] == pytest.approx(2.0)
    assert found["offset_cm50_mean_mv_sigma"] == pytest.approx(0.0)
    upper = cmp_mismatch.sigma_upper(2.0, 3)
    assert found["offset_cm50_own_mv_sigma_upper"] == pytest.approx(upper, rel=1e-5)
    assert found["zcal_flag_offset_mv"] == pytest.approx(cmp_mismatch.flag_offset(3.0, upper), rel=1e-5)
    assert found["ltrim_flag_offset_mv"] == pytest.approx(
        cmp_mismatch.flag_offset(3.0, upper, share=0.00025), rel=1e-5)


def test_summary_takes_the_worst_common_mode_for_the_level_trim():
    for wide in (25, 75):
        text = seed_text([(1.0, 0.0), (3.0, 0.0), (5.0, 0.0)])
        by_seed = cmp_mismatch.parse(text)
        for seed, figures in by_seed.items():
            figures[f"offset_cm{wide}_straight_mv"] *= 2
            figures[f"offset_cm{wide}_swapped_mv"] *= 2
        found = figures_of(cmp_mismatch.summary({s: cmp_mismatch.with_own_offsets(f)
                                                 for s, f in by_seed.items()}))
        upper = cmp_mismatch.sigma_upper(4.0, 3)
        assert found["ltrim_flag_offset_mv"] == pytest.approx(
            cmp_mismatch.flag_offset(6.0, upper, share=0.00025), rel=1e-5)
        assert found["zcal_flag_offset_mv"] < found["ltrim_flag_offset_mv"] / 2


@pytest.mark.parametrize("text", [
    "",
    "cpu_s = 100",
    "seed1_offset_cm25_straight_mv = 1\nthe run stopped here",
    "seed1_offset_cm25_straight_mv = 1\nseed1_offset_cm25_straight_mv = 2",
    "seed1_offset_cm25_straight_mv = x",
])
def test_parse_refuses_missing_or_garbled(text):
    with pytest.raises(ValueError):
        cmp_mismatch.parse(text)


def test_summary_refuses_a_seed_without_a_figure():
    by_seed = cmp_mismatch.parse(seed_text([(1.0, 0.0), (3.0, 0.0), (5.0, 0.0)]))
    del by_seed[2]["offset_cm75_swapped_mv"]
    with pytest.raises((KeyError, ValueError)):
        cmp_mismatch.summary({s: cmp_mismatch.with_own_offsets(f) for s, f in by_seed.items()})


def test_summary_refuses_a_single_seed():
    by_seed = cmp_mismatch.parse(seed_text([(1.0, 0.0)]))
    with pytest.raises(ValueError):
        cmp_mismatch.summary({s: cmp_mismatch.with_own_offsets(f) for s, f in by_seed.items()})


# DECISION WITHIN THE STROBE

def test_summary_gives_the_slowest_decision_and_no_late_seed():
    by_seed = cmp_mismatch.parse(seed_text([(1.0, 0.0), (3.0, 0.0), (5.0, 0.0)]))
    by_seed[2]["decision_max_ps"] = 2650
    found = figures_of(cmp_mismatch.summary({s: cmp_mismatch.with_own_offsets(f) for s, f in by_seed.items()}))
    assert found["decision_max_ps_worst"] == pytest.approx(2650)
    assert found["late_seeds"] == 0


@pytest.mark.parametrize("late", [1, 3])
def test_a_decision_after_the_strobe_is_late(late):
    by_seed = cmp_mismatch.parse(seed_text([(1.0, 0.0), (3.0, 0.0), (5.0, 0.0)]))
    by_seed[late]["decision_max_ps"] = 65700
    by_seed[4 - late]["decision_max_ps"] = 3200
    assert cmp_mismatch.late_seeds(by_seed) == [late]
    found = figures_of(cmp_mismatch.summary({s: cmp_mismatch.with_own_offsets(f) for s, f in by_seed.items()}))
    assert found["decision_max_ps_worst"] == pytest.approx(65700)
    assert found["late_seeds"] == 1


@pytest.mark.parametrize("value", [None, float("nan"), 0.0, -5.0])
def test_a_missing_or_garbled_decision_is_late(value):
    by_seed = cmp_mismatch.parse(seed_text([(1.0, 0.0), (3.0, 0.0)]))
    if value is None:
        del by_seed[2]["decision_max_ps"]
    else:
        by_seed[2]["decision_max_ps"] = value
    assert cmp_mismatch.late_seeds(by_seed) == [2]


def test_summary_refuses_a_seed_without_a_decision():
    by_seed = cmp_mismatch.parse(seed_text([(1.0, 0.0), (3.0, 0.0), (5.0, 0.0)]))
    del by_seed[3]["decision_max_ps"]
    with pytest.raises(ValueError):
        cmp_mismatch.summary({s: cmp_mismatch.with_own_offsets(f) for s, f in by_seed.items()})
