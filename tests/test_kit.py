# ----------------------------------------------------------------------------
# test_kit.py    kit facts read through PDK_ROOT
# ----------------------------------------------------------------------------

import pytest

from ivcornerfit import kit
from ivcornerfit.cli import main

INVERTER = "sky130_fd_sc_hd__lpflow_clkinvkapwr_1"


# -- Shipped corners ----------------------------------------------------------

def test_noise_twin_folded():
    shipped = {corner.name: corner for corner in kit.shipped_corners()}
    twin = shipped["ff_n40C_1v95"]
    assert [path.name for path in twin.files] == ["sky130_fd_sc_hd__ff_n40C_1v95.lib",
                                                  "sky130_fd_sc_hd__ff_n40C_1v95_ccsnoise.lib"]
    assert (twin.process, twin.vdd, twin.temp) == ("ff", 1.95, -40.0)


@pytest.mark.parametrize("name", ["tt_025C_1v80", "ss_100C_1v60", "tt_100C_1v80"])
def test_shipped_corner_refused(name, capsys):
    absent, text = kit.prove_absent(name)
    assert not absent
    assert f"sky130_fd_sc_hd__{name}.lib" in text.split("verdict:")[1]

    assert main(["corners", "--absent", "tt_025C_1v50", name]) != 0
    assert f"shipped as sky130_fd_sc_hd__{name}.lib" in capsys.readouterr().out


@pytest.mark.parametrize("name", ["tt_025C_1v50", "ss_125C_1v60", "tt_100C_1v60"])
def test_absent_corner_proved(name, capsys):
    absent, text = kit.prove_absent(name)
    assert absent
    assert "sky130_fd_sc_hd__ss_100C_1v60.lib" in text
    assert f"{name} is absent" in text

    assert main(["corners", "--absent", name]) == 0


@pytest.mark.parametrize("name", ["tt_25C_1v50", "tt_025C_1v5", "ss_125C_1.60", "nokit_025C_1v80"])
def test_unparsed_corner_refused(name, capsys):
    assert main(["corners", "--absent", "tt_025C_1v50", name]) == 2
    output = capsys.readouterr()
    assert f"corner name {name!r} is not of the form" in output.err
    assert "verdict" not in output.out


def test_missing_kit(tmp_path, capsys):
    root = tmp_path / "nokit"
    with pytest.raises(kit.KitError, match="nokit"):
        kit.kit_root(root)

    assert main(["corners", "--root", str(root)]) == 2
    error = capsys.readouterr().err
    assert error.startswith("error: ") and "nokit" in error


# -- Liberty header and grid --------------------------------------------------

def test_conventions():
    conventions = kit.conventions()
    for edge in ("rise", "fall"):
        assert getattr(conventions, f"input_threshold_pct_{edge}") == 50.0
        assert getattr(conventions, f"output_threshold_pct_{edge}") == 50.0
        assert getattr(conventions, f"slew_lower_threshold_pct_{edge}") == 20.0
        assert getattr(conventions, f"slew_upper_threshold_pct_{edge}") == 80.0
    assert conventions.slew_derate_from_library == 1.0
    assert conventions.time_unit == "1ns"
    assert conventions.capacitive_load_unit == (1.0, "pf")
    assert conventions.time_scale == pytest.approx(1e-9)
    assert conventions.capacitance_scale == pytest.approx(1e-12)


def test_index_grid():
    slews, loads = kit.index_grid(INVERTER)
    assert len(slews) == 7 and slews[0] == 0.01 and slews[-1] == 1.5
    assert len(loads) == 7 and loads[-1] == 0.191355
    with pytest.raises(kit.KitError, match="clkinvkapwr_3"):
        kit.index_grid("sky130_fd_sc_hd__lpflow_clkinvkapwr_3")


# -- Layout and netlist -------------------------------------------------------

def test_area_and_subcircuit():
    assert kit.area(INVERTER) == pytest.approx(3.7536)

    text = kit.subcircuit(INVERTER)
    lines = text.splitlines()
    assert lines[0].startswith(f".subckt {INVERTER} ") and lines[-1] == ".ends"
    assert text.endswith("\n")
    assert len([line for line in lines if line.startswith("X")]) == 3
    assert kit.subcircuit_ports(text) == ["A", "KAPWR", "VGND", "VNB", "VPB", "VPWR", "Y"]


def test_missing_cell():
    missing = "sky130_fd_sc_hd__lpflow_clkinvkapwr_3"
    with pytest.raises(kit.KitError):
        kit.subcircuit(missing)
    with pytest.raises(kit.KitError):
        kit.area(missing)


# -- Model files --------------------------------------------------------------

def test_model_files():
    library = kit.model_library()
    files = kit.model_files("tt")
    assert files[0] == library
    assert len(files) == len(set(files))

    relative = {path.relative_to(library.parent).as_posix()
                for path in files if path.is_relative_to(library.parent)}
    assert {"continuous/models_fet.spice", "corners/tt.spice"} <= relative

    with pytest.raises(kit.KitError, match="no section"):
        kit.model_files("nosection")


def fake_kit(root, library):
    (root / "libs.ref" / "sky130_fd_sc_hd" / "lib").mkdir(parents=True)
    combined = root / "libs.tech" / "combined"
    combined.mkdir(parents=True)
    (combined / "sky130.lib.spice").write_text(library)
    return combined


def test_model_files_nested(tmp_path):
    combined = fake_kit(tmp_path / "fake", ".lib tt\n"
                                           ".include common.spice\n"
                                           ".lib \"sub/other.spice\" core\n"
                                           ".endl tt\n")
    (combined / "sub").mkdir()
    (combined / "common.spice").write_text("* common\n")
    (combined / "sub" / "other.spice").write_text(".lib core\n"
                                                  ".include ../common.spice\n"
                                                  ".include leaf.spice\n"
                                                  ".endl core\n"
                                                  ".lib spare\n"
                                                  ".include gone.spice\n"
                                                  ".endl spare\n")
    (combined / "sub" / "leaf.spice").write_text("* leaf\n")

    files = kit.model_files("tt", root=tmp_path / "fake")
    names = [path.relative_to(combined).as_posix() for path in files]
    assert names == ["sky130.lib.spice", "common.spice", "sub/other.spice", "sub/leaf.spice"]


def test_model_files_garbled(tmp_path):
    combined = fake_kit(tmp_path / "garbled", ".lib tt\n"
                                              ".include present.spice\n"
                                              ".include missing.spice\n"
                                              ".endl tt\n")
    (combined / "present.spice").write_text("* present\n")

    with pytest.raises(kit.KitError, match="missing.spice"):
        kit.model_files("tt", root=tmp_path / "garbled")
