import numpy as np
import pytest

from lna import ngspice
from lna.ngspice import SimulationError
from test_clamp_fit import write_raw

FREQUENCY = np.logspace(8, 10, 41)


def test_read_raw_round_trip(tmp_path):
    values = 1e-6 + 1j * 2 * np.pi * FREQUENCY * 1e-13
    write_raw(tmp_path / "good.raw", FREQUENCY, values)
    read_frequency, read_values = ngspice.read_raw(tmp_path / "good.raw")
    assert np.array_equal(read_frequency, FREQUENCY)
    assert np.array_equal(read_values, values)


def test_raw_file_of_a_known_network_reads_back(tmp_path):
    # 1 V across 1 kohm in series with 1 pF: the current is 1 / (R + 1 / jwC)
    deck = "\n".join(["* series rc", "vdrive drive 0 dc 0 ac 1", "rseries drive middle 1k", "cseries middle 0 1p",
                      ".control", "set filetype=binary", "ac dec 10 1e6 1e10", "let current = -i(vdrive)",
                      f"write {tmp_path / 'current.raw'} current", ".endc", ".end", ""])
    ngspice.run_ngspice(deck, tmp_path, "series", outputs=["current.raw"])
    frequency, current = ngspice.read_raw(tmp_path / "current.raw")
    expected = 1 / (1e3 + 1 / (2j * np.pi * frequency * 1e-12))
    assert len(frequency) == 41
    assert frequency[0] == pytest.approx(1e6) and frequency[-1] == pytest.approx(1e10)
    assert np.allclose(current, expected, rtol=1e-9, atol=0)


def test_read_raw_fails_on_missing_file(tmp_path):
    with pytest.raises(SimulationError, match="missing"):
        ngspice.read_raw(tmp_path / "absent.raw")


def test_read_raw_fails_on_truncated_file(tmp_path):
    write_raw(tmp_path / "short.raw", FREQUENCY, np.ones(len(FREQUENCY)) * (1 + 1j))
    data = (tmp_path / "short.raw").read_bytes()
    (tmp_path / "short.raw").write_bytes(data[:-16])
    with pytest.raises(SimulationError, match="bytes"):
        ngspice.read_raw(tmp_path / "short.raw")


def test_read_raw_fails_on_garbled_header(tmp_path):
    write_raw(tmp_path / "garbled.raw", FREQUENCY, np.ones(len(FREQUENCY)) * (1 + 1j))
    data = (tmp_path / "garbled.raw").read_bytes().replace(b"No. Points", b"No. Pints")
    (tmp_path / "garbled.raw").write_bytes(data)
    with pytest.raises(SimulationError, match="garbled"):
        ngspice.read_raw(tmp_path / "garbled.raw")


def test_read_raw_fails_on_text_output(tmp_path):
    (tmp_path / "text.raw").write_text("Title: test\nValues:\n0 1e9 1,0\n")
    with pytest.raises(SimulationError, match="not a binary"):
        ngspice.read_raw(tmp_path / "text.raw")


def test_read_raw_fails_on_real_data(tmp_path):
    write_raw(tmp_path / "real.raw", FREQUENCY, np.ones(len(FREQUENCY)) * (1 + 1j), flags="real")
    with pytest.raises(SimulationError, match="complex"):
        ngspice.read_raw(tmp_path / "real.raw")


def test_run_ngspice_fails_on_a_deck_error(tmp_path):
    deck = "* broken\nvpad pad 0 dc 0 ac 1\nxclamp pad 0 no_such_cell\n.control\nac lin 1 1e9 1e9\n.endc\n.end\n"
    with pytest.raises(SimulationError, match="ngspice failed"):
        ngspice.run_ngspice(deck, tmp_path, "broken")


def test_run_ngspice_fails_when_an_output_is_not_written(tmp_path):
    deck = "* quiet\nvdrive drive 0 dc 0 ac 1\nrload drive 0 1k\n.control\nac lin 1 1e9 1e9\n.endc\n.end\n"
    (tmp_path / "left.raw").write_text("from an earlier run")
    with pytest.raises(SimulationError, match="wrote no left.raw"):
        ngspice.run_ngspice(deck, tmp_path, "quiet", outputs=["left.raw"])
    assert not (tmp_path / "left.raw").exists()
