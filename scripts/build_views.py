#!/usr/bin/env python3
# ==============================================================================
# build_views.py    write each cell's netlist or GDS
# ==============================================================================

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from kotori_cells import cells  # noqa: E402

SUFFIX = {"netlists": ".spice", "layouts": ".gds"}


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("view", choices=sorted(SUFFIX))
    parser.add_argument("--out", required=True)
    parser.add_argument("--samples", action="store_true", help="parameter-corner samples")
    parser.add_argument("names", nargs="*")
    args = parser.parse_intermixed_args()

    if args.samples:
        library = cells.samples()
    elif args.view == "netlists":
        library = {**cells.library(), **cells.schematics()}
    else:
        library = cells.library()
    unknown = [name for name in args.names if name not in library]
    if unknown:
        sys.exit(f"unknown cell {unknown[0]!r}; cells are {', '.join(library)}")

    for name in args.names or library:
        target = Path(args.out) / f"{name}{SUFFIX[args.view]}"
        if args.view == "netlists":
            path = library[name].write_netlist(target, name=name)
        else:
            path = library[name].write_gds(target, name=name)
        print(f"wrote {path}")


if __name__ == "__main__":
    main()
