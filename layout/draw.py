#!/usr/bin/env python3
import argparse
import importlib
import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

BLOCKS = ("bgr_core", "ota")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("blocks", nargs="*", default=BLOCKS)
    parser.add_argument("--out", default=os.path.join("build", "gds"))
    args = parser.parse_args()
    os.makedirs(args.out, exist_ok=True)
    for name in args.blocks:
        block = importlib.import_module("layout." + name)
        layout = db.Layout()
        layout.dbu = 0.001
        cell = block.draw(layout)
        path = os.path.join(args.out, cell.name + ".gds")
        layout.write(path)
        box = cell.dbbox()
        print(f"{path}: {box.width():.2f} x {box.height():.2f} um, {box.width() * box.height():.0f} um2")


if __name__ == "__main__":
    main()
