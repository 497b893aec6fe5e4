import sys

import klayout.lay as lay

WIDTH = 1600


def main(gds_path, png_path):
    view = lay.LayoutView()
    view.load_layout(gds_path)
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.zoom_fit()

    # keep the picture's proportions those of the cell
    box = view.active_cellview().layout().top_cell().dbbox()
    height = max(200, int(WIDTH * box.height() / box.width()) + 40)
    view.save_image(png_path, WIDTH, height)


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2])
