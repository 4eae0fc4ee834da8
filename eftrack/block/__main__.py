"""Command line of the block's netlist generator: python -m eftrack.block --release RELEASE -o FILE"""

import sys

from eftrack.block import main

if __name__ == "__main__":
    sys.exit(main())
