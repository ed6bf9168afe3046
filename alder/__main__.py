import sys

from alder.cli import main

sys.exit(main())
