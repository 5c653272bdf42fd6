import argparse
import os
import sys
from pathlib import Path

import klayout.lay as lay

WIDTH = 1200
HEIGHT = 900


def layer_properties():
    pdk_root = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    path = pdk_root / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech" / "sg13g2.lyp"
    if not path.is_file():
        raise FileNotFoundError(f"no layer properties at {path}")
    return path


def main():
    parser = argparse.ArgumentParser(description="PNG of a GDS with the kit's layer colours")
    parser.add_argument("gds", type=Path)
    parser.add_argument("png", type=Path)
    args = parser.parse_args()
    if not args.gds.is_file():
        raise FileNotFoundError(f"no GDS at {args.gds}")

    view = lay.LayoutView()
    view.load_layout(str(args.gds))
    view.load_layer_props(str(layer_properties()))
    view.set_config("text-visible", "false")
    view.max_hier()
    view.zoom_fit()
    args.png.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(args.png), WIDTH, HEIGHT)
    print(f"{args.png}: {args.png.stat().st_size // 1024} kB")


if __name__ == "__main__":
    try:
        main()
    except (FileNotFoundError, RuntimeError) as error:
        print(f"layout plot failed: {error}", file=sys.stderr)
        sys.exit(1)
