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


def test_noise_source_stays_at_290_kelvin(tmp_path):
    # a series resistor at 85 C between the ports: F = 1 + R T / (R_s 290 K), by hand 3.49 dB
    netlist = write(tmp_path / "cascode.spice", "\n".join([
        ".subckt cascode RFIN RFOUT VCC VB1 VB2 GND",
        "R1 RFIN RFOUT 50",
        "R2 VB1 GND 1k noisy=0",
        "R3 VB2 GND 1meg noisy=0",
        ".ends", ""]))
    data = {"testbench": {"reference": 1e-4, "v_b2": 1.9, "b2_feed": 5e3}, "devices": {"q1": 1},
            "r_b": {"value": 1e3}, "ports": {"source": 50.0, "load": 50.0, "pad": 150e-15}}
    hot = cascode.Corner("slow_hot", "slow", 85.0, 1.0, 1.1, 1.1, 2.375)
    nf = bench.noise_figure(netlist, hot, data, np.array([10e6, 20e6]), tmp_path / "noise")
    hand = 10 * np.log10(1 + (85 + 273.15) / 290)
    print(f"NF of 50 ohm at 85 C: {nf} dB, by hand {hand:.4f} dB")
    assert nf == pytest.approx([hand, hand], abs=0.01)
