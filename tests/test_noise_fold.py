# Noise figure folding

import math

import numpy as np
import pytest

import noise_fold
from waves import MeasureError, read_wrdata

LO = 8.035e9
IF = 25e6
PERIOD = 1 / LO
WIDTH = 12.7e-12
SIGNAL = 3 * LO + IF
KELVIN = 300.15
VDD = 1.2
VON = 0.6


def bands(harmonics=40):
    return noise_fold.make_bands(LO, IF, harmonics)


def flat(band_set, level=1.0):
    return np.full(band_set.frequency.size, level)


def only(band_set, harmonic, upper=True, level=1.0):
    mask = (band_set.harmonic == harmonic) & (band_set.upper == upper)
    return np.where(mask, level, 0.0)


def aliasing_sum(width):
    # white noise through a rectangle, odd bands only: sum |A|^2 = T W / 2
    return PERIOD / (2 * width * np.sinc(SIGNAL * width) ** 2)


# folding arithmetic

def test_white_source_with_rectangle_gives_closed_form_aliasing_sum():
    band_set = bands()
    result = noise_fold.fold(band_set, {"generator": flat(band_set)}, noise_fold.RectangleAperture(WIDTH), PERIOD)
    assert result.factor == pytest.approx(aliasing_sum(WIDTH), rel=1e-6)
    assert result.remainder > 0


def test_truncated_sum_approaches_closed_form_as_harmonics_grow():
    short = bands(40)
    long = bands(4000)
    aperture = noise_fold.RectangleAperture(WIDTH)
    near = noise_fold.fold(short, {"generator": flat(short)}, aperture, PERIOD)
    far = noise_fold.fold(long, {"generator": flat(long)}, aperture, PERIOD)
    expected = aliasing_sum(WIDTH)
    assert (far.factor * far.signal - far.remainder) / far.signal == pytest.approx(expected, rel=2e-3)
    assert far.remainder / far.signal < near.remainder / near.signal


def test_source_only_in_signal_band_gives_0_db():
    band_set = bands()
    spectra = {"generator": only(band_set, 3, level=2e-25), "balun": only(band_set, 3, level=1e-25)}
    result = noise_fold.fold(band_set, spectra, noise_fold.RectangleAperture(WIDTH), PERIOD)
    assert result.figure_db == pytest.approx(0.0, abs=1e-12)


def test_doubling_added_noise_doubles_the_excess_factor():
    band_set = bands()
    aperture = noise_fold.RectangleAperture(WIDTH)
    source = {"generator": only(band_set, 3)}
    once = noise_fold.fold(band_set, {**source, "termination": flat(band_set, 0.3)}, aperture, PERIOD)
    twice = noise_fold.fold(band_set, {**source, "termination": flat(band_set, 0.6)}, aperture, PERIOD)
    assert twice.factor - 1 == pytest.approx(2 * (once.factor - 1), rel=1e-9)
    step = twice.figure_db - once.figure_db
    assert step == pytest.approx(10 * math.log10((1 + 2 * (once.factor - 1)) / once.factor), abs=1e-9)


@pytest.mark.parametrize("harmonic, folds", [(1, True), (2, False), (5, True), (6, False)])
def test_rf_side_folds_at_odd_harmonics_only(harmonic, folds):
    band_set = bands()
    spectra = {"generator": only(band_set, 3), "termination": only(band_set, harmonic, upper=False)}
    result = noise_fold.fold(band_set, spectra, noise_fold.RectangleAperture(WIDTH), PERIOD)
    assert (result.terms["termination"] > 0) == folds


@pytest.mark.parametrize("harmonic, folds", [(1, False), (2, True), (3, False), (4, True)])
def test_hold_side_folds_at_even_harmonics_only(harmonic, folds):
    band_set = bands()
    spectra = {"generator": only(band_set, 3), "hold": only(band_set, harmonic)}
    result = noise_fold.fold(band_set, spectra, noise_fold.RectangleAperture(WIDTH), PERIOD)
    assert (result.terms["hold"] > 0) == folds


def test_odd_band_weight_is_that_of_the_signal_band():
    band_set = bands()
    aperture = noise_fold.RectangleAperture(WIDTH)
    spectra = {"generator": only(band_set, 3), "termination": only(band_set, 5)}
    result = noise_fold.fold(band_set, spectra, aperture, PERIOD)
    expected = np.sinc((5 * LO + IF) * WIDTH) ** 2 / np.sinc(SIGNAL * WIDTH) ** 2
    assert result.terms["termination"] / result.signal == pytest.approx(expected, rel=1e-9)


def test_white_switch_noise_folds_at_every_harmonic_with_half_weight():
    # P and M switches add in power (2/T^2) where the RF side adds in amplitude (4/T^2)
    band_set = bands()
    spectra = {"generator": only(band_set, 3), "switch": flat(band_set)}
    result = noise_fold.fold(band_set, spectra, noise_fold.RectangleAperture(WIDTH), PERIOD)
    expected = PERIOD / (2 * WIDTH * np.sinc(SIGNAL * WIDTH) ** 2)
    assert result.factor - 1 == pytest.approx(expected, rel=1e-6)
    assert result.terms["switch"] / result.signal > 0.9 * expected


def test_source_scale_counts_the_source_at_290_k():
    band_set = bands()
    spectra = {"generator": only(band_set, 3), "termination": only(band_set, 1)}
    aperture = noise_fold.RectangleAperture(WIDTH)
    warm = noise_fold.fold(band_set, spectra, aperture, PERIOD)
    standard = noise_fold.fold(band_set, spectra, aperture, PERIOD, source_scale=290 / KELVIN)
    assert standard.factor - 1 == pytest.approx((warm.factor - 1) * KELVIN / 290, rel=1e-9)


def test_no_source_in_signal_band_fails():
    band_set = bands()
    with pytest.raises(MeasureError, match="signal band"):
        noise_fold.fold(band_set, {"generator": only(band_set, 1)}, noise_fold.RectangleAperture(WIDTH), PERIOD)


def test_window_longer_than_half_a_period_fails():
    band_set = bands()
    with pytest.raises(MeasureError, match="half an LO period"):
        noise_fold.fold(band_set, {"generator": flat(band_set)}, noise_fold.RectangleAperture(0.6 * PERIOD), PERIOD)


# conduction shape

def test_triangle_shape_obeys_parseval_and_its_area():
    offsets = np.arange(-PERIOD / 2, PERIOD / 2, 0.01e-12)
    triangle = np.clip(1 - np.abs(offsets) / 6e-12, 0, None)
    aperture = noise_fold.ShapeAperture(offsets, triangle[None, :])
    assert aperture.conduction_s == pytest.approx(6e-12, rel=1e-4)
    assert aperture.power([0.0])[0] == pytest.approx(36e-24, rel=1e-4)
    frequency = IF + np.arange(-300, 301) * LO
    assert np.sum(aperture.power(frequency)) == pytest.approx(PERIOD * aperture.square_s, rel=1e-3)


def gates(time, delay, edge=0.5e-12, first_rise=20e-12):
    # G1 high for half a period, G2 low from G1's rise plus the delay for half a period
    rises = first_rise + np.arange(-1, int(time[-1] / PERIOD) + 2) * PERIOD

    def pulse(starts, width):
        corners = sorted([(moment - edge / 2, 0.0) for moment in starts]
                         + [(moment + edge / 2, VDD) for moment in starts]
                         + [(moment + width - edge / 2, VDD) for moment in starts]
                         + [(moment + width + edge / 2, 0.0) for moment in starts])
        return np.interp(time, [moment for moment, _ in corners], [level for _, level in corners])

    return pulse(rises, PERIOD / 2), pulse(rises + delay - PERIOD / 2, PERIOD / 2)


def test_square_gates_at_the_forced_levels_give_a_rectangle(wrdata, tmp_path):
    time = np.linspace(0, 6 * PERIOD, 60001)
    first, second = gates(time, WIDTH)
    record = read_wrdata(wrdata(tmp_path / "window_noise.txt", time,
                                                 {"v(g1p)": first, "v(g2p)": second}))
    aperture = noise_fold.conduction_shape(record, ["g1p", "g2p"], VON, [VDD, VDD], PERIOD, 4)
    assert aperture.peak == pytest.approx(1.0, abs=1e-6)
    assert aperture.conduction_s == pytest.approx(WIDTH, rel=0.03)
    assert aperture.shapes.shape[0] >= 2


def test_gates_below_the_forced_levels_scale_the_conduction(wrdata, tmp_path):
    time = np.linspace(0, 6 * PERIOD, 60001)
    first, second = gates(time, WIDTH)
    record = read_wrdata(wrdata(tmp_path / "window_noise.txt", time,
                                                 {"v(g1p)": first, "v(g2p)": second}))
    aperture = noise_fold.conduction_shape(record, ["g1p", "g2p"], VON, [VON + 1.2, VON + 1.2], PERIOD, 4)
    assert aperture.peak == pytest.approx(0.5, abs=1e-6)


# raw files

def write_raw(path, names, rows, kind="real"):
    lines = ["Title: test", "Date: today", "Plotname: test", f"Flags: {kind}",
             f"No. Variables: {len(names)}", f"No. Points: {len(rows)}", "Variables:"]
    lines += [f"\t{index}\t{name}\tvoltage^2-density" for index, name in enumerate(names)]
    lines.append("Values:")
    for point, row in enumerate(rows):
        cells = [f"{value.real:.16e},{value.imag:.16e}" if kind == "complex" else f"{value:.16e}"
                 for value in row]
        lines.append(f" {point}\t{cells[0]}")
        lines += [f"\t{cell}" for cell in cells[1:]]
        lines.append("")
    path.write_text("\n".join(lines) + "\n")
    return path


NAMES = ["frequency", "inoise_spectrum", "onoise_rrf", "onoise_rrf_thermal",
         "onoise_n.xbias.xrtp.nr1", "onoise_n.xbias.xrtp.nr1_body thermal noise",
         "onoise_n.xcore.x0.nsg13_lv_nmos", "onoise_n.xcore.x0.nsg13_lv_nmos_idid", "onoise_spectrum"]


def band_rows(frequencies, generator, termination=0.0, switch=0.0):
    rows = []
    for frequency, source in zip(frequencies, generator):
        total = source + termination + switch
        rows.append([frequency, 0.0, source, source, termination, termination, switch, switch, total])
    return rows


def test_raw_reader_keeps_names_with_spaces_and_finds_device_totals(tmp_path):
    path = write_raw(tmp_path / "noise.raw", NAMES, band_rows([IF, LO + IF], [1.0, 2.0], 0.5, 0.25))
    raw = noise_fold.read_raw(path)
    assert raw.names == NAMES
    assert noise_fold.device_totals(raw.names) == ["onoise_n.xbias.xrtp.nr1", "onoise_n.xcore.x0.nsg13_lv_nmos",
                                                   "onoise_rrf"]
    frequency, groups = noise_fold.grouped(raw)
    assert groups["generator"].tolist() == [1.0, 2.0]
    assert groups["termination"].tolist() == [0.5, 0.5]
    assert groups["switch"].tolist() == [0.25, 0.25]


def test_raw_reader_reads_complex_values(tmp_path):
    path = write_raw(tmp_path / "hold.raw", ["frequency", "hold_admittance"],
                     [[IF, 1e-6 + 2e-5j], [LO, 3e-4 + 1e-2j]], kind="complex")
    raw = noise_fold.read_raw(path)
    assert raw.column("hold_admittance")[1] == pytest.approx(3e-4 + 1e-2j)


def test_shares_that_miss_the_total_fail(tmp_path):
    rows = band_rows([IF, LO + IF], [1.0, 2.0])
    rows[1][-1] = 5.0
    with pytest.raises(MeasureError, match="add up"):
        noise_fold.grouped(noise_fold.read_raw(write_raw(tmp_path / "noise.raw", NAMES, rows)))


# whole script

HARMONICS = 5


def write_run(folder, wrdata, generator_level=1e-25, rppd_scale=1.0):
    band_set = bands(HARMONICS)
    time = np.linspace(0, 6 * PERIOD, 60001)
    first, second = gates(time, WIDTH)
    wrdata(folder / "window_noise.txt", time, {"v(xdut.g1p)": first, "v(xdut.g2p)": second,
                                               "v(vdd)": np.full_like(time, VDD)})
    (folder / "von_noise.txt").write_text(f"von = {VON}\n")
    (folder / "noise_levels.inc").write_text(
        f".param hold_level = 0.06\n.param vcm_level = 0.17\n.param g1p_top = {VDD}\n.param g2p_top = {VDD}\n")

    # source noise in the signal band only
    generator = only(band_set, 3, level=generator_level)
    for side, mask in (("upper", band_set.upper), ("lower", ~band_set.upper)):
        write_raw(folder / f"noise_{side}.raw", NAMES, band_rows(band_set.frequency[mask], generator[mask]))
        admittance = 2j * math.pi * band_set.frequency[mask] * 150e-15
        write_raw(folder / f"hold_{side}.raw", ["frequency", "hold_admittance"],
                  [[frequency, value] for frequency, value in zip(band_set.frequency[mask], admittance)],
                  kind="complex")

    # resistors at 4kTR, a quiet follower of unity gain
    thermal = 4 * noise_fold.BOLTZMANN * KELVIN
    write_raw(folder / "noise_rppd.raw", ["frequency", "onoise_spectrum"],
              [[IF, thermal * 50 * rppd_scale], [2 * IF, thermal * 50 * rppd_scale]])
    write_raw(folder / "noise_rhigh.raw", ["frequency", "onoise_spectrum"],
              [[IF, thermal * 2e4], [2 * IF, thermal * 2e4]])
    write_raw(folder / "noise_follower.raw", ["frequency", "inoise_spectrum", "onoise_spectrum"],
              [[IF, 1e-40, 1e-40], [2 * IF, 1e-40, 1e-40]])
    (folder / "noise_hold.txt").write_text("rppd_ohm = 50\nrhigh_ohm = 2e4\nopen_siemens = 1e-3\n")
    (folder / "noise_follower_load.txt").write_text(
        "siemens output_v2_per_hz\n" + "".join(f"{siemens:g} 1e-40\n" for siemens in np.logspace(-6, -2, 9)))
    return folder


def run(script, folder, *options):
    return script("noise_fold.py", folder, "--lo-freq", LO, "--if-freq", IF, "--harmonics", HARMONICS,
                  "--temp", 27, "--balun-loss-db", 1.02, *options)


@pytest.fixture(scope="module")
def good_run(tmp_path_factory, wrdata):
    return write_run(tmp_path_factory.mktemp("noise"), wrdata)


def test_script_prints_0_db_for_a_source_alone(good_run, script, parse_figures):
    result = run(script, good_run)
    assert result.returncode == 0, result.stderr
    figures = parse_figures(result.stdout)
    assert figures["nf_ssb_db"] == pytest.approx(0.0, abs=1e-6)
    assert figures["nf_ssb_rectangle_db"] == pytest.approx(0.0, abs=1e-6)
    assert figures["window_ps"] == pytest.approx(WIDTH * 1e12, abs=0.2)
    assert figures["rppd_noise_ratio"] == pytest.approx(1.0, rel=1e-9)
    assert "noise figure estimate" in result.stdout


@pytest.mark.parametrize("missing", ["noise_lower.raw", "hold_upper.raw", "window_noise.txt", "noise_follower_load.txt"])
def test_script_fails_on_a_missing_file(tmp_path, wrdata, script, missing):
    (write_run(tmp_path, wrdata) / missing).unlink()
    result = run(script, tmp_path)
    assert result.returncode == 1
    assert missing in result.stderr and "error:" in result.stderr
    assert "nf_ssb_db" not in result.stdout


@pytest.mark.parametrize("name, old, new", [
    ("noise_upper.raw", "No. Points: 6", "No. Points: 7"),
    ("noise_lower.raw", "\t0.0000000000000000e+00", "\tgarbled"),
    ("noise_hold.txt", "open_siemens = 1e-3", "open_siemens = many"),
])
def test_script_fails_on_a_garbled_file(tmp_path, wrdata, script, name, old, new):
    path = write_run(tmp_path, wrdata) / name
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))
    result = run(script, tmp_path)
    assert result.returncode == 1
    assert name in result.stderr


def test_script_fails_when_rppd_is_silent(tmp_path, wrdata, script):
    result = run(script, write_run(tmp_path, wrdata, rppd_scale=0.0))
    assert result.returncode == 1
    assert "rppd makes 0 of its thermal noise" in result.stderr


def test_script_fails_when_bands_do_not_match_the_arguments(good_run, script):
    result = script("noise_fold.py", good_run, "--lo-freq", 8.025e9, "--if-freq", IF, "--harmonics", HARMONICS,
                    "--temp", 27, "--balun-loss-db", 1.02)
    assert result.returncode == 1
    assert "bands m fLO +/- fIF" in result.stderr
