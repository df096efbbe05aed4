import sys

from chrel.cli import main

sys.exit(main())
