import math
import re
from pathlib import Path

import numpy as np
import pytest

from saa_size import cli, sizing, spice
from saa_size.devices import Mosfet
from saa_size.kits import Kit
from saa_size.mismatch import (
    FIT_FINGERS,
    Mismatch,
    MismatchError,
    check_drive,
    finger_widths,
    fit_coefficient,
    fit_lengths,
    fit_mismatch,
    pair_sigmas,
    spread_of_fingers,
    student_t_quantile,
)
from saa_size.netlist import mosfet_line
from saa_size.raw import read_raw

ROOT = Path(__file__).resolve().parent.parent
COMMITTED = ROOT / "tables"
BUILT = ROOT / "build" / "mismatch"


def committed_text(kit):
    return (COMMITTED / kit.value / "mismatch.toml").read_text()


@pytest.mark.parametrize("freedom, quantile", [(1, 12.706), (2, 4.303), (7, 2.365), (30, 2.042)])
def test_t_quantile_against_tabled_values(freedom, quantile):
    assert student_t_quantile(0.975, freedom) == pytest.approx(quantile, abs=2e-3)


def test_fit_recovers_known_coefficients():
    areas = [0.13, 0.4, 1.2, 2.9, 4.0, 8.0, 12.0, 16.0]
    scatter = np.array([0.02, -0.02, 0.01, -0.01, 0.03, -0.03, 0.0, 0.0])
    sigmas = 5.5 / np.sqrt(areas) * (1 + scatter)
    fit = fit_coefficient(areas, sigmas, samples=200)
    assert fit.value == pytest.approx(5.5, rel=1e-9)
    assert fit.low < 5.5 < fit.high and not fit.near_zero
    assert fit.residual == pytest.approx(5.5 * np.sqrt(np.mean(scatter**2)), rel=1e-9)
    assert fit.sizing == fit.value


def test_a_coefficient_of_zero_is_reported_near_zero_with_its_bound():
    areas = [0.1, 1.0, 10.0, 20.0]
    fit = fit_coefficient(areas, [0.0, 0.0, 0.0, 0.0], samples=200)
    assert fit.near_zero and fit.high == 0.0 and fit.residual == 0.0
    assert "near zero, below 0 % um" in fit.describe("% um")

    # numerical noise of a threshold-only model
    noise = [3e-4, 1e-5, 2e-6, 0.0]
    fit = fit_coefficient(areas, noise, samples=200)
    assert fit.near_zero and 0.0 < fit.sizing < 1e-3 and math.isfinite(fit.high)
    assert "near zero" in fit.describe("% um") and not re.search(r"(^|\s)-", fit.describe("% um"))


def test_near_zero_is_decided_just_either_side_of_the_interval_reaching_zero():
    # own coefficients 1 - d, 1, 1 + d put the interval's low end at zero when d = sqrt(3) / t
    limit = math.sqrt(3.0) / student_t_quantile(0.975, 2)
    areas = np.array([1.0, 4.0, 16.0])
    for spread, near_zero in ((limit * 0.99, False), (limit * 1.01, True)):
        own = np.array([1.0 - spread, 1.0, 1.0 + spread])
        fit = fit_coefficient(areas, own / np.sqrt(areas), samples=10**7)
        assert fit.near_zero is near_zero, spread


def test_the_interval_takes_the_larger_of_sampling_error_and_scatter_in_either_order():
    areas = np.array([1.0, 2.0, 4.0, 8.0])
    t = student_t_quantile(0.975, 3)
    sampling = 2.0 / math.sqrt(2 * 199 * 4)

    # sampling error the larger, with no scatter at all
    fit = fit_coefficient(areas, 2.0 / np.sqrt(areas), samples=200)
    assert fit.high - fit.value == pytest.approx(t * sampling, rel=1e-9)

    # scatter the larger
    own = np.array([1.6, 2.4, 1.8, 2.2])
    fit = fit_coefficient(areas, own / np.sqrt(areas), samples=200)
    scatter = own.std(ddof=1) / 2
    assert scatter > sampling
    assert fit.high - fit.value == pytest.approx(t * scatter, rel=1e-9)


@pytest.mark.parametrize(
    "areas, sigmas, samples, message",
    [
        ([1.0, 2.0], [1.0, 1.0], 200, "at least 3 pair geometries"),
        ([1.0, 2.0, 3.0], [1.0, 1.0], 200, "one length"),
        ([1.0, 2.0, 3.0], [1.0, -0.1, 1.0], 200, "at least zero"),
        ([1.0, 2.0, 3.0], [1.0, float("nan"), 1.0], 200, "at least zero"),
        ([1.0, 0.0, 3.0], [1.0, 1.0, 1.0], 200, "positive"),
        ([1.0, 2.0, 3.0], [1.0, 1.0, 1.0], 9, "at least 10 samples"),
    ],
)
def test_a_fit_of_bad_data_fails(areas, sigmas, samples, message):
    with pytest.raises(MismatchError, match=message):
        fit_coefficient(areas, sigmas, samples)


def test_a_fit_of_ten_samples_is_accepted():
    assert fit_coefficient([1.0, 2.0, 3.0], [1.0, 0.7, 0.6], 10).value > 0


def test_pair_sigmas_take_out_the_threshold_and_keep_beta():
    draw = np.random.default_rng(11)
    count = 2000
    vt = 0.45 + 0.02 * draw.standard_normal((2, count))

    # a threshold-only model, with velocity saturation bending the current
    def current(vt, beta):
        overdrive = 0.75 - vt
        return beta * overdrive**2 / (1 + 2.0 * overdrive)

    sigma_vt, sigma_beta = pair_sigmas(vt[0], vt[1], current(vt[0], 1.0), current(vt[1], 1.0))
    assert sigma_vt == pytest.approx(np.std(vt[0] - vt[1], ddof=1), rel=1e-12)
    assert sigma_beta < 1e-4

    # one percent of beta spread on each device
    beta = np.exp(0.01 * draw.standard_normal((2, count)))
    _, sigma_beta = pair_sigmas(vt[0], vt[1], current(vt[0], beta[0]), current(vt[1], beta[1]))
    assert sigma_beta == pytest.approx(math.sqrt(2) * 0.01, rel=0.05)


def test_pair_sigmas_of_unusable_runs_fail():
    vt = np.full(20, 0.4)
    with pytest.raises(MismatchError, match="did not act"):
        pair_sigmas(vt, vt, np.ones(20), np.ones(20))
    spread = 0.4 + np.linspace(-0.01, 0.01, 20)
    with pytest.raises(MismatchError, match="positive"):
        pair_sigmas(spread, spread[::-1], np.ones(20), -np.ones(20))
    with pytest.raises(MismatchError, match="not a number"):
        pair_sigmas(spread, spread[::-1], np.full(20, np.nan), np.ones(20))
    with pytest.raises(MismatchError, match="at least 10 pairs"):
        pair_sigmas(spread[:9], spread[:9], np.ones(9), np.ones(9))


def test_a_gate_off_its_drive_by_more_than_the_tolerance_fails():
    check_drive(0.45 + 0.3 + 0.049, 0.45, "a run")
    check_drive(0.45 + 0.3 - 0.049, 0.45, "a run")
    for gate in (0.45 + 0.3 + 0.051, 0.45 + 0.3 - 0.051):
        with pytest.raises(MismatchError, match="not 0.3 V, for a run"):
            check_drive(gate, 0.45, "a run")


def test_fit_lengths_run_from_the_device_minimum_to_four_microns():
    assert fit_lengths(Kit.SKY130, "pfet_01v8_lvt", 5) == (0.35, 0.64, 1.18, 2.18, 4.0)
    assert fit_lengths(Kit.SKY130, "nfet_01v8", 3)[0] == 0.15
    assert fit_lengths(Kit.SG13G2, "sg13_lv_nmos", 3) == (0.13, 0.72, 4.0)
    with pytest.raises(MismatchError, match="at least 3 lengths"):
        fit_lengths(Kit.SG13G2, "sg13_lv_nmos", 2)


def test_the_fit_covers_every_finger_width_and_count_that_the_sizer_draws():
    for kit in Kit:
        assert finger_widths(kit) == sizing.FINGER_WIDTHS_UM
    assert FIT_FINGERS[0] == 1 and FIT_FINGERS[-1] >= sizing.MOST_FINGERS


@pytest.mark.parametrize(
    "arguments, message",
    [
        (["--kit", "sky130A", "--lengths", "2"], "at least 3 lengths per device are needed for a fit, got 2"),
        (["--kit", "nokit"], "unknown kit 'nokit'"),
        (["--kit", "ihp-sg13g2", "--samples", "9"], "samples must be a whole number of at least 10"),
        (["--kit", "ihp-sg13g2", "--seed", "0"], "seed must be a whole number of at least 1"),
    ],
)
def test_the_command_refuses_bad_arguments(arguments, message, capsys, tmp_path):
    assert cli.main(["fit-mismatch", *arguments, "--out", str(tmp_path / "fit.toml")]) == 1
    assert f"saa-size: error: {message}" in capsys.readouterr().err
    assert not (tmp_path / "fit.toml").exists()


def test_the_command_fits_a_small_set_and_reports_progress(capsys, tmp_path):
    out = tmp_path / "fit.toml"
    command = ["fit-mismatch", "--kit", "ihp-sg13g2", "--lengths", "3", "--samples", "20", "--jobs", "2", "--out", str(out)]
    assert cli.main(command) == 0
    printed = capsys.readouterr().out
    assert "1 of 12 runs done" in printed and "12 of 12 runs done" in printed
    assert "36 geometries of 20 pairs in 12 runs" in printed
    fit = Mismatch.load(Kit.SG13G2, out)
    assert [len(fit.device(name).geometries) for name in ("sg13_lv_nmos", "sg13_lv_pmos")] == [18, 18]
    assert fit.device("sg13_lv_pmos").lengths_um == (0.13, 0.72, 4.0)
    assert out.read_text().startswith(
        "# generated by saa-size fit-mismatch --kit ihp-sg13g2 --lengths 3 --samples 20 --seed 1; edit the generator"
    )


def test_a_failed_ngspice_run_names_device_geometry_and_log_and_writes_no_fit(tmp_path, fake_ngspice):
    out = tmp_path / "fit.toml"
    for body, message in (
        ("exit 3", "ngspice failed for sg13_lv_nmos at L = 0.13 um, 1 fingers with exit 3"),
        ("exit 0", "ngspice left no usable operating point for sg13_lv_nmos at L = 0.13 um, 1 fingers"),
    ):
        with pytest.raises(MismatchError, match=message) as failure:
            fit_mismatch(
                Kit.SG13G2, lengths=3, samples=20, out=out, jobs=1, runs=tmp_path / "runs",
                ngspice=fake_ngspice(body), progress=lambda message: None,
            )
        assert str(tmp_path / "runs" / "sg13_lv_nmos_l0.13_n1" / "ngspice.log") in str(failure.value)
        assert not out.exists()


@pytest.mark.parametrize("kit", list(Kit), ids=lambda kit: kit.value)
def test_the_committed_fit_equals_the_rebuilt_one(kit):
    rebuilt = BUILT / kit.value / "mismatch.toml"
    if not rebuilt.is_file():
        pytest.fail(f"the {kit.value} fit is not rebuilt, run make fits first")
    assert rebuilt.read_text() == committed_text(kit)


def test_committed_fits_cover_every_device_width_length_and_count():
    for kit in Kit:
        fit = Mismatch.load(kit)
        assert set(fit.devices) == set(kit.mosfet_names)
        for device in fit.devices.values():
            assert len(device.geometries) == 3 * 5 * 2 and not device.a_vt_mv_um.near_zero
            assert device.lengths_um == fit_lengths(kit, device.device, 5)
            assert device.finger_widths_um == (1.0, 2.0, 4.0) and device.finger_counts == FIT_FINGERS

    # the sky130A cards vary the threshold alone
    sky130 = Mismatch.load(Kit.SKY130)
    assert all(device.a_beta_percent_um.sizing < 1e-3 for device in sky130.devices.values())
    sg13g2 = Mismatch.load(Kit.SG13G2)
    assert not any(device.a_beta_percent_um.near_zero for device in sg13g2.devices.values())


def test_the_spread_of_a_fitted_geometry_is_its_own_figure():
    fit = Mismatch.load(Kit.SG13G2)
    device = fit.device("sg13_lv_pmos")
    most = FIT_FINGERS[-1]
    clamped = 0
    for pair in device.geometries:
        shape = {"finger_width_um": pair.finger_width_um, "l_um": pair.l_um, "fingers": pair.fingers}
        for read, key, scale in ((fit.sigma_vt_v, "sigma_vt_mv", 1e-3), (fit.sigma_beta, "sigma_beta_percent", 1e-2)):
            model = read("sg13_lv_pmos", **shape)
            one = getattr(device.geometry(pair.finger_width_um, pair.l_um, 1), key)
            if pair.fingers == most and most * getattr(pair, key) ** 2 < one**2:
                # a fall steeper than one over the count is read as the plain fall
                assert model == pytest.approx(one * scale / math.sqrt(most), rel=1e-12)
                assert model > getattr(pair, key) * scale
                clamped += 1
            else:
                assert model == pytest.approx(getattr(pair, key) * scale, rel=1e-12)
    assert 0 < clamped < 30


def test_the_spread_between_two_fitted_lengths_follows_pelgrom():
    fit = Mismatch.load(Kit.SKY130)
    device = fit.device("pfet_01v8")
    short, long = device.lengths_um[1], device.lengths_um[2]
    middle = math.sqrt(short * long)
    sigma_short = device.geometry(2.0, short, 1).sigma_vt_mv
    sigma_long = device.geometry(2.0, long, 1).sigma_vt_mv
    hand = math.sqrt((sigma_short**2 * short + sigma_long**2 * long) / 2 / middle) * 1e-3
    assert fit.sigma_vt_v("pfet_01v8", finger_width_um=2.0, l_um=middle, fingers=1) == pytest.approx(hand, rel=1e-9)
    assert sigma_long * 1e-3 < hand < sigma_short * 1e-3


def test_the_finger_count_splits_the_spread_into_an_own_and_a_common_part():
    # own part 0.8, common part 0.1 in variance, read at one finger and at 64
    one, most = math.sqrt(0.9), math.sqrt(0.8 / 64 + 0.1)
    assert spread_of_fingers(one, most, 64, 1) == pytest.approx(one, rel=1e-12)
    assert spread_of_fingers(one, most, 64, 64) == pytest.approx(most, rel=1e-12)
    assert spread_of_fingers(one, most, 64, 8) == pytest.approx(math.sqrt(0.8 / 8 + 0.1), rel=1e-12)

    # a fall steeper than one over the count keeps the plain fall, which lies above the reading
    steep = one / 10
    assert spread_of_fingers(one, steep, 64, 4) == pytest.approx(one / 2, rel=1e-12)
    assert spread_of_fingers(one, steep, 64, 64) > steep

    # no fall keeps the larger reading, in either order
    assert spread_of_fingers(0.5, 0.7, 64, 8) == 0.7
    assert spread_of_fingers(0.7, 0.7, 64, 8) == 0.7
    assert spread_of_fingers(0.7, 0.5, 64, 64) == pytest.approx(0.5, rel=1e-12)
    assert spread_of_fingers(0.0, 0.0, 64, 8) == 0.0


def test_sky130_spreads_fall_as_one_over_the_root_of_the_finger_count():
    # 120 pairs hold a sigma to about 6.5%, so each ratio to about 9%, and the mean of 60 ratios to 1.2%
    fit = Mismatch.load(Kit.SKY130)
    ratios = []
    for device in fit.devices.values():
        for pair in device.geometries:
            if pair.fingers == 1:
                most = device.geometry(pair.finger_width_um, pair.l_um, FIT_FINGERS[-1])
                ratios.append(pair.sigma_vt_mv / most.sigma_vt_mv / math.sqrt(FIT_FINGERS[-1]))
    assert len(ratios) == 60
    assert np.mean(ratios) == pytest.approx(1.0, abs=0.03)
    assert max(abs(ratio - 1.0) for ratio in ratios) < 0.3


def test_sg13g2_fingers_share_a_part_of_their_spread_at_short_l():
    # The card draws W and L once per instance, so all fingers of one instance share that part.
    # Its threshold effect is large at the minimum L, and its beta effect at every L.
    fit = Mismatch.load(Kit.SG13G2)
    for device in fit.devices.values():
        shortest, longest = device.lengths_um[0], device.lengths_um[-1]
        for width in device.finger_widths_um:
            def ratio(length, key):
                one = getattr(device.geometry(width, length, 1), key)
                return one / getattr(device.geometry(width, length, FIT_FINGERS[-1]), key)

            assert ratio(shortest, "sigma_vt_mv") < 6.5
            assert ratio(longest, "sigma_vt_mv") > 6.5
            assert ratio(longest, "sigma_beta_percent") < 4.0


@pytest.mark.parametrize(
    "arguments, message",
    [
        ({"finger_width_um": 1.5, "l_um": 1.0, "fingers": 4}, "finger width 1.5 um of sg13_lv_nmos is not tabled, the fitted widths are 1, 2, 4 um"),
        ({"finger_width_um": 1.0, "l_um": 0.129, "fingers": 4}, "L = 0.129 um of sg13_lv_nmos is outside the fitted range, 0.13 to 4 um"),
        ({"finger_width_um": 1.0, "l_um": 4.001, "fingers": 4}, "L = 4.001 um of sg13_lv_nmos is outside the fitted range"),
        ({"finger_width_um": 1.0, "l_um": 1.0, "fingers": 0}, "finger count of sg13_lv_nmos must be a whole number from 1 to 64, got 0"),
        ({"finger_width_um": 1.0, "l_um": 1.0, "fingers": 65}, "from 1 to 64, got 65"),
        ({"finger_width_um": 1.0, "l_um": 1.0, "fingers": 4.0}, "from 1 to 64, got 4.0"),
        ({"finger_width_um": 1.0, "l_um": 1.0, "fingers": True}, "from 1 to 64, got True"),
        ({"finger_width_um": 0.0, "l_um": 1.0, "fingers": 4}, "finger width of sg13_lv_nmos must be a positive number"),
        ({"finger_width_um": 1.0, "l_um": "1", "fingers": 4}, "L of sg13_lv_nmos must be a positive number"),
    ],
)
def test_a_drawn_device_outside_the_fit_fails(arguments, message):
    fit = Mismatch.load(Kit.SG13G2)
    for read in (fit.sigma_vt_v, fit.sigma_beta):
        with pytest.raises(MismatchError, match=re.escape(message)):
            read("sg13_lv_nmos", **arguments)


def test_the_ends_of_the_fitted_range_are_accepted_and_an_unknown_device_fails():
    fit = Mismatch.load(Kit.SG13G2)
    for length in (0.13, 4.0):
        assert fit.sigma_vt_v("sg13_lv_nmos", finger_width_um=4.0, l_um=length, fingers=64) > 0
    with pytest.raises(MismatchError, match="no mismatch fit for device 'nfet_5v0'"):
        fit.sigma_vt_v("nfet_5v0", finger_width_um=1.0, l_um=1.0, fingers=1)
    with pytest.raises(TypeError):
        fit.sigma_vt_v("sg13_lv_nmos", 1.0, 1.0, 1)


def test_nfet_01v8_sigmas_follow_the_card_with_its_geometry_factors():
    # Only nfet_01v8 scales its threshold spread by extra factors in 1/L, 1/W and 1/(WL) of one
    # finger, with 3.356 mV um per device on the card. 20% is three standard errors of 120 pairs.
    fit = Mismatch.load(Kit.SKY130)
    for pair in fit.device("nfet_01v8").geometries:
        w, l, n = pair.finger_width_um, pair.l_um, pair.fingers
        factor = (0.008 * 8 / l + 0.992) * (0.035 * 7 / w + 0.965) * (0.001 * 56 / (w * l) + 0.999)
        hand = math.sqrt(2) * 3.356 * factor / math.sqrt(w * l * n)
        assert pair.sigma_vt_mv == pytest.approx(hand, rel=0.2), (w, l, n)


def _write_fit(tmp_path, text):
    path = tmp_path / "mismatch.toml"
    path.write_text(text)
    return path


def test_a_missing_fit_fails_with_the_command_that_makes_it(tmp_path):
    with pytest.raises(MismatchError, match="is missing, fit it with saa-size fit-mismatch --kit ihp-sg13g2"):
        Mismatch.load(Kit.SG13G2, tmp_path / "mismatch.toml")


@pytest.mark.parametrize(
    "old, new, message",
    [
        (r"\[sg13_lv_nmos\.a_vt_mv_um\]", "[sg13_lv_nmos.a_vt_mv_um", "is not a readable mismatch fit"),
        (r'format = "saa-size mismatch fit 2"', 'format = "saa-size mismatch fit 1"', "the format is not"),
        (r'kit = "ihp-sg13g2"', 'kit = "sky130A"', "the fit is of kit sky130A, not ihp-sg13g2"),
        (r'section = "mos_tt_mismatch"', 'section = "mos_tt"', "the fit ran on section mos_tt"),
        (r"samples = 120", "samples = 9", "at least 10 samples"),
        (r"samples = 120", 'samples = "120"', "the field 'samples' has the wrong type"),
        (r"lengths = 5", "lengths = 2", "at least 3 lengths"),
        (r"lengths = 5", "lengths = 4", "no geometry at finger width 1 um, L = 0.41 um, 1 fingers, 12 of 24 are missing"),
        (r"finger_widths_um = \[1.0, 2.0, 4.0\]", "finger_widths_um = [1.0, 2.0]", "not at the tabled 1, 2, 4 um"),
        (r"fingers = \[1, 64\]", "fingers = [1, 16]", "not at 1 and 64"),
        (r"\[sg13_lv_pmos\.a_vt_mv_um\]", "[sg13_lv_pmos.a_vt]", "unknown field 'a_vt'"),
        (r"finger_width_um = 1.0\n", "finger_width_um = -1.0\n", "the finger width and L must be positive"),
        (r"finger_width_um = 1.0\n", "", "the field 'finger_width_um' is missing"),
        (r"l_um = 0.13\n", "l_um = 0.14\n", "no geometry at finger width 1 um, L = 0.13 um, 1 fingers"),
        (r"fingers = 64\n", "fingers = 64.0\n", "the field 'fingers' has the wrong type"),
        (r"sigma_vt_mv = ", "sigma_vt_mv = -", "a sigma must not be negative"),
        (r"value = [0-9.]+", "value = 1000.0", "must be above zero and hold the value 1000"),
        (r"residual = ", "residual = -", "the residual must not be negative"),
        (r"value = [0-9.]+\ninterval = \[[0-9., ]+\]", "near_zero = false\nbound = 6.0", "near_zero is written only as true"),
    ],
)
def test_a_garbled_fit_fails_naming_what_is_wrong(tmp_path, old, new, message):
    text = committed_text(Kit.SG13G2)
    garbled, count = re.subn(old, lambda match: new, text, count=1)
    assert count == 1, old
    with pytest.raises(MismatchError, match=message):
        Mismatch.load(Kit.SG13G2, _write_fit(tmp_path, garbled))


def test_a_fit_without_a_device_fails(tmp_path):
    text = committed_text(Kit.SG13G2)
    kept = text[: text.index("[sg13_lv_pmos.a_vt_mv_um]")]
    with pytest.raises(MismatchError, match="device sg13_lv_pmos is missing"):
        Mismatch.load(Kit.SG13G2, _write_fit(tmp_path, kept))


def test_a_fit_with_a_geometry_short_or_twice_fails(tmp_path):
    text = committed_text(Kit.SG13G2)
    start = text.index("[[sg13_lv_nmos.geometries]]")
    end = text.index("[[sg13_lv_nmos.geometries]]", start + 1)
    block = text[start:end]
    with pytest.raises(MismatchError, match="1 of 30 are missing"):
        Mismatch.load(Kit.SG13G2, _write_fit(tmp_path, text[:start] + text[end:]))
    with pytest.raises(MismatchError, match="31 geometries where the fit runs 30"):
        Mismatch.load(Kit.SG13G2, _write_fit(tmp_path, text[:start] + block + text[start:]))


def test_a_written_fit_reads_back_unchanged(tmp_path):
    fit = Mismatch.load(Kit.SKY130)
    generator = committed_text(Kit.SKY130).splitlines()[0][len("# generated by "):].split(";")[0]
    path = _write_fit(tmp_path, fit.text(generator))
    assert path.read_text() == committed_text(Kit.SKY130)


def _own_monte_carlo(kit, devices, seed, vds, vgs, folder, quantities=("vth",)):
    # pairs of the given drawn devices in a deck of this test's own, gate and drain held fixed
    probe = spice.PROBES[kit]
    lines = ["* pairs for a second simulation", f".lib {kit.model_library()} {kit.model_section('mismatch')}",
             f".option seed={seed}"]
    lines += [mosfet_line(device) for device in devices]
    lines += [f"vd d 0 {vds}", f"vg g 0 {vgs}"]
    paths = [probe["path"].format(instance=f"x{device.name}", model=kit.model_name(device.device)) for device in devices]
    lines += [f".save {path}[{q}]" for path in paths for q in quantities]
    lines += [".control", "set filetype=binary", "op", "write second.raw", "quit", ".endc", ".end"]
    (folder / "deck.spice").write_text("\n".join(lines) + "\n")
    status = spice.run(kit, folder, "deck.spice", folder / "ngspice.log")
    assert status == 0, (folder / "ngspice.log").read_text()
    vectors = read_raw(folder / "second.raw")
    return {q: np.array([abs(vectors[f"{path}[{q}]"][0]) for path in paths]) for q in quantities}


# Drawn devices at a finger count and an L that no fit run uses, each from its own Monte Carlo
# with a seed that no fit run uses. The sg13_lv_nmos case sits at short L, where its fingers share
# a part of their spread.
DRAWN = [
    (Kit.SKY130, "nfet_01v8", 2.0, 0.5, 8, 9001),
    (Kit.SG13G2, "sg13_lv_pmos", 1.0, 1.0, 4, 9002),
    (Kit.SG13G2, "sg13_lv_nmos", 1.0, 0.2, 8, 9003),
]


@pytest.mark.parametrize("kit, name, width, length, fingers, seed", DRAWN, ids=lambda value: str(value))
def test_a_drawn_device_against_its_own_monte_carlo(kit, name, width, length, fingers, seed, tmp_path):
    fit = Mismatch.load(kit)
    device = fit.device(name)
    assert length not in device.lengths_um and fingers not in device.finger_counts
    count = 200
    drawn = [
        Mosfet(f"{half}{index}", kit, name, drain="d", gate="g", source="0", body="0", w_um=width, l_um=length, fingers=fingers)
        for half in "ab" for index in range(count)
    ]
    assert f"m={fingers}" in mosfet_line(drawn[0])
    sign = -1 if kit.is_pmos(name) else 1
    vds = sign * kit.supply_v / 2
    vt = _own_monte_carlo(kit, drawn, seed, vds, vds, tmp_path)["vth"]
    sigma_vt = np.std(vt[:count] - vt[count:], ddof=1)

    # Two hundred pairs hold a sigma to 5%, and the fit's own figures of 120 pairs to 6.5%.
    model = fit.sigma_vt_v(name, finger_width_um=width, l_um=length, fingers=fingers)
    print(f"{kit.value} {name}: own Monte Carlo {sigma_vt * 1e3:.3f} mV, model {model * 1e3:.3f} mV")
    assert sigma_vt == pytest.approx(model, rel=0.15)


# One one-finger geometry of the fit, run again with a seed that no fit run uses. The gate sits at a
# fixed voltage, and beta is taken by the trapezoid of each device's own gm/ID across the threshold
# difference rather than by the fit's cubic.
SECOND_SIMULATION = {
    Kit.SKY130: {"device": "pfet_01v8", "vds": -0.9, "vgs": -1.3, "card_vt": 5.856},
    Kit.SG13G2: {"device": "sg13_lv_nmos", "vds": 0.6, "vgs": 0.55, "card_vt": 3.9},
}


@pytest.fixture(scope="module", params=list(Kit), ids=lambda kit: kit.value)
def second_simulation(request, tmp_path_factory):
    kit = request.param
    case = SECOND_SIMULATION[kit]
    device = Mismatch.load(kit).device(case["device"])
    pair = device.geometry(2.0, device.lengths_um[3], 1)
    count = 200
    drawn = [
        Mosfet(f"p{index}", kit, case["device"], drain="d", gate="g", source="0", body="0",
               w_um=pair.finger_width_um, l_um=pair.l_um)
        for index in range(2 * count)
    ]
    current = spice.PROBES[kit]["current"]
    values = _own_monte_carlo(kit, drawn, 9004, case["vds"], case["vgs"], tmp_path_factory.mktemp(kit.value),
                              ("vth", "gm", current))
    vt, gm, drain = values["vth"], values["gm"], values[current]
    delta_vt = vt[:count] - vt[count:]
    gm_id = gm / drain
    beta = np.log(drain[:count] / drain[count:]) + delta_vt * (gm_id[:count] + gm_id[count:]) / 2
    return kit, case, device, pair, delta_vt, beta


def test_one_fit_geometry_against_a_second_simulation_and_the_card(second_simulation):
    kit, case, device, pair, delta_vt, beta = second_simulation
    sigma_vt_mv = np.std(delta_vt, ddof=1) * 1e3
    area = pair.finger_width_um * pair.l_um

    # Two hundred pairs hold a sigma to about 5%, so 15% is three of their standard errors.
    assert sigma_vt_mv == pytest.approx(pair.sigma_vt_mv, rel=0.15)
    assert sigma_vt_mv == pytest.approx(math.sqrt(2) * case["card_vt"] / math.sqrt(area), rel=0.15)


def test_one_fit_geometry_beta_against_a_second_simulation(second_simulation, request):
    kit, case, device, pair, delta_vt, beta = second_simulation
    if device.a_beta_percent_um.near_zero:
        # The trapezoid keeps a part that follows the threshold through the mobility, which the
        # cubic takes out, so only what is left once that part is fitted must vanish.
        slope, offset = np.polyfit(delta_vt, beta, 1)
        assert np.std(beta - (slope * delta_vt + offset), ddof=1) * 100 < 0.01
        return
    request.applymarker(pytest.mark.xfail(strict=True, reason="listed as miss:mismatch-beta-second-simulation in signoff/pending"))
    sigma_beta_percent = np.std(beta, ddof=1) * 100
    print(f"{kit.value} {device.device}: second simulation {sigma_beta_percent:.4f} %, fit {pair.sigma_beta_percent:.4f} %")
    assert sigma_beta_percent == pytest.approx(pair.sigma_beta_percent, rel=0.15)
