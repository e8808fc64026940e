# Command line

import subprocess
import sys

import pytest

from howtune import cli


def test_commands_are_listed():
    result = subprocess.run([sys.executable, "-m", "howtune.cli", "--help"], capture_output=True, text=True)
    assert result.returncode == 0
    assert "layout" in result.stdout
    assert "size" in result.stdout


def test_unknown_command_fails(capsys):
    with pytest.raises(SystemExit) as stop:
        cli.main(["nocommand"])
    assert stop.value.code != 0
    assert "invalid choice" in capsys.readouterr().err


def test_size_needs_a_known_block(capsys):
    with pytest.raises(SystemExit) as stop:
        cli.main(["size", "nokind"])
    assert stop.value.code != 0
    assert "invalid choice" in capsys.readouterr().err


def test_missing_command_fails(capsys):
    with pytest.raises(SystemExit) as stop:
        cli.main([])
    assert stop.value.code != 0
