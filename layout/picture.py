import sys

import klayout.lay as lay


def main(argv):
    if len(argv) != 3:
        sys.exit("usage: picture.py LAYOUT.gds PICTURE.png")
    view = lay.LayoutView()
    view.load_layout(argv[1], True)
    view.max_hier()
    view.zoom_fit()
    view.save_image(argv[2], 800, 800)


if __name__ == "__main__":
    main(sys.argv)
