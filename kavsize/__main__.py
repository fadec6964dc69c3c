"""python -m kavsize: the command line (kavsize.cli)."""
import sys

from .cli import main

sys.exit(main())
