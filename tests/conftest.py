"""napdb test set-up"""

import os
import sys
from pathlib import Path

# One BLAS thread: the fits are small, and threads only contend.
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")

# import the package from this checkout wherever pytest is started
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
