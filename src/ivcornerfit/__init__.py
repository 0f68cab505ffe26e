# ----------------------------------------------------------------------------
# __init__.py    ivcornerfit package
# ----------------------------------------------------------------------------

import os
from pathlib import Path

# The thread counts are read once, when numpy loads its BLAS, so they are set
# here ahead of every import of numpy. A value already in the environment wins.
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")
os.environ.setdefault("OMP_NUM_THREADS", "1")
os.environ.setdefault("MKL_NUM_THREADS", "1")

# OpenBLAS and numpy pick their kernels by processor, and a fit that differs
# in its last bits can move a refinement pick: on one machine Sandybridge's
# BLAS kernels and Haswell's gave inputiso1p_1's SLEEP arc at tt_025C_1v80
# different tables from the same runs. Both are held to the AVX2 kernels, so
# every x86-64 machine with AVX2 and FMA takes the same arithmetic. OpenBLAS
# does not check a forced core against the processor, so a machine without
# them keeps its own kernels, and its fit records say so.
def avx2_machine(cpuinfo="/proc/cpuinfo"):
    try:
        lines = Path(cpuinfo).read_text().splitlines()
    except OSError:
        return False
    flags = next((line.partition(":")[2].split() for line in lines if line.startswith("flags")),
                 [])
    return "avx2" in flags and "fma" in flags


if avx2_machine():
    os.environ.setdefault("OPENBLAS_CORETYPE", "Haswell")
os.environ.setdefault("NPY_DISABLE_CPU_FEATURES", "X86_V4 AVX512_ICL AVX512_SPR")
