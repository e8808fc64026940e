# Planted faults that follow the sizing

import importlib.util
import shutil
import subprocess

import pytest

from conftest import ROOT

SPEC = importlib.util.spec_from_file_location("fault_patches", ROOT / "scripts" / "fault_patches.py")
fault_patches = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(fault_patches)


@pytest.mark.parametrize("name", list(fault_patches.EDITS))
def test_committed_patch_is_the_generated_one(name):
    committed = (ROOT / "tests" / "faults" / f"{name}.patch").read_text()
    assert committed == fault_patches.patch(name), f"run scripts/fault_patches.py {name} after howtune size"


@pytest.mark.parametrize("name", list(fault_patches.EDITS))
def test_patch_applies_to_a_copy(tmp_path, name):
    for source in fault_patches.SOURCES:
        (tmp_path / source).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(ROOT / source, tmp_path / source)
    result = subprocess.run(["patch", "-p1", "-i", str(ROOT / "tests" / "faults" / f"{name}.patch")], cwd=tmp_path,
                            capture_output=True, text=True)
    print(result.stdout)
    assert result.returncode == 0, result.stdout + result.stderr
    changed = [source for source in fault_patches.SOURCES
               if (tmp_path / source).read_text() != (ROOT / source).read_text()]
    assert changed


def test_mirror_fault_drops_the_second_mirror_device():
    files = {source: (ROOT / source).read_text() for source in fault_patches.SOURCES}
    fault_patches.mirror_halved(files)
    assert "name=M1_2\n" not in files["xschem/bias.sch"] and "name=MC_2\n" not in files["xschem/bias.sch"]
    assert "name=M1_1\n" in files["xschem/bias.sch"]
    assert "\nmirror = 1\n" in files["spec/cascode_sizing.toml"]


def test_cut_fault_grounds_e1():
    files = {source: (ROOT / source).read_text() for source in fault_patches.SOURCES}
    fault_patches.le_cut(files)
    assert "lab=E1}" not in files["xschem/cascode.sch"] and "name=LE\n" not in files["xschem/cascode.sch"]


def test_precharge_fault_drops_the_switch_and_the_boost():
    files = {source: (ROOT / source).read_text() for source in fault_patches.SOURCES}
    fault_patches.precharge_cut(files)
    for name in ("MPC", "MBP", "MBT", "MBD", "MB_1", "MB_9"):
        assert f"name={name}\n" not in files["xschem/bias.sch"]
    assert "name=M0\n" in files["xschem/bias.sch"]
    assert 'mos("MPC"' not in files["howtune/bias.py"]
    assert files["howtune/bias.py"].count("Deliberate test bug") == 1


def test_precharge_fault_refuses_code_without_its_block():
    files = {source: (ROOT / source).read_text() for source in fault_patches.SOURCES}
    files["howtune/bias.py"] = files["howtune/bias.py"].replace("# Precharge: the switch across R_f", "# gone")
    with pytest.raises(fault_patches.FaultError, match="no precharge block"):
        fault_patches.precharge_cut(files)


def test_missing_instance_is_refused():
    with pytest.raises(fault_patches.FaultError, match="no instance M9"):
        fault_patches.drop_instance((ROOT / "xschem" / "bias.sch").read_text(), "M9")


def test_missing_table_is_refused():
    with pytest.raises(fault_patches.FaultError, match=r"no \[l_x\] table"):
        fault_patches.set_key("[l_e]\nnr_r = 1\n", "l_x", "nr_r", 0)


def test_patch_without_its_words_is_refused(tmp_path):
    path = tmp_path / "bare.patch"
    path.write_text("diff --git a/x b/x\n")
    with pytest.raises(fault_patches.FaultError, match="deliberate test bug"):
        fault_patches.header(path)
