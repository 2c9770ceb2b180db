import numpy as np
import pytest

from limitpump import raw


def test_binary_sine(sine_raw):
    waves = raw.read(sine_raw[0])
    assert waves["time"][-1] == pytest.approx(737.46e-9, rel=1e-6)
    assert waves["v(a)"].max() == pytest.approx(1.0, abs=2e-3)
    assert np.allclose(waves["i(v1)"], -waves["v(a)"] / 1e3, atol=1e-9)


def test_ascii_matches_binary(sine_raw):
    binary, ascii_ = (raw.read(path) for path in sine_raw)
    assert np.allclose(binary["v(a)"], ascii_["v(a)"], atol=1e-9)


@pytest.mark.parametrize("keep", [0.5, 0.99])
def test_truncated_binary_fails(sine_raw, tmp_path, keep):
    data = sine_raw[0].read_bytes()
    cut = tmp_path / "cut.raw"
    cut.write_bytes(data[:int(len(data) * keep)])
    with pytest.raises(raw.RawError):
        raw.read(cut)


def test_truncated_ascii_fails(sine_raw, tmp_path):
    text = sine_raw[1].read_text()
    cut = tmp_path / "cut.raw"
    cut.write_text(text[:len(text) - 200])
    with pytest.raises(raw.RawError):
        raw.read(cut)


def test_missing_file_fails(tmp_path):
    with pytest.raises(raw.RawError):
        raw.read(tmp_path / "none.raw")


def test_garbled_header_fails(sine_raw, tmp_path):
    data = sine_raw[0].read_bytes().replace(b"No. Points:", b"No. Pints:")
    bad = tmp_path / "bad.raw"
    bad.write_bytes(data)
    with pytest.raises(raw.RawError):
        raw.read(bad)
