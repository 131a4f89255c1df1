import json
import subprocess
import sys

import numpy as np
import pytest

from ciwirefit import emit, fit, geometry, kit, pipeline, runs, scale, twopi


def table():
    return scale.read(runs.coefficients_path("met5", "tt"))


def test_model_prints_a_subcircuit(capsys):
    from ciwirefit.cli import main

    assert main(["model", "--layer", "met5", "--length", "700", "--width", "2", "--corner", "tt"]) == 0
    out = capsys.readouterr()
    assert ".subckt met5_l700_w2_tt p1 p2 sub" in out.out
    assert out.err == ""


def test_python_m_entry_point():
    result = subprocess.run([sys.executable, "-m", "ciwirefit", "model", "--layer", "met5", "--length", "150",
                             "--width", "15", "--corner", "tt"], capture_output=True, text=True, cwd=kit.ROOT)
    assert result.returncode == 0, result.stderr
    assert ".ends met5_l150_w15_tt" in result.stdout


@pytest.mark.parametrize("length, width, flagged", [
    (100.0, 1.6, None), (800.0, 20.0, None),
    (99.9, 5.0, "length"), (800.1, 5.0, "length"), (400.0, 20.01, "width"), (400.0, 1.59, "width"),
])
def test_range_edges(length, width, flagged):
    flags = emit.range_flags(table(), length, width)
    if flagged is None:
        assert flags == []
    else:
        assert len(flags) == 1 and flags[0].startswith(flagged)


def test_query_past_the_range_is_flagged_but_not_refused(capsys):
    from ciwirefit.cli import main

    assert main(["model", "--layer", "met5", "--length", "99", "--width", "21", "--corner", "tt"]) == 0
    out = capsys.readouterr()
    assert "* range: length 99 um is outside" in out.out
    assert "* range: width 21 um is outside" in out.out
    assert "outside the training range" in out.err


def test_negative_element_fails_with_a_clear_message(tmp_path, monkeypatch, capsys):
    data = table()
    data["forms"]["Cox"]["coefficients"]["a"] = -1e-12
    path = tmp_path / "met5_tt.json"
    scale.write(data, path)
    monkeypatch.setattr(runs, "coefficients_path", lambda layer, corner: path)
    from ciwirefit.cli import main

    assert main(["model", "--layer", "met5", "--length", "150", "--width", "2", "--corner", "tt"]) == 1
    err = capsys.readouterr().err
    assert "Cox" in err and "150" in err and "not positive" in err


def test_missing_model_fails(tmp_path, monkeypatch, capsys):
    from ciwirefit.cli import main

    monkeypatch.setattr(runs, "coefficients_path", lambda layer, corner: tmp_path / f"{layer}_{corner}.json")
    assert main(["model", "--layer", "met4", "--length", "150", "--width", "2", "--corner", "tt"]) == 1
    assert "no model for met4 at tt" in capsys.readouterr().err


@pytest.mark.parametrize("length, count", [(800.0, 1), (800.5, 2), (803.0, 2), (1000.0, 2), (1600.0, 2),
                                           (1600.5, 3), (2400.0, 3)])
def test_long_lines_split_into_equal_pieces_in_range(length, count):
    assert emit.pieces(length) == count
    assert length / count <= geometry.MAX_SECTION_UM


def test_chained_model_keeps_the_totals():
    count, piece, values, flags = emit.elements("met5", 1000.0, 3.0, "tt")
    assert (count, piece, flags) == (2, 500.0, [])
    text = emit.model_text("met5", 1000.0, 3.0, "tt")
    assert text.count("X") >= 2 and "_piece" in text


def test_width_in_mm_still_simulates():
    # the planted unit fault must fail on timing, not on a negative element
    for width in (0.002, 0.015):
        values = scale.evaluate(table(), 700.0, width)
        twopi.active(values)


@pytest.mark.parametrize("layer", ["met4", "met5"])
@pytest.mark.parametrize("corner", ["tt", "ss", "ff"])
def test_width_in_mm_at_every_committed_model(layer, corner):
    committed = scale.read(runs.coefficients_path(layer, corner))
    for width in (0.0005, 0.002, 0.015):
        for length in (150.0, 700.0):
            count, _, values, flags = emit.elements(layer, length, width, corner, table=committed)
            assert count == 1 and any(flag.startswith("width") for flag in flags)
            assert set(twopi.active(values)) >= {"Rs", "Cox"}


def test_compare_catches_a_changed_coefficient(tmp_path, monkeypatch):
    data = table()
    built = tmp_path / "build"
    (built / "models").mkdir(parents=True)
    scale.write(data, built / "models" / "met5_tt.json")
    monkeypatch.setenv("CIWIREFIT_BUILD", str(built))
    assert pipeline.compare_installed(["met5"], ["tt"]) == 0
    data["forms"]["Rs"]["coefficients"]["e"] *= 1.00001
    scale.write(data, built / "models" / "met5_tt.json")
    assert pipeline.compare_installed(["met5"], ["tt"]) == 1


def test_heldout_lines_never_reach_fit_or_scale(tmp_path, monkeypatch):
    monkeypatch.setenv("CIWIREFIT_BUILD", str(tmp_path))
    seen = []
    monkeypatch.setattr(pipeline, "fit_layer", lambda corner, layer, lines: seen.extend(lines))
    monkeypatch.setattr(pipeline, "scale_layer", lambda corner, layer, lines, install: seen.extend(lines))
    monkeypatch.setattr(pipeline, "deembed_job", lambda corner, line: seen.append(line))
    monkeypatch.setattr(pipeline, "measure_job", lambda corner, line: seen.append(line))
    pipeline.run(["measure", "deembed", "fit", "scale"], ["met5"], ["tt"], heldout="all", count=1)
    held = set(geometry.heldout("met5"))
    assert seen and not held & set(seen)
    with pytest.raises(fit.FitError):
        fit.check_training([geometry.heldout("met5")[0]])
