import sys

from metalgridcheck.cli import main

sys.exit(main())
