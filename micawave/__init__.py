"""Sizing tool for the rfdc RF-DC rectifier."""

import os

# One BLAS thread a process. The solver's matrices are small, and the searches and studies already run
# one worker a core, where BLAS threads only contend.
for _name in ("OPENBLAS_NUM_THREADS", "OMP_NUM_THREADS"):
    os.environ.setdefault(_name, "1")

__version__ = "0.1.0"
