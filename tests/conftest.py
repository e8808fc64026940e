# Shared fixtures

import pathlib

import klayout.db as db
import pytest

from layout import tech

ROOT = pathlib.Path(__file__).resolve().parent.parent


@pytest.fixture
def layout():
    return tech.new_layout()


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
