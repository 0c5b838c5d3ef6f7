# Characterisation command

import argparse
import sys
import time

from ..prs import ROOT
from . import FAILURES, CharacteriseError
from .library import assemble
from .runs import CONFIG, characterise, load_config, with_logic


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m unison.characterise")
    commands = parser.add_subparsers(dest="command", required=True)
    listing = commands.add_parser("cells", help="print the listed cells that have logic to characterise")
    listing.add_argument("--config", default=str(CONFIG))
    run = commands.add_parser("run", help="characterise cells at every locked corner into Liberty fragments")
    run.add_argument("cells", nargs="*", help="cells to characterise (default: every listed cell with logic)")
    run.add_argument("--config", default=str(CONFIG))
    run.add_argument("--corner", action="append", help="one corner only (may repeat)")
    joined = commands.add_parser("assemble", help="write one Liberty file for each corner from the fragments")
    joined.add_argument("--config", default=str(CONFIG))
    args = parser.parse_args(argv)

    try:
        if args.command == "assemble":
            assemble(args.config, ROOT)
            return 0
        names, corners = load_config(args.config, ROOT)
        cells, left = with_logic(names, ROOT)
        if args.command == "cells":
            for name, reason in left:
                print(f"{name}: left out, {reason}", file=sys.stderr)
            print("\n".join(cells))
            return 0

        # characterise the chosen cells at the chosen corners
        unknown = [name for name in args.cells if name not in cells]
        if unknown:
            raise CharacteriseError(f"not listed cells with logic: {' '.join(unknown)}")
        if args.corner:
            missing = [name for name in args.corner if name not in [corner.name for corner in corners]]
            if missing:
                raise CharacteriseError(f"no locked corner {' '.join(missing)}")
            corners = [corner for corner in corners if corner.name in args.corner]
        start = time.monotonic()
        written = characterise(args.cells or cells, corners, ROOT)
        print("CPU time of the ngspice runs, by cell and corner:")
        for cell, corner, cpu, _ in written:
            print(f"  {cell} {corner}: {cpu:.1f} s")
        print(f"characterise: {len(written)} fragments, CPU {sum(item[2] for item in written):.1f} s, "
              f"wall {time.monotonic() - start:.1f} s")
    except FAILURES as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
