"""Draws the core blocks into build/layout/CELL.gds (make layout)."""
import importlib
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

BLOCKS = ["lapwing_pump", "lapwing_shifter_up", "lapwing_driver", "lapwing_sampler", "lapwing_shifter_dec"]

for name in sys.argv[1:] or BLOCKS:
    block = importlib.import_module(name).draw()
    print(block.write())
