# Testbenches of the signal path

import numpy as np
import pytest

from howtune import bench, cascode


def write(path, text):
    path.write_text(text)
    return path


def test_columns_are_read_after_their_names(tmp_path):
    path = write(tmp_path / "sp.txt", " frequency s21db s11db\n1e9 20 -15\n2e9 19 -12\n")
    data = bench.read_columns(path, 3)
    print(data)
    assert data.tolist() == [[1e9, 20, -15], [2e9, 19, -12]]


def test_missing_columns_file_fails(tmp_path):
    with pytest.raises(bench.BenchError, match="wrote no"):
        bench.read_columns(tmp_path / "none.txt", 3)


def test_garbled_columns_file_fails(tmp_path):
    path = write(tmp_path / "sp.txt", " frequency s21db s11db\n1e9 20 -15\n2e9 nineteen -12\n")
    with pytest.raises(bench.BenchError, match="garbled"):
        bench.read_columns(path, 3)


@pytest.mark.parametrize("text", [" frequency nf\n1e9 1.2\n", " frequency nf\n"])
def test_wrong_or_no_columns_fail(tmp_path, text):
    with pytest.raises(bench.BenchError, match="columns"):
        bench.read_columns(write(tmp_path / "noise.txt", text), 3)


def test_sweep_at_other_frequencies_fails(tmp_path, monkeypatch):
    def fake_run(deck, folder, name):
        write(folder / "noise.txt", " frequency nf\n1e9 1.2\n2e9 1.3\n")

    monkeypatch.setattr(bench.ngspice, "run", fake_run)
    assert bench.run_sweep("", tmp_path, "noise", np.array([1e9, 2e9]), 2)[:, 1].tolist() == [1.2, 1.3]
    with pytest.raises(bench.BenchError, match="does not hold"):
        bench.run_sweep("", tmp_path, "noise", np.array([1e9, 2.1e9]), 2)
    with pytest.raises(bench.BenchError, match="does not hold"):
        bench.run_sweep("", tmp_path, "noise", np.array([1e9, 2e9, 3e9]), 2)


def test_corner_libraries():
    slow = cascode.Corner("slow_hot", "slow", 85, 0.82, 1.1, 286 / 260, 2.375)
    assert bench.library("hbt", slow) == "hbt_wcs"
    assert bench.library("cap", slow, slow.capacitance) == "cap_wcs"
    assert bench.library("res", slow, slow.resistance) == "res_wcs"
    assert bench.library("res", slow, 234 / 260) == "res_bcs"
    with pytest.raises(bench.BenchError, match="no kit res library"):
        bench.library("res", slow, 1.05)
