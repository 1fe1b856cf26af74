import pathlib
import shutil
import subprocess
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure import MeasureError  # noqa: E402
from measure.loop import margins, tian  # noqa: E402
from measure.poles import dominant_pair  # noqa: E402
from measure.response import attenuation_db, edge_hz, ripple_db  # noqa: E402
from measure.spectrum import thd_db  # noqa: E402
from measure.table import read_complex, read_real  # noqa: E402
from measure.timing import level, settling_time, step_gain_db  # noqa: E402
from measure.trim import step_ratios  # noqa: E402

CASES = ROOT / "tests" / "cases"


def chebyshev_db(freq):
    """The ideal Venquad response, 0.5 dB Chebyshev at 20 kHz, peaks at 0 dB."""
    s = 1j * np.asarray(freq) / 20e3
    h = 0.3563 / (s * s + 0.8466 * s + 0.3563) * 0.944 * 1.0636 / (s * s + 0.3508 * s + 1.0636)
    return 20 * np.log10(np.abs(h))


FREQ = np.logspace(1, 5, 4001)


# response

def test_ideal_chebyshev_gives_its_known_figures():
    gain = chebyshev_db(FREQ)
    edge = edge_hz(FREQ, gain)
    assert edge == pytest.approx(19.99e3, rel=2e-3)
    assert ripple_db(FREQ, gain, edge) == pytest.approx(0.50, abs=0.01)
    assert attenuation_db(FREQ, gain) == pytest.approx(46.1, abs=0.1)


def bench_grid(start, stop, per_decade):
    """The frequencies of ngspice's 'ac dec N start stop'."""
    count = int(np.floor(per_decade * np.log10(stop / start) + 1e-9)) + 1
    return start * 10 ** (np.arange(count) / per_decade)


@pytest.mark.parametrize("scale", [0.8, 0.97, 1.0, 1.031, 1.25])
def test_edge_on_the_bench_grids_is_within_half_a_permille(scale):
    # exact edge by bisection on the continuous response, then the bench's two sweeps
    low, high = 19e3 * scale, 21e3 * scale
    for _ in range(80):
        middle = (low + high) / 2
        low, high = (middle, high) if chebyshev_db(np.array([middle / scale]))[0] > -0.5 else (low, middle)
    exact = (low + high) / 2
    for start, stop in ((10e3, 40e3), (10.0, 100e3)):
        freq = bench_grid(start, stop, 400)
        assert edge_hz(freq, chebyshev_db(freq / scale)) == pytest.approx(exact, rel=5e-4)


def test_edge_is_the_last_crossing_not_the_valley():
    # the valley at 14.15 kHz dips to -0.503 dB, so a first-crossing rule would stop there
    gain = chebyshev_db(FREQ)
    assert edge_hz(FREQ, gain) > 19e3


def test_edge_scales_with_frequency():
    gain = chebyshev_db(FREQ)
    assert edge_hz(FREQ * 2, gain) == pytest.approx(2 * edge_hz(FREQ, gain), rel=1e-6)


def test_a_rising_response_has_no_edge():
    with pytest.raises(MeasureError):
        edge_hz(FREQ, -chebyshev_db(FREQ) - 1)


def test_response_rejects_garbled_input():
    with pytest.raises(MeasureError):
        edge_hz(FREQ, chebyshev_db(FREQ)[:-1])
    with pytest.raises(MeasureError):
        edge_hz(FREQ[::-1], chebyshev_db(FREQ))
    gain = chebyshev_db(FREQ)
    gain[10] = np.nan
    with pytest.raises(MeasureError):
        edge_hz(FREQ, gain)


def test_ripple_takes_the_spread_in_either_order():
    freq = np.array([10.0, 100.0, 1e3, 1e4, 2e4, 3e4])
    assert ripple_db(freq, np.array([0, -0.3, 0.2, 0, -0.5, -3]), 2e4) == pytest.approx(0.7)
    assert ripple_db(freq, np.array([0.2, 0, -0.3, 0, -0.5, -3]), 2e4) == pytest.approx(0.7)


def test_attenuation_has_the_right_sign():
    assert attenuation_db(FREQ, chebyshev_db(FREQ) - 6) == pytest.approx(52.1, abs=0.1)


# poles

def section(freq, f0, q, gain, extra=()):
    s = 2j * np.pi * np.asarray(freq)
    w0 = 2 * np.pi * f0
    response = gain * w0 ** 2 / (s * s + s * w0 / q + w0 ** 2)
    for pole in extra:
        response = response / (1 + s / (2 * np.pi * pole))
    return response


FIT_FREQ = np.logspace(np.log10(200), np.log10(200e3), 151)


@pytest.mark.parametrize("f0, q", [(20.63e3, 2.94), (11.94e3, 0.705), (11.94e3, 2.94), (20.63e3, 0.705)])
def test_pole_pair_of_a_biquad_with_parasitic_poles(f0, q):
    response = section(FIT_FREQ, f0, q, -0.944, extra=(1.5e6, 4e6))
    found = dominant_pair(FIT_FREQ, response)
    assert found == pytest.approx((f0, q, -0.944), rel=1e-5)


def test_pole_fit_catches_one_percent_of_q():
    plain = dominant_pair(FIT_FREQ, section(FIT_FREQ, 20.63e3, 2.94, -1, extra=(1e6,)))
    raised = dominant_pair(FIT_FREQ, section(FIT_FREQ, 20.63e3, 2.94 * 1.01, -1, extra=(1e6,)))
    assert raised[1] / plain[1] == pytest.approx(1.01, rel=1e-5)


def test_pole_fit_is_not_fooled_by_extra_phase():
    # a 300 kHz pole adds phase near f0 that a plain biquad fit reads as Q
    response = section(FIT_FREQ, 20.63e3, 2.94, -1, extra=(300e3,))
    assert dominant_pair(FIT_FREQ, response)[1] == pytest.approx(2.94, rel=1e-5)
    s = 2j * np.pi * FIT_FREQ
    biquad_only = np.linalg.lstsq(np.array([np.ones_like(s), -response * s, -response * s * s]).T,
                                  response, rcond=None)[0]
    w0 = np.sqrt(1 / biquad_only[2].real)
    assert abs(w0 / biquad_only[1].real / 2.94 - 1) > 0.01


def test_pole_fit_rejects_garbled_input():
    response = section(FIT_FREQ, 20.63e3, 2.94, -1)
    with pytest.raises(MeasureError):
        dominant_pair(FIT_FREQ[:-1], response)
    garbled = response.copy()
    garbled[40] = np.nan
    with pytest.raises(MeasureError):
        dominant_pair(FIT_FREQ, garbled)
    with pytest.raises(MeasureError):
        dominant_pair(FIT_FREQ[::-1], response)
    noise = np.random.default_rng(7).normal(size=FIT_FREQ.size) * (1 + 1j)
    with pytest.raises(MeasureError):
        dominant_pair(FIT_FREQ, noise)


# timing

def step_record(gain=0.944, tau=20e-6):
    time = np.linspace(0, 1e-3, 20001)
    vin = np.where(time < 2e-4, -0.5, 0.5)
    vout = np.where(time < 2e-4, -0.5 * gain, 0.5 * gain - gain * np.exp(-(time - 2e-4) / tau))
    return time, vin, vout


def test_settling_of_a_known_exponential():
    time, vin, vout = step_record()
    # 1 V * 0.944 decays to 1 mV after tau ln(944)
    assert settling_time(time, vout, 2e-4, 0.472, 1e-3) == pytest.approx(20e-6 * np.log(944), rel=1e-3)


def test_settling_doubles_with_the_time_constant():
    time, vin, slow = step_record(tau=40e-6)
    time, vin, fast = step_record(tau=20e-6)
    assert settling_time(time, slow, 2e-4, 0.472, 1e-3) == pytest.approx(
        2 * settling_time(time, fast, 2e-4, 0.472, 1e-3), rel=1e-3)


def test_unsettled_record_fails():
    time, vin, vout = step_record(tau=400e-6)
    with pytest.raises(MeasureError):
        settling_time(time, vout, 2e-4, 0.472, 1e-3)


def test_step_gain_and_its_sign():
    time, vin, vout = step_record()
    before = level(time, vout, 1e-4, 2e-4)
    after = level(time, vout, 9e-4, 1e-3)
    assert step_gain_db(-0.5, 0.5, before, after) == pytest.approx(20 * np.log10(0.944), abs=1e-3)
    with pytest.raises(MeasureError):
        step_gain_db(-0.5, 0.5, after, before)
    with pytest.raises(MeasureError):
        step_gain_db(0.5, 0.5, before, after)


# spectrum

def test_thd_of_a_known_distortion():
    time = np.linspace(0, 5e-3, 50001)
    wave = 0.75 * np.sin(2 * np.pi * 2e3 * time) + 0.75e-3 * np.sin(2 * np.pi * 6e3 * time)
    assert thd_db(time, wave, 2e3, 5) == pytest.approx(-60.0, abs=0.05)
    wave = 0.75 * np.sin(2 * np.pi * 2e3 * time) + 1.5e-3 * np.sin(2 * np.pi * 4e3 * time)
    assert thd_db(time, wave, 2e3, 5) == pytest.approx(-53.98, abs=0.05)


def test_thd_needs_enough_record():
    time = np.linspace(0, 1e-3, 1001)
    with pytest.raises(MeasureError):
        thd_db(time, np.sin(2 * np.pi * 2e3 * time), 2e3, 5)


# loop

def synthetic_loop(freq, gain=1e4, pole=1e3, second=20e6):
    s = 1j * np.asarray(freq)
    return gain / ((1 + s / pole) * (1 + s / second))


def test_margins_of_a_two_pole_loop():
    freq = np.logspace(1, 9, 8001)
    phase_margin, gain_margin, crossover = margins(freq, synthetic_loop(freq))
    # |T| = 1 where 1e7 / f = sqrt(1 + (f / 2e7)^2), at 9.1 MHz
    assert crossover == pytest.approx(9.1e6, rel=0.005)
    assert phase_margin == pytest.approx(90 - np.degrees(np.arctan(9.1e6 / 20e6)), abs=0.2)
    assert gain_margin == 99.0


def test_margins_reject_a_positive_feedback_sign():
    freq = np.logspace(1, 9, 801)
    with pytest.raises(MeasureError):
        margins(freq, -synthetic_loop(freq))


def test_gain_margin_of_a_three_pole_loop():
    freq = np.logspace(1, 9, 8001)
    s = 1j * freq
    loop = 1e3 / (1 + s / 1e3) / (1 + s / 1e6) ** 2
    phase_margin, gain_margin, crossover = margins(freq, loop)
    # phase reaches -180 deg at 1 MHz, where |T| is 1e3 * 1e-3 / 2 = 0.5;
    # |T| = 1 at 0.68 MHz, where the lag is 90 + 2 atan(0.68) deg
    assert gain_margin == pytest.approx(6.02, abs=0.05)
    assert phase_margin == pytest.approx(90 - 2 * np.degrees(np.arctan(0.682)), abs=0.5)


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is needed")
def test_tian_probe_recovers_a_known_loop(tmp_path):
    deck = (CASES / "tian_probe.sp").read_text()
    (tmp_path / "tian_probe.sp").write_text(deck)
    run = subprocess.run(["ngspice", "-b", "tian_probe.sp"], cwd=tmp_path, capture_output=True, text=True)
    assert run.returncode == 0, run.stderr
    freq, data = read_complex(tmp_path / "tian.txt", ["v1", "i1", "v2", "i2"])
    found = tian((data["v1"], data["i1"]), (data["v2"], data["i2"]))
    s = 2j * np.pi * freq
    zg = 1 / (1 / 1e4 + s * 1e-9)
    zl = 1 / (1 / 1e4 + 1 / (1e4 + zg))
    expected = 1000 * zl / (1e3 + zl) * zg / (1e4 + zg)
    assert np.max(np.abs(found / expected - 1)) < 1e-4


# tables

def test_tables_reject_missing_and_garbled_files(tmp_path):
    with pytest.raises(MeasureError):
        read_real(tmp_path / "absent.txt", ["v"])
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("0 1\n1 x\n")
    with pytest.raises(MeasureError):
        read_real(garbled, ["v"])
    short = tmp_path / "short.txt"
    short.write_text("0 1 0\n1 2 0\n")
    with pytest.raises(MeasureError):
        read_real(short, ["v"])


def test_tables_read_columns(tmp_path):
    good = tmp_path / "good.txt"
    good.write_text("0 1 0 3\n1 2 1 4\n")
    time, data = read_real(good, ["a", "b"])
    assert list(time) == [0, 1]
    assert list(data["b"]) == [3, 4]


# trim steps

def test_trim_steps_of_an_ideal_resistor_ladder():
    edges = [20e3 * 36.37 / (30 + code) for code in range(16)]
    assert step_ratios(edges, 30) == pytest.approx([1.0] * 15)


def test_trim_steps_catch_swapped_low_bits():
    # bits 0 and 1 exchanged: code 1 sets two units and code 2 sets one
    units = [(code & 4) + (code & 8) + ((code & 1) << 1) + ((code & 2) >> 1) for code in range(16)]
    edges = [20e3 * 36.37 / (30 + unit) for unit in units]
    ratios = step_ratios(edges, 30)
    assert min(ratios) < 0
    assert max(ratios) == pytest.approx(2.0, rel=0.05)


def test_trim_steps_catch_a_reversed_bus():
    units = [int(f"{code:04b}"[::-1], 2) for code in range(16)]
    ratios = step_ratios([20e3 * 36.37 / (30 + unit) for unit in units], 30)
    assert min(ratios) < -5


def test_trim_steps_reject_garbled_edges():
    with pytest.raises(MeasureError):
        step_ratios([20e3], 30)
    with pytest.raises(MeasureError):
        step_ratios([20e3, 0.0, 19e3], 30)
