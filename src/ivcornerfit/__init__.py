# ----------------------------------------------------------------------------
# __init__.py    ivcornerfit package
# ----------------------------------------------------------------------------

import os

# The thread counts are read once, when numpy loads its BLAS, so they are set
# here ahead of every import of numpy. A value already in the environment wins.
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")
os.environ.setdefault("OMP_NUM_THREADS", "1")
os.environ.setdefault("MKL_NUM_THREADS", "1")
