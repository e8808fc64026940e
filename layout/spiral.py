# Kit inductor2 spirals

import contextlib
import dataclasses
import os
import pathlib
import sys
import tempfile

import klayout.db as db

from howtune import inductor
from layout import tech

KIT = "ihp-sg13g2"
LIBRARY = "SG13_dev"
PCELL = "inductor2"

# pins that the PCell draws: the feeds end on TopMetal1, or on TopMetal2 for a single turn
PIN_LAYERS = {"TopMetal1": (126, 2), "TopMetal2": (134, 2)}
MARKER = (27, 0)
MARKER_TEXT = (27, 25)


class PinError(RuntimeError):
    pass


@dataclasses.dataclass
class Coil:
    cell: db.Cell
    width: float
    space: float
    diameter: float
    turns: int
    pins: dict
    marker: tuple


def kit_python():
    root = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / KIT / "libs.tech" / "klayout" / "python"
    return [root, root / "pycell4klayout-api" / "source" / "python"]


def load_library():
    """Register the kit's PCell library once, or say where it was looked for."""
    if LIBRARY in db.Library.library_names():
        return db.Library.library_by_name(LIBRARY)
    folders = kit_python()
    if not (folders[0] / "sg13g2_pycell_lib").is_dir():
        raise RuntimeError(f"kit {KIT} has no KLayout PCell library in {folders[0]}")
    for folder in reversed(folders):
        if str(folder) not in sys.path:
            sys.path.insert(0, str(folder))

    # The library warns through KLayout's logger, on the process's stdout, once for each of its
    # modules when psutil is missing, which it does not need here. Those lines are dropped.
    # It also writes each module, preprocessed, to the temporary folder under a fixed name and
    # loads it from there, so builds that run side by side race on /tmp; each import gets its own.
    with quiet_psutil(), private_tempdir():
        import sg13g2_pycell_lib  # noqa: F401
    library = db.Library.library_by_name(LIBRARY)
    if library is None:
        raise RuntimeError(f"the kit's PCell library did not register {LIBRARY}")
    return library


@contextlib.contextmanager
def private_tempdir():
    saved = tempfile.tempdir
    with tempfile.TemporaryDirectory(prefix="howtune_pycell_") as folder:
        tempfile.tempdir = folder
        try:
            yield
        finally:
            tempfile.tempdir = saved


@contextlib.contextmanager
def quiet_psutil():
    sys.stdout.flush()
    saved = os.dup(1)
    with tempfile.TemporaryFile(mode="w+b") as sink:
        os.dup2(sink.fileno(), 1)
        try:
            yield
        finally:
            sys.stdout.flush()
            os.dup2(saved, 1)
            os.close(saved)
            sink.seek(0)
            for line in sink.read().decode(errors="replace").splitlines():
                if "psutil" not in line:
                    print(line)


def um(value):
    return f"{value:.3f}".rstrip("0").rstrip(".") + "u"


def find_pins(cell):
    """The LA and LB pins of a spiral: metal and box in dbu, from its pin shapes and their texts."""
    layout = cell.layout()
    found = {}
    texts = layout.find_layer(*MARKER_TEXT)
    labels = []
    if texts is not None:
        labels = [(shape.text_string, shape.text.trans.disp) for shape in cell.shapes(texts).each() if shape.is_text()]
    for metal, layer in PIN_LAYERS.items():
        index = layout.find_layer(*layer)
        if index is None:
            continue
        for shape in cell.shapes(index).each():
            box = shape.bbox()
            names = [name for name, point in labels if box.contains(point)]
            if len(names) != 1 or names[0] not in ("LA", "LB"):
                raise PinError(f"spiral {cell.name} has a pin at {box.to_dtype(layout.dbu)} without LA or LB")
            found[names[0]] = (metal, box)
    if sorted(found) != ["LA", "LB"]:
        raise PinError(f"spiral {cell.name} has pins {sorted(found) or 'none'}, where LA and LB are needed")
    return found


def inductor2(layout, width, space, diameter, turns):
    """One inductor2 PCell variant, in um; a geometry that the PCell would change is refused."""
    for name, value in (("width", width), ("space", space), ("diameter", diameter)):
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise inductor.SpiralError(f"spiral {name} must be a number, not {value!r}")
        if abs(round(value / 0.01) * 0.01 - value) > 1e-6:
            raise inductor.SpiralError(f"spiral {name} of {value} um is off the PCell's 10 nm grid")
    model = inductor.Spiral(width * 1e-6, space * 1e-6, diameter * 1e-6, turns)
    if model.marker_width >= inductor.MARKER_MAX:
        raise inductor.SpiralError(
            f"spiral marker of {model.marker_width * 1e6:.2f} um would break GFil.i, which wants no-fill shapes "
            f"under {inductor.MARKER_MAX * 1e6:.0f} um")

    load_library()
    cell = layout.create_cell(PCELL, LIBRARY, {"w": um(width), "s": um(space), "d": um(diameter), "nr_r": turns})
    if cell is None:
        raise RuntimeError(f"the kit's library did not make a {PCELL}")

    # pins and marker as the PCell drew them
    pins = {}
    for name, (metal, box) in find_pins(cell).items():
        box = box.to_dtype(layout.dbu)
        pins[name] = (metal, (box.left, box.bottom, box.right, box.top))
    marker = cell.dbbox_per_layer(layout.find_layer(*MARKER))
    return Coil(cell, width, space, diameter, turns, pins, (marker.left, marker.bottom, marker.right, marker.top))

