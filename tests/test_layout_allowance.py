# Layout allowances of the sizing against ngspice

import dataclasses
import pathlib

import numpy as np
import pytest

from conftest import ROOT
from howtune import bench, cascode, char, size, spec as specs

SPEC = ROOT / "spec" / "lna.toml"
SIZING = ROOT / "spec" / "cascode_sizing.toml"
NETLIST = ROOT / "build" / "netlist" / "cascode.spice"

# allowances of a size that moves S21 by a few dB, with the element that ngspice adds for each
CASES = {
    "c2": ("Cl1 C2 GND 130f", 130e-15),
    "b1_e1": ("Cl1 B1 E1 200f", 200e-15),
    "rfout": ("Cl1 RFOUT GND 400f", 400e-15),
    "e1": ("Cl1 E1 GND 300f", 300e-15),
}


@pytest.fixture(scope="module")
def sizer():
    spec = specs.read(SPEC)
    return size.Sizer(spec, char.read_table(spec.characterisation), report=lambda line: None)


def predicted(sizer, sizing, layout, frequencies):
    setting = dataclasses.replace(sizer.setting, layout=tuple(sorted(layout.items())))
    _, s21 = cascode.small_signal(sizing, sizer.corners["slow_hot"], sizer.table, setting, frequencies)
    return cascode.db(s21)


def simulated(tmp_path, data, corner, frequencies, extra, tag):
    assert NETLIST.is_file(), f"{NETLIST} is missing: run make netlists"
    folder = tmp_path / tag
    folder.mkdir()
    netlist = folder / "cascode.spice"
    text = NETLIST.read_text()
    assert text.count(".ends") == 1
    netlist.write_text(text.replace(".ends", f"{extra}\n.ends"))
    s21, _ = bench.s_parameters(netlist, corner, data, frequencies, folder)
    return s21


@pytest.mark.parametrize("key", list(CASES))
def test_allowance_moves_s21_as_ngspice_does(tmp_path, sizer, key):
    line, value = CASES[key]
    sizing, data = size.read_sizing(SIZING)
    frequencies = np.array(data["prediction"]["slow_hot"]["frequencies"])
    corner = sizer.corners["slow_hot"]

    # change of S21 that the allowance makes, by the sizing's equations and by ngspice
    without = {name: 0.0 for name in specs.LAYOUT}
    equations = predicted(sizer, sizing, dict(without, **{key: value}), frequencies) - predicted(sizer, sizing, without, frequencies)
    ngspice = simulated(tmp_path, data, corner, frequencies, line, "with") - simulated(tmp_path, data, corner, frequencies, "", "without")
    print(f"{key}: equations {np.round(equations, 2)} dB, ngspice {np.round(ngspice, 2)} dB")
    assert np.max(np.abs(ngspice)) > 0.05
    assert equations == pytest.approx(ngspice, abs=0.05 + 0.15 * np.max(np.abs(ngspice)))


def test_series_allowances_add_noise(sizer):
    sizing, data = size.read_sizing(SIZING)
    frequencies = np.array(data["prediction"]["slow_hot"]["frequencies"])
    corner = sizer.corners["slow_hot"]
    figures = []
    for layout in ({}, {"r_b1": 1.0}, {"r_b1": 1.0, "r_e1": 1.0}):
        setting = dataclasses.replace(sizer.setting, layout=tuple(sorted(layout.items())))
        figures.append(np.max(cascode.noise_figure(sizing, corner, sizer.table, setting, frequencies)))
    print("NF with no, base and base and emitter wiring:", np.round(figures, 3))
    assert figures[0] < figures[1] < figures[2]
