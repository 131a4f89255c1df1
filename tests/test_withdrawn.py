from types import SimpleNamespace

import pytest

from ciwirefit import pending
from ciwirefit.bench import deck, figures as bench_figures, timing
from ciwirefit.kits import kit
from ciwirefit.line import coefficients, emit, model as line_model, scale
from ciwirefit.run import folders
from ciwirefit.cli import main

SIGNOFF = kit.ROOT / "signoff"
REASON = "withdrawn: held-out fall delay +7.1% on met4_l700_w0p5"
ROW = f"plan:withdrawn:met4_ss  {REASON}"
OTHER = "plan:corner:ff    not built yet: a row written for this test"


def write_list(tmp_path, rows):
    path = tmp_path / "pending"
    path.write_text("# rows for the test\n" + "".join(f"{row}\n" for row in rows))
    return path


def use_list(monkeypatch, path):
    # emit reads signoff/pending under the repository root and takes no path from its callers,
    # so we point its reader at our own list instead
    read = line_model.withdrawn
    monkeypatch.setattr(line_model, "withdrawn", lambda pending=None: read(pending or path))


@pytest.fixture
def listed(tmp_path, monkeypatch):
    path = write_list(tmp_path, [OTHER, ROW])
    use_list(monkeypatch, path)
    return path


def model(layer, corner):
    return main(["model", "--layer", layer, "--length", "150", "--width", "2", "--corner", corner])


# the list reader

def test_reader(listed):
    assert line_model.withdrawn(listed) == {("met4", "ss"): REASON}


def test_reader_without_rows(tmp_path):
    assert line_model.withdrawn(write_list(tmp_path, [OTHER])) == {}


@pytest.mark.parametrize("row", [
    f"plan:withdrawn:met4  {REASON}",
    f"plan:withdrawn:met4_  {REASON}",
    f"plan:withdrawn:_ss  {REASON}",
    "plan:withdrawn:met4_ss",
    "plan:withdrawn:met4_ss   ",
])
def test_garbled_row(tmp_path, monkeypatch, capsys, row):
    path = write_list(tmp_path, [OTHER, row])
    with pytest.raises(line_model.EmitError, match="cannot read the withdrawn row"):
        line_model.withdrawn(path)

    # a garbled row stops every query, not only the class it was meant for
    use_list(monkeypatch, path)
    assert model("met5", "tt") == 1
    captured = capsys.readouterr()
    assert "cannot read the withdrawn row" in captured.err and captured.out == ""


# model queries

def test_model_refuses_the_class(listed, capsys):
    assert model("met4", "ss") == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "met4 at ss is withdrawn" in captured.err
    assert "+7.1%" in captured.err and "met4_l700_w0p5" in captured.err


def test_coefficients_refuse_the_class(listed):
    with pytest.raises(line_model.EmitError, match=r"met4 at ss is withdrawn \(.*\+7\.1%"):
        line_model.Model.read("met4", "ss")
    with pytest.raises(line_model.EmitError, match="withdrawn"):
        emit.model_text("met4", 150.0, 2.0, "ss")


@pytest.mark.parametrize("layer, corner", [
    ("met4", "tt"), ("met4", "ff"), ("met5", "tt"), ("met5", "ss"), ("met5", "ff"),
])
def test_other_classes_emit(listed, capsys, layer, corner):
    assert model(layer, corner) == 0
    assert f".subckt {layer}_l150_w2_{corner} p1 p2 sub" in capsys.readouterr().out


def test_bench_reads_the_build_copy(listed, tmp_path, monkeypatch):
    build = tmp_path / "build"
    monkeypatch.setenv("CIWIREFIT_BUILD", str(build))
    with pytest.raises(line_model.EmitError, match="no model for met4 at ss"):
        line_model.Model.read("met4", "ss", allow_withdrawn=True)

    # Cox is linear in its coefficients, so doubling them marks the build copy
    data = coefficients.read(folders.coefficients_path("met4", "ss"))
    for name in data["forms"]["Cox"]["coefficients"]:
        data["forms"]["Cox"]["coefficients"][name] *= 2.0
    scale.write(data, build / "models" / "met4_ss.json")
    committed = line_model.Model(coefficients.read(folders.coefficients_path("met4", "ss"))).evaluate(150.0, 2.0)
    _, _, values, _, _ = line_model.Model.read("met4", "ss", allow_withdrawn=True).elements(150.0, 2.0)
    assert values["Cox"] == pytest.approx(2.0 * committed["Cox"], rel=1e-12, abs=0)
    assert ".subckt model_net p1 p2 sub" in emit.model_text("met4", 150.0, 2.0, "ss", name="model_net",
                                                            allow_withdrawn=True)


# pending list

def test_pending_accepts_the_row(listed, capsys):
    assert pending.main(listed, SIGNOFF) == 0
    out = capsys.readouterr().out
    assert "plan:withdrawn:met4_ss" in out and REASON in out
    assert "no accuracy gate stands on the list" in out


# timing bench

def test_bench_marks_withdrawn_lines(listed, tmp_path, monkeypatch):
    build = tmp_path / "build"
    scale.write(coefficients.read(folders.coefficients_path("met4", "ss")), build / "models" / "met4_ss.json")
    monkeypatch.setenv("CIWIREFIT_BUILD", str(build))
    for layer, corner, flag in (("met4", "ss", True), ("met5", "ss", False), ("met4", "ff", False)):
        setup = SimpleNamespace(corner=kit.corner(corner))
        lines = timing.line_inputs(setup, [layer], "ci")
        assert lines and all(line["withdrawn"] is flag for line in lines)


def timing_row(edge, delay, slew, withdrawn=False):
    return {"edge": edge, "withdrawn": withdrawn, "model_delay_of_bound": delay, "model_slew_of_bound": slew}


WRITTEN = [timing_row("rise", 0.42, 0.31), timing_row("rise", 0.99, 0.18),
           timing_row("fall", 0.57, 0.97), timing_row("fall", 0.23, 0.64)]
# just past the bound, so a leak into the gate would fail it
PULLED = [timing_row("rise", 1.01, 1.03, withdrawn=True), timing_row("fall", 1.42, 1.05, withdrawn=True)]
GATED = {"delay_rise_of_bound": 0.99, "slew_rise_of_bound": 0.31,
         "delay_fall_of_bound": 0.57, "slew_fall_of_bound": 0.97}


@pytest.mark.parametrize("rows", [WRITTEN + PULLED, PULLED + WRITTEN, PULLED[::-1] + WRITTEN[::-1]])
def test_gate_skips_withdrawn_rows(rows):
    assert bench_figures.edge_figures(rows) == GATED


def test_gate_without_withdrawn_rows():
    assert bench_figures.edge_figures(WRITTEN) == GATED


def test_gate_with_every_row_withdrawn():
    with pytest.raises(deck.TimingError, match="no rise results"):
        bench_figures.edge_figures(PULLED)
    with pytest.raises(deck.TimingError, match="no rise results"):
        bench_figures.edge_figures([dict(entry, withdrawn=True) for entry in WRITTEN] + PULLED)


def test_gate_with_one_edge_withdrawn():
    with pytest.raises(deck.TimingError, match="no fall results"):
        bench_figures.edge_figures([entry for entry in WRITTEN if entry["edge"] == "rise"] + PULLED)
