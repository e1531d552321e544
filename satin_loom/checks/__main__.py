"""Run one layout check over GDS files: python -m satin_loom.checks {centroid,ring,wide} --kit KIT FILE ..."""

import argparse
import sys

from . import centroid, ring, wide_space

CHECKS = {"centroid": centroid.run, "ring": ring.run, "wide": wide_space.run}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m satin_loom.checks")
    parser.add_argument("check", choices=sorted(CHECKS))
    parser.add_argument("--kit", required=True)
    parser.add_argument("gds", nargs="*")
    args = parser.parse_intermixed_args(argv)
    return CHECKS[args.check](args.kit, args.gds)


if __name__ == "__main__":
    sys.exit(main())
