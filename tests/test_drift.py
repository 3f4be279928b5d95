import numpy as np
import pytest

from bench import drift


def square(frequency, stop, step=2e-12, chirp=0.0):
    """A 0 to 1.2 V square wave whose frequency grows by chirp (a share) over the record."""
    time = np.arange(0, stop, step)
    phase = frequency * (time + chirp * time ** 2 / (2 * stop))
    return time, 1.2 * (np.sin(2 * np.pi * phase) > 0)


def test_steady_wave_reads_its_frequency():
    time, wave = square(200e6, 400e-9)
    assert drift.window_frequency(time, wave, 0.6, 10e-9, 110e-9) == pytest.approx(200e6, rel=1e-4)
    assert drift.window_frequency(time, wave, 0.6, 290e-9, 390e-9) == pytest.approx(200e6, rel=1e-4)


@pytest.mark.parametrize("chirp", [0.01, -0.01])
def test_known_drift_with_its_sign(chirp):
    # The frequency grows linearly by chirp over the record, so the window centres 300 ns apart differ by
    # 0.75 of it.
    time, wave = square(200e6, 400e-9, chirp=chirp)
    first = drift.window_frequency(time, wave, 0.6, 0, 100e-9)
    last = drift.window_frequency(time, wave, 0.6, 300e-9, 400e-9)
    assert drift.drift_pct(first, last) == pytest.approx(100 * 0.75 * chirp, rel=0.05)
    assert first == pytest.approx(200e6 * (1 + 0.125 * chirp), rel=2e-4)


def test_drift_in_both_orders():
    assert drift.drift_pct(100e6, 100.01e6) == pytest.approx(0.01)
    assert drift.drift_pct(100.01e6, 100e6) == pytest.approx(-0.01 / 1.0001)


def test_windows_are_whole_periods():
    # A window that ends half a period after an edge must not read a longer period.
    time, wave = square(100e6, 400e-9)
    for window in (95e-9, 100e-9, 105e-9):
        assert drift.window_frequency(time, wave, 0.6, 1e-9, 1e-9 + window) == pytest.approx(100e6, rel=1e-4)


def test_garbled_or_short_input_fails():
    time, wave = square(200e6, 400e-9)
    with pytest.raises(ValueError):
        drift.window_frequency(time, np.zeros_like(time), 0.6, 0, 400e-9)
    with pytest.raises(ValueError):
        drift.window_frequency(time, np.full_like(wave, np.nan), 0.6, 0, 400e-9)
    with pytest.raises(ValueError):
        drift.window_frequency(time[:-1], wave, 0.6, 0, 400e-9)
    with pytest.raises(ValueError):
        drift.window_frequency(time, wave, 0.6, 300e-9, 100e-9)
    with pytest.raises(ValueError):
        drift.window_frequency(time, wave, 0.6, 100e-9, 108e-9)
    for first, last in ((0.0, 100e6), (100e6, -1.0), (float("nan"), 100e6)):
        with pytest.raises(ValueError):
            drift.drift_pct(first, last)


def test_resettling_in_periods_up_to_its_cap():
    assert drift.resettle_time(320e6) == pytest.approx(drift.RESETTLE_PERIODS / 320e6)
    assert drift.resettle_time(320e6) < drift.resettle_time(160e6)
    assert drift.resettle_time(50e6) == drift.RESETTLE_MOST
    for rate in (0.0, -184e6, float("nan")):
        with pytest.raises(ValueError):
            drift.resettle_time(rate)


@pytest.mark.parametrize("text", ["", "x", "0.5", "8", "-1"])
def test_code_must_be_a_band_code(monkeypatch, text):
    monkeypatch.setenv("SIGNOFF_CODE", text)
    with pytest.raises(SystemExit):
        drift.code_from_environment()


@pytest.mark.parametrize("text, code", [("0.0", 0), ("7", 7)])
def test_code_as_signoff_writes_it(monkeypatch, text, code):
    monkeypatch.setenv("SIGNOFF_CODE", text)
    assert drift.code_from_environment() == code
