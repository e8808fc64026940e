# Out-of-band tuning by hand

import math
import pathlib
import subprocess
import sys

import pytest

from howtune import cascode, tune
from howtune.tune import TuneError

ROOT = pathlib.Path(__file__).resolve().parent.parent

# a made-up device with round values, flat over current; r_b and r_e of 1e-12 ohm stand for none
BETA, TAU, CJE, CBC = 800.0, 0.2e-12, 30e-15, 10e-15
GM_D3 = (CJE + CBC) / (2 * TAU)


def flat_table(gm, corner="typ", rb=1e-12, re=1e-12):
    rows = []
    for current in (1e-4, 1e-2):
        rows.append({"corner": corner, "temperature": 27.0, "nx": 10, "vce": 1.2, "ic": current, "vbe": 0.8,
                     "ib": current / BETA, "beta": BETA, "gm": gm, "ft": 1e11, "cpi": CJE + TAU * gm, "cje": CJE,
                     "cbc": CBC, "tau_f": TAU, "rb": rb, "re": re, "tj": 27.0})
    return cascode.DeviceTable(rows)


# Emitter tuning

@pytest.mark.parametrize("current, temperature", [(60e-3, 27.0), (0.78e-3, 85.0)])
def test_emitter_by_hand(current, temperature):
    figures = tune.emitter(current, temperature)
    print(figures)
    thermal = 8.617333e-5 * (temperature + 273.15)
    assert figures["iee_ma"] == pytest.approx(2 * current * 1e3)
    assert figures["gm_s"] == pytest.approx(current / thermal)
    assert figures["re_ohm"] == pytest.approx(thermal / (4 * current))
    assert figures["re_ohm"] == pytest.approx(1 / (4 * figures["gm_s"]))


def test_emitter_at_60_ma_by_hand():
    # V_T = 25.865 mV at 27 C: R_E = 25.865 mV / (2 x 120 mA)
    assert tune.emitter(60e-3)["re_ohm"] == pytest.approx(0.10777, abs=1e-5)


@pytest.mark.parametrize("current", [0.0, -1e-3])
def test_emitter_refuses_a_current_of_zero_or_less(current):
    with pytest.raises(TuneError, match="above 0 A"):
        tune.emitter(current)


# Base tuning

def test_base_resistance_by_hand():
    figures = tune.base(flat_table(GM_D3), 1e-3, 1.2, collector="0")
    print(figures)

    # R_CM = 800 x 0.2 ps / (2 x 40 fF) = 2 kohm
    assert figures["rcm_ohm"] == pytest.approx(2000.0)
    assert figures["gm_d3_ms"] == pytest.approx(100.0)
    assert (figures["cje_ff"], figures["cbc_ff"]) == pytest.approx((30.0, 10.0))


def test_residual_vanishes_at_the_cancelling_transconductance():
    # with g_m = (C_je + C_bc) / (2 tau_f) and Z_c = Z_e = 0, both F(ds) and F(2s) are 0
    figures = tune.base(flat_table(GM_D3), 1e-3, 1.2, collector="0")
    assert figures["residual"] == pytest.approx(0.0, abs=1e-12)
    assert figures["residual_untuned"] == pytest.approx(3.0)


@pytest.mark.parametrize("gm", [0.5 * GM_D3, 2 * GM_D3])
def test_residual_by_hand_either_side_of_the_cancelling_transconductance(gm):
    figures = tune.base(flat_table(gm), 1e-3, 1.2, collector="0", frequency=1.845e9, spacing=10e6)

    # Eq. (3-12) with C_bc inside the bracket: Z_b = 2 R_CM, Z_e = Z_c = 0
    base = 2 * BETA * TAU / (2 * (CJE + CBC))

    def f(s):
        numerator = 1 - 2 * gm * base / BETA + s * base * (CJE - 2 * TAU * gm + CBC)
        denominator = 1 + gm * base / BETA + s * base * (CJE + TAU * gm + CBC)
        return numerator / denominator

    hand = abs(2 * f(2j * math.pi * 10e6) + f(2j * math.pi * 3.69e9))
    print(f"g_m {gm * 1e3:.1f} mS: residual {figures['residual']:.5f}, by hand {hand:.5f}")
    assert figures["residual"] == pytest.approx(hand, rel=1e-9)
    assert figures["im3_change_db"] == pytest.approx(20 * math.log10(hand / 3))


def equation_3_10(s, gm, base, emitter, collector):
    """F(s) of Eq. (3-10) written out again, with s multiplying the whole bracket."""
    bar = base * emitter + base * collector + emitter * collector
    c_h, c_pi = CJE - 2 * TAU * gm, CJE + TAU * gm
    top = 1 - 2 * gm * (base / BETA + emitter) + s * c_h * (base + emitter) + s * CBC * (base + collector - 2 * gm * bar) \
        + s * s * CBC * c_h * bar
    bottom = 1 + gm * (base / BETA + emitter) + s * c_pi * (base + emitter) + s * CBC * (base + collector + gm * bar) \
        + s * s * CBC * c_pi * bar
    return top / bottom


@pytest.mark.parametrize("collector", ["0", "50"])
def test_residual_with_the_device_resistances_by_hand(collector):
    gm, rb, re = 0.03, 12.0, 2.8
    figures = tune.base(flat_table(gm, rb=rb, re=re), 1e-3, 1.2, collector=collector)
    base = 2 * figures["rcm_ohm"] + rb
    hand = abs(2 * equation_3_10(2j * math.pi * 10e6, gm, base, re, float(collector))
               + equation_3_10(2j * math.pi * 3.69e9, gm, base, re, float(collector)))
    untuned = abs(2 * equation_3_10(2j * math.pi * 10e6, gm, rb, re, float(collector))
                  + equation_3_10(2j * math.pi * 3.69e9, gm, rb, re, float(collector)))
    print(figures, hand, untuned)
    assert (figures["rb_device_ohm"], figures["re_device_ohm"]) == pytest.approx((rb, re))
    assert figures["residual"] == pytest.approx(hand, rel=1e-9)
    assert figures["residual_untuned"] == pytest.approx(untuned, rel=1e-9)


def test_least_residual_is_the_least():
    figures = tune.base(flat_table(0.03, rb=12.0, re=2.8), 1e-3, 1.2, collector="0")
    least = figures["rcm_least_ohm"]
    values = tune.side(flat_table(0.03, rb=12.0, re=2.8), 1e-3, 1.2, "typ", 27.0, 10, 1)

    def load(s):
        return 0.0

    for scale in (0.98, 1.02):
        assert tune.residual(values, least * scale, load, 1.845e9, 10e6) >= figures["residual_least"]
    assert figures["residual_least"] <= figures["residual"]


def test_parallel_devices_share_the_resistances():
    one = tune.base(flat_table(0.03, rb=12.0, re=2.8), 1e-3, 1.2, collector="0")
    two = tune.base(flat_table(0.03, rb=12.0, re=2.8), 2e-3, 1.2, devices=2, collector="0")
    assert two["re_device_ohm"] == pytest.approx(one["re_device_ohm"] / 2)
    assert two["rcm_ohm"] == pytest.approx(one["rcm_ohm"] / 2)


def test_collector_load_enters_the_residual():
    plain = tune.base(flat_table(GM_D3), 1e-3, 1.2, collector="0")["residual"]
    loaded = tune.base(flat_table(GM_D3), 1e-3, 1.2, collector="100")["residual"]
    cascoded = tune.base(flat_table(GM_D3), 1e-3, 1.2)["residual"]
    print(plain, loaded, cascoded)
    assert plain < 1e-12 < cascoded < loaded


def test_swapping_c_je_and_c_bc_keeps_r_cm_and_moves_the_residual():
    swapped = cascode.DeviceTable([dict(row, cje=CBC, cbc=CJE) for rows in flat_table(GM_D3).sweeps.values()
                                   for row in rows])
    first = tune.base(flat_table(GM_D3), 1e-3, 1.2)
    second = tune.base(swapped, 1e-3, 1.2)
    print(first, second)
    assert second["rcm_ohm"] == pytest.approx(first["rcm_ohm"])
    assert abs(second["residual"] - first["residual"]) > 0.01


def test_kit_table_at_the_lna_current():
    figures = tune.base(tune.read_table(), 0.78e-3, 1.2)
    print(figures)
    assert 500 < figures["rcm_ohm"] < 10e3
    assert figures["residual"] < figures["residual_untuned"]


@pytest.mark.parametrize("current, message", [(31e-3, "outside the characterised"), (0.05e-3, "outside the characterised"),
                                              (0.0, "above 0 A")])
def test_base_refuses_currents_outside_the_table(current, message):
    with pytest.raises(TuneError, match=message):
        tune.base(tune.read_table(), current, 1.2)


@pytest.mark.parametrize("vce, taken", [(0.59, False), (0.6, True), (1.2, True), (1.21, False)])
def test_base_takes_v_ce_only_inside_the_table(vce, taken):
    if taken:
        assert tune.base(tune.read_table(), 1e-3, vce)["rcm_ohm"] > 0
    else:
        with pytest.raises(TuneError, match="outside the characterised 0.6 to 1.2 V"):
            tune.base(tune.read_table(), 1e-3, vce)


def test_base_takes_the_ends_of_the_table():
    table = tune.read_table()
    # each V_CE's sweep reaches its own ends, a little apart from the other sweeps'
    rows = table.sweep("typ", 27.0, 10, 1.2)
    for current in (rows[0]["ic"], rows[-1]["ic"]):
        assert tune.base(table, current, 1.2)["rcm_ohm"] > 0


def test_base_refuses_an_unknown_corner_and_collector():
    with pytest.raises(TuneError, match="no corner nokit"):
        tune.base(tune.read_table(), 1e-3, 1.2, corner="nokit")
    with pytest.raises(TuneError, match="--collector must be"):
        tune.base(tune.read_table(), 1e-3, 1.2, collector="short")


def test_table_of_another_kit_is_refused(tmp_path):
    with pytest.raises(Exception, match="nokit"):
        tune.read_table(kit="nokit")
    copy = tmp_path / "table.csv"
    copy.write_text(tune.TABLE.read_text().replace("(ihp-sg13g2,", "(other,", 1))
    with pytest.raises(TuneError, match="not made from the kit"):
        tune.read_table(copy)
    with pytest.raises(TuneError, match="no characterisation table"):
        tune.read_table(tmp_path / "none.csv")


# Command line

def command(*arguments):
    return subprocess.run([sys.executable, "-m", "howtune.cli", "tune", *arguments], capture_output=True, text=True,
                          cwd=ROOT)


def test_command_names_every_current():
    result = command("emitter", "--ic", "60e-3")
    print(result.stdout)
    assert result.returncode == 0
    for line in ("ic_ma = 60", "iee_ma = 120", "gm_s = 2.3197", "re_ohm = 0.10777"):
        assert line in result.stdout


@pytest.mark.parametrize("arguments, message", [
    (["base", "--ic", "1e-3"], "needs --vce"),
    (["base", "--ic", "1e-3", "--vce", "1.2", "--corner", "nokit"], "no corner nokit"),
    (["base", "--ic", "1e-3", "--vce", "1.2", "--kit", "nokit"], "nokit"),
    (["base", "--ic", "1", "--vce", "1.2"], "outside the characterised"),
    (["emitter", "--ic=-1e-3"], "above 0 A"),
])
def test_command_refuses_with_exit_2(arguments, message):
    result = command(*arguments)
    assert result.returncode == 2
    assert message in result.stderr and result.stdout == ""
