# ----------------------------------------------------------------------------
# environment.py    simulator, library and processor of a build
# ----------------------------------------------------------------------------

import platform
from pathlib import Path

import numpy
import scipy

from .spice import ngspice_version

KEYS = ("ngspice", "numpy", "scipy", "processor")
CPUINFO = Path("/proc/cpuinfo")


class BuildEnvironmentError(RuntimeError):
    pass


# ----------------------------------------------------------------------------
# This machine
# ----------------------------------------------------------------------------

def processor(cpuinfo=CPUINFO):
    try:
        lines = Path(cpuinfo).read_text().splitlines()
    except OSError:
        lines = []
    for line in lines:
        name, _, value = line.partition(":")
        if name.strip() == "model name" and value.strip():
            return value.strip()

    # no model name line on some kernels and architectures
    fallback = platform.processor().strip()
    if not fallback:
        raise BuildEnvironmentError(f"neither {cpuinfo} nor platform.processor() names the "
                                    "processor of this machine")
    return fallback


def describe():
    return {"ngspice": ngspice_version(), "numpy": numpy.__version__,
            "scipy": scipy.__version__, "processor": processor()}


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
