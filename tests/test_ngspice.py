# ngspice runs

import pytest

from howtune import ngspice

DIVIDER = "* divider\nv1 a 0 dc 2\nr1 a b 1k\nr2 b 0 1k\n.control\nop\necho \"b = $&v(b)\"\n.endc\n.end\n"


def test_a_deck_runs_in_its_own_folder(tmp_path):
    output = ngspice.run(DIVIDER, tmp_path / "run", "divider.sp")
    print(output.strip().splitlines()[-2])
    assert "b = 1" in output
    assert (tmp_path / "run" / "divider.sp").is_file()
    assert (tmp_path / "run" / "ngspice.out").read_text() == output


def test_missing_ngspice_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(ngspice.SimulationError, match="not on PATH"):
        ngspice.run(DIVIDER, tmp_path / "run")


def test_deck_error_fails(tmp_path):
    with pytest.raises(ngspice.SimulationError, match="exit 1"):
        ngspice.run("* broken\nx1 a 0 nosuchcell\n.control\nop\n.endc\n.end\n", tmp_path)


def test_convergence_failure_in_the_output_fails(tmp_path):
    deck = DIVIDER.replace("op\n", "op\necho \"doAnalyses: iteration limit reached\"\n")
    with pytest.raises(ngspice.SimulationError, match="iteration limit"):
        ngspice.run(deck, tmp_path)


def test_missing_kit_fails():
    with pytest.raises(ngspice.SimulationError, match="kit nokit is not installed"):
        ngspice.kit_models("nokit")
