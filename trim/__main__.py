"""`python3 -m trim`: the tester's command line of the trim procedure (trim/tester.py)."""

import sys

from .tester import main

sys.exit(main())
