#!/usr/bin/env python3
import argparse
import os
import sys

import klayout.db as db
import klayout.lay as lay

LAYER_PROPERTIES = os.path.join(os.environ.get("PDK_ROOT", ""), "ihp-sg13g2", "libs.tech", "klayout",
                                "tech", "sg13g2.lyp")
WIDTH = 800
MAX_BYTES = 200_000


def render(gds, png):
    view = lay.LayoutView()
    view.set_config("grid-visible", "false")
    view.load_layout(gds, True)
    view.load_layer_props(LAYER_PROPERTIES)
    view.max_hier()

    box = view.active_cellview().cell.dbbox()
    box = box.enlarged(0.03 * max(box.width(), box.height()))
    height = max(100, min(2 * WIDTH, round(WIDTH * box.height() / box.width())))
    view.save_image_with_options(png, WIDTH, height, 0, 0, 0, box, False)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("gds", nargs="+")
    parser.add_argument("--out", required=True, help="folder for CELL.png")
    args = parser.parse_args()

    if not os.path.isfile(LAYER_PROPERTIES):
        print(f"no layer properties at {LAYER_PROPERTIES}")
        return 1

    os.makedirs(args.out, exist_ok=True)
    failed = False
    for gds in args.gds:
        name = os.path.splitext(os.path.basename(gds))[0]
        png = os.path.join(args.out, name + ".png")
        if not os.path.isfile(gds):
            print(f"{name}: {gds} no such file")
            failed = True
            continue
        try:
            render(gds, png)
        except RuntimeError as error:
            print(f"{name}: {gds} {str(error).splitlines()[0]}")
            failed = True
            continue

        size = os.path.getsize(png)
        print(f"{name}: {png} {size // 1000} kB")
        if size > MAX_BYTES:
            print(f"{name}: picture above {MAX_BYTES // 1000} kB, removed")
            os.remove(png)
            failed = True
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
