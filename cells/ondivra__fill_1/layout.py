"""Layout source of ondivra__fill_1: rails and nwell only, one site (0.48 x 3.33 um).
Run: python layout.py OUT.gds"""
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", ".."))
from ondivra.layout import Cell, main  # noqa: E402


def build():
    c = Cell("ondivra__fill_1", sites=1)
    c.boundary()
    c.rails()
    c.nwell()
    c.well_pins()
    return c


if __name__ == "__main__":
    main(build)
