import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "char"))

import characterize  # noqa: E402
from characterize import RequestError, SweepError, check_request, parse_sweep, region_bounds  # noqa: E402


def synthetic_gm(vgs, u_th=0.45, u_ws=0.53, u_sv=1.05, gm_peak=400e-6, blend=0.1, droop=0.0):
    """Exponential weak inversion joined with equal slope to a straight line,
    a parabola from the line onto the peak, then flat or falling."""
    slope = gm_peak / (u_sv - u_th)
    knee = u_ws - u_th
    start, end = u_sv - blend, u_sv + blend
    line = slope * (vgs - u_th)
    parabola = slope * (start - u_th) + slope * (vgs - start) - slope * (vgs - start) ** 2 / (2 * (end - start))
    gm = np.where(vgs < u_ws, slope * knee * np.exp((vgs - u_ws) / knee), line)
    gm = np.where((vgs > start) & (vgs <= end), parabola, gm)
    return np.where(vgs > end, gm_peak - droop * (vgs - end), gm)


VGS = np.arange(361) * 0.005


# region bounds

def test_synthetic_bounds():
    regions = region_bounds(VGS, synthetic_gm(VGS))
    assert regions.u_th == pytest.approx(0.45, abs=0.003)
    assert regions.u_sv == pytest.approx(1.05, abs=0.005)
    # the tail bends 5 % away from the line 22 mV below the join, below the fitted window
    assert 0.50 <= regions.u_ws <= 0.515
    assert regions.u_th < regions.u_ws < regions.u_sv
    assert regions.gm_peak == pytest.approx(400e-6)
    assert not regions.gm_peak_at_end


def test_synthetic_bounds_follow_the_curve():
    regions = region_bounds(VGS, synthetic_gm(VGS, u_th=0.6, u_ws=0.7, u_sv=1.4, gm_peak=150e-6))
    assert regions.u_th == pytest.approx(0.6, abs=0.003)
    assert regions.u_sv == pytest.approx(1.4, abs=0.005)
    assert 0.665 <= regions.u_ws <= 0.685


def test_scale_of_gm_does_not_move_the_bounds():
    small = region_bounds(VGS, synthetic_gm(VGS))
    large = region_bounds(VGS, 2 * synthetic_gm(VGS))
    assert (small.u_th, small.u_ws, small.u_sv) == pytest.approx((large.u_th, large.u_ws, large.u_sv))


def test_peak_before_the_end_is_the_maximum():
    # g_m falls after its peak, so the last point is not the maximum
    regions = region_bounds(VGS, synthetic_gm(VGS, droop=200e-6))
    assert regions.gm_peak == pytest.approx(400e-6)
    assert regions.u_sv == pytest.approx(1.05, abs=0.005)
    assert not regions.gm_peak_at_end


def test_peak_at_the_end_is_the_maximum():
    # g_m still rises at the last point, so the first peak-like value is not the maximum
    vgs = np.arange(221) * 0.005
    gm = synthetic_gm(vgs)
    regions = region_bounds(vgs, gm)
    slope = 400e-6 / 0.6
    assert regions.gm_peak_at_end
    assert regions.gm_peak == pytest.approx(gm[-1])
    assert regions.u_sv == pytest.approx(0.45 + gm[-1] / slope, abs=0.005)
    assert regions.u_sv < 1.05


def test_swapped_bounds_fail():
    regions = region_bounds(VGS, synthetic_gm(VGS))
    assert regions.u_ws < regions.u_sv
    assert not regions.u_ws == pytest.approx(1.05, abs=0.05)
    assert not regions.u_sv == pytest.approx(0.53, abs=0.05)


@pytest.mark.parametrize("gm, message", [
    (np.zeros(361), "never rises"),
    (np.full(361, np.nan), "not finite"),
    (np.linspace(1e-3, 0, 361), "does not rise"),
])
def test_region_bounds_reject_bad_curves(gm, message):
    with pytest.raises(SweepError, match=message):
        region_bounds(VGS, gm)


def test_region_bounds_reject_a_falling_sweep():
    with pytest.raises(SweepError, match="rise strictly"):
        region_bounds(VGS[::-1], synthetic_gm(VGS))


def test_region_bounds_reject_unequal_arrays():
    with pytest.raises(SweepError, match="equal"):
        region_bounds(VGS, synthetic_gm(VGS)[:-1])


# sweep text

def test_parse_good_sweep():
    columns = parse_sweep((CASES / "char_sweep_good.txt").read_text(), 4, ("v_gs", "id_1"))
    assert columns["v_gs"] == pytest.approx([0.74, 0.745, 0.75, 0.755])
    assert columns["id_1"][-1] == pytest.approx(6.51077885e-06)


def test_parse_garbled_sweep():
    with pytest.raises(SweepError, match="line 3"):
        parse_sweep((CASES / "char_sweep_garbled.txt").read_text(), 4)


def test_parse_truncated_sweep():
    with pytest.raises(SweepError, match="truncated"):
        parse_sweep((CASES / "char_sweep_truncated.txt").read_text(), 4)


def test_parse_sweep_cut_at_a_line_end():
    text = (CASES / "char_sweep_good.txt").read_text()
    shorter = "".join(text.splitlines(keepends=True)[:-1])
    with pytest.raises(SweepError, match="3 points where 4"):
        parse_sweep(shorter, 4)


def test_parse_sweep_missing_column():
    with pytest.raises(SweepError, match="cgg_2"):
        parse_sweep((CASES / "char_sweep_good.txt").read_text(), 4, ("cgg_2",))


def test_parse_sweep_without_names():
    text = (CASES / "char_sweep_good.txt").read_text()
    numbers_only = "".join(text.splitlines(keepends=True)[1:])
    with pytest.raises(SweepError, match="header"):
        parse_sweep(numbers_only, 3)


def test_parse_empty_sweep():
    with pytest.raises(SweepError, match="empty"):
        parse_sweep("", 4)


# request checks

MODELS_TEXT = (CASES / "char_models.spice").read_text()


def test_unknown_device():
    with pytest.raises(RequestError, match="nokit_nfet.*nfet_01v8, nfet_01v8_lvt, pfet_01v8"):
        check_request("nokit_nfet", "tt", 27, None, models_text=MODELS_TEXT)


def test_unknown_corner():
    with pytest.raises(RequestError, match="'nokit'.*tt, ss, ff, sf, fs"):
        check_request("nfet_01v8", "nokit", 27, None, models_text=MODELS_TEXT)


@pytest.mark.parametrize("temperature", [-41, 101, -40.5, 100.01])
def test_temperature_out_of_range(temperature):
    with pytest.raises(RequestError, match="outside -40 to 100 C"):
        check_request("nfet_01v8", "tt", temperature, None, models_text=MODELS_TEXT)


@pytest.mark.parametrize("temperature", [-40, 100])
def test_temperature_at_the_ends(temperature):
    lengths, _ = check_request("nfet_01v8", "tt", temperature, None, models_text=MODELS_TEXT)
    assert lengths == [0.15, 0.3, 0.6, 1.2]


@pytest.mark.parametrize("length", [0.1, 4.0, 30.0])
def test_length_without_model(length):
    with pytest.raises(RequestError, match="no model for L=.*covers 0.15 to 2, 8 to 20.2 um"):
        check_request("nfet_01v8", "tt", 27, [0.15, length], models_text=MODELS_TEXT)


def test_length_in_a_far_bin():
    lengths, note = check_request("nfet_01v8", "tt", 27, [10.0, 0.3], models_text=MODELS_TEXT)
    assert lengths == [10.0, 0.3]
    assert note.startswith("nfet_01v8: L from 0.3 um as asked, the kit models from 0.15 um")


def test_width_without_model():
    with pytest.raises(RequestError, match="no length at W=2 um"):
        check_request("nfet_01v8", "tt", 27, None, width=2.0, models_text=MODELS_TEXT)


def test_list_starts_at_the_shortest_modelled_length():
    lengths, note = check_request("nfet_01v8_lvt", "tt", 27, None, models_text=MODELS_TEXT)
    assert lengths == [0.35, 0.6, 1.2]
    assert note == "nfet_01v8_lvt: L from 0.35 um, the shortest length the kit models (nlowvt_model bins at W=1 um)"


def test_shortest_length_whatever_the_bin_order():
    _, bins = characterize.model_bins(MODELS_TEXT, "nfet_01v8")
    forward = characterize.modelled_lengths(bins, 1.0)
    backward = characterize.modelled_lengths(bins[::-1], 1.0)
    assert forward == backward == [(0.15, 2.0), (8.0, 20.2)]


def test_kit_lengths():
    lengths, note = check_request("nfet_01v8_lvt", "ff", 100, None)
    assert lengths == [0.15, 0.3, 0.6, 1.2]
    assert "L from 0.15 um, the shortest length the kit models" in note
    with pytest.raises(RequestError, match="no model for L=0.1 um"):
        check_request("pfet_01v8", "tt", 27, [0.1])


@pytest.mark.parametrize("arguments", [
    ["--device", "nokit_nfet"],
    ["--corner", "nokit"],
    ["--corner", "ff_hot"],
    ["--temp", "125"],
    ["--temp", "hot"],
    ["--lengths", "0.15,0.05"],
])
def test_command_stops_before_simulating(arguments, tmp_path, capsys):
    run_root = tmp_path / "char"
    assert characterize.main(arguments + ["--run-root", str(run_root)]) != 0
    assert "char:" in capsys.readouterr().err
    assert not run_root.exists()


def test_deck_is_single_threaded():
    deck, names, points = characterize.write_deck("pfet_01v8", "ss", -40, [0.15, 1.2], 1.0, 0.9, "kit.lib")
    assert deck.startswith("generated by char/characterize.py")
    assert "set num_threads=1" in deck
    assert "let v_gs = v(s) - v(g)" in deck
    assert names[:2] == ["v_gs", "v_ds"] and "cgg_2" in names
    assert points == 3 * 361
