# ----------------------------------------------------------------------------
# test_faults.py    planted faults of the stage fit and netlist
# ----------------------------------------------------------------------------

import importlib.util
from pathlib import Path

import numpy as np
import pytest

import recorded
from ivcornerfit import kit, stagefit

TESTS    = Path(__file__).parent
ROOT     = TESTS.parent
FITTER   = ROOT / "src" / "ivcornerfit" / "stagefit.py"
NO_THETA = TESTS / "faults" / "no_theta_term.patch"
X0_LONG  = TESTS / "faults" / "clkinvkapwr_4_x0_long.py"

REFERENCE = "sky130_fd_sc_hd__lpflow_clkinvkapwr_1"
INVERTER_4 = "sky130_fd_sc_hd__lpflow_clkinvkapwr_4"
INVERTER_16 = "sky130_fd_sc_hd__lpflow_clkinvkapwr_16"


def load(path, name):
    """A module from a file under a name of its own, so that a patched copy
    never stands in for the product's module."""
    spec = importlib.util.spec_from_file_location(name, path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def fitted(module, cell, reference=None):
    data = recorded.load("tt_025C_1v80_training.json")["cells"][cell]
    grid = data["grid"]
    return module.fit_arc(data["points"], data["results"], np.array(grid["slews_ns"]),
                          np.array(grid["loads_pf"]), reference, data["c_g_pf"])


# ----------------------------------------------------------------------------
# Stage fit without the 1/theta term
# ----------------------------------------------------------------------------

def test_no_theta_term_leaves_clkinvkapwr_16_unfitted(patched_copy):
    _, reference = fitted(stagefit, REFERENCE)
    _, stages = fitted(stagefit, INVERTER_16, reference)
    assert all(stage.theta > 4 for stage in stages.values())

    patched = load(patched_copy(NO_THETA, FITTER), "no_theta_stagefit")
    with pytest.raises(patched.FitError, match="misses its training point"):
        fitted(patched, INVERTER_16, reference)


# ----------------------------------------------------------------------------
# clkinvkapwr_4 with X0 at twice its length
# ----------------------------------------------------------------------------

@pytest.fixture(scope="module")
def x0_long():
    return load(X0_LONG, "x0_long_fault")


def test_x0_long_doubles_only_x0_length(x0_long, tmp_path):
    output = tmp_path / "x0_long.spice"
    assert x0_long.main([str(output)]) == 0

    original = kit.subcircuit(INVERTER_4).splitlines()
    changed = kit.subcircuit(INVERTER_4, netlist=output).splitlines()
    differing = [(before, after) for before, after in zip(original, changed) if before != after]
    assert len(original) == len(changed) and len(differing) == 1
    before, after = differing[0]
    assert before.split()[0] == "X0" and "pfet" in before.split()[5]
    assert before.replace(" l=150000u", " l=300000u") == after
    assert kit.transistors("\n".join(original)) == kit.transistors("\n".join(changed))


@pytest.mark.parametrize("line, message", [
    ("X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u", "not a pfet"),
    ("X0 KAPWR A Y VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u", "0 l parameters"),
    ("X1 KAPWR A Y VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u", "appears 0 times"),
])
def test_x0_long_refuses_another_device(x0_long, line, message):
    text = f".subckt cell A KAPWR VGND VNB VPB VPWR Y\n{line}\n.ends\n"
    with pytest.raises(x0_long.FaultError, match=message):
        x0_long.lengthened(text)
