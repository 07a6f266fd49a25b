"""Build the layout of the five-transistor OTA: python3 -m blocks.ota5.build."""

import sys

from arete import layouts
from arete.compare import compare
from .cells import BUILDERS


def main(argv=None):
    return layouts.build_all(BUILDERS, argv if argv is not None else sys.argv[1:], compare)


if __name__ == "__main__":
    sys.exit(main())
