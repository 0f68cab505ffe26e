# ----------------------------------------------------------------------------
# environment.py    simulator, library and processor of a build
# ----------------------------------------------------------------------------

import os
import platform
from pathlib import Path

import numpy
import scipy

from .spice import ngspice_version

KEYS = ("ngspice", "numpy", "scipy", "blas", "processor")
CPUINFO = Path("/proc/cpuinfo")

# fields that name the core where a kernel prints no model name (arm64 among
# them)
CORE_FIELDS = ("CPU implementer", "CPU architecture", "CPU variant", "CPU part", "Hardware",
               "cpu model", "uarch")


class BuildEnvironmentError(RuntimeError):
    pass


# ----------------------------------------------------------------------------
# This machine
# ----------------------------------------------------------------------------

def processor(cpuinfo=CPUINFO):
    """The processor's model name, or the fields that name its core, or the
    platform's name for it. A machine that names none of them is written as
    an unnamed processor of its architecture, so the build still runs."""
    try:
        lines = Path(cpuinfo).read_text().splitlines()
    except OSError:
        lines = []
    fields = {}
    for line in lines:
        name, _, value = line.partition(":")
        fields.setdefault(name.strip(), value.strip())
    if fields.get("model name"):
        return fields["model name"]

    machine = platform.machine() or "unknown architecture"
    core = [f"{name} {fields[name]}" for name in CORE_FIELDS if fields.get(name)]
    if core:
        return ", ".join([machine] + core)
    named = platform.processor().strip()
    if named and named != "unknown":
        return named
    return f"unnamed {machine} processor"


# numpy's dispatch targets with AVX-512, in the names of its releases
AVX512_TARGETS = ("X86_V4", "AVX512F", "AVX512CD", "AVX512_KNL", "AVX512_KNM", "AVX512_SKX",
                  "AVX512_CLX", "AVX512_CNL", "AVX512_ICL", "AVX512_SPR")


def numpy_dispatch():
    """numpy's dispatch targets that this process runs."""
    try:
        from numpy._core import _multiarray_umath as umath
    except ImportError:
        from numpy.core import _multiarray_umath as umath
    return [target for target in umath.__cpu_dispatch__ if umath.__cpu_features__.get(target)]


def blas():
    """The BLAS that numpy and scipy were built with, since each carries its
    own and their kernels can differ between machines, with the OpenBLAS core
    asked for and numpy's dispatch targets."""
    parts = []
    for module in (numpy, scipy):
        found = module.show_config(mode="dicts").get("Build Dependencies", {}).get("blas", {})
        parts.append(f"{module.__name__} {found.get('name', 'unnamed')} "
                     f"{found.get('version', 'of unknown version')}")
    parts.append(f"OpenBLAS core {os.environ.get('OPENBLAS_CORETYPE', 'of the processor')}")
    parts.append(f"numpy dispatch {' '.join(numpy_dispatch()) or 'baseline only'}")
    return "; ".join(parts)


def check_kernels(dispatched=None):
    """A fit under AVX-512 kernels can differ from the AVX2 machines' in its
    last bits and so in its refinement picks; the package asks numpy for
    none, and a numpy that names its targets otherwise is refused."""
    dispatched = numpy_dispatch() if dispatched is None else dispatched
    found = [target for target in dispatched if target in AVX512_TARGETS]
    if found:
        raise BuildEnvironmentError(
            f"numpy {numpy.__version__} runs its {' '.join(found)} kernels although "
            f"NPY_DISABLE_CPU_FEATURES is {os.environ.get('NPY_DISABLE_CPU_FEATURES')!r}, so "
            "its fits can differ from those of an AVX2 machine")


def describe():
    check_kernels()
    return {"ngspice": ngspice_version(), "numpy": numpy.__version__,
            "scipy": scipy.__version__, "blas": blas(), "processor": processor()}


# ----------------------------------------------------------------------------
# Read-back
# ----------------------------------------------------------------------------

def read(record):
    """The environment a record was built under, with every key a non-empty
    string."""
    if not isinstance(record, dict) or "environment" not in record:
        raise BuildEnvironmentError("the record has no environment field")
    environment = record["environment"]
    if not isinstance(environment, dict):
        raise BuildEnvironmentError(f"the environment field holds {type(environment).__name__}, "
                                    "not a table of versions")
    for key in KEYS:
        if key not in environment:
            raise BuildEnvironmentError(f"the environment field lacks {key}")
        value = environment[key]
        if not isinstance(value, str):
            raise BuildEnvironmentError(f"the environment's {key} is {value!r}, not a string")
        if not value.strip():
            raise BuildEnvironmentError(f"the environment's {key} is empty")
    return {key: environment[key] for key in KEYS}
