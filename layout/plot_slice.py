#!/usr/bin/env python3
"""Slice layout plot"""

import argparse

import klayout.lay as lay


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--gds", required=True)
    parser.add_argument("--png", required=True)
    parser.add_argument("--width", type=int, default=900)
    arguments = parser.parse_args()

    # Render every layer of the top cell
    view = lay.LayoutView()
    view.load_layout(arguments.gds)
    view.max_hier()
    view.zoom_fit()
    height = int(arguments.width * view.box().height() / view.box().width())
    view.save_image(arguments.png, arguments.width, height)
    print(f"wrote {arguments.png}, {arguments.width} x {height} pixels")


if __name__ == "__main__":
    main()
