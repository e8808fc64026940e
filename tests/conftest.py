# Shared fixtures

import pathlib

import klayout.db as db
import pytest

from howtune import ngspice
from layout import tech

ROOT = pathlib.Path(__file__).resolve().parent.parent
NETLIST = ROOT / "build" / "netlist" / "lna.spice"


@pytest.fixture
def layout():
    return tech.new_layout()


LAYOUTS = {}


def read_gds(name, folder=None):
    """Top cell of a built GDS; the layout is kept so that the cell stays valid."""
    path = (folder or ROOT / "build" / "gds") / f"{name}.gds"
    assert path.is_file(), f"{path} is missing: run make gds"
    layout = LAYOUTS.setdefault(str(path), db.Layout())
    if layout.cell(name) is None:
        layout.read(str(path))
    cell = layout.cell(name)
    assert cell is not None, f"{path} has no cell {name}"
    return cell


def region(cell, name):
    """Merged shapes of one layer in a cell and all below it."""
    return db.Region(cell.begin_shapes_rec(tech.layer(cell.layout(), name))).merged()


def boxes(cell, name):
    """Bounding boxes in um of the merged shapes of one layer."""
    dbu = cell.layout().dbu
    return sorted(
        (round(p.bbox().left * dbu, 3), round(p.bbox().bottom * dbu, 3), round(p.bbox().right * dbu, 3), round(p.bbox().top * dbu, 3))
        for p in region(cell, name).each()
    )


def labels(cell, name):
    texts = []
    for shape in cell.shapes(tech.layer(cell.layout(), name)).each():
        if shape.is_text():
            texts.append(shape.text_string)
    return sorted(texts)


def run_top_bench(bench, folder, process="tt", library="typ", temperature=27, vdd=2.5):
    """Run a testbench of the top cell on its schematic, at tt, 2.5 V and 27 C unless told otherwise, with the
    models and options that signoff gives it, and return what it printed.

    library is the corner of the HBT, rppd and MIM libraries: typ, bcs or wcs."""
    models = ngspice.kit_models()
    osdi = models.parent / "osdi"
    header = "\n".join([
        f"* {bench.stem} testbench at {process}, {library}, {vdd:g} V, {temperature:g} C",
        f'.lib "{models / "cornerMOSlv.lib"}" mos_{process}',
        f'.lib "{models / "cornerMOShv.lib"}" mos_{process}',
        f'.lib "{models / "cornerHBT.lib"}" hbt_{library}',
        f'.lib "{models / "cornerRES.lib"}" res_{library}',
        f'.lib "{models / "cornerCAP.lib"}" cap_{library}',
        f'.include "{ROOT / "models" / "inductor.lib"}"',
        f'.include "{NETLIST}"',
        ".options rshunt=1e12",
        f".temp {temperature:g}",
        f".param vdd={vdd:g}",
        ""])
    body = bench.read_text().split("\n", 1)[1]
    body = body.replace(".control\n", f".control\npre_osdi {osdi / 'psp103.osdi'}\npre_osdi {osdi / 'r3_cmc.osdi'}\n", 1)
    return ngspice.run(header + body, folder, bench.name)
