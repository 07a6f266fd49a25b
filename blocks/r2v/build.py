"""Build every layout of the read circuit: python3 -m blocks.r2v.build [CELL ...]."""

import sys

from arete import layouts
from arete.compare import compare
from .cells import BUILDERS


def main(argv=None):
    return layouts.build_all(BUILDERS, argv if argv is not None else sys.argv[1:], compare)


if __name__ == "__main__":
    sys.exit(main())
