import json
import math
import os
import shlex
import subprocess

import numpy as np
import pytest

from ciwirefit import report, report_cells, report_tables, report_timing
from ciwirefit.kits import kit
from ciwirefit.line import densify, fit, geometry, pipeline
from ciwirefit.run import folders


def exact_rc_line(r_total, c_total, freq):
    omega = 2 * math.pi * freq
    gamma = np.sqrt(1j * omega * r_total * c_total)
    z0 = np.sqrt(r_total / (1j * omega * c_total))
    y11 = 1 / (np.tanh(gamma) * z0)
    y12 = -1 / (np.sinh(gamma) * z0)
    return np.stack([np.stack([y11, y12], -1), np.stack([y12, y11], -1)], -2)


def test_yfit_error_against_a_hand_calculation():
    freq = np.linspace(50e6, 25e9, 201)
    r_total, c_total = 130.0, 130e-15
    y = exact_rc_line(r_total, c_total, freq)
    result = fit.fit_line(freq, y, pins=["Ls", "Lsk", "Rsub"])
    rs, cox = result["elements"]["Rs"], result["elements"]["Cox"]

    # by hand at the top frequency: measured blocks from the Pi back-solution, model blocks 1/Rs and jwCox
    k = 200
    omega = 2 * math.pi * freq[k]
    y11, y12 = y[k, 0, 0], y[k, 0, 1]
    y1 = np.sqrt(2 * y12 * (y12 - y11))
    y1 = -y1 if y1.real < 0 else y1
    y2 = y11 - y12 - y1
    assert result["error"]["y1"][k] == pytest.approx(abs((1 / rs) / y1 - 1), rel=1e-9, abs=0)
    assert result["error"]["y2"][k] == pytest.approx(abs((1j * omega * cox) / y2 - 1), rel=1e-9, abs=0)

    # a two-section lumping of this line leaves about wRC/24 in Y1 at the top
    assert result["error"]["y1"][k] == pytest.approx(omega * r_total * c_total / 24, rel=0.25, abs=0)


def test_histogram_counts_every_point_once():
    values = [0.0, 5e-5, 2e-4, 2e-3, 5e-3, 2e-2, 5e-2, 0.5]
    counts = report.histogram(values)
    assert counts.sum() == len(values)
    assert list(counts) == [2, 1, 1, 1, 1, 1, 1]
    assert len(report.bin_names()) == len(counts)


# where the report goes, and the run it describes

def stub_fits(monkeypatch):
    monkeypatch.setattr(report, "fit_section", lambda layer, corner, plots, folder: [f"fits {layer} {corner}"])
    monkeypatch.setattr(report, "forms_section", lambda layer, corner: [f"forms {layer} {corner}"])
    monkeypatch.setattr(report, "capacitance_section", lambda layer, corner: [f"capacitance {layer} {corner}"])
    monkeypatch.setattr(report, "benchmark_section", lambda: ["benchmark"])


def stub_sections(monkeypatch):
    stub_fits(monkeypatch)
    monkeypatch.setattr(report, "timing_section", lambda corners: (["timing"], [], []))


def test_report_goes_under_build_and_names_it(tmp_path, monkeypatch):
    build = tmp_path / "build"
    monkeypatch.setenv("CIWIREFIT_BUILD", str(build))
    stub_sections(monkeypatch)
    folders.begin_run("tools/check", 2)
    folders.log_step("stage", "draw", 1.25, "2 workers, layers met5")
    folders.log_step("step", "build", 3.0, "python3 -m ciwirefit run --no-report")
    committed = kit.ROOT / "reports" / "report.md"
    before = committed.read_bytes()

    from ciwirefit.cli import main
    assert main(["report", "--layers", "met5", "--corners", "tt"]) == 0
    assert committed.read_bytes() == before
    text = (build / "report.md").read_text()
    assert f"from the build in {build.resolve()}/ at commit" in text
    assert "the run `tools/check`" in text and "with 2 usable cores" in text
    assert "| stage | draw | 1.2 | 2 workers, layers met5 |" in text
    assert "| step | build | 3.0 | python3 -m ciwirefit run --no-report |" in text


def test_report_to_a_named_file(tmp_path, monkeypatch):
    monkeypatch.setenv("CIWIREFIT_BUILD", str(tmp_path / "build"))
    stub_sections(monkeypatch)
    folders.begin_run("tools/main", 1)
    path = report.write(["met5"], ["tt"], path=tmp_path / "out" / "report.md")
    assert path == tmp_path / "out" / "report.md" and path.is_file()
    assert "out/yfit_*.png" in path.read_text()


def test_report_without_a_run_log_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("CIWIREFIT_BUILD", str(tmp_path / "build"))
    stub_sections(monkeypatch)
    with pytest.raises(folders.RunLogError, match="no run log"):
        report.write(["met5"], ["tt"])
    assert not (tmp_path / "build" / "report.md").exists()


@pytest.mark.parametrize("text, message", [
    ("", "first row must name the run"),
    ("step\tbuild\t1.0\tx\n", "first row must name the run"),
    ("run\ttools/check\tnoon\t2\n", "cannot read the run row"),
    ("run\ttools/check\t1766200000\t2\nstep\tbuild\t1.0\n", "cannot read row 2"),
    ("run\ttools/check\t1766200000\t2\nlap\tbuild\t1.0\tx\n", "cannot read row 2"),
    ("run\ttools/check\t1766200000\t2\nstep\tbuild\tlong\tx\n", "row 2 has no time"),
    ("run\ttools/check\t1766200000\t2\nstep\tbuild\tnan\tx\n", "row 2 has no time"),
    ("run\ttools/check\t1766200000\t2\nstep\tbuild\t-1\tx\n", "row 2 has no time"),
])
def test_garbled_run_log(tmp_path, text, message):
    path = tmp_path / "run.tsv"
    path.write_text(text)
    with pytest.raises(folders.RunLogError, match=message):
        folders.read_run_log(path)


def stub_scale(monkeypatch):
    # no fit results in these builds, so the scale stage and the check of its inputs are stubbed
    monkeypatch.setattr(pipeline, "scale_layer", lambda corner, layer, lines, install: None)
    monkeypatch.setattr(pipeline, "check_inputs", lambda stage, plan: None, raising=False)


def test_pipeline_starts_its_own_log_outside_the_tools(tmp_path, monkeypatch):
    monkeypatch.setenv("CIWIREFIT_BUILD", str(tmp_path))
    monkeypatch.delenv("CIWIREFIT_RUN", raising=False)
    (tmp_path / "run.tsv").write_text("run\tolder\t1\t1\nstep\tstale\t9.0\tx\n")
    stub_scale(monkeypatch)
    pipeline.run(["scale"], ["met5"], ["tt"], heldout="none", count=1)
    run = folders.read_run_log()
    assert run["name"].startswith("pipeline.run(")
    assert [(step["kind"], step["name"]) for step in run["steps"]] == [("stage", "scale")]


def test_pipeline_appends_inside_a_tools_run(tmp_path, monkeypatch):
    monkeypatch.setenv("CIWIREFIT_BUILD", str(tmp_path))
    monkeypatch.setenv("CIWIREFIT_RUN", "tools/check")
    folders.begin_run("tools/check", 2)
    stub_scale(monkeypatch)
    pipeline.run(["scale"], ["met5"], ["tt"], heldout="none", count=1)
    run = folders.read_run_log()
    assert run["name"] == "tools/check"
    assert run["steps"][-1]["name"] == "scale" and "1 workers" in run["steps"][-1]["detail"]


def test_step_times_from_the_setup_script(tmp_path):
    # the bash helpers against a known sleep
    script = "source tools/setup.sh; begin_run probe; step nothing true; step nap sleep 0.4"
    environment = dict(os.environ, CIWIREFIT_BUILD=str(tmp_path))
    result = subprocess.run(["bash", "-c", script], cwd=kit.ROOT, env=environment, capture_output=True, text=True,
                            timeout=600)
    assert result.returncode == 0, result.stderr
    run = folders.read_run_log(tmp_path / "run.tsv")
    assert run["name"] == "probe" and run["cores"] == len(os.sched_getaffinity(0))
    names = [step["name"] for step in run["steps"]]
    assert names == ["setup", "nothing", "nap"]
    seconds = {step["name"]: step["seconds"] for step in run["steps"]}
    assert seconds["nothing"] < 0.3
    assert 0.4 <= seconds["nap"] < 1.0
    assert run["steps"][-1]["detail"] == "sleep 0.4"


# tools/main with a stand-in build: its own script and set-up, and a python3 that runs 'ciwirefit run' with
# pipeline.run and the fit sections of the report replaced, so no stage runs

STAND_IN = """
import sys
from ciwirefit import cli, report
from ciwirefit.line import pipeline
from ciwirefit.run import folders


def build(stages, layers, corners, heldout="ci", install=False, count=None, command=None):
    folders.log_step("stage", "scale", 0.5, f"layers {' '.join(layers)}, corners {' '.join(corners)}")


pipeline.run = build
report.fit_section = lambda layer, corner, plots, folder: [f"fits {layer} {corner}"]
report.forms_section = lambda layer, corner: []
report.capacitance_section = lambda layer, corner: []
sys.exit(cli.main(sys.argv[1:]))
"""


@pytest.fixture
def stand_in_clone(tmp_path):
    clone = tmp_path / "clone"
    (clone / "tools").mkdir(parents=True)
    for name in ("main", "setup.sh"):
        (clone / "tools" / name).write_text((kit.ROOT / "tools" / name).read_text())
    (clone / "tools" / "main").chmod(0o755)
    python = kit.ROOT / ".venv" / "bin" / "python"
    assert python.is_file(), "set up the clone with tools/main or tools/check first"
    (tmp_path / "stand_in.py").write_text(STAND_IN)
    commands = {"python": f'exec {python} "$@"\n',
                "python3": f'if [ "$1 $2" = "-m ciwirefit" ]; then\n    shift 2\n'
                           f'    exec {python} {tmp_path / "stand_in.py"} "$@"\nfi\nexec {python} "$@"\n'}
    (clone / ".venv" / "bin").mkdir(parents=True)
    for name, body in commands.items():
        (clone / ".venv" / "bin" / name).write_text("#!/bin/sh\n" + body)
        (clone / ".venv" / "bin" / name).chmod(0o755)
    return clone


def run_main(clone, *arguments):
    environment = {key: value for key, value in os.environ.items() if not key.startswith("CIWIREFIT_")}
    environment["CIWIREFIT_BUILD"] = str(clone / "build")
    return subprocess.run(["tools/main", *arguments], cwd=clone, env=environment, capture_output=True, text=True,
                          timeout=600)


@pytest.mark.parametrize("arguments, selection", [
    ((), "--layers met5 --corners tt"),
    (("--lay", "met4", "met5", "--corn=ss", "--jobs", "1", "--heldout", "none"), "--layers met4 met5 --corners ss"),
])
def test_main_logs_the_build_before_its_report(stand_in_clone, arguments, selection):
    result = run_main(stand_in_clone, *arguments)
    assert result.returncode == 0, result.stderr
    run = folders.read_run_log(stand_in_clone / "build" / "run.tsv")
    assert [(step["kind"], step["name"]) for step in run["steps"]] == \
        [("step", "setup"), ("stage", "scale"), ("step", "build"), ("step", "report")]
    assert run["name"] == " ".join(["tools/main", *arguments])
    build, report_step = run["steps"][2:]
    assert build["detail"] == " ".join(["python3 -m ciwirefit run --no-report", *arguments])
    assert report_step["detail"] == f"python3 -m ciwirefit report {selection}"

    text = (stand_in_clone / "build" / "report.md").read_text()
    layers, corners = selection.removeprefix("--layers ").split(" --corners ")
    assert f"Layers {', '.join(layers.split())}, corners {', '.join(corners.split())}." in text
    stages = text.split("## Stage times")[1]
    assert "| stage | scale | 0.5 |" in stages
    assert f"| step | build | {build['seconds']:.1f} | {build['detail']} |" in stages
    assert "| step | report |" not in stages


def test_main_refuses_a_bad_argument_before_the_run_starts(stand_in_clone):
    result = run_main(stand_in_clone, "--layers", "met9")
    assert result.returncode == 2
    assert "ciwirefit run: error: argument --layers: invalid choice: 'met9'" in result.stderr
    assert not (stand_in_clone / "build" / "run.tsv").exists()


def test_main_takes_the_layers_of_a_line_list(stand_in_clone):
    lines = str(kit.ROOT / "tests" / "cases" / "lines" / "mixed.txt")
    result = run_main(stand_in_clone, "--lines", lines, "--corners", "tt", "ss")
    assert result.returncode == 0, result.stderr
    run = folders.read_run_log(stand_in_clone / "build" / "run.tsv")
    assert run["steps"][1]["detail"] == "layers met4 met5, corners tt ss"
    assert run["steps"][-1]["detail"] == "python3 -m ciwirefit report --layers met4 met5 --corners tt ss"


def test_main_refuses_a_bad_line_list_in_one_line(stand_in_clone):
    lines = str(kit.ROOT / "tests" / "cases" / "lines" / "refused" / "narrow.txt")
    result = run_main(stand_in_clone, "--lines", lines)
    assert result.returncode == 1
    assert result.stderr.strip() == (f"tools/main: {lines}:1: width 0.295 um is below the met4 minimum of 0.3 um "
                                     f"(rule met4.1 in sky130A.tech)")
    assert not (stand_in_clone / "build" / "run.tsv").exists()


def test_main_without_a_report(stand_in_clone):
    result = run_main(stand_in_clone, "--no-report")
    assert result.returncode == 0, result.stderr
    run = folders.read_run_log(stand_in_clone / "build" / "run.tsv")
    assert [step["name"] for step in run["steps"]] == ["setup", "scale", "build"]
    assert not (stand_in_clone / "build" / "report.md").exists()


def timing_row(line, lumped, wire, delay_share="0.1", slew_share="0.04"):
    return {"layer": "met5", "line": line, "edge": "rise", "driver": "sky130_fd_sc_hd__buf_8",
            "load": "sky130_fd_sc_hd__mux2_1", "pin": "A0", "withdrawn": "False", "dense_delay_ps": "100",
            "model_delay_err_pct": "0.5", "model_slew_err_pct": "-0.2", "model_delay_of_bound": delay_share,
            "model_slew_of_bound": slew_share, "lumped_delay_err_pct": lumped, "lumped_delay_of_bound": lumped,
            "lumped_slew_of_bound": lumped, "wire_delay_ps": wire, "wire_share_pct": wire}


def bench_ran(build, name, command, corner="tt"):
    """A bench's run folder as signoff leaves it, with the command line it records beside the log."""
    folder = build / "signoff" / "ciwirefit" / "spec" / name / corner
    folder.mkdir(parents=True, exist_ok=True)
    words = ["bash", "-e", "-o", "pipefail", "-c", f"python3 -m ciwirefit time {command}"]
    (folder / "command.log.cmd").write_text(f"cd {shlex.quote(str(kit.ROOT))} && {shlex.join(words)}\n")
    return folder


def signoff_ran(build, command="--driver sky130_fd_sc_hd__buf_8 --layers met4 met5 --heldout ci --part mux2_1"):
    folder = build / "signoff" / "ciwirefit"
    folder.mkdir(parents=True)
    (folder / "report.json").write_text('{"verdict": "PASS"}')
    bench_ran(build, "heldout_buf_8_mux2_1", command)


def test_timing_table_reads_not_run_for_the_copies_ci_leaves_out(tmp_path, monkeypatch):
    monkeypatch.setenv("CIWIREFIT_BUILD", str(tmp_path))
    signoff_ran(tmp_path)
    monkeypatch.setattr(report_timing, "timing_rows", lambda corner: [timing_row("met5_l150_w2", "", ""),
                                                                timing_row("met5_l700_w2", "", "")])
    text = "\n".join(report_timing.timing_section(["tt"])[0])
    assert "| 0.100 | 0.040 | not run | not run | not run | not run |" in text
    assert "At tt no bench ran the no-wire copy." in text

    monkeypatch.setattr(report_timing, "timing_rows", lambda corner: [timing_row("met5_l150_w2", "", ""),
                                                                timing_row("met5_l700_w2", "0.4", "3")])
    with pytest.raises(report_tables.ReportError, match="filled on some lines"):
        report_timing.timing_section(["tt"])



def share_cells(text):
    """The delay and slew share of bound of the one path row of a timing table."""
    lines = text.splitlines()
    header = next(line for line in lines if line.startswith("| corner |"))
    row = next(line for line in lines if line.startswith("| tt |"))
    cells = dict(zip([cell.strip() for cell in header.split("|")[1:-1]],
                     [cell.strip() for cell in row.split("|")[1:-1]]))
    return cells["delay share of bound"], cells["slew share of bound"]


@pytest.mark.parametrize("shares, expected", [
    # the gpiov2 → mux2_1 A0 rise row at tt of the CI run of 0db3ed5: slew 0.022 of the bound, delay 0.001
    ([("0.001", "0.022"), ("0.0008", "0.019")], ("0.001", "0.022")),
    ([("0.0008", "0.019"), ("0.001", "0.022")], ("0.001", "0.022")),
    # delay above slew, its worst on another line than the slew's worst
    ([("0.31", "0.05"), ("0.12", "0.07")], ("0.310", "0.070")),
    ([("0.12", "0.07"), ("0.31", "0.05")], ("0.310", "0.070")),
])
def test_timing_table_gives_the_worst_delay_and_slew_share(tmp_path, monkeypatch, shares, expected):
    monkeypatch.setenv("CIWIREFIT_BUILD", str(tmp_path))
    signoff_ran(tmp_path)
    rows = [timing_row(name, "", "", delay, slew)
            for name, (delay, slew) in zip(("met5_l150_w2", "met5_l700_w2"), shares)]
    monkeypatch.setattr(report_timing, "timing_rows", lambda corner: rows)
    section = report_timing.timing_section(["tt"])
    assert share_cells("\n".join(section[0])) == expected
    assert section[1] == []


# the misses section

def write_with_timing(build, monkeypatch, rows, long=None):
    """The whole report with the fit sections stubbed and the timing rows of each corner and set given."""
    monkeypatch.setenv("CIWIREFIT_BUILD", str(build))
    stub_fits(monkeypatch)
    monkeypatch.setattr(report_timing, "timing_rows", lambda corner: rows.get(corner, []))
    long = rows if long is None else long
    monkeypatch.setattr(report_timing, "long_rows", lambda corner: [long_row(row) for row in long.get(corner, [])])
    # the OpenSTA section reads benches that these rows never ran; tests/test_sta.py holds its session
    monkeypatch.setattr(report, "sta_section", lambda corners: [])
    folders.begin_run("tools/main", 1)
    text = report.write(["met5"], list(rows)).read_text()
    return text.split("## Misses\n\n")[1].split("\n## Path-cell library")[0].strip()


def long_row(row, **changes):
    """A held-out row moved onto a long line of the same layer."""
    return dict(row, line=row["line"].replace("_l150_", "_l2400_").replace("_l700_", "_l4000_"), **changes)


def test_misses_without_a_signoff_run_say_nothing_was_timed(tmp_path, monkeypatch):
    misses = write_with_timing(tmp_path / "build", monkeypatch, {"tt": [timing_row("met5_l150_w2", "", "")]})
    assert misses == ("signoff has not run on this build, so no held-out or long line was timed and no miss "
                      "could be seen.")


def test_misses_after_a_signoff_run_that_passed(tmp_path, monkeypatch):
    signoff_ran(tmp_path / "build")
    misses = write_with_timing(tmp_path / "build", monkeypatch, {"tt": [timing_row("met5_l150_w2", "", "")]})
    assert misses == "No held-out line misses its bound in this run. No long line misses its bound in this run."


def test_misses_list_each_line_past_its_bound(tmp_path, monkeypatch):
    signoff_ran(tmp_path / "build")
    rows = [timing_row("met5_l150_w2", "", "", "1.0", "0.5"), timing_row("met5_l700_w2", "", "", "0.2", "1.01")]
    misses = write_with_timing(tmp_path / "build", monkeypatch, {"tt": rows})
    assert misses == ("- tt buf_8 → mux2_1 A0 met5_l700_w2 rise slew: -0.20% (1.01 of the bound)\n"
                      "- tt buf_8 → mux2_1 A0 met5_l4000_w2 rise slew: -0.20% (1.01 of the bound)")


def test_misses_name_the_corners_without_timing_rows(tmp_path, monkeypatch):
    signoff_ran(tmp_path / "build")
    misses = write_with_timing(tmp_path / "build", monkeypatch,
                               {"tt": [timing_row("met5_l150_w2", "", "")], "ss": []})
    assert misses == ("No held-out line timed at tt misses its bound. There are no held-out timing rows for ss, "
                      "so a miss there could not be seen. No long line timed at tt misses its bound. There are no "
                      "long timing rows for ss, so a miss there could not be seen.")
    misses = write_with_timing(tmp_path / "build", monkeypatch, {"tt": [], "ss": []},
                               {"tt": [timing_row("met5_l150_w2", "", "")], "ss": []})
    assert misses == ("There are no held-out timing rows for tt, ss, so a miss there could not be seen. No long "
                      "line timed at tt misses its bound. There are no long timing rows for ss, so a miss there "
                      "could not be seen.")


# the long-line section

def long_text(tmp_path, monkeypatch, rows):
    monkeypatch.setenv("CIWIREFIT_BUILD", str(tmp_path))
    signoff_ran(tmp_path)
    monkeypatch.setattr(report_timing, "long_rows", lambda corner: rows)
    return report_timing.long_section(["tt"])


def long_cells(text, line):
    lines = text.splitlines()
    header = next(row for row in lines if row.startswith("| corner |"))
    row = next(row for row in lines if f"| {line} |" in row)
    return dict(zip([cell.strip() for cell in header.split("|")[1:-1]],
                    [cell.strip() for cell in row.split("|")[1:-1]]))


def lumped_row(line, model, lumped_delay, lumped_slew, wire="61.5"):
    return dict(timing_row(line, "", wire, model, "0.001"), lumped_delay_of_bound=lumped_delay,
                lumped_slew_of_bound=lumped_slew, model_delay_err_pct="0.2")


@pytest.mark.parametrize("order", [1, -1])
def test_long_section_names_the_worst_lumped_miss_and_model(tmp_path, monkeypatch, order):
    rows = [lumped_row("met4_l4000_w0p5", "0.0049", "1.91", "2.33"),
            lumped_row("met4_l2400_w0p5", "0.0108", "1.17", "0.99"),
            lumped_row("met5_l2400_w10", "0.0015", "0.10", "0.12", "3.2")][::order]
    out, misses, untimed = long_text(tmp_path, monkeypatch, rows)
    text = "\n".join(out)
    assert (misses, untimed) == ([], [])
    cells = long_cells(text, "met4_l4000_w0p5")
    assert (cells["model delay"], cells["lumped C delay"], cells["lumped C slew"], cells["wire share (%)"]) == (
        "0.005", "1.910", "2.330", "61.5")
    assert ("stayed within 0.011 of the bound on all 3 timed paths and edges (worst met4_l2400_w0p5, "
            "buf_8 → mux2_1 A0 rise at tt)") in text
    assert ("missed on 2 of them, on met4_l2400_w0p5, met4_l4000_w0p5, and reached 2.33 of the bound "
            "(met4_l4000_w0p5, buf_8 → mux2_1 A0 rise at tt)") in text


@pytest.mark.parametrize("order", [1, -1])
def test_long_section_says_per_layer_where_a_lumped_capacitance_fails(tmp_path, monkeypatch, order):
    rows = [dict(lumped_row("met3_l2400_w0p5", "0.0061", "1.32", "1.0001"), layer="met3", edge="fall"),
            dict(lumped_row("met3_l2400_w0p5", "0.0040", "0.71", "0.62"), layer="met3"),
            dict(lumped_row("met5_l2400_w10", "0.0015", "0.10", "0.35", "3.2"), layer="met5"),
            dict(lumped_row("met5_l2400_w10", "0.0012", "0.08", "0.12", "3.0"), layer="met5", edge="fall")][::order]
    text = "\n".join(long_text(tmp_path, monkeypatch, rows)[0])
    assert ("On met3 a lumped capacitance missed on 1 of the 2 paths and edges where it ran, on met3_l2400_w0p5, and reached 1.32 "
            "of the bound (met3_l2400_w0p5, buf_8 → mux2_1 A0 fall at tt). On met5 a lumped capacitance stayed "
            "inside the bound on all 2 paths and edges where it ran (at most 0.35 of it, met5_l2400_w10).") in text


def test_long_section_just_past_the_bound(tmp_path, monkeypatch):
    rows = [lumped_row("met4_l2400_w0p5", "1.0001", "1.0", "1.0")]
    out, misses, _ = long_text(tmp_path, monkeypatch, rows)
    assert misses == ["tt buf_8 → mux2_1 A0 met4_l2400_w0p5 rise delay: +0.20% (1.00 of the bound)"]
    assert "A lumped capacitance passed on every one of them too" in "\n".join(out)


def test_long_section_reads_not_run_for_copies_left_out(tmp_path, monkeypatch):
    out, _, _ = long_text(tmp_path, monkeypatch, [timing_row("met4_l2400_w0p5", "", "")])
    cells = long_cells("\n".join(out), "met4_l2400_w0p5")
    assert (cells["lumped C delay"], cells["lumped C slew"], cells["wire share (%)"]) == ("not run",) * 3


def test_long_section_without_signoff_or_rows(tmp_path, monkeypatch):
    monkeypatch.setenv("CIWIREFIT_BUILD", str(tmp_path))
    assert report_timing.long_section(["tt"]) == (
        ["## Long lines", "", "signoff has not run on this build, so no long line was timed.", ""], [], ["tt"])
    out, misses, untimed = long_text(tmp_path, monkeypatch, [])
    assert "No long-line rows for tt." in out and untimed == ["tt"]


def test_long_section_garbled_row_fails(tmp_path, monkeypatch):
    with pytest.raises(ValueError):
        long_text(tmp_path, monkeypatch, [lumped_row("met4_l2400_w0p5", "garbled", "1.0", "1.0")])


# the capacitance table

def magic_caps(line):
    """Magic's met5 tt terms by hand: 6.32 aF/um2 and 38.85 aF/um of outline; the de-embedded line lacks 4 W f."""
    area = 6.32e-18 * line.length * line.width
    return {"C_line": area + 38.85e-18 * (2 * line.length - 2 * line.width),
            "C_bare": area + 38.85e-18 * (2 * line.length + 2 * line.width)}


def write_caps(line, caps):
    folder = folders.line_dir("tt", line)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / densify.CAPS_FILE).write_text(json.dumps(dict(
        caps, layer=line.layer, length=line.length, width=line.width, sections=64,
        C_test=1e-13, C_open=5e-14, C_pad1=2.5e-14, C_pad2=2.5e-14)))


def test_capacitance_table_against_a_hand_calculation(tmp_path, monkeypatch):
    monkeypatch.setenv("CIWIREFIT_BUILD", str(tmp_path / "build"))
    for line in geometry.training("met5"):
        write_caps(line, magic_caps(line))
    held = geometry.Line("met5", 150.0, 15.0)
    write_caps(held, magic_caps(held))
    text = "\n".join(report.capacitance_section("met5", "tt"))
    rows = {row.split("|")[1].strip(): [cell.strip() for cell in row.split("|")[2:-1]]
            for row in text.splitlines() if row.startswith("| met5_")}
    # held-out lines appear only where the build made them
    assert len(rows) == 21 and "met5_l700_w2" not in rows
    # 150 x 15 um by hand: 6.32 x 2250 + 38.85 x 270 = 24.7095 fF de-embedded, 27.0405 fF bare, 2.331 fF apart,
    # and the committed model (4 Cox and two end corrections) within 0.01% of the bare line
    kind, deembedded, bare, difference, four_wf, model, against = rows["met5_l150_w15"]
    assert (kind, deembedded, bare, difference, four_wf) == ("held-out", "24.7095", "27.0405", "2.3310", "2.3310")
    assert float(model) == pytest.approx(27.0405, rel=1e-4, abs=0) and abs(float(against)) < 0.01
    assert "f = 38.85 aF/um of style ngspice()" in text


def test_capacitance_table_without_a_training_line_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("CIWIREFIT_BUILD", str(tmp_path / "build"))
    for line in geometry.training("met5")[1:]:
        write_caps(line, magic_caps(line))
    with pytest.raises(densify.DensifyError, match="capacitance file missing"):
        report.capacitance_section("met5", "tt")


# path-cell library

def pathcells_build(tmp_path, monkeypatch, items, rows, figures=None):
    build = tmp_path / "build"
    monkeypatch.setenv("CIWIREFIT_BUILD", str(build))
    folder = build / "signoff" / "pathcells"
    (folder / "models").mkdir(parents=True)
    # the median of the five rows below: 2%, 3%, 10%, 20% and 40%
    figures = figures if figures is not None else {"kit_median_error_tt_extracted_pct": 10.0}
    data = {"verdict": "OPEN", "figures": figures,
            "checks": {"arcs": {"items": items}, "reference": {"items": [{"name": "tt/extracted", "status": "pass"}]}}}
    (folder / "report.json").write_text(json.dumps(data))
    with open(folder / "models" / "reference.tt.csv", "w") as handle:
        handle.write("cell,arc,timing_type,table,index,own_ps,kit_ps\n")
        handle.writelines(f"{cell},A-X,combinational,cell_rise,0 0,{own},{theirs}\n" for cell, own, theirs in rows)
    (build / "lib" / "tt").mkdir(parents=True)
    (build / "lib" / "tt" / "pathcells_tt.json").write_text(json.dumps({"core_s": 90.0}))
    return build


MUX_ROWS = [("sky130_fd_sc_hd__mux2_1", 110, 100), ("sky130_fd_sc_hd__mux2_1", 80, 100),
            ("sky130_fd_sc_hd__mux2_1", 140, 100), ("sky130_fd_sc_hd__buf_8", 102, 100),
            ("sky130_fd_sc_hd__buf_8", 97, 100)]
ARC_ITEMS = [
    {"name": "sky130_fd_sc_hd__mux2_1/tt/delay/S-X~neg/rise", "status": "pass", "table_ps": 100.0,
     "ngspice_ps": [104.0, 104.0]},
    {"name": "sky130_fd_sc_hd__mux2_1/tt/slew/A0-X/fall/between", "status": "pass", "table_ps": 50.0,
     "ngspice_ps": [49.0, 49.5]},
    {"name": "sky130_fd_sc_hd__mux2_1/tt/capacitance/S", "status": "pass", "text": "no table here"},
]


@pytest.mark.parametrize("order", [1, -1])
def test_pathcells_section_by_hand(tmp_path, monkeypatch, order):
    pathcells_build(tmp_path, monkeypatch, ARC_ITEMS[::order], MUX_ROWS)
    text = "\n".join(report_cells.pathcells_section(["tt", "ss"]))
    assert "verdict OPEN" in text
    assert "| tt | 1.50 | passes | 10.00 |" in text
    assert "| ss | not built | left out | not compared |" in text
    # 10%, 20% and 40% give 20%; 2% and 3% give 2.5%. 100 ps against 104 ps is -3.85%, 4 ps of a 5.2 ps bound.
    assert "| tt | mux2_1 | 20.00 | 3 | delay/S-X~neg/rise | -3.85 | 0.769 |" in text
    assert "| tt | buf_8 | 2.50 | 2 | none |  |  |" in text


def test_worst_arc_takes_the_farthest_fresh_run():
    worst = report_cells.worst_arcs([{"name": "cell/tt/delay/A-X/rise", "table_ps": 103.0, "ngspice_ps": [100.0, 107.0]}])
    # 4 ps from 107 ps, against 5.35 ps
    assert worst[("cell", "tt")]["share"] == pytest.approx(4.0 / 5.35, rel=1e-12, abs=0)
    assert worst[("cell", "tt")]["error_pct"] == pytest.approx(-400.0 / 107.0, rel=1e-12, abs=0)


def test_pathcells_section_without_signoff(tmp_path, monkeypatch):
    monkeypatch.setenv("CIWIREFIT_BUILD", str(tmp_path / "build"))
    assert "signoff has not judged the path-cell library in this build." in report_cells.pathcells_section(["tt"])


def test_pathcells_section_fails_on_a_garbled_report(tmp_path, monkeypatch):
    build = pathcells_build(tmp_path, monkeypatch, ARC_ITEMS, MUX_ROWS)
    (build / "signoff" / "pathcells" / "report.json").write_text('{"verdict": "PASS"')
    with pytest.raises(report_tables.ReportError, match="cannot read signoff's report"):
        report_cells.pathcells_section(["tt"])


def test_pathcells_section_fails_on_a_missing_or_garbled_reference_table(tmp_path, monkeypatch):
    build = pathcells_build(tmp_path, monkeypatch, ARC_ITEMS, MUX_ROWS)
    path = build / "signoff" / "pathcells" / "models" / "reference.tt.csv"
    path.write_text(path.read_text().replace(",102,", ",1o2,"))
    with pytest.raises(report_tables.ReportError, match="cannot read the row"):
        report_cells.pathcells_section(["tt"])
    path.unlink()
    with pytest.raises(report_tables.ReportError, match="reference.tt.csv is missing"):
        report_cells.pathcells_section(["tt"])


def test_a_reference_table_that_does_not_give_signoffs_median_fails(tmp_path, monkeypatch):
    pathcells_build(tmp_path, monkeypatch, ARC_ITEMS, MUX_ROWS, {"kit_median_error_tt_extracted_pct": 10.02})
    with pytest.raises(report_tables.ReportError, match="does not give back signoff's median error of 10.02%"):
        report_cells.pathcells_section(["tt"])


def test_an_arcs_item_without_fresh_runs_fails():
    with pytest.raises(report_tables.ReportError, match="cannot read the arcs item"):
        report_cells.worst_arcs([{"name": "cell/tt/delay/A-X/rise", "table_ps": 103.0, "ngspice_ps": []}])


# the mapping section

def test_mapping_section_reads_the_summary(tmp_path, monkeypatch):
    monkeypatch.setenv("CIWIREFIT_BUILD", str(tmp_path))
    assert report_cells.mapping_section(["tt"])[2].startswith("The mapping step")
    summary = {"tt": {"cells": {"sky130_fd_sc_hd__inv_1": 15, "sky130_fd_sc_hd__mux2_1": 5}, "proved_outputs": 7,
                      "worst": {"from": "b[2]", "to": "y[3]", "arrival_ns": 1.2984}}}
    (tmp_path / "mapping").mkdir()
    (tmp_path / "mapping" / "summary.json").write_text(json.dumps(summary))
    text = "\n".join(report_cells.mapping_section(["tt", "ss"]))
    assert "| tt | 15 inv_1, 5 mux2_1 | 7 of 7 | b[2] to y[3] | 1.298 |" in text
    assert "| ss | not mapped |" in text
    (tmp_path / "mapping" / "summary.json").write_text('{"tt": {"cells": {}}}')
    with pytest.raises(report_tables.ReportError, match="cannot read the mapping summary"):
        report_cells.mapping_section(["tt"])


@pytest.mark.parametrize("order", [1, -1])
def test_the_whole_path_section_gives_each_layer_its_worst(order):
    def path(layer, line, edge="rise"):
        return {"layer": layer, "line": line, "driver": "sky130_fd_sc_hd__buf_8", "load": "sky130_fd_sc_hd__mux2_1",
                "pin": "A0", "edge": edge}

    errors = [(-5.78, path("met3", "met3_l2400_w0p5", "fall")), (5.77, path("met3", "met3_l700_w0p5")),
              (1.2, path("met5", "met5_l150_w2")), (-1.3, path("met5", "met5_l700_w15"))][::order]
    assert report_cells.layer_rows("ss", errors) == [
        ["ss", "met3", 2, "-5.78", "buf_8 met3_l2400_w0p5 mux2_1 A0 fall"],
        ["ss", "met5", 2, "-1.30", "buf_8 met5_l700_w15 mux2_1 A0 rise"]]


def test_the_pad_library_section_reads_the_built_library(tmp_path, monkeypatch):
    from ciwirefit.cells import padlib

    sample = kit.ROOT / "models" / "gpiov2_tt.lib"
    monkeypatch.setenv("CIWIREFIT_BUILD", str(tmp_path))
    monkeypatch.setattr(padlib, "library_path", lambda out, corner: sample if corner == "tt" else tmp_path / "none.lib")
    text = "\n".join(report_cells.padlib_section(["tt", "ss"]))
    assert "gave the verdict not run on this build" in text
    # 60 ps and 40 fF are points of the tt library's index, so its rows give the table's own values
    block = sample.read_text().split("cell_rise (delay_gpiov2) {")[1].split("}")[0]
    rows = [row.split(",") for row in block.split('"')[1::2]]
    assert f"| {float(rows[1][2]) * 1e3:.1f} |" in text.split("| tt |")[1].split("\n")[0]
    assert "| ss | not built |" in text
    garbled = tmp_path / "garbled.lib"
    garbled.write_text(sample.read_text().replace("pin (OUT)", "pin (OUTPUT)"))
    monkeypatch.setattr(padlib, "library_path", lambda out, corner: garbled)
    with pytest.raises(report_tables.ReportError, match="cannot read the pad's library"):
        report_cells.padlib_section(["tt"])


# the set that signoff timed, from the command lines that it records

HELDOUT_CI = "--driver sky130_fd_sc_hd__buf_8 --layers met4 met5 --heldout ci --part mux2_1"
MIXED = "tests/cases/lines/mixed.txt"


def set_sentence(tmp_path, monkeypatch, rows, command=HELDOUT_CI, benches=()):
    monkeypatch.setenv("CIWIREFIT_BUILD", str(tmp_path))
    signoff_ran(tmp_path, command)
    for name, other in benches:
        bench_ran(tmp_path, name, other)
    monkeypatch.setattr(report_timing, "timing_rows", lambda corner: rows)
    out = "\n".join(report_timing.timing_section(["tt"])[0])
    return out, out.split(". It timed ")[1].split(". Each row")[0]


def test_the_report_names_a_built_in_set_and_its_counts(tmp_path, monkeypatch):
    rows = [dict(timing_row(name, "", ""), layer=name[:4]) for name in
            ("met5_l150_w2", "met5_l700_w15", "met4_l150_w0p5")]
    _, sentence = set_sentence(tmp_path, monkeypatch, rows)
    assert sentence == "the ci set, 1 of the 20 held-out met4 lines, 2 of the 16 held-out met5 lines"


def test_the_report_names_the_whole_set(tmp_path, monkeypatch):
    rows = [timing_row("met5_l300_w4", "0.1", "20")]
    _, sentence = set_sentence(tmp_path, monkeypatch, rows, HELDOUT_CI.replace("--heldout ci", "--heldout all"))
    assert sentence == "the all set, 1 of the 16 held-out met5 lines"


def test_the_report_names_a_listed_set_and_checks_each_line_against_the_grid(tmp_path, monkeypatch):
    rows = [dict(timing_row(name, "0.1", "20"), layer="met4") for name in ("met4_l350_w1p2", "met4_l400_w3")]
    command = f"--driver sky130_fd_sc_hd__buf_8 --lines {MIXED} --part mux2_1 --dc"
    out, sentence = set_sentence(tmp_path, monkeypatch, rows, command,
                                 [("long_buf_8_mux2_1", f"--driver sky130_fd_sc_hd__buf_8 --lines {MIXED} --long "
                                                        "--part mux2_1")])
    assert sentence == f"the line set mixed, listed in {MIXED}, 2 of the 4 held-out met4 lines"
    grid = {row.split("|")[1].strip(): [cell.strip() for cell in row.split("|")[2:-1]]
            for row in out.splitlines() if row.startswith("| met")}
    assert len(grid) == 8
    assert grid["met4_l350_w1p2"] == ["held-out", "off the training grid in both axes"]
    assert grid["met4_l400_w3"] == ["held-out", "a training line, so a fit has seen it and it is not held out"]
    assert grid["met4_l400_w1p2"][1] == "shares its length with the training grid"
    assert grid["met5_l1600_w1p6"][0] == "long" and grid["met5_l1600_w1p6"][1].endswith(
        "chained from 2 pieces of 800 um, which are training lines, so it tests the chaining and not the forms")


def test_the_long_section_names_the_set_and_its_chains_of_training_lines(tmp_path, monkeypatch):
    monkeypatch.setenv("CIWIREFIT_BUILD", str(tmp_path))
    signoff_ran(tmp_path, HELDOUT_CI.replace("--part mux2_1", "--long --part mux2_1"))
    rows = [dict(lumped_row(name, "0.01", "0.5", "0.5"), layer=name[:4])
            for name in ("met4_l1600_w0p5", "met4_l4000_w0p5", "met5_l2400_w10")]
    monkeypatch.setattr(report_timing, "long_rows", lambda corner: rows)
    text = "\n".join(report_timing.long_section(["tt"])[0])
    assert ("It timed 2 of the 12 long met4 lines, 1 of the 12 long met5 lines of the ci set. Of these, "
            "met5_l2400_w10 is chained from 3 pieces of 800 um. Those pieces are training lines, so such a line "
            "tests the chaining and not the forms.") in text


def test_benches_of_two_sets_or_no_set_fail(tmp_path, monkeypatch):
    rows = [timing_row("met5_l150_w2", "", "")]
    with pytest.raises(report_tables.ReportError, match="timed different sets: all, ci"):
        set_sentence(tmp_path / "two", monkeypatch, rows,
                     benches=[("heldout_buf_8_a21oi_2", HELDOUT_CI.replace("ci", "all"))])
    monkeypatch.setenv("CIWIREFIT_BUILD", str(tmp_path / "none"))
    (tmp_path / "none" / "signoff" / "ciwirefit").mkdir(parents=True)
    (tmp_path / "none" / "signoff" / "ciwirefit" / "report.json").write_text('{"verdict": "PASS"}')
    with pytest.raises(report_tables.ReportError, match="no bench .* names the set it timed"):
        report_timing.timing_section(["tt"])


@pytest.mark.parametrize("garble, message", [
    (lambda text: "", "cannot read the bench's command line"),
    (lambda text: text.replace(" time ", " model "), "not ciwirefit time"),
    (lambda text: text.replace("--heldout ci", "--heldout some"), "cannot read the bench's command line: python3"),
    (lambda text: text.replace("--heldout ci", f"--lines tests/cases/lines/gone.txt"), "gone.txt: no such line list"),
])
def test_a_garbled_or_stale_command_line_fails(tmp_path, monkeypatch, garble, message):
    monkeypatch.setenv("CIWIREFIT_BUILD", str(tmp_path))
    signoff_ran(tmp_path)
    path = tmp_path / "signoff" / "ciwirefit" / "spec" / "heldout_buf_8_mux2_1" / "tt" / "command.log.cmd"
    path.write_text(garble(path.read_text()))
    with pytest.raises(report_tables.ReportError, match=message):
        report_timing.timed_set()


def test_a_timed_line_that_the_set_no_longer_holds_fails(tmp_path, monkeypatch):
    rows = [dict(timing_row("met4_l350_w1p5", "0.1", "20"), layer="met4")]
    command = f"--driver sky130_fd_sc_hd__buf_8 --lines {MIXED} --part mux2_1"
    with pytest.raises(report_tables.ReportError, match="timed met4_l350_w1p5, which the mixed set does not hold now"):
        set_sentence(tmp_path, monkeypatch, rows, command)
