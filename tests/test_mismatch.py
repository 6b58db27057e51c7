import math
import re
from pathlib import Path

import numpy as np
import pytest

from saa_size import cli, spice
from saa_size.kits import Kit
from saa_size.mismatch import (
    Mismatch,
    MismatchError,
    check_drive,
    fit_coefficient,
    fit_mismatch,
    geometries,
    pair_sigmas,
    student_t_quantile,
)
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
    areas = [w * l for w, l in geometries(Kit.SG13G2, "sg13_lv_nmos", 8)]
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


def test_geometries_run_from_near_the_minimum_to_twenty_square_microns():
    shapes = geometries(Kit.SKY130, "pfet_01v8_lvt", 8)
    assert shapes[0] == (0.5, 0.35) and shapes[-1] == (5.0, 4.0)
    areas = [w * l for w, l in shapes]
    assert areas == sorted(areas) and areas[-1] == pytest.approx(20.0)
    assert len(geometries(Kit.SG13G2, "sg13_lv_nmos", 3)) == 3
    with pytest.raises(MismatchError, match="at least 3 pair geometries"):
        geometries(Kit.SG13G2, "sg13_lv_nmos", 2)


@pytest.mark.parametrize(
    "arguments, message",
    [
        (["--kit", "sky130A", "--pairs", "2"], "at least 3 pair geometries per device are needed for a fit, got 2"),
        (["--kit", "nokit", "--pairs", "8"], "unknown kit 'nokit'"),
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
    status = cli.main(["fit-mismatch", "--kit", "ihp-sg13g2", "--pairs", "3", "--samples", "20", "--jobs", "2", "--out", str(out)])
    assert status == 0
    printed = capsys.readouterr().out
    assert "1 of 6 pairs done" in printed and "6 of 6 pairs done" in printed
    assert "6 pairs of 20 samples in" in printed
    fit = Mismatch.load(Kit.SG13G2, out)
    assert [len(fit.device(name).pairs) for name in ("sg13_lv_nmos", "sg13_lv_pmos")] == [3, 3]
    assert out.read_text().startswith(
        "# generated by saa-size fit-mismatch --kit ihp-sg13g2 --pairs 3 --samples 20 --seed 1; edit the generator"
    )


def test_a_failed_ngspice_run_names_device_geometry_and_log_and_writes_no_fit(tmp_path, fake_ngspice):
    out = tmp_path / "fit.toml"
    for body, message in (
        ("exit 3", "ngspice failed for sg13_lv_nmos at W = 0.5 um, L = 0.13 um with exit 3"),
        ("exit 0", "ngspice left no usable operating point for sg13_lv_nmos at W = 0.5 um, L = 0.13 um"),
    ):
        with pytest.raises(MismatchError, match=message) as failure:
            fit_mismatch(
                Kit.SG13G2, pairs=3, samples=20, out=out, jobs=1, runs=tmp_path / "runs",
                ngspice=fake_ngspice(body), progress=lambda message: None,
            )
        assert str(tmp_path / "runs" / "sg13_lv_nmos_0" / "ngspice.log") in str(failure.value)
        assert not out.exists()


@pytest.mark.parametrize("kit", list(Kit), ids=lambda kit: kit.value)
def test_the_committed_fit_equals_the_rebuilt_one(kit):
    rebuilt = BUILT / kit.value / "mismatch.toml"
    if not rebuilt.is_file():
        pytest.fail(f"the {kit.value} fit is not rebuilt, run make fits first")
    assert rebuilt.read_text() == committed_text(kit)


def test_committed_fits_cover_every_device():
    for kit in Kit:
        fit = Mismatch.load(kit)
        assert set(fit.devices) == set(kit.mosfet_names)
        for device in fit.devices.values():
            assert len(device.pairs) == 8 and not device.a_vt_mv_um.near_zero

    # the sky130A cards vary the threshold alone
    sky130 = Mismatch.load(Kit.SKY130)
    assert all(device.a_beta_percent_um.near_zero for device in sky130.devices.values())
    sg13g2 = Mismatch.load(Kit.SG13G2)
    assert not any(device.a_beta_percent_um.near_zero for device in sg13g2.devices.values())


def test_sigma_for_a_size_follows_the_coefficient():
    fit = Mismatch.load(Kit.SG13G2)
    a_vt = fit.device("sg13_lv_pmos").a_vt_mv_um.value
    a_beta = fit.device("sg13_lv_pmos").a_beta_percent_um.value
    assert fit.sigma_vt_v("sg13_lv_pmos", 4.0, 1.0) == pytest.approx(a_vt * 1e-3 / 2)
    assert fit.sigma_beta("sg13_lv_pmos", 4.0, 1.0) == pytest.approx(a_beta * 1e-2 / 2)

    # a near-zero coefficient is sized at its bound
    sky130 = Mismatch.load(Kit.SKY130)
    bound = sky130.device("pfet_01v8").a_beta_percent_um.high
    assert sky130.sigma_beta("pfet_01v8", 1.0, 1.0) == pytest.approx(bound * 1e-2)
    with pytest.raises(MismatchError, match="no mismatch fit for device 'nfet_5v0'"):
        fit.sigma_vt_v("nfet_5v0", 1.0, 1.0)
    with pytest.raises(MismatchError, match="L must be a positive number"):
        fit.sigma_vt_v("sg13_lv_pmos", 1.0, 0.0)


def test_nfet_01v8_sigmas_follow_the_card_with_its_geometry_factors():
    # Only nfet_01v8 scales its threshold spread by extra factors in 1/L, 1/W and 1/(WL),
    # with 3.356 mV um per device on the card, so the Pelgrom residual is large there.
    fit = Mismatch.load(Kit.SKY130)
    for pair in fit.device("nfet_01v8").pairs:
        w, l = pair.w_um, pair.l_um
        factor = (0.008 * 8 / l + 0.992) * (0.035 * 7 / w + 0.965) * (0.001 * 56 / (w * l) + 0.999)
        hand = math.sqrt(2) * 3.356 * factor / math.sqrt(w * l)
        assert pair.sigma_vt_mv == pytest.approx(hand, rel=0.15), (w, l)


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
        ("[sg13_lv_nmos.a_vt_mv_um]", "[sg13_lv_nmos.a_vt_mv_um", "is not a readable mismatch fit"),
        ('format = "saa-size mismatch fit 1"', 'format = "saa-size mismatch fit 0"', "the format is not"),
        ('kit = "ihp-sg13g2"', 'kit = "sky130A"', "the fit is of kit sky130A, not ihp-sg13g2"),
        ('section = "mos_tt_mismatch"', 'section = "mos_tt"', "the fit ran on section mos_tt"),
        ("samples = 200", "samples = 9", "at least 10 samples"),
        ("samples = 200", 'samples = "200"', "the field 'samples' has the wrong type"),
        ("[sg13_lv_pmos.a_vt_mv_um]", "[sg13_lv_pmos.a_vt]", "unknown field 'a_vt'"),
        ("w_um = 0.5\n", "w_um = -0.5\n", "W and L must be positive"),
        ("w_um = 0.5\n", "", "the field 'w_um' is missing"),
        ("sigma_vt_mv = 22", "sigma_vt_mv = -22", "a sigma must not be negative"),
        ("value = 5.542", "value = 6.5", "must be above zero and hold the value 6.5"),
        ("residual = 0.", "residual = -0.", "the residual must not be negative"),
        ("value = 5.542\ninterval = [5.278, 5.806]", "near_zero = false\nbound = 6.0", "near_zero is written only as true"),
    ],
)
def test_a_garbled_fit_fails_naming_what_is_wrong(tmp_path, old, new, message):
    text = committed_text(Kit.SG13G2)
    assert old in text
    path = _write_fit(tmp_path, text.replace(old, new, 1))
    with pytest.raises(MismatchError, match=message):
        Mismatch.load(Kit.SG13G2, path)


def test_a_fit_without_a_device_fails(tmp_path):
    text = committed_text(Kit.SG13G2)
    kept = text[: text.index("[sg13_lv_pmos.a_vt_mv_um]")]
    with pytest.raises(MismatchError, match="device sg13_lv_pmos is missing"):
        Mismatch.load(Kit.SG13G2, _write_fit(tmp_path, kept))


def test_a_fit_with_two_geometries_fails(tmp_path):
    text = committed_text(Kit.SG13G2)
    start = text.index("[[sg13_lv_nmos.pairs]]")
    end = text.index("[sg13_lv_pmos.a_vt_mv_um]")
    pairs = text[start:end].split("\n\n")
    shortened = text[:start] + "\n\n".join(pairs[:2]) + "\n\n" + text[end:]
    with pytest.raises(MismatchError, match="at least 3 pair geometries, the file has 2"):
        Mismatch.load(Kit.SG13G2, _write_fit(tmp_path, shortened))


def test_a_written_fit_reads_back_unchanged(tmp_path):
    fit = Mismatch.load(Kit.SKY130)
    generator = committed_text(Kit.SKY130).splitlines()[0][len("# generated by "):].split(";")[0]
    path = _write_fit(tmp_path, fit.text(generator))
    assert path.read_text() == committed_text(Kit.SKY130)


# One pair geometry of the fit, run again with a seed that no fit run uses, in a deck that this
# test writes itself. The gate sits at a fixed voltage, and beta is taken by the trapezoid of each
# device's own gm/ID across the threshold difference rather than by the fit's cubic.
SECOND_SIMULATION = {
    Kit.SKY130: {
        "device": "pfet_01v8",
        "line": "X{name} d g 0 0 sky130_fd_pr__pfet_01v8 w={w} l={l}",
        "path": "@m.x{name}.msky130_fd_pr__pfet_01v8",
        "current": "id",
        "vds": -0.9,
        "vgs": -1.3,
        # the card's threshold spread of one device, mV um
        "card_vt": 5.856,
    },
    Kit.SG13G2: {
        "device": "sg13_lv_nmos",
        "line": "X{name} d g 0 0 sg13_lv_nmos w={w}u l={l}u",
        "path": "@n.x{name}.nsg13_lv_nmos",
        "current": "ids",
        "vds": 0.6,
        "vgs": 0.55,
        "card_vt": 3.9,
    },
}


@pytest.mark.parametrize("kit", list(Kit), ids=lambda kit: kit.value)
def test_one_pair_geometry_against_a_second_simulation_and_the_card(kit, tmp_path):
    case = SECOND_SIMULATION[kit]
    fit = Mismatch.load(kit)
    device = fit.device(case["device"])
    pair = device.pairs[4]
    w, l = pair.w_um, pair.l_um
    count = 200
    library = kit.model_library()
    names = [f"p{index}" for index in range(2 * count)]
    lines = [
        "* pairs for the second simulation",
        f".lib {library} {kit.model_section('mismatch')}",
        ".option seed=9001",
    ]
    lines += [case["line"].format(name=name, w=f"{w:g}", l=f"{l:g}") for name in names]
    lines += [f"vd d 0 {case['vds']}", f"vg g 0 {case['vgs']}"]
    lines += [f".save {case['path'].format(name=name)}[{q}]" for name in names for q in ("vth", "gm", case["current"])]
    lines += [".control", "set filetype=binary", "op", "write second.raw", "quit", ".endc", ".end"]
    (tmp_path / "deck.spice").write_text("\n".join(lines) + "\n")
    status = spice.run(kit, tmp_path, "deck.spice", tmp_path / "ngspice.log")
    assert status == 0, (tmp_path / "ngspice.log").read_text()
    vectors = read_raw(tmp_path / "second.raw")

    def values(quantity):
        return np.array([abs(vectors[f"{case['path'].format(name=name)}[{quantity}]"][0]) for name in names])

    vt, gm, current = values("vth"), values("gm"), values(case["current"])
    delta_vt = vt[:count] - vt[count:]
    sigma_vt_mv = np.std(delta_vt, ddof=1) * 1e3

    # Two hundred pairs hold a sigma to about 5%, so 15% is three of their standard errors.
    assert sigma_vt_mv == pytest.approx(pair.sigma_vt_mv, rel=0.15)
    assert sigma_vt_mv == pytest.approx(device.a_vt_mv_um.value / math.sqrt(w * l), rel=0.15)
    assert sigma_vt_mv == pytest.approx(math.sqrt(2) * case["card_vt"] / math.sqrt(w * l), rel=0.15)

    gm_id = gm / current
    beta = np.log(current[:count] / current[count:]) + delta_vt * (gm_id[:count] + gm_id[count:]) / 2
    sigma_beta_percent = np.std(beta, ddof=1) * 100
    if device.a_beta_percent_um.near_zero:
        # The trapezoid keeps a part that follows the threshold through the mobility, which the
        # cubic takes out, so only what is left once that part is fitted must vanish.
        slope, offset = np.polyfit(delta_vt, beta, 1)
        assert np.std(beta - (slope * delta_vt + offset), ddof=1) * 100 < 0.01
    else:
        assert sigma_beta_percent == pytest.approx(pair.sigma_beta_percent, rel=0.15)
        assert sigma_beta_percent == pytest.approx(device.a_beta_percent_um.value / math.sqrt(w * l), rel=0.15)
