# ==============================================================================
# plot.py : PNG of a drawn cell from its GDS
# ==============================================================================

import sys

import klayout.lay as lay


def main(argv):
    if len(argv) != 3:
        sys.exit("usage: plot.py CELL.gds OUT.png")
    gds, png = argv[1], argv[2]

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.load_layout(gds, True)
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, 800, 440)


if __name__ == "__main__":
    main(sys.argv)
