# ------------------------------------------------------------------------------
# conftest.py : test path setup
# ------------------------------------------------------------------------------

import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
