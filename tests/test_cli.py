import contextlib
import io
import os
import subprocess
import sys
import types

import pytest

from ciwirefit import cli, options
from ciwirefit.bench import deck, timing
from ciwirefit.kits import kit
from ciwirefit.line import geometry, linesets, pipeline
from ciwirefit.run import folders, jobs
from ciwirefit.run.jobs import Job


def ciwirefit(*arguments):
    """The command run in this process, as python -m ciwirefit runs it: exit code, standard output and error."""
    out, err = io.StringIO(), io.StringIO()
    with contextlib.redirect_stdout(out), contextlib.redirect_stderr(err):
        try:
            code = cli.main(list(arguments))
        except SystemExit as end:
            code = end.code
    return types.SimpleNamespace(returncode=code, stdout=out.getvalue(), stderr=err.getvalue())


def last_line(result):
    lines = result.stderr.strip().splitlines()
    assert lines, result.stdout
    assert "Traceback" not in result.stderr, result.stderr
    return lines[-1]


# unknown names end in one line

@pytest.mark.parametrize("arguments, named", [
    (["time", "--driver", "sky130_fd_sc_hd__inv_1"], "'sky130_fd_sc_hd__inv_1'; known: sky130_fd_sc_hd__buf_8"),
    (["time", "--driver", "sky130_fd_sc_hd__buf_8", "--layers", "met2"], "invalid choice: 'met2'"),
    (["time", "--driver", "sky130_fd_sc_hd__buf_8", "--corner", "TT"], "corner 'TT' is not in the corner table (tt, ss, ff)"),
    (["model", "--layer", "met5", "--length", "700", "--width", "2", "--corner", "../x"],
     "corner '../x' is not in the corner table (tt, ss, ff)"),
    (["model", "--layer", "met5", "--length", "700", "--width", "2", "--corner", "TT"], "corner 'TT'"),
    (["model", "--layer", "met5", "--length", "700", "--width", "2", "--corner", "xx"], "corner 'xx'"),
    (["report", "--corners", "tt", "xx"], "corner 'xx' is not in the corner table (tt, ss, ff)"),
    (["compare", "--corners", "xx"], "corner 'xx' is not in the corner table (tt, ss, ff)"),
    (["compare", "--layers", "met2"], "invalid choice: 'met2'"),
    (["run", "--corners", "xx"], "corner 'xx'"),
])
def test_unknown_name_is_one_line(arguments, named):
    result = ciwirefit(*arguments)
    assert result.returncode == 2
    assert named in last_line(result)


def test_unknown_driver_from_the_shell():
    result = subprocess.run([sys.executable, "-m", "ciwirefit", "time", "--driver", "sky130_fd_sc_hd__inv_1"],
                            capture_output=True, text=True, timeout=120)
    assert result.returncode == 2
    assert "'sky130_fd_sc_hd__inv_1'; known: sky130_fd_sc_hd__buf_8" in last_line(result)


def test_missing_build_from_the_shell(tmp_path):
    result = subprocess.run([sys.executable, "-m", "ciwirefit", "run", "--from", "deembed"], capture_output=True,
                            text=True, timeout=120, env=dict(os.environ, CIWIREFIT_BUILD=str(tmp_path)))
    assert result.returncode == 1
    assert len(result.stderr.strip().splitlines()) == 1, result.stderr
    assert "deembed: 40 of 40 inputs are missing" in last_line(result)


def test_bench_refuses_unknown_driver_and_layer():
    with pytest.raises(deck.TimingError, match="no driver 'sky130_fd_sc_hd__inv_1'"):
        timing.bench("sky130_fd_sc_hd__inv_1", ["met5"], "ci", setup=None)
    with pytest.raises(deck.TimingError, match="unknown layer met2"):
        timing.bench("sky130_fd_sc_hd__buf_8", ["met5", "met2"], "ci", setup=None)


def test_corner_from_the_table_reaches_no_file(tmp_path, monkeypatch):
    from ciwirefit.line import model
    monkeypatch.setenv("CIWIREFIT_BUILD", str(tmp_path))
    with pytest.raises(model.EmitError, match=r"corner '\.\./x' is not in the corner table \(tt, ss, ff\)"):
        model.Model.read("met5", "../x")


# stages on a folder with no build

@pytest.mark.parametrize("arguments, stage", [
    (["fit"], "fit"),
    (["run", "--from", "deembed"], "deembed"),
    (["scale", "--layers", "met4"], "scale"),
    (["densify"], "densify"),
])
def test_stage_without_a_build_is_one_line(tmp_path, monkeypatch, arguments, stage):
    monkeypatch.setenv("CIWIREFIT_BUILD", str(tmp_path / "build"))
    result = ciwirefit(*arguments)
    assert result.returncode == 1
    assert len(result.stderr.strip().splitlines()) == 1, result.stderr
    assert last_line(result).startswith(f"ciwirefit {arguments[0]}: {stage}: ")
    assert "inputs are missing" in last_line(result)


def test_inputs_one_short(tmp_path, monkeypatch):
    monkeypatch.setenv("CIWIREFIT_BUILD", str(tmp_path))
    plan = pipeline.selection(["met5"], ["tt"], "none")
    needed = [path for corner, layer, training, held, long in plan
              for path in pipeline.stage_inputs("deembed", corner, layer, training, held, long)]
    assert len(needed) == 40
    for path in needed:
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_bytes(b"")
    pipeline.check_inputs("deembed", plan)
    needed[-1].unlink()
    with pytest.raises(pipeline.PipelineError, match=f"1 of 40 inputs are missing .* the first {needed[-1]}"):
        pipeline.check_inputs("deembed", plan)
    pipeline.check_inputs("draw", plan)


def test_every_stage_names_its_inputs(tmp_path, monkeypatch):
    monkeypatch.setenv("CIWIREFIT_BUILD", str(tmp_path))
    (corner, layer, training, held, long), = pipeline.selection(["met4"], ["ss"], "ci")
    assert len(long) == 4
    for stage in pipeline.STAGES[1:]:
        paths = pipeline.stage_inputs(stage, corner, layer, training, held, long)
        assert paths and all(str(path).startswith(str(folders.build_root())) for path in paths)
    # a long line is drawn and extracted as its bare line only
    for stage, name in (("extract", "bare.gds"), ("densify", "extract/bare.json")):
        paths = pipeline.stage_inputs(stage, corner, layer, training, held, long)
        assert all(folders.line_dir(corner, line) / name in paths for line in long)
        assert not any(str(folders.line_dir(corner, long[0]) / "test") in str(path) for path in paths)
    with pytest.raises(pipeline.PipelineError, match="unknown stage 'time'"):
        pipeline.stage_inputs("time", corner, layer, training, held)


# worker errors

def fails_plainly():
    raise kit.KitError("kit file missing: nokit/libs.tech")


def fails_inside():
    return {}["missing"]


def test_project_error_in_a_worker_is_one_line():
    with pytest.raises(jobs.JobError) as caught:
        jobs.run([Job("first", fails_plainly), Job("second", fails_plainly)], count=1)
    text = str(caught.value)
    assert text.splitlines() == ["2 of 2 jobs failed:", "first: kit file missing: nokit/libs.tech",
                                 "second: kit file missing: nokit/libs.tech"]


def test_other_error_in_a_worker_keeps_its_traceback():
    with pytest.raises(jobs.JobError, match=r"(?s)only:\nTraceback.*KeyError: 'missing'"):
        jobs.run([Job("only", fails_inside)], count=1)


def test_geometry_sets_of_every_layer():
    for layer in kit.LAYERS:
        assert linesets.heldout_set(layer, "ci")


# a designer's line list

LISTS = kit.ROOT / "tests" / "cases" / "lines"
MIXED = str(LISTS / "mixed.txt")
BUF_8 = "sky130_fd_sc_hd__buf_8"


def test_a_line_list_brings_its_own_layers():
    arguments = options.run_arguments(["--lines", MIXED])
    assert arguments.layers == ["met4", "met5"] and arguments.chosen.name == "mixed"
    arguments = options.run_arguments(["--lines", str(LISTS / "met4_pair.txt"), "--layers", "met4", "met5"])
    assert arguments.layers == ["met4", "met5"]
    assert options.run_arguments([]).layers == ["met5"] and options.run_arguments([]).chosen == "ci"
    time = options.parser().parse_args(["time", "--driver", BUF_8, "--lines", MIXED, "--long"])
    assert options.chosen_set(time, "long")[0] == ["met5", "met4"]
    assert options.chosen_set(time, "heldout")[0] == ["met4"]


@pytest.mark.parametrize("arguments, message", [
    (["run", "--lines", str(LISTS / "refused" / "layer.txt")], "layer.txt:1: unknown layer 'met2'"),
    (["run", "--lines", MIXED, "--layers", "met4"], "mixed.txt: it lists met5 lines, which --layers met4 leaves out"),
    (["draw", "--lines", str(LISTS / "absent.txt")], "absent.txt: no such line list"),
    (["time", "--driver", BUF_8, "--lines", MIXED, "--layers", "met5"], "it lists met4 lines, which --layers met5"),
])
def test_a_bad_line_list_ends_in_one_line(tmp_path, monkeypatch, arguments, message):
    monkeypatch.setenv("CIWIREFIT_BUILD", str(tmp_path))
    result = ciwirefit(*arguments)
    assert result.returncode == 1
    assert len(result.stderr.strip().splitlines()) == 1 and message in last_line(result)
    assert last_line(result).startswith(f"ciwirefit {arguments[0]}: ")


def test_a_list_without_long_lines_has_no_long_bench(tmp_path, monkeypatch):
    monkeypatch.setenv("CIWIREFIT_BUILD", str(tmp_path))
    path = tmp_path / "short.txt"
    path.write_text("met4 350 1.2\n")
    result = ciwirefit("time", "--driver", BUF_8, "--lines", str(path), "--long")
    assert result.returncode == 1
    assert "short.txt: no line of it is timed on the long-line benches" in last_line(result)


@pytest.mark.parametrize("command", [["run"], ["draw"], ["time", "--driver", BUF_8]])
def test_heldout_and_lines_do_not_go_together(command):
    result = ciwirefit(*command, "--heldout", "all", "--lines", MIXED)
    assert result.returncode == 2
    assert "argument --lines: not allowed with argument --heldout" in last_line(result)


def test_the_build_of_a_list_holds_the_grid_and_the_listed_lines():
    chosen = linesets.read_lines(MIXED)
    plan = pipeline.selection(["met4", "met5"], ["tt"], chosen)
    (_, _, training4, held4, long4), (_, _, training5, held5, long5) = plan
    assert training4 == geometry.training("met4") and training5 == geometry.training("met5")
    # the training line of the list is built once, on the grid
    assert [line.name for line in held4] == ["met4_l350_w1p2", "met4_l400_w1p2", "met4_l350_w3"]
    assert [line.name for line in long4] == ["met4_l1700_w0p5", "met4_l2300_w0p5", "met4_l2300p005_w0p5"]
    assert (held5, [line.name for line in long5]) == ([], ["met5_l1600_w1p6"])
    assert pipeline.selection(["met5"], ["tt"], "none") == [("tt", "met5", training5, [], [])]


def test_a_built_in_set_on_the_grid_is_refused(monkeypatch):
    monkeypatch.setattr(geometry, "CI_LENGTHS", (150.0, 400.0))
    with pytest.raises(ValueError, match="held-out line met5_l400_w2 lies on the training grid"):
        pipeline.selection(["met5"], ["tt"], "ci")
