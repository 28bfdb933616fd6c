# ------------------------------------------------------------------------------
# __main__.py : figures from bench results, as python3 -m measure
# ------------------------------------------------------------------------------

import sys

from measure import figures

sys.exit(figures.main())
