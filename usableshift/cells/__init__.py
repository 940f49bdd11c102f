import importlib

CELLS = ["us_fill_dh", "us_isolo_x1", "us_lsdn_x1", "us_lsup_x1", "us_lsupen_x1"]


def generator(name):
    if name not in CELLS:
        raise KeyError(f"unknown cell {name!r}; the cells are {', '.join(CELLS)}")
    return importlib.import_module(f"usableshift.cells.{name}")
