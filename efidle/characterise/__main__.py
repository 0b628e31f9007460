import argparse
import sys
from pathlib import Path

from efidle.characterise import CharacteriseError, characterise
from efidle.corners import CornerError, positive, read_corners, workers
from efidle.spice import POINT_LIMIT
from efidle.tech import ROOT


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m efidle.characterise")
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--corner", action="append", help="a corner of signoff/efidle.toml; default every one")
    parser.add_argument("--config", default=str(ROOT / "signoff" / "efidle.toml"))
    parser.add_argument("--out", default=str(ROOT / "build" / "lib"))
    parser.add_argument("--work", default=str(ROOT / "build" / "characterise"))
    parser.add_argument("--cells-dir", default=str(ROOT / "cells"))
    parser.add_argument("--extracted", default=str(ROOT / "build" / "extracted"))
    parser.add_argument("--lefs", default=str(ROOT / "build" / "lef"), help="folder of the built LEF, which gives each cell's area")
    parser.add_argument("--workers", type=positive, default=workers())
    parser.add_argument("--limit", type=int, default=POINT_LIMIT, help="time points a transient may take")
    args = parser.parse_args(argv)
    try:
        corners = read_corners(Path(args.config))
        chosen = [corner for corner in corners if not args.corner or corner.name in args.corner]
        unknown = set(args.corner or ()) - {corner.name for corner in corners}
        if unknown:
            raise CornerError(f"{args.config}: no corner {', '.join(sorted(unknown))}")
        for corner in chosen:
            target, runs, seconds = characterise(corner, args.cells, Path(args.out), Path(args.work),
                                                 Path(args.cells_dir), Path(args.extracted), Path(args.lefs),
                                                 pool_size=args.workers, limit=args.limit)
            print(f"efidle.characterise: {corner.name}: {target}, {runs} ngspice runs "
                  f"in {seconds:.1f} s on {args.workers} workers")
    except (CharacteriseError, CornerError) as error:
        print(f"efidle.characterise: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
