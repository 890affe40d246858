# ----------------------------------------------------------------------
# __main__.py  command line of the characteriser
# ----------------------------------------------------------------------

import sys

from .run import main

sys.exit(main())
