# ----------------------------------------------------------------------
# __main__.py  command line of the generator
# ----------------------------------------------------------------------

import sys

from .build import fixed_hash_seed, main

fixed_hash_seed(sys.argv[1:])
sys.exit(main())
