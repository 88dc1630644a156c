#!/usr/bin/env python3
"""Comparator layout picture."""

import sys

import klayout.lay as lay

WIDTH = 480


def main(argv):
    gds, png = argv[0], argv[1]

    # Load the layout on a white background with every level shown
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-color", "#000000")
    view.load_layout(gds, True)
    view.max_hier()
    view.zoom_fit()

    # Keep the picture's shape that of the cell
    box = view.active_cellview().cell.dbbox()
    height = round(WIDTH * box.height() / box.width())
    view.save_image(png, WIDTH, height)
    print(f"wrote {png}: {WIDTH} x {height} px")


if __name__ == "__main__":
    main(sys.argv[1:])
