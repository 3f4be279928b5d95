import numpy as np
import pytest

from pll import drift


def square(frequency, stop, step=2e-12, chirp=0.0):
    """A 0 to 1.2 V square wave whose frequency grows by chirp (a share) over the record."""
    time = np.arange(0, stop, step)
    phase = frequency * (time + chirp * time ** 2 / (2 * stop))
    return time, 1.2 * (np.sin(2 * np.pi * phase) > 0)


def test_steady_wave_reads_its_frequency_and_no_drift():
    time, wave = square(200e6, 400e-9)
    first, last, change = drift.window_drift(time, wave, 0.6, 10e-9, 390e-9, 100e-9)
    assert first == pytest.approx(200e6, rel=1e-4)
    assert last == pytest.approx(200e6, rel=1e-4)
    assert abs(change) < 0.005


@pytest.mark.parametrize("chirp", [0.01, -0.01])
def test_known_drift_with_its_sign(chirp):
    # The frequency grows linearly by chirp over the record, so the window centres 300 ns apart differ by
    # 0.75 of it.
    time, wave = square(200e6, 400e-9, chirp=chirp)
    first, last, change = drift.window_drift(time, wave, 0.6, 0, 400e-9, 100e-9)
    assert change == pytest.approx(100 * 0.75 * chirp, rel=0.05)
    assert first == pytest.approx(200e6 * (1 + 0.125 * chirp), rel=2e-4)


def test_windows_are_whole_periods():
    # A window that ends half a period after an edge must not read a longer period.
    time, wave = square(100e6, 400e-9)
    for window in (95e-9, 100e-9, 105e-9):
        first, last, _ = drift.window_drift(time, wave, 0.6, 1e-9, 399e-9, window)
        assert first == pytest.approx(100e6, rel=1e-4)
        assert last == pytest.approx(100e6, rel=1e-4)


def test_garbled_or_short_input_fails():
    time, wave = square(200e6, 400e-9)
    with pytest.raises(ValueError):
        drift.window_drift(time, np.zeros_like(time), 0.6, 0, 400e-9, 100e-9)
    with pytest.raises(ValueError):
        drift.window_drift(time, np.full_like(wave, np.nan), 0.6, 0, 400e-9, 100e-9)
    with pytest.raises(ValueError):
        drift.window_drift(time[:-1], wave, 0.6, 0, 400e-9, 100e-9)
    with pytest.raises(ValueError):
        drift.window_drift(time, wave, 0.6, 0, 150e-9, 100e-9)
    with pytest.raises(ValueError):
        drift.window_drift(time, wave, 0.6, 300e-9, 100e-9, 50e-9)
    with pytest.raises(ValueError):
        drift.window_drift(time, wave, 0.6, 0, 400e-9, 8e-9)


@pytest.mark.parametrize("text", ["", "x", "0.5", "8", "-1"])
def test_code_must_be_a_band_code(monkeypatch, text):
    monkeypatch.setenv("SIGNOFF_CODE", text)
    with pytest.raises(SystemExit):
        drift.code_from_environment()


@pytest.mark.parametrize("text, code", [("0.0", 0), ("7", 7)])
def test_code_as_signoff_writes_it(monkeypatch, text, code):
    monkeypatch.setenv("SIGNOFF_CODE", text)
    assert drift.code_from_environment() == code
