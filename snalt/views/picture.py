"""Picture of a layout"""

import argparse
import sys
from pathlib import Path

import klayout.lay as lay


def draw(gds, png, width, height):
    """Write a PNG of a GDS file's top cell, every level shown, fitted to the given size in pixels."""
    if not Path(gds).is_file():
        raise FileNotFoundError(f"{gds}: no GDS file")
    view = lay.LayoutView()
    view.load_layout(str(gds))
    view.max_hier()
    view.zoom_fit()
    Path(png).parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(png), width, height)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m snalt.views.picture", description="draw a PNG of a GDS file")
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=480)
    parser.add_argument("--height", type=int, default=1000)
    args = parser.parse_args(argv)
    try:
        draw(args.gds, args.png, args.width, args.height)
    except (OSError, RuntimeError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"picture: wrote {args.png}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
