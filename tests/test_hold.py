# Predictions held against ngspice

import collections
import pathlib
import re

import numpy as np
import pytest

from howtune import bench, char, size
from howtune import spec as specs

ROOT = pathlib.Path(__file__).resolve().parent.parent
SIZING = ROOT / "spec" / "cascode_sizing.toml"
NETLIST = ROOT / "build" / "netlist" / "cascode.spice"


@pytest.fixture(scope="module")
def design():
    spec = specs.read(ROOT / "spec" / "lna.toml")
    sizer = size.Sizer(spec, char.read_table(spec.characterisation), report=lambda line: None)
    sizing, data = size.read_sizing(SIZING)
    assert NETLIST.is_file(), "build the netlists first: make netlists"
    return spec, sizer.corners["tt"], sizing, data


# nodes of the sizing's equations as the schematic names them
NODES = {"rfin": "RFIN", "g": "G", "b1": "B1", "e1": "E1", "mid": "MID", "c2": "C2", "rfout": "RFOUT"}


def with_allowances(text, layout):
    """The schematic netlist with the layout allowances that the predictions hold, as ngspice elements."""
    lines, q1 = [], 0
    for line in text.splitlines():
        words = line.split()
        if words and re.match(r"XQ1_\d+$", words[0]):
            assert words[1:4] == ["MID", "B1", "E1"], line
            words[2] = "B1Q" if layout["r_b1"] > 0 else "B1"
            words[3] = "E1Q" if layout["r_e1"] > 0 else "E1"
            line, q1 = " ".join(words), q1 + 1
        if line.strip().lower() == ".ends":
            if layout["r_b1"] > 0:
                lines.append(f"RLB1 B1 B1Q {layout['r_b1']:.6g}")
            if layout["r_e1"] > 0:
                lines.append(f"RLE1 E1Q E1 {layout['r_e1']:.6g}")
            lines += [f"CL{key.upper()} {node} GND {layout[key]:.6g}" for key, node in NODES.items() if layout[key] > 0]
            if layout["b1_e1"] > 0:
                lines.append(f"CLB1E1 B1 E1 {layout['b1_e1']:.6g}")
        lines.append(line)
    assert q1 > 0, "no Q1 device in the netlist"
    return "\n".join(lines) + "\n"


@pytest.fixture(scope="module")
def held(design, tmp_path_factory):
    """The netlist that the predictions describe: the schematic with the sizing file's layout allowances."""
    _, _, _, data = design
    layout = {key: float(data["layout"][key]) for key in specs.LAYOUT}
    path = tmp_path_factory.mktemp("held") / "cascode.spice"
    path.write_text(with_allowances(NETLIST.read_text(), layout))
    print("layout allowances:", layout)
    return path


@pytest.fixture(scope="module")
def small_signal(design, held, tmp_path_factory):
    spec, tt, _, data = design
    frequencies = np.array(data["prediction"]["tt"]["frequencies"])
    folder = tmp_path_factory.mktemp("hold")
    s21, s11 = bench.s_parameters(held, tt, data, frequencies, folder / "sp")
    nf = bench.noise_figure(held, tt, data, frequencies, folder / "noise")
    return frequencies, s21, s11, nf


def test_netlist_holds_the_sizing(design):
    _, _, sizing, _ = design
    text = NETLIST.read_text()
    counts = collections.Counter(re.findall(r"^X([A-Z0-9]+)_\d+ ", text, re.MULTILINE))
    expected = {"CIN": sizing.c_in.units, "CEX": sizing.c_ex.units, "Q1": sizing.q1_devices,
                "Q2": sizing.q2_devices, "CSH": sizing.c_shunt.units, "COUT": sizing.c_out.units,
                "CZERO": sizing.c_zero.units, "CDEC": sizing.c_dec.units, "RB": sizing.r_b.segments}
    print("instances in the netlist:", dict(counts))
    for name, count in expected.items():
        assert counts[name] == count, name
    spiral = re.search(r"^XLG G B1 GND inductor w=(\S+) s=(\S+) d=(\S+) nr_r=(\d+)", text, re.MULTILINE)
    assert spiral, "no L_g in the netlist"
    assert float(spiral.group(3)) == pytest.approx(sizing.l_g.diameter, rel=1e-5)
    assert int(spiral.group(4)) == sizing.l_g.turns


def compare(name, simulated, predicted, tolerance):
    difference = np.abs(np.asarray(simulated) - np.asarray(predicted))
    print(f"{name}: simulated {np.round(simulated, 3)}")
    print(f"{name}: predicted {np.round(predicted, 3)}")
    print(f"{name}: largest difference {difference.max():.3f} dB against {tolerance:g} dB")
    return difference.max()


def test_s21_holds(design, small_signal):
    spec, _, _, data = design
    _, s21, _, _ = small_signal
    tolerance = spec.rows["s21"].tolerance
    assert compare("S21", s21, data["prediction"]["tt"]["s21_db"], tolerance) <= tolerance


def test_s11_holds(design, small_signal):
    # S11 is held on its highest value over the band, because its nulls move by tens of dB
    spec, _, _, data = design
    _, _, s11, _ = small_signal
    tolerance = spec.rows["s11"].tolerance
    assert compare("S11 highest", s11.max(), data["prediction"]["tt"]["s11_max_db"], tolerance) <= tolerance


def test_nf_holds(design, small_signal):
    spec, _, _, data = design
    _, _, _, nf = small_signal
    tolerance = spec.rows["nf"].tolerance
    assert compare("NF", nf, data["prediction"]["tt"]["nf_db"], tolerance) <= tolerance


def test_iip3_holds(design, held, tmp_path):
    spec, tt, _, data = design
    prediction = data["prediction"]["tt"]
    low, high = prediction["iip3_pairs"][1]
    measured = bench.intercept(held, tt, data, low, high, tmp_path)
    print(f"two-tone at {low / 1e9:g}/{high / 1e9:g} GHz: {measured}")
    tolerance = spec.rows["iip3"].tolerance
    assert compare("IIP3", measured["iip3_dbm"], prediction["iip3_dbm"][1], tolerance) <= tolerance


def test_allowances_become_elements():
    layout = {key: 0.0 for key in specs.LAYOUT}
    layout.update(c2=130e-15, r_b1=0.5)
    text = with_allowances(".subckt cascode RFIN RFOUT VCC VB1 VB2 GND\nXQ1_1 MID B1 E1 GND npn13G2 Nx=10\n.ends\n", layout)
    print(text)
    assert "XQ1_1 MID B1Q E1 GND npn13G2 Nx=10" in text
    assert "RLB1 B1 B1Q 0.5" in text and "CLC2 C2 GND 1.3e-13" in text
    assert "RLE1" not in text and "CLG " not in text
