# ----------------------------------------------------------------------------
# conftest.py : pytest setup for the riecomp tests
# ----------------------------------------------------------------------------
import sys
from pathlib import Path

# The package is not installed, so the tests import it from the checkout
REPOSITORY = Path(__file__).resolve().parent.parent
if str(REPOSITORY) not in sys.path:
    sys.path.insert(0, str(REPOSITORY))
