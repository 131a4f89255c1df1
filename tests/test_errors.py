import io
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from ciwirefit.cells import pathcell_library, pathcells
from ciwirefit.kits import kit
from ciwirefit.line import model
from ciwirefit.run import folders
from ciwirefit.sta import sides

CASES = Path(__file__).parent / "cases"
FIXTURES = Path(__file__).parent / "fixtures"
MUX = "sky130_fd_sc_hd__mux2_1"
MODEL = ["model", "--layer", "met5", "--length", "700", "--width", "2"]
SPEF = ["spef", "--layer", "met5", "--length", "700", "--width", "2", "--driver", "sky130_fd_sc_hd__buf_8:X",
        "--load", "sky130_fd_sc_hd__mux2_1:A0"]

# a report of a build with no fits or benches, whose run log the script writes first
STAND_IN_REPORT = """
import sys
import numpy as np
from ciwirefit import cli, report
from ciwirefit.run import folders

errors = {"y1": np.full(5, 1e-3), "y2": np.full(5, 1e-2)}
if sys.argv[1] == "plot":
    report.fit_section = lambda layer, corner, plots, folder: report.plot_errors(
        {"line": {"error": errors}}, layer, corner, folder) or []
else:
    report.fit_section = lambda layer, corner, plots, folder: []
report.forms_section = lambda layer, corner: []
report.capacitance_section = lambda layer, corner: []
report.benchmark_section = lambda: []
report.timing_section = lambda corners: ([], [], [])
folders.begin_run("tests/test_errors.py", 1)
sys.exit(cli.main(["report", "--output", sys.argv[2]]))
"""


def environment(tmp_path, home=None):
    """The shell of a user who runs a command by hand: none of tools/setup.sh's cache settings."""
    found = {key: value for key, value in os.environ.items()
             if key != "MPLCONFIGDIR" and not key.startswith(("XDG_", "CIWIREFIT_"))}
    found["CIWIREFIT_BUILD"] = str(tmp_path / "build")
    if home is not None:
        found["HOME"] = str(home)
    return found


def shell(tmp_path, *arguments, stdout=subprocess.PIPE, home=None):
    return subprocess.run([sys.executable, *arguments], stdout=stdout, stderr=subprocess.PIPE, text=True,
                          env=environment(tmp_path, home), cwd=kit.ROOT, timeout=600)


def one_line(result):
    assert result.returncode != 0, result.stderr
    assert "Traceback" not in result.stderr, result.stderr
    lines = result.stderr.strip().splitlines()
    assert len(lines) == 1, result.stderr
    return lines[0]


@pytest.fixture
def blocked(tmp_path):
    """Outputs that cannot be written: a folder, a path under a file and a full device."""
    (tmp_path / "folder").mkdir()
    (tmp_path / "file").write_text("in the way\n")
    return {"folder": tmp_path / "folder", "file": tmp_path / "file", "under a file": tmp_path / "file" / "out",
            "full": Path("/dev/full")}


# path-cell sessions

@pytest.mark.parametrize("count", ["1", "2"])
def test_missing_netlists_end_in_one_line(tmp_path, count):
    folder = tmp_path / "none"
    result = shell(tmp_path, "-m", "ciwirefit.pathcells", "build", "--corners", "tt", "--netlists", str(folder),
                   "--out", str(tmp_path / "lib"), "--jobs", count)
    line = one_line(result)
    assert line.startswith("pathcells build: path-cell sessions stopped at the first failure, sky130_fd_sc_hd__")
    assert " at tt: netlist of sky130_fd_sc_hd__" in line
    assert f"missing: {folder}/sky130_fd_sc_hd__" in line


def test_truncated_netlist_names_the_session_and_its_log(tmp_path):
    netlists = tmp_path / "netlists"
    netlists.mkdir()
    lines = (FIXTURES / f"{MUX}.spice").read_text().splitlines(keepends=True)
    (netlists / f"{MUX}.spice").write_text("".join(lines[:len(lines) // 2]))
    out = tmp_path / "lib"
    result = shell(tmp_path, "-m", "ciwirefit.pathcells", "build", "--corners", "tt", "--cells", MUX,
                   "--netlists", str(netlists), "--out", str(out))
    line = one_line(result)
    log = out / "tt" / MUX / f"{MUX}_tt.0.log"
    assert line.startswith(f"pathcells build: path-cell sessions stopped at the first failure, {MUX} at tt: "
                           "ngspice failed on ")
    assert line.endswith(f"; log in {log}")
    assert log.is_file()
    assert not pathcell_library.library_path(out, "tt").exists()


def test_a_subset_of_cells_is_never_installed(tmp_path):
    result = shell(tmp_path, "-m", "ciwirefit.pathcells", "build", "--cells", MUX, "--install")
    assert result.returncode == 2
    assert "Traceback" not in result.stderr
    assert result.stderr.strip().splitlines()[-1].endswith("--install takes the library of every path cell, "
                                                           "so --cells must be left out")


def test_grid_of_an_unknown_cell_is_one_line(tmp_path):
    out = tmp_path / "grid"
    result = shell(tmp_path, "-m", "ciwirefit.pathcells", "grid", "--cells", "sky130_fd_sc_hd__nocell",
                   "--corners", "tt", "--out", str(out))
    assert one_line(result).startswith("pathcells grid: no path cell 'sky130_fd_sc_hd__nocell'; known: ")
    assert not out.exists()


# side states on a garbled Liberty

def garbled(tmp_path, old, new):
    text = (CASES / "pathcells" / "sides.lib").read_text()
    assert text.count(old) == 1
    path = tmp_path / "lib" / "tt" / "pathcells_tt.lib"
    path.parent.mkdir(parents=True)
    path.write_text(text.replace(old, new))
    return path


def test_sides_on_a_garbled_index_is_one_line(tmp_path):
    path = garbled(tmp_path, 'index_1 ("0.01, 0.06");', 'index_1 ("0.01, 0.0x6");')
    result = shell(tmp_path, "-m", "ciwirefit.pathcells", "sides", "--corners", "tt", "--out", str(tmp_path / "lib"))
    assert one_line(result) == (f"pathcells sides: {path}: index_1 of lu_table_template (delay_mux2_1) is not a "
                                "list of numbers")


@pytest.mark.parametrize("old, new, message", [
    ('values ("0.201, 0.202", "0.203, 0.204");', 'values ("0.201, 0.202", "0.203, O.204");',
     "values of cell_fall (delay_mux2_1) is not a list of numbers"),
    ('values ("0.201, 0.202", "0.203, 0.204");', 'values ("0.201, 0.202", "0.203");',
     "values of cell_fall (delay_mux2_1) is not a list of numbers"),
    ('index_2 ("0.001, 0.002");', 'index_2 ("");', "index_2 of lu_table_template (delay_mux2_1) is not a list"),
    ('cell_fall (delay_mux2_1) {\n                    values ("0.201',
     'cell_fall (delay_nomux) {\n                    values ("0.201',
     "pin X with when !A0&A1 has no cell_fall table on a known template"),
])
def test_garbled_side_tables_are_refused(tmp_path, old, new, message):
    path = garbled(tmp_path, old, new)
    with pytest.raises(pathcells.PathcellError, match=f"^{re.escape(str(path))}: .*{re.escape(message)}"):
        sides.read_side_groups(path)


# outputs that cannot be written

@pytest.mark.parametrize("case", ["file", "under a file", "full"])
@pytest.mark.parametrize("command, inner", [
    (["-m", "ciwirefit.pathcells", "build", "--corners", "tt", "--netlists", str(FIXTURES)], "tt"),
    (["-m", "ciwirefit.padlib", "build", "--corners", "tt"], "gpiov2_headers"),
    (["-m", "ciwirefit.mapping", "--corners", "tt"], "tt"),
])
def test_an_output_folder_that_cannot_be_made(tmp_path, blocked, command, case, inner):
    out = blocked[case]
    line = one_line(shell(tmp_path, *command, "--out", str(out)))
    assert line.endswith(f": cannot make the folder {out / inner}: Not a directory")


REPORT_CAUSES = {"folder": "cannot write {path}: it is a folder",
                 "under a file": "cannot make the folder {parent}: it exists and is not a folder",
                 "full": "cannot write {path}: it is not a regular file"}


@pytest.mark.parametrize("case", ["folder", "under a file", "full"])
def test_a_report_that_cannot_be_written(tmp_path, blocked, case):
    path = blocked[case]
    result = shell(tmp_path, "-c", STAND_IN_REPORT, "sections", str(path))
    assert one_line(result) == "ciwirefit report: " + REPORT_CAUSES[case].format(path=path, parent=path.parent)
    assert result.stdout == ""


def test_the_stand_in_report_is_written(tmp_path):
    path = tmp_path / "out" / "report.md"
    result = shell(tmp_path, "-c", STAND_IN_REPORT, "sections", str(path))
    assert result.returncode == 0, result.stderr
    assert result.stdout == f"{path}\n"
    assert path.read_text().startswith("# ciwirefit report\n")


@pytest.mark.parametrize("arguments", [MODEL, SPEF])
def test_standard_output_on_a_full_device(tmp_path, arguments):
    with open("/dev/full", "w") as full:
        result = shell(tmp_path, "-m", "ciwirefit", *arguments, stdout=full)
    assert one_line(result) == f"ciwirefit {arguments[0]}: cannot write standard output: No space left on device"
    assert result.returncode == 1


class FailingOutput(io.StringIO):
    def __init__(self, failing):
        super().__init__()
        self.failing = failing

    def write(self, text):
        if self.failing == "write":
            raise BrokenPipeError(32, "Broken pipe")
        return super().write(text)

    def flush(self):
        if self.failing == "flush":
            raise OSError(28, "No space left on device")


@pytest.mark.parametrize("failing, cause", [("write", "Broken pipe"), ("flush", "No space left on device")])
def test_write_out_fails_on_the_write_or_the_flush(monkeypatch, failing, cause):
    monkeypatch.setattr(sys, "stdout", FailingOutput(failing))
    with pytest.raises(folders.OutputError, match=f"^cannot write standard output: {cause}$"):
        folders.write_out("text\n")


def test_write_out_to_a_file(tmp_path, blocked):
    assert folders.write_out("text\n", tmp_path / "out.txt").read_text() == "text\n"
    with pytest.raises(folders.OutputError, match=f"^cannot write {blocked['folder']}: Is a directory$"):
        folders.write_out("text\n", blocked["folder"])
    with pytest.raises(folders.OutputError, match=f"^cannot write {blocked['under a file']}: Not a directory$"):
        folders.write_out("text\n", blocked["under a file"])
    with pytest.raises(folders.OutputError, match="^cannot write /dev/full: No space left on device$"):
        folders.write_out("text\n", blocked["full"])
    assert blocked["file"].read_text() == "in the way\n"


def test_make_folder(tmp_path, blocked):
    assert folders.make_folder(tmp_path / "a" / "b").is_dir()
    assert folders.make_folder(blocked["folder"]) == blocked["folder"]
    with pytest.raises(folders.OutputError, match="it exists and is not a folder"):
        folders.make_folder(blocked["file"])
    with pytest.raises(folders.OutputError, match="Not a directory"):
        folders.make_folder(blocked["under a file"] / "deeper")


# lengths in messages

def test_a_huge_length_is_printed_with_an_exponent(tmp_path):
    result = shell(tmp_path, "-m", "ciwirefit", "model", "--layer", "met5", "--length", "1e308", "--width", "2")
    assert one_line(result) == ("ciwirefit model: length 1e+308 um needs 1.25e+305 pieces of 800 um, more than the "
                                "41 (32800 um) that a die can hold")
    assert result.stdout == ""


def test_a_huge_width_is_printed_with_an_exponent(tmp_path):
    result = shell(tmp_path, "-m", "ciwirefit", "model", "--layer", "met5", "--length", "700", "--width", "1e308")
    line = one_line(result)
    assert line.startswith("ciwirefit model: met5 700 x 1e+308 um at tt: Rs = ") and "is not positive" in line
    assert "RuntimeWarning" not in result.stderr and result.stdout == ""


@pytest.mark.parametrize("value, text", [(33000.0, "33000"), (1234.565, "1234.565"), (999999999999.995,
                                          "999999999999.995"), (1e12, "1e+12"), (1e308, "1e+308"), (42, "42"),
                                         (125000000000000002152008074592056853603885978126654872791111502, "1.25e+62")])
def test_readable_keeps_the_exact_text_below_the_limit(value, text):
    assert model.readable(value) == text


def test_an_ordinary_length_past_the_pieces_keeps_its_text():
    with pytest.raises(model.EmitError) as caught:
        model.pieces(33000.0)
    assert str(caught.value) == ("length 33000 um needs 42 pieces of 800 um, more than the 41 (32800 um) that a die "
                                 "can hold")


# HOME

def test_report_pictures_leave_home_alone(tmp_path):
    home = tmp_path / "home"
    home.mkdir()
    path = tmp_path / "out" / "report.md"
    result = shell(tmp_path, "-c", STAND_IN_REPORT, "plot", str(path), home=home)
    assert result.returncode == 0, result.stderr
    assert (path.parent / "yfit_met5_tt.png").is_file()
    assert list(home.iterdir()) == []
    assert (kit.ROOT / "build" / "cache" / "matplotlib").is_dir()


def test_mapping_leaves_home_alone(tmp_path):
    home = tmp_path / "home"
    home.mkdir()
    libraries = tmp_path / "lib"
    (libraries / "tt").mkdir(parents=True)
    shutil.copyfile(pathcell_library.sample_path(), libraries / "tt" / "pathcells_tt.lib")
    result = shell(tmp_path, "-m", "ciwirefit.mapping", "--corners", "tt", "--libraries", str(libraries),
                   "--out", str(tmp_path / "mapping"), home=home)
    assert result.returncode == 0, result.stderr
    assert (tmp_path / "mapping" / "summary.json").is_file()
    assert list(home.iterdir()) == []
    assert (kit.ROOT / "build" / "state" / "yosys" / "history").is_file()


# the pad's netlist command

@pytest.mark.parametrize("case", ["device", "under_a_file"])
def test_gpiov2_folder_that_cannot_be_made(tmp_path, case):
    blocker = tmp_path / "file"
    blocker.write_text("x\n")
    folder = {"device": "/dev/full", "under_a_file": str(blocker / "sub")}[case]
    line = one_line(shell(tmp_path, "-m", "ciwirefit.gpiov2", "build", "--folder", folder))
    assert line.startswith(f"python3 -m ciwirefit.gpiov2: {folder}: ")


def test_gpiov2_unknown_corner_is_one_line(tmp_path):
    line = one_line(shell(tmp_path, "-m", "ciwirefit.gpiov2", "check", "nocorner"))
    assert line == "python3 -m ciwirefit.gpiov2: corner 'nocorner' is not in the corner table (tt, ss, ff)"
