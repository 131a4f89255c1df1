import csv
import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("compare_runs", ROOT / "tools" / "compare_runs.py")
compare_runs = importlib.util.module_from_spec(spec)
spec.loader.exec_module(compare_runs)

DRIVER = "sky130_fd_sc_hd__buf_8"


def write(folder, rows):
    path = folder / "heldout_buf_8" / "tt" / "heldout_buf_8.csv"
    path.parent.mkdir(parents=True)
    with open(path, "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=list(compare_runs.FIELDS) + ["corner"])
        writer.writeheader()
        for row in rows:
            writer.writerow(dict(row, corner="tt"))
    return folder


def row(line, delay, slew, delay_share, slew_share=0.0):
    return {"driver": DRIVER, "load": "sky130_fd_sc_hd__mux2_1", "pin": "A0", "line": line, "edge": "rise",
            "dense_delay_ps": delay, "dense_slew_ps": slew, "model_delay_of_bound": delay_share,
            "model_slew_of_bound": slew_share}


def test_changes_and_worst_shares_in_both_orders(tmp_path):
    first = [row("a", 100.0, 50.0, 0.01), row("b", 200.0, 40.0, 0.03)]
    second = [row("a", 110.0, 45.0, 0.02), row("b", 250.0, 40.0, 0.005)]
    for order in (1, -1):
        folder = tmp_path / f"order{order}"
        old = compare_runs.read(write(folder / "first", first[::order]))
        new = compare_runs.read(write(folder / "second", second[::order]))
        group = compare_runs.compare(old, new)[("tt", DRIVER)]
        assert sorted(group["delay"]) == pytest.approx([10.0, 25.0])
        assert sorted(group["slew"]) == pytest.approx([-10.0, 0.0])
        assert group["first"] == 0.03 and group["second"] == 0.02
    text = compare_runs.table(compare_runs.compare(old, new))
    assert "     - +10.0 to +25.0" in text and "     - -10.0 to +0.0" in text


def test_a_path_missing_from_one_run_fails(tmp_path):
    old = compare_runs.read(write(tmp_path / "first", [row("a", 100.0, 50.0, 0.01), row("b", 1.0, 1.0, 0.0)]))
    new = compare_runs.read(write(tmp_path / "second", [row("a", 110.0, 45.0, 0.02)]))
    with pytest.raises(compare_runs.CompareError, match="different paths"):
        compare_runs.compare(old, new)


def test_a_garbled_row_or_an_empty_folder_fails(tmp_path):
    with pytest.raises(compare_runs.CompareError, match="cannot read"):
        compare_runs.read(write(tmp_path / "garbled", [row("a", "no crossing", 50.0, 0.01)]))
    with pytest.raises(compare_runs.CompareError, match="no held-out bench tables"):
        compare_runs.read(tmp_path / "empty")
    assert compare_runs.main([str(tmp_path / "empty"), str(tmp_path / "empty")]) == 1
