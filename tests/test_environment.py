# ----------------------------------------------------------------------------
# test_environment.py    build environment of a record and its report
# ----------------------------------------------------------------------------

import os
import subprocess
import sys
from pathlib import Path

import numpy
import pytest
import scipy

import ivcornerfit
import recorded
from ivcornerfit import cells, environment, holdout, sampler, sidereport, spice, tables
from ivcornerfit.environment import BuildEnvironmentError
from ivcornerfit.flow import FlowError

WRITTEN = "tt_025C_1v80_written.json"
CORNER = recorded.shared(WRITTEN)["corner"]
PREFIX = "sky130_fd_sc_hd__lpflow_"
INVERTER_1 = PREFIX + "clkinvkapwr_1"
INVERTER_4 = PREFIX + "clkinvkapwr_4"
ISOBUF = PREFIX + "isobufsrc_2"

HOME = {"ngspice": "45", "numpy": "2.4.6", "scipy": "1.17.1",
        "blas": "numpy scipy-openblas 0.3.31.188.0; scipy scipy-openblas 0.3.30",
        "processor": "AMD EPYC"}
OTHER = {"ngspice": "44.2", "numpy": "2.4.6", "scipy": "1.17.1",
         "blas": "numpy scipy-openblas 0.3.31.188.0; scipy scipy-openblas 0.3.30",
         "processor": "Intel(R) Xeon(R) Gold 6248R CPU @ 3.00GHz"}

HAND = {"tau_ns": 0.0127, "reference": {"cell": INVERTER_1, "tolerance": 0.1, "rows": []},
        "path": {"not_run": "the test gives no path"},
        "max_capacitance": {"rows": [{"cell": INVERTER_1, "pin": "Y", "max_capacitance_pf": 0.19,
                                       "limit": "grid", "arc": "A->Y", "edge": "fall",
                                       "direct_ns": 1.34, "max_transition_ns": 1.5,
                                       "share": 2.34, "passed": True}],
                            "left_out": {}, "passed": True}}


# ----------------------------------------------------------------------------
# This machine
# ----------------------------------------------------------------------------

def test_describe_names_every_part():
    described = environment.describe()
    assert set(described) == set(environment.KEYS)
    for key, value in described.items():
        assert isinstance(value, str) and value.strip(), key
    assert described["ngspice"] == spice.ngspice_version()
    assert environment.read({"environment": described}) == described


ARM64_CPUINFO = """processor\t: 0
BogoMIPS\t: 243.75
Features\t: fp asimd evtstrm aes pmull sha1 sha2 crc32 atomics
CPU implementer\t: 0x41
CPU architecture: 8
CPU variant\t: 0x3
CPU part\t: 0xd0c
CPU revision\t: 1
"""


def test_processor_is_named_by_its_model_name(tmp_path):
    cpuinfo = tmp_path / "cpuinfo"
    cpuinfo.write_text("processor\t: 0\nmodel name\t: Test Core 9000\n")
    assert environment.processor(cpuinfo) == "Test Core 9000"


def test_processor_without_a_model_name_is_named_by_its_core(tmp_path, monkeypatch):
    monkeypatch.setattr(environment.platform, "processor", lambda: "")
    monkeypatch.setattr(environment.platform, "machine", lambda: "aarch64")
    cpuinfo = tmp_path / "cpuinfo"
    cpuinfo.write_text(ARM64_CPUINFO)
    assert environment.processor(cpuinfo) == ("aarch64, CPU implementer 0x41, CPU architecture "
                                              "8, CPU variant 0x3, CPU part 0xd0c")


@pytest.mark.parametrize("platform_name, named", [
    ("Graviton", "Graviton"),
    ("", "unnamed aarch64 processor"),
    ("unknown", "unnamed aarch64 processor"),
])
def test_processor_falls_back_to_the_platform(tmp_path, monkeypatch, platform_name, named):
    monkeypatch.setattr(environment.platform, "processor", lambda: platform_name)
    monkeypatch.setattr(environment.platform, "machine", lambda: "aarch64")
    assert environment.processor(tmp_path / "absent") == named


def test_blas_names_both_libraries():
    described = environment.blas()
    assert described.startswith("numpy ") and "; scipy " in described


def test_fresh_process_runs_one_thread():
    names = ("OPENBLAS_NUM_THREADS", "OMP_NUM_THREADS", "MKL_NUM_THREADS")
    clean = {key: value for key, value in os.environ.items() if key not in names}
    clean["PYTHONPATH"] = str(Path(ivcornerfit.__file__).parents[1])
    script = ("import os, ivcornerfit; "
              f"print(' '.join(os.environ.get(name, 'unset') for name in {names!r}))")
    result = subprocess.run([sys.executable, "-c", script], env=clean, capture_output=True,
                            text=True, timeout=60)
    assert result.returncode == 0, result.stderr
    assert result.stdout.split() == ["1", "1", "1"]


def test_fresh_process_takes_the_avx2_kernels():
    """The package pins OpenBLAS to its Haswell kernels on a machine with AVX2
    and FMA, and numpy to no AVX-512 dispatch, before numpy loads, and
    OpenBLAS says which core it took."""
    names = ("OPENBLAS_CORETYPE", "NPY_DISABLE_CPU_FEATURES")
    clean = {key: value for key, value in os.environ.items() if key not in names}
    clean["PYTHONPATH"] = str(Path(ivcornerfit.__file__).parents[1])
    clean["OPENBLAS_VERBOSE"] = "2"
    script = ("import os, ivcornerfit, numpy, scipy.linalg; "
              "from ivcornerfit import environment; "
              "print(os.environ.get('OPENBLAS_CORETYPE', 'unset')); "
              "print(not set(environment.numpy_dispatch()) & set(environment.AVX512_TARGETS))")
    result = subprocess.run([sys.executable, "-c", script], env=clean, capture_output=True,
                            text=True, timeout=60)
    assert result.returncode == 0, result.stderr
    core = "Haswell" if ivcornerfit.avx2_machine() else "unset"
    assert result.stdout.split() == [core, "True"]
    if ivcornerfit.avx2_machine():
        assert "Core: Haswell" in result.stdout + result.stderr


@pytest.mark.parametrize("flags, pinned", [
    ("fpu sse2 avx fma avx2 bmi2", True),
    ("fpu sse2 avx avx2 bmi2", False),
    ("fpu sse2 avx fma", False),
    ("fpu sse2 avx fma avx2x", False),
])
def test_avx2_machine_needs_both_flags(tmp_path, flags, pinned):
    cpuinfo = tmp_path / "cpuinfo"
    cpuinfo.write_text(f"processor\t: 0\nmodel name\t: test\nflags\t\t: {flags}\n")
    assert ivcornerfit.avx2_machine(cpuinfo) is pinned


def test_avx2_machine_without_cpuinfo_keeps_its_own_kernels(tmp_path):
    assert not ivcornerfit.avx2_machine(tmp_path / "none")
    (tmp_path / "garbled").write_text("no flags here\n")
    assert not ivcornerfit.avx2_machine(tmp_path / "garbled")


@pytest.mark.parametrize("dispatched", [["X86_V3", "X86_V4"], ["X86_V4", "X86_V3"],
                                        ["AVX512_SKX"], ["X86_V3", "AVX512_ICL"]])
def test_avx512_dispatch_is_refused(dispatched):
    with pytest.raises(BuildEnvironmentError, match="kernels although NPY_DISABLE_CPU_FEATURES"):
        environment.check_kernels(dispatched)


@pytest.mark.parametrize("dispatched", [[], ["X86_V3"], ["AVX2", "FMA3"]])
def test_avx2_dispatch_stands(dispatched):
    environment.check_kernels(dispatched)


def test_numeric_libraries_are_the_constrained_releases():
    """The recorded cases and committed samples hold only for the numpy and
    scipy releases that they were made with."""
    pinned = dict(line.split("==") for line in
                  (Path(__file__).parents[1] / "constraints.txt").read_text().split()
                  if "==" in line)
    running = {"numpy": numpy.__version__, "scipy": scipy.__version__}
    assert running == pinned


def test_blas_names_the_core_and_the_dispatch():
    described = environment.blas()
    assert "; OpenBLAS core " in described and "; numpy dispatch " in described


# ----------------------------------------------------------------------------
# Read-back
# ----------------------------------------------------------------------------

def without(key):
    return {name: value for name, value in HOME.items() if name != key}


@pytest.mark.parametrize("record, message", [
    ({"cell": INVERTER_1}, "no environment field"),
    ({"environment": None}, "not a table"),
    ({"environment": "ngspice-45"}, "not a table"),
    ({"environment": without("processor")}, "lacks processor"),
    ({"environment": without("ngspice")}, "lacks ngspice"),
    ({"environment": {**HOME, "scipy": ""}}, "scipy is empty"),
    ({"environment": {**HOME, "processor": "  "}}, "processor is empty"),
    ({"environment": {**HOME, "numpy": 2.4}}, "numpy is 2.4, not a string"),
    ({"environment": {**HOME, "ngspice": None}}, "ngspice is None, not a string"),
], ids=["missing", "null", "text", "no processor", "no ngspice", "empty", "blank", "number",
        "null value"])
def test_reader_refuses(record, message):
    with pytest.raises(BuildEnvironmentError, match=message):
        environment.read(record)


# ----------------------------------------------------------------------------
# Side report
# ----------------------------------------------------------------------------

def fit_record(name, built):
    written = recorded.load(WRITTEN)["cells"][name]
    record = {"cell": name, "corner": CORNER, **written}
    record.update(counts={"sessions": 1, "simulated": 36, "attempts": 36, "warnings": 0},
                  wall_seconds=30.0)
    if built is not None:
        record["environment"] = dict(built)
    slews, loads = (written["arcs"][0]["tables"]["cell_rise"][index]
                    for index in ("index_1", "index_2"))
    for arc, cell_arc in zip(record["arcs"], cells.load()[name].arcs):
        arc["related_pin"], arc["output_pin"] = cell_arc.related_pin, cell_arc.output_pin
        arc["training"] = [list(node) for node in sampler.initial_points(slews, loads)]
        arc["stage_depth"] = 1
        arc["interpolation_axis_share"] = [0.05, 0.04]
        arc["figures"] = {kind: {"correction_cap_share": 0.1} for kind in holdout.TABLE_KINDS}
    return record


def failed_record(name, built):
    record = fit_record(name, built)
    record["arcs"] = []
    record["fit_failed"] = {"arc": "A->X", "reason": "cell_rise: not finite"}
    return record


def audit_of(fit):
    """An audit at the last node of every arc, inside the bound."""
    if "fit_failed" in fit:
        record = holdout.fit_failure_verdict(fit["cell"], CORNER, fit["fit_failed"])
        return {**record, "wall_seconds": 0.0, "points_per_arc": {}}
    arcs, per_arc = [], {}
    for arc in fit["arcs"]:
        written = {kind: tables.Table(table["index_1"], table["index_2"], table["values"])
                   for kind, table in arc["tables"].items()}
        first = written["cell_rise"]
        point = ("audit point", float(first.index_1[-1]), float(first.index_2[-1]))
        measured = {kind: float(table.values[-1, -1]) for kind, table in written.items()}
        name = f"{arc['related_pin']}->{arc['output_pin']}"
        arcs.append(holdout.judge_arc(name, written, [point], [measured]))
        per_arc[name] = 1
    record = holdout.cell_verdict(fit["cell"], CORNER, arcs)
    record.update(counts={"sessions": 1, "simulated": 1, "attempts": 1, "warnings": 0},
                  wall_seconds=2.0, points_per_arc=per_arc)
    return record


def report(fits, corner=CORNER):
    verdicts = {name: {"audit": audit_of(fit)} for name, fit in fits.items()}
    return sidereport.markdown(corner, fits, verdicts, [], HAND, "test")


def environment_rows(text):
    assert text.count("## 6 Build environment") == 1
    section = text.split("## 6 Build environment")[1]
    rows = [line for line in section.splitlines() if line.startswith("| ")]
    assert rows[0] == "| ngspice | numpy | scipy | BLAS | processor | cells |"
    return rows[1:]


def test_two_environments_give_two_rows():
    fits = {INVERTER_1: fit_record(INVERTER_1, HOME),
            INVERTER_4: fit_record(INVERTER_4, OTHER),
            ISOBUF: fit_record(ISOBUF, HOME)}
    home, other = environment_rows(report(fits))
    assert home == ("| 45 | 2.4.6 | 1.17.1 | numpy scipy-openblas 0.3.31.188.0; scipy scipy-openblas 0.3.30 | AMD EPYC "
                    "| lpflow_clkinvkapwr_1, lpflow_isobufsrc_2 |")
    assert other == ("| 44.2 | 2.4.6 | 1.17.1 | numpy scipy-openblas 0.3.31.188.0; scipy scipy-openblas 0.3.30 "
                     "| Intel(R) Xeon(R) Gold 6248R CPU @ 3.00GHz | lpflow_clkinvkapwr_4 |")


def test_shared_environment_gives_one_row():
    fits = {INVERTER_1: fit_record(INVERTER_1, HOME), INVERTER_4: fit_record(INVERTER_4, HOME)}
    text = report(fits)
    assert environment_rows(text) == ["| 45 | 2.4.6 | 1.17.1 | numpy scipy-openblas 0.3.31.188.0; scipy scipy-openblas 0.3.30 | AMD EPYC "
                                      "| lpflow_clkinvkapwr_1, lpflow_clkinvkapwr_4 |"]
    assert text.index("## 5 Pin capacitance") < text.index("## 6 Build environment")


def test_failed_fit_keeps_its_environment():
    fits = {INVERTER_1: fit_record(INVERTER_1, HOME), ISOBUF: failed_record(ISOBUF, OTHER)}
    rows = environment_rows(report(fits))
    assert len(rows) == 2 and rows[1].endswith("| lpflow_isobufsrc_2 |")


@pytest.mark.parametrize("broken", [None, {**HOME, "numpy": ""}], ids=["missing", "empty"])
@pytest.mark.parametrize("record", [fit_record, failed_record], ids=["fitted", "failed"])
def test_record_without_environment_stops_the_report(broken, record):
    fits = {INVERTER_1: fit_record(INVERTER_1, HOME), ISOBUF: record(ISOBUF, HOME)}
    if broken is None:
        del fits[ISOBUF]["environment"]
    else:
        fits[ISOBUF]["environment"] = broken
    with pytest.raises(FlowError, match=f"fit record of {ISOBUF} at {CORNER} .* must be "
                                        "characterised again"):
        report(fits)


# the temperature flag at each edge of -40 to 125 C and one degree past it
@pytest.mark.parametrize("name, flagged", [
    ("ss_n40C_1v60", False),
    ("ss_n41C_1v60", True),
    ("ff_125C_1v95", False),
    ("ff_126C_1v95", True),
])
def test_side_report_names_the_temperature_flag(name, flagged):
    text = report({INVERTER_1: fit_record(INVERTER_1, HOME)}, name)
    head = text.split("## 1 ")[0]
    ending = "are an extrapolation." if flagged else "are not an extrapolation."
    assert head.count(f"Corner {name} temperature") == 1
    assert ending in head
