import json

import pytest

from ciwirefit import report, report_tables

FAKE = {
    "date": "2000-01-02 03:04 UTC",
    "machine": {"node": "testhost", "cpu_count": 4},
    "line": {"layer": "met5", "length_um": 333.0, "width_um": 7.0, "corner": "tt"},
    "path": {"driver": "sky130_fd_sc_hd__buf_8", "load": "sky130_fd_sc_hd__mux2_1", "pin": "A0", "edge": "rise"},
    "sessions": {"driver": "sky130_fd_sc_hd__buf_8", "load": "sky130_fd_sc_hd__mux2_1", "pins": ["A0", "A1", "S"],
                 "layer": "met5", "set": "ci", "corner": "tt", "copies": ["dense", "model"], "paths": 12},
    "measurements": {
        "emit_in_process": {"count": 3, "median_s": 0.0005},
        "emit_command": {"count": 5, "median_s": 0.75},
        "characterise": {"count": 3, "median_s": 1.5},
        "transient_twopi": {"count": 5, "median_s": 0.5, "median_cpu_s": 0.45},
        "transient_dense": {"count": 5, "median_s": 0.75, "median_cpu_s": 0.7},
        "ngspice_path": {"count": 3, "median_s": 2.5},
        "sta_path": {"count": 3, "median_s": 0.025},
    },
    "ratios": {"characterise_over_emit_in_process": 3000.0, "characterise_over_emit_command": 2.0,
               "dense_over_twopi_wall": 1.5, "dense_over_twopi_cpu": 1.56, "ngspice_over_sta_path": 100.0},
}


def write_fake(folder, data):
    (folder / "benchmark.json").write_text(data if isinstance(data, str) else json.dumps(data))


def test_section_renders_medians_counts_and_ratios(tmp_path, monkeypatch):
    monkeypatch.setenv("CIWIREFIT_BUILD", str(tmp_path))
    write_fake(tmp_path, FAKE)
    text = "\n".join(report.benchmark_section())

    assert text.startswith("## Benchmark")
    assert "2000-01-02 03:04 UTC" in text
    assert "testhost (4 cores)" in text
    assert "met5 333 x 7 um at tt" in text
    assert "| model emission, a query among a thousand in one process | 0.0005 | 3 |" in text
    assert "| model emission, one query from the command line | 0.75 | 5 |" in text
    assert "| re-characterisation from Draw to Fit | 1.5 | 3 |" in text
    assert "| path transient with the two-Pi model | 0.5 | 5 |" in text
    assert "| path transient with the dense net | 0.75 | 5 |" in text
    assert "| whole path in ngspice, per path | 2.5 | 3 |" in text
    assert "| whole path in OpenSTA, per path | 0.025 | 3 |" in text
    assert "3000 times as long as emitting its model in a loaded process, and 2 times as long as one query" in text
    assert "1.5 times as long as with the two-Pi" in text
    assert "ngspice takes 100 times as long as OpenSTA for a whole path" in text
    assert "the 12 paths of the ci sample's met5 held-out lines" in text


def test_section_says_when_the_benchmark_was_not_run(tmp_path, monkeypatch):
    monkeypatch.setenv("CIWIREFIT_BUILD", str(tmp_path))
    text = "\n".join(report.benchmark_section())
    assert "was not run for this report" in text
    assert "|" not in text


def test_garbled_or_incomplete_file_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("CIWIREFIT_BUILD", str(tmp_path))
    write_fake(tmp_path, "{not json")
    with pytest.raises(report_tables.ReportError, match="cannot read the benchmark"):
        report.benchmark_section()

    for key in ("transient_dense", "sta_path"):
        incomplete = json.loads(json.dumps(FAKE))
        del incomplete["measurements"][key]
        write_fake(tmp_path, incomplete)
        with pytest.raises(report_tables.ReportError, match=key):
            report.benchmark_section()
