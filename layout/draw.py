#!/usr/bin/env python3
import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from layout import bgr_core, ota  # noqa: E402


def main():
    folder = sys.argv[1] if len(sys.argv) > 1 else os.path.join("build", "gds")
    os.makedirs(folder, exist_ok=True)
    for block in (bgr_core, ota):
        layout = db.Layout()
        layout.dbu = 0.001
        cell = block.draw(layout)
        path = os.path.join(folder, cell.name + ".gds")
        layout.write(path)
        box = cell.dbbox()
        print(f"{path}: {box.width():.2f} x {box.height():.2f} um")


if __name__ == "__main__":
    main()
