# ----------------------------------------------------------------------------
# test_fit_failure.py    a fit that cannot stand leaves its cell out
# ----------------------------------------------------------------------------

import hashlib
import json

import numpy as np
import pytest

# A fixture below is called recorded, so the module takes another name.
import recorded as recorded_cases
from ivcornerfit import cli, flow, stagefit

CORNER = "tt_025C_1v80"
REFERENCE = flow.REFERENCE_CELL
CELL = "sky130_fd_sc_hd__lpflow_clkinvkapwr_4"


def training(cell, name="tt_025C_1v80_training.json"):
    return recorded_cases.load(name)["cells"][cell]


# ----------------------------------------------------------------------------
# Benches that serve recorded runs
# ----------------------------------------------------------------------------

class RecordedArcs:
    """Stands in for ArcBench and serves the runs of a training record."""

    record = None

    def __init__(self, *args, **kwargs):
        self.sessions = self.simulated = self.attempts = self.warnings = 0
        self.runs = {tuple(round(value, 9) for value in point): result
                     for point, result in zip(self.record["points"], self.record["results"])}

    def measure(self, points):
        served = []
        for point in points:
            key = (round(float(point.slew), 9), round(float(point.load), 9))
            if key not in self.runs:
                raise AssertionError(f"no recorded run at {key}")
            served.append(dict(self.runs[key]))
            self.simulated += 1
        return served

    def close(self):
        pass


class RecordedCapacitance:
    value = None

    def __init__(self, *args, **kwargs):
        pass

    def measure(self):
        return self.value


def figures_of(record):
    value = record["c_g_pf"]
    return {"capacitance": value, "rise": value, "fall": value}


def reference_fit(build):
    """The reference inverter's stage record, fitted from its recorded runs."""
    data = training(REFERENCE)
    grid = data["grid"]
    _, stages = stagefit.fit_arc(data["points"], data["results"], np.array(grid["slews_ns"]),
                                 np.array(grid["loads_pf"]), None, data["c_g_pf"])
    record = {"cell": REFERENCE, "corner": CORNER,
              "arcs": [{"stages": {edge: flow.stage_record(stage)
                                   for edge, stage in stages.items()}}]}
    flow.write_json(flow.Paths(build, CORNER, REFERENCE).fit, record)


@pytest.fixture
def recorded(monkeypatch, tmp_path):
    def serve(record, capacitance):
        RecordedArcs.record = record
        RecordedCapacitance.value = capacitance
        monkeypatch.setattr(flow, "ArcBench", RecordedArcs)
        monkeypatch.setattr(flow, "CapacitanceBench", RecordedCapacitance)
        reference_fit(tmp_path)
        return tmp_path
    return serve


def left_out(build, capsys):
    assert cli.main(["characterise", CELL, "--corner", CORNER, "--build", str(build)]) == 0
    fit = flow.read_json(flow.Paths(build, CORNER, CELL).fit, "fit")
    assert "fit_failed" in fit and "tables" not in json.dumps(fit["arcs"])

    common = [CELL, "--corner", CORNER, "--build", str(build)]
    assert cli.main(["audit", *common]) == 0
    assert cli.main(["holdout", *common]) == 0
    paths = flow.Paths(build, CORNER, CELL)
    digest = hashlib.sha256(paths.fit.read_bytes()).hexdigest()
    for record in (paths.audit, paths.holdout):
        verdict = flow.read_json(record, "verdict")
        assert verdict["fit_digest"] == digest and verdict["points_per_arc"] == {}

    # left out by make lib and by make proof alike; a current holdout record
    # judges in make lib too
    for flags, judges in (([], "audit and holdout"), (["--proof"], "audit and holdout")):
        assert cli.main(["liberty", *common, *flags]) == 0
        assert not paths.library.exists()
        lines = paths.status.read_text().splitlines()
        assert lines[0].startswith("left out by audit: ") and "A->Y" in lines[0]
        assert lines[-1] == f"judged by {judges}"
    return fit["fit_failed"]["reason"], capsys.readouterr().out


# ----------------------------------------------------------------------------
# Cases
# ----------------------------------------------------------------------------

def test_unfittable_record_leaves_cell_out(recorded, capsys):
    record = training(CELL, "unfittable_training.json")
    build = recorded(record, figures_of(record))
    reason, output = left_out(build, capsys)
    assert "not finite" in reason
    assert "left out" in output


def test_fit_stopped_short_of_its_points_leaves_cell_out(recorded, capsys, monkeypatch):
    record = training(CELL)
    build = recorded(record, figures_of(record))
    monkeypatch.setattr(stagefit, "MAX_EVALUATIONS", 1)
    reason, _ = left_out(build, capsys)
    assert "did not converge" in reason and "stopped after 1 evaluations" in reason
    fit = flow.read_json(flow.Paths(build, CORNER, CELL).fit, "fit")
    assert len(fit["fit_failed"]["training_points"]) == 12
    assert len(fit["fit_failed"]["training_results"]) == 12


def test_same_record_fits_with_the_product_count(recorded, capsys):
    record = training(CELL)
    build = recorded(record, figures_of(record))
    assert cli.main(["characterise", CELL, "--corner", CORNER, "--build", str(build)]) == 0
    fit = flow.read_json(flow.Paths(build, CORNER, CELL).fit, "fit")
    assert "fit_failed" not in fit and len(fit["arcs"]) == 1


def test_failed_reference_stops_other_cells(recorded, capsys):
    record = training(CELL)
    build = recorded(record, figures_of(record))
    flow.write_json(flow.Paths(build, CORNER, REFERENCE).fit,
                    {"cell": REFERENCE, "arcs": [],
                     "fit_failed": {"arc": "A->Y", "reason": "cell_fall: no convergence"}})
    assert cli.main(["characterise", CELL, "--corner", CORNER, "--build", str(build)]) == 2
    assert "reference inverter's fit" in capsys.readouterr().err


def test_fit_failure_record_without_reason_fails(recorded, capsys):
    record = training(CELL)
    build = recorded(record, figures_of(record))
    paths = flow.Paths(build, CORNER, CELL)
    flow.write_json(paths.fit, {"cell": CELL, "arcs": [], "fit_failed": {"arc": "A->Y"}})
    for judge in ("audit", "holdout"):
        assert cli.main([judge, CELL, "--corner", CORNER, "--build", str(build)]) == 2
        assert "no reason" in capsys.readouterr().err


# ----------------------------------------------------------------------------
# A reference inverter whose fit converged but missed a training point
# ----------------------------------------------------------------------------

def reference_missed(build, change=None):
    """The reference inverter's record as characterise writes it when its
    fits converged and one missed a training point: left out, with its
    stage parameters. change edits the falling stage."""
    record = flow.read_json(flow.Paths(build, CORNER, REFERENCE).fit, "fit")
    stages = record["arcs"][0]["stages"]
    if change:
        stages["fall"].update(change)
    record = {"cell": REFERENCE, "corner": CORNER, "arcs": [],
              "fit_failed": {"arc": "A->Y", "reason": "cell_rise: the fit misses its training "
                             "point at 0.650743 ns, 0.0005 pF by 0.52 of the bound, past 0.5",
                             "converged": {"stages": stages, "figures": {}}}}
    flow.write_json(flow.Paths(build, CORNER, REFERENCE).fit, record)
    return stages


def test_reference_training_miss_leaves_only_itself_out(recorded, capsys):
    record = training(CELL)
    build = recorded(record, figures_of(record))
    stages = reference_missed(build)
    assert cli.main(["characterise", CELL, "--corner", CORNER, "--build", str(build)]) == 0
    fit = flow.read_json(flow.Paths(build, CORNER, CELL).fit, "fit")
    assert "fit_failed" not in fit
    for edge in ("rise", "fall"):
        assert fit["arcs"][0]["stages"][edge]["tau_ns"] == stages[edge]["tau_ns"]
        assert fit["arcs"][0]["stages"][edge]["g"] == stages[edge]["g"]
    assert fit["c_g_pf"] == stages["fall"]["c_g_pf"]

    # the reference itself is left out by its own judges
    common = [REFERENCE, "--corner", CORNER, "--build", str(build)]
    assert cli.main(["audit", *common]) == 0
    verdict = flow.read_json(flow.Paths(build, CORNER, REFERENCE).audit, "audit")
    assert verdict["accepted"] is False and "0.52 of the bound" in verdict["fit_failed"]["reason"]


@pytest.mark.parametrize("change", [{"tau_ns": -0.01}, {"tau_ns": float("inf")}, {"g": 0.0},
                                    {"c_g_pf": float("nan")}, {"theta": None}])
def test_reference_slope_not_finite_and_positive_stops_the_corner(recorded, capsys, change):
    record = training(CELL)
    build = recorded(record, figures_of(record))
    reference_missed(build, change)
    assert cli.main(["characterise", CELL, "--corner", CORNER, "--build", str(build)]) == 2
    error = capsys.readouterr().err
    assert "reference inverter" in error and "fall" in error


def test_reference_record_without_an_arc_is_garbled():
    with pytest.raises(flow.FlowError, match="stage at tt_025C_1v80 is garbled"):
        flow.reference_stages({"cell": REFERENCE, "arcs": []}, CORNER)
