# npn13G2 characterisation

import math
import pathlib

import numpy as np
import pytest

from howtune import char, cli, ngspice

ROOT = pathlib.Path(__file__).resolve().parent.parent
TABLE = ROOT / "tests" / "cases" / "npn13G2_char.csv"
BOLTZMANN_OVER_Q = 8.617333262e-5

# npn13G2 model card of the kit (sg13g2_hbt_mod.lib, hbt_typ), written out by hand for Nx emitters
def card(nx):
    scale = nx * 0.25
    return {
        "cje": 8.418e-15 * scale ** 0.975, "cbeo": 8.00e-16 * scale ** 0.975, "pe": 0.92, "me": 0.12,
        "fc": 0.80, "cjc": 1.53e-15 * scale, "cjep": 3.56e-15 * scale, "cbco": 2.36e-15 * scale,
        "pc": 0.558, "mc": 0.12, "tf": 2.08e-13, "nf": 1.018, "re": 7.13 * 4 / nx,
        "rb": (6.93 + 22.0) * (4 / nx) ** 0.95, "is": 4.81e-17 * scale, "ibei": 1.9e-19 * scale,
        "nei": 1.066, "iben": 4.00e-16 * scale, "nen": 2.00,
    }


def junction(zero_bias, voltage, built_in, grading, fc=0.8):
    """Depletion capacitance with the usual linear extension above fc times the built-in voltage."""
    if voltage < fc * built_in:
        return zero_bias * (1 - voltage / built_in) ** -grading
    return zero_bias * (1 - fc) ** (-1 - grading) * (1 - fc * (1 + grading) + grading * voltage / built_in)


@pytest.fixture(scope="module")
def table():
    return char.read_table(TABLE)


def sweep_rows(rows, corner="typ", temperature=27, nx=10, vce=1.2):
    picked = [row for row in rows if (row["corner"], row["temperature"], row["nx"], row["vce"]) == (corner, temperature, nx, vce)]
    assert picked, f"no rows for {corner} {temperature} C Nx={nx} V_CE={vce}"
    return sorted(picked, key=lambda row: row["ic"])


def nearest(rows, current):
    return min(rows, key=lambda row: abs(math.log(row["ic"] / current)))


# Table against the model card

def test_table_covers_the_plan(table):
    keys = {(row["corner"], row["temperature"], row["nx"], row["vce"]) for row in table}
    expected = {(corner, float(temperature), nx, vce) for corner, (_, temperatures) in char.CORNERS.items()
                for temperature in temperatures for nx in char.NX for vce in char.VCE}
    print(f"table: {len(table)} rows in {len(keys)} sweeps")
    assert keys == expected
    for key in keys:
        rows = sweep_rows(table, *key)
        per_emitter = [row["ic"] / key[2] for row in rows]
        assert len(rows) == char.POINTS
        assert per_emitter[0] == pytest.approx(char.IC_FIRST, rel=1e-3)
        assert per_emitter[-1] == pytest.approx(char.IC_LAST, rel=1e-3)


def test_cje_and_tau_f_match_the_card(table):
    # Q1's bias: 1.67 mA in an Nx = 10 device, about 167 uA per emitter
    row = nearest(sweep_rows(table), 1.67e-3)
    values = card(10)
    vbe = row["vbe"] - row["ib"] * values["rb"] - (row["ic"] + row["ib"]) * values["re"]
    expected = junction(values["cje"], vbe, values["pe"], values["me"]) + values["cbeo"]
    print(f"at {row['ic'] * 1e3:.3f} mA, V_B'E' {vbe:.4f} V: C_je {row['cje'] * 1e15:.2f} fF against "
          f"{expected * 1e15:.2f} fF; tau_f {row['tau_f'] * 1e12:.4f} ps against {values['tf'] * 1e12:.4f} ps")
    assert row["cje"] == pytest.approx(expected, rel=0.15)
    assert row["tau_f"] == pytest.approx(values["tf"], rel=0.15)

    # C_pi is the junction plus the diffusion capacitance g_m tau_f
    cpi = expected + row["gm"] * values["tf"]
    print(f"C_pi {row['cpi'] * 1e15:.2f} fF against {cpi * 1e15:.2f} fF")
    assert row["cpi"] == pytest.approx(cpi, rel=0.05)


def test_tau_f_follows_the_card_over_corners_and_temperature(table):
    # tf scales with the corner's vbic_tf and with (T / 300 K) ** 0.7
    factors = {"typ": 1.0, "fast": 0.89, "slow": 1.11}
    for corner, (_, temperatures) in char.CORNERS.items():
        for temperature in temperatures:
            row = sweep_rows(table, corner, float(temperature), 4, 0.8)[0]
            expected = 2.08e-13 * factors[corner] * ((temperature + 273) / 300) ** 0.7
            print(f"{corner} {temperature} C: tau_f {row['tau_f'] * 1e12:.4f} ps against {expected * 1e12:.4f} ps")
            assert row["tau_f"] == pytest.approx(expected, rel=0.15)


def test_gm_is_ic_over_nf_vt_at_low_current(table):
    row = sweep_rows(table, nx=1, vce=0.8)[0]
    thermal_voltage = BOLTZMANN_OVER_Q * (row["tj"] + 273.15)
    expected = row["ic"] / (card(1)["nf"] * thermal_voltage)
    print(f"g_m {row['gm'] * 1e6:.3f} uS at {row['ic'] * 1e6:.3f} uA, hand calculation {expected * 1e6:.3f} uS")
    assert row["gm"] == pytest.approx(expected, rel=0.02)


def test_vbe_and_beta_at_low_current(table):
    # a factor of 2 in current moves V_BE by 18 mV, so 5 mV catches it
    row = sweep_rows(table, nx=1, vce=0.8)[0]
    values = card(1)
    thermal_voltage = BOLTZMANN_OVER_Q * (row["tj"] + 273.15)
    vbe = values["nf"] * thermal_voltage * math.log(row["ic"] / values["is"]) + row["ic"] * values["re"]
    internal = row["vbe"] - row["ib"] * values["rb"] - row["ic"] * values["re"]
    ib = (values["ibei"] * math.expm1(internal / (values["nei"] * thermal_voltage))
          + values["iben"] * math.expm1(internal / (values["nen"] * thermal_voltage)))
    print(f"V_BE {row['vbe']:.4f} V against {vbe:.4f} V; beta {row['beta']:.1f} against {row['ic'] / ib:.1f}")
    assert row["vbe"] == pytest.approx(vbe, abs=5e-3)
    assert row["ib"] == pytest.approx(ib, rel=0.05)


def test_cbc_matches_the_card_junction(table):
    for nx in (1, 10):
        for vce in char.VCE:
            row = sweep_rows(table, nx=nx, vce=vce)[0]
            values = card(nx)
            vbc = row["vbe"] - vce
            expected = (junction(values["cjc"] + values["cjep"], vbc, values["pc"], values["mc"])
                        + values["cbco"])
            print(f"Nx={nx}, V_CB {-vbc:.3f} V: C_bc {row['cbc'] * 1e15:.3f} fF against {expected * 1e15:.3f} fF")
            assert row["cbc"] == pytest.approx(expected, rel=0.03)


def test_ft_at_low_current_is_the_hand_calculation(table):
    # diffusion charge is small here, so f_T = g_m / (2 pi (C_je + C_bc + g_m tau_f))
    row = sweep_rows(table)[0]
    values = card(10)
    cje = junction(values["cje"], row["vbe"], values["pe"], values["me"]) + values["cbeo"]
    cbc = junction(values["cjc"] + values["cjep"], row["vbe"] - row["vce"], values["pc"], values["mc"]) + values["cbco"]
    expected = row["gm"] / (2 * math.pi * (cje + cbc + row["gm"] * values["tf"]))
    print(f"f_T {row['ft'] / 1e9:.2f} GHz at {row['ic'] * 1e6:.1f} uA, hand calculation {expected / 1e9:.2f} GHz")
    assert row["ft"] == pytest.approx(expected, rel=0.05)


def test_resistances_are_the_plans_figures(table):
    row = sweep_rows(table)[0]
    print(f"Nx = 10: r_e {row['re']:.3f} ohm, r_b {row['rb']:.2f} ohm at {row['tj']:.2f} C")
    assert row["re"] == pytest.approx(2.85, rel=0.01)
    assert row["rb"] == pytest.approx(12.1, rel=0.01)


def test_junction_temperature_is_the_self_heating(table):
    # thermal resistance of the card, 3260 K/W x (4 / Nx) ** 0.9, times the dissipated power
    for nx in (1, 10):
        row = sweep_rows(table, nx=nx)[-1]
        power = row["ic"] * row["vce"] + row["ib"] * row["vbe"]
        rise = 3260 * (4 / nx) ** 0.9 * power
        print(f"Nx={nx}: {power * 1e3:.2f} mW heats the junction by {row['tj'] - 27:.2f} K, hand calculation {rise:.2f} K")
        assert row["tj"] - 27 == pytest.approx(rise, rel=0.02)


# f_T peak

# At V_CE = 0.8 V the peak lies inside the grid, one point below its top, at 2.05 mA per emitter.
PEAK = char.current_grid()[-2]


def test_ft_peak_sits_at_one_current_per_emitter(table):
    peaks = char.peak_ft(table)
    for nx in (4, 10):
        current, ft = peaks[("typ", 27.0, nx, 0.8)]
        print(f"Nx={nx}: f_T peak {ft / 1e9:.1f} GHz at {current / nx * 1e3:.3f} mA per emitter")
        assert current / nx == pytest.approx(PEAK, rel=1e-3)
        rows = sweep_rows(table, nx=nx, vce=0.8)
        assert rows[-1]["ft"] < ft and rows[-3]["ft"] < ft


@pytest.mark.parametrize("order", ["rising", "falling"])
def test_ft_peak_does_not_depend_on_the_sweep_order(tmp_path, order):
    grid = char.current_grid()
    for nx in (10, 4):
        currents = tuple(current * nx for current in (grid if order == "rising" else grid[::-1]))
        sweep = char.Sweep("npn13G2", "typ", 27.0, nx, 0.8, currents)
        rows, _, _ = char.run_sweep(sweep, tmp_path / f"{order}_{nx}")
        current, ft = char.peak_ft(rows)[("typ", 27.0, nx, 0.8)]
        print(f"{order} sweep, Nx={nx}: f_T peak {ft / 1e9:.1f} GHz at {current / nx * 1e3:.3f} mA per emitter")
        assert current / nx == pytest.approx(PEAK, rel=1e-3)


@pytest.mark.parametrize("order", [1, -1])
def test_peak_picks_the_greatest_in_either_order(order):
    rows = [{"corner": "typ", "temperature": 27.0, "nx": nx, "vce": 0.8, "ic": ic, "ft": ft}
            for nx, ic, ft in [(4, 1e-3, 2e11), (4, 2e-3, 3e11), (4, 3e-3, 2.5e11),
                               (10, 1e-3, 1e11), (10, 2e-3, 1.5e11), (10, 3e-3, 3.5e11)]][::order]
    peaks = char.peak_ft(rows)
    assert peaks[("typ", 27.0, 4, 0.8)] == (2e-3, 3e11)
    assert peaks[("typ", 27.0, 10, 0.8)] == (3e-3, 3.5e11)


# g_m against the terminal sweep

def test_terminal_gm_is_the_intrinsic_gm_degenerated(tmp_path):
    # At the terminals g_m is degenerated by r_e + r_b / beta. Self-heating adds 6% to the slope of
    # a Gummel sweep at 1 mA, so this sweep holds the device at the row's junction temperature.
    row = nearest(sweep_rows(char.read_table(TABLE)), 1e-3)
    sweep = char.Sweep("npn13G2", "typ", row["tj"], 10, 1.2, (row["ic"],))
    deck = char.gummel_deck(sweep, ngspice.kit_models()).replace("Nx=10", "Nx=10 selft=0")
    ngspice.run(deck, tmp_path, "gummel.sp")
    gummel = np.loadtxt(tmp_path / "gummel.txt")
    slope = np.gradient(gummel[:, 1], gummel[:, 0])
    terminal = float(np.interp(row["vbe"], gummel[:, 0], slope))
    expected = row["gm"] / (1 + row["gm"] * (row["re"] * (1 + 1 / row["beta"]) + row["rb"] / row["beta"]))
    print(f"terminal dI_C/dV_BE {terminal * 1e3:.3f} mS, intrinsic g_m degenerated {expected * 1e3:.3f} mS")
    assert terminal == pytest.approx(expected, rel=0.03)


# Extraction functions

def single_pole(frequency, beta, ft):
    return beta / (1 + 1j * frequency * beta / ft)


def test_transit_frequency_of_a_single_pole():
    frequency = np.geomspace(1e7, 1e12, 51)
    for ft in (13e9, 250e9):
        found = char.transit_frequency(frequency, single_pole(frequency, 800, ft))
        print(f"single pole of {ft / 1e9:.0f} GHz: read {found / 1e9:.2f} GHz")
        assert found == pytest.approx(ft, rel=0.01)


def test_transit_frequency_reads_the_first_crossing():
    frequency = np.array([1e9, 2e9, 4e9, 8e9])
    assert char.transit_frequency(frequency, np.array([20.0, 5.0, 12.0, 2.0])) == pytest.approx(10 * 2 ** 0.5 * 1e9, rel=1e-3)
    assert char.transit_frequency(frequency, np.array([20.0, 20.0, 5.0, 2.0])) == pytest.approx(10 * 2 ** 1.5 * 1e9, rel=1e-3)


def test_transit_frequency_needs_a_crossing():
    frequency = np.geomspace(1e7, 1e9, 21)
    with pytest.raises(char.CharError, match="does not fall"):
        char.transit_frequency(frequency, single_pole(frequency, 800, 250e9))
    with pytest.raises(char.CharError, match="does not fall"):
        char.transit_frequency(frequency, np.full(21, 9.99))
    with pytest.raises(char.CharError):
        char.transit_frequency(frequency, np.full(21, np.nan))
    with pytest.raises(char.CharError):
        char.transit_frequency(frequency[::-1], single_pole(frequency, 800, 1e9))


def test_transit_frequency_just_past_the_level():
    frequency = np.array([1e9, 2e9])
    # halfway in log magnitude, so halfway in log frequency
    assert char.transit_frequency(frequency, np.array([10.01, 9.99])) == pytest.approx(10 * 2 ** 0.5 * 1e9, rel=1e-3)
    with pytest.raises(char.CharError):
        char.transit_frequency(frequency, np.array([10.0, 10.0]))


def test_fit_recovers_tau_f_and_cje():
    per_emitter = np.array(char.current_grid())
    gm = per_emitter / 0.026
    cbc = np.full(len(gm), 2e-15)
    delay = 0.2e-12 + (3e-15 + 2e-15) / gm
    tau_f, cje = char.fit_transit_time(gm, delay, cbc, per_emitter)
    assert tau_f == pytest.approx(0.2e-12, rel=1e-6)
    assert cje == pytest.approx(3e-15, rel=1e-6)


def test_fit_uses_only_the_fit_range():
    # points just outside the range carry a wrong delay and must not move the fit
    per_emitter = np.array([char.FIT_FIRST * 0.99, char.FIT_FIRST, 1e-4, char.FIT_LAST, char.FIT_LAST * 1.01])
    gm = per_emitter / 0.026
    cbc = np.full(5, 2e-15)
    delay = 0.2e-12 + 5e-15 / gm
    delay[[0, -1]] *= 3
    tau_f, cje = char.fit_transit_time(gm, delay, cbc, per_emitter)
    assert tau_f == pytest.approx(0.2e-12, rel=1e-6)
    assert cje == pytest.approx(3e-15, rel=1e-6)


def test_fit_refuses_too_few_points_and_unphysical_results():
    per_emitter = np.array([1e-5, 5e-5, 2e-3])
    with pytest.raises(char.CharError, match="fit range"):
        char.fit_transit_time(per_emitter / 0.026, np.full(3, 1e-12), np.full(3, 1e-15), per_emitter)
    per_emitter = np.array([5e-5, 1e-4, 5e-4])
    gm = per_emitter / 0.026
    with pytest.raises(char.CharError, match="not physical"):
        char.fit_transit_time(gm, -0.1e-12 + 5e-15 / gm, np.full(3, 1e-15), per_emitter)


# Reading ngspice's output

def test_garbled_operating_point_fails():
    good = "howtune-op 0.8 1e-3 1e-6 0.79 0.03 3e-15 8e-15 1.2 1e-3"
    assert len(char.read_operating_points(good, 1)) == 1
    for line in ("howtune-op 0.8 1e-3 1e-6 0.79 0.03 3e-15 8e-15 1.2",
                 "howtune-op 0.8 1e-3 1e-6 0.79 0.03 3e-15 8e-15 1.2 x",
                 "howtune-op 0.8 1e-3 1e-6 0.79 0.03 3e-15 8e-15 1.2 1.1e-3"):
        with pytest.raises(char.CharError):
            char.read_operating_points(line, 1)
    with pytest.raises(char.CharError, match="not 2"):
        char.read_operating_points(good, 2)


def test_missing_card_value_fails():
    text = "\n".join(f"   {name}   1.0" for name in char.CARD)
    assert char.read_card(text)["tf"] == 1.0
    with pytest.raises(char.CharError, match="tf"):
        char.read_card(text.replace("   tf   1.0", ""))
    with pytest.raises(char.CharError, match="not a number"):
        char.read_card(text.replace("   tf   1.0", "   tf   nonsense"))


def test_garbled_twoport_data_fails():
    with pytest.raises(char.CharError):
        char.read_twoport(np.zeros((10, 8)), 2)
    with pytest.raises(char.CharError):
        char.read_twoport(np.zeros((9, 9)), 2)
    data = np.ones((4, 9))
    data[:, 0] = [1e9, 2e9, 1e9, 3e9]
    with pytest.raises(char.CharError, match="frequency grid"):
        char.read_twoport(data, 2)


def test_short_gummel_sweep_fails():
    sweep = char.Sweep("npn13G2", "typ", 27.0, 1, 0.8, (1e-5, 3e-3))
    with pytest.raises(char.CharError, match="short of"):
        char.base_voltages(sweep, np.array([[0.7, 1e-6], [0.9, 1e-3]]))
    with pytest.raises(char.CharError, match="rising"):
        char.base_voltages(sweep, np.array([[0.7, 1e-2], [0.9, 1e-6]]))
    with pytest.raises(char.CharError, match="rising"):
        char.base_voltages(sweep, np.array([[0.6, 1e-6], [0.7, 2e-3], [0.8, 1e-3], [0.9, 4e-3]]))


def test_gummel_sweep_may_sag_beyond_the_grid():
    # at low V_CE the current falls again once the base-collector junction conducts
    sweep = char.Sweep("npn13G2", "typ", 85.0, 1, 0.6, (1e-5, 3e-3))
    table = np.array([[0.6, 1e-6], [0.8, 1e-4], [1.0, 5e-3], [1.1, 4e-3]])
    voltages = char.base_voltages(sweep, table)
    assert voltages[0] == pytest.approx(0.6 + 0.2 * np.log(10) / np.log(100), abs=1e-6)
    assert 0.8 < voltages[1] < 1.0


def test_missing_or_garbled_table_fails(tmp_path):
    with pytest.raises(char.CharError, match="no characterisation table"):
        char.read_table(tmp_path / "none.csv")
    lines = TABLE.read_text().splitlines()
    header = [line for line in lines if line.startswith("corner,")][0]
    row = [line for line in lines if line.startswith("typ,") and ",0.8," in line][0]
    cases = {"columns": "corner,nx\n" + row, "short": header + "\n" + row.rsplit(",", 1)[0],
             "number": header + "\n" + row.replace(",0.8,", ",zero,", 1), "empty": header,
             "nan": header + "\n" + row.replace(",0.8,", ",nan,", 1)}
    for name, text in cases.items():
        path = tmp_path / f"{name}.csv"
        path.write_text(text + "\n")
        with pytest.raises(char.CharError):
            char.read_table(path)


# Inputs

def test_corner_lists():
    assert char.parse_corners("typ,fast,slow") == ["typ", "fast", "slow"]
    assert char.parse_corners(" slow , typ ") == ["slow", "typ"]
    for text, message in [("", "empty"), ("typ,,fast", "empty entry"), ("typ;fast", "garbled"),
                          ("tt", "unknown corner"), ("typ,typ", "twice"), ("typ,fast,", "empty entry")]:
        with pytest.raises(char.CharError, match=message):
            char.parse_corners(text)


def test_limits_of_the_plan():
    temperatures = len(char.CORNERS["typ"][1])
    assert len(char.plan("npn13G2", ["typ"], nx=(1, 10), vce=(0.4, 2.0), points=2)) == 4 * temperatures
    for nx in (0, 11, 2.5, True):
        with pytest.raises(char.CharError, match="Nx"):
            char.plan("npn13G2", ["typ"], nx=(nx,))
    for vce in (0.39, 2.01):
        with pytest.raises(char.CharError, match="V_CE"):
            char.plan("npn13G2", ["typ"], vce=(vce,))
    with pytest.raises(char.CharError, match="at least 2"):
        char.plan("npn13G2", ["typ"], points=1)
    with pytest.raises(char.CharError, match="unknown device"):
        char.plan("npn13G3", ["typ"])


# Command line

@pytest.mark.parametrize("arguments, message", [
    (["npn13G3", "--corners", "typ"], "unknown device"),
    (["npn13G2", "--corners", "typ,tt"], "unknown corner"),
    (["npn13G2", "--corners", "typ;fast"], "garbled"),
    (["npn13G2", "--corners", "typ", "--nx", "4,x"], "garbled"),
    (["npn13G2", "--corners", "typ", "--kit", "nokit"], "kit nokit is not installed"),
    (["npn13G2", "--corners", "typ", "--points", "1"], "at least 2"),
    (["npn13G2", "--corners", "typ", "--nx", "11"], "Nx=11"),
    (["npn13G2", "--corners", "typ", "--jobs", "0"], "--jobs"),
])
def test_refused_calls_write_nothing(tmp_path, capsys, arguments, message):
    out = tmp_path / "char.csv"
    assert cli.main(["char", *arguments, "--out", str(out)]) == 2
    error = capsys.readouterr().err
    print(error.strip())
    assert message in error
    assert not out.exists()
    assert list(tmp_path.iterdir()) == []


def same_rows(new, old):
    assert len(new) == len(old)
    for new_row, old_row in zip(new, old):
        for name in char.COLUMNS:
            if name in ("corner", "nx"):
                assert new_row[name] == old_row[name]
            else:
                assert new_row[name] == pytest.approx(old_row[name], rel=1e-5), name


def test_short_form_reproduces_the_table(tmp_path, capsys):
    out = tmp_path / "short.csv"
    assert cli.main(["char", "npn13G2", "--corners", "typ", "--nx", "10", "--vce", "1.2", "--out", str(out)]) == 0
    print(capsys.readouterr().out.strip())
    assert "with: howtune char npn13G2 --corners typ --nx 10 --vce 1.2" in out.read_text()
    short = char.read_table(out)
    table = char.read_table(TABLE)
    for temperature in char.CORNERS["typ"][1]:
        same_rows([row for row in short if row["temperature"] == temperature],
                  sweep_rows(table, temperature=temperature))


def test_whole_table_is_current(tmp_path):
    # the run is short, so the committed table is remade in full and compared
    out = tmp_path / "full.csv"
    char.run("npn13G2", list(char.CORNERS), out, command="howtune char npn13G2 --corners typ,fast,slow")
    header = [line for line in out.read_text().splitlines() if line.startswith("#")]
    assert header == [line for line in TABLE.read_text().splitlines() if line.startswith("#")]
    same_rows(char.read_table(out), char.read_table(TABLE))
