import numpy as np
import pytest

from spice.ngspice import read_raw


def write_raw(path, names, data, points=None, flags="real"):
    header = ["Title: test", "Plotname: Transient Analysis", f"Flags: {flags}",
              f"No. Variables: {len(names)}", f"No. Points: {points if points is not None else len(data)}",
              "Variables:"] + [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)] + ["Binary:"]
    path.write_bytes(("\n".join(header) + "\n").encode() + np.asarray(data, dtype="<f8").tobytes())
    return path


def test_read_raw_round_trip(tmp_path):
    data = np.array([[0.0, 1.0, -2.0], [1e-9, 1.5, -2.5], [2e-9, 2.0, -3.0]])
    names, read = read_raw(write_raw(tmp_path / "a.raw", ["time", "v(a)", "i(v1)"], data))
    assert names == ["time", "v(a)", "i(v1)"]
    assert np.array_equal(read, data)


@pytest.mark.parametrize("fault", ["missing", "short", "count", "complex", "time", "nan", "text"])
def test_read_raw_garbled(tmp_path, fault):
    data = np.array([[0.0, 1.0], [1e-9, 2.0], [2e-9, 3.0]])
    path = tmp_path / "a.raw"
    if fault == "short":
        write_raw(path, ["time", "v(a)"], data)
        path.write_bytes(path.read_bytes()[:-8])
    elif fault == "count":
        write_raw(path, ["time", "v(a)"], data, points=4)
    elif fault == "complex":
        write_raw(path, ["time", "v(a)"], data, flags="complex")
    elif fault == "time":
        write_raw(path, ["time", "v(a)"], data[[0, 2, 1]])
    elif fault == "nan":
        write_raw(path, ["time", "v(a)"], np.where(data == 2.0, np.nan, data))
    elif fault == "text":
        path.write_text("Values:\n0 0.0 1.0\n")
    with pytest.raises(ValueError):
        read_raw(path)


def complex_raw(path, names, data, points=None):
    lines = ["Title: test", "Plotname: AC Analysis", "Flags: complex", f"No. Variables: {len(names)}",
             f"No. Points: {points if points is not None else len(data)}", "Variables:"]
    lines += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    body = np.stack([data.real, data.imag], axis=-1).astype("<f8").tobytes()
    path.write_bytes(("\n".join(lines) + "\nBinary:\n").encode() + body)


def test_complex_raw(tmp_path):
    data = np.array([[1e3, 1 + 2j], [1e4, 3 - 1j], [1e5, -2 + 0.5j]], complex)
    complex_raw(tmp_path / "run.raw", ["frequency", "v(vddc)"], data)
    names, read = read_raw(tmp_path / "run.raw", complex_data=True)
    assert names == ["frequency", "v(vddc)"]
    assert np.allclose(read, data)


def test_garbled_complex_raw_raises(tmp_path):
    data = np.array([[1e3, 1 + 2j], [1e4, 3 - 1j], [1e5, -2 + 0.5j]], complex)
    complex_raw(tmp_path / "short.raw", ["frequency", "v(vddc)"], data, points=4)
    with pytest.raises(ValueError, match="were announced"):
        read_raw(tmp_path / "short.raw", complex_data=True)
    complex_raw(tmp_path / "order.raw", ["frequency", "v(vddc)"], data[::-1])
    with pytest.raises(ValueError, match="does not increase"):
        read_raw(tmp_path / "order.raw", complex_data=True)
    (tmp_path / "text.raw").write_text("Title: nothing\n")
    with pytest.raises(ValueError, match="not a binary"):
        read_raw(tmp_path / "text.raw", complex_data=True)
    with pytest.raises(ValueError, match="no raw file"):
        read_raw(tmp_path / "none.raw", complex_data=True)


def test_each_reader_refuses_the_other_kind(tmp_path):
    data = np.array([[1e3, 1 + 2j], [1e4, 3 - 1j], [1e5, -2 + 0.5j]], complex)
    complex_raw(tmp_path / "ac.raw", ["frequency", "v(vddc)"], data)
    with pytest.raises(ValueError, match="complex data"):
        read_raw(tmp_path / "ac.raw")
    real = write_raw(tmp_path / "tran.raw", ["time", "v(a)"], np.array([[0.0, 1.0], [1e-9, 2.0], [2e-9, 3.0]]))
    with pytest.raises(ValueError, match="real data"):
        read_raw(real, complex_data=True)
