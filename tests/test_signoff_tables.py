import importlib.util
import math
from pathlib import Path

import pytest

from ciwirefit import geometry, timing

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("signoff_tables", ROOT / "tools" / "signoff_tables.py")
tables = importlib.util.module_from_spec(spec)
spec.loader.exec_module(tables)


def test_committed_files_are_as_the_tool_writes_them():
    assert tables.main(check=True) == 0


def test_bench_time_limits_follow_the_size_of_the_line_set():
    assert tables.set_size("ci") == sum(len(geometry.ci_sample(layer)) for layer in tables.LAYERS) == 8
    assert tables.set_size("all") == sum(len(geometry.heldout(layer)) for layer in tables.LAYERS) == 36
    runs = {which: tables.set_size(which) * len(timing.LOADS) * len(timing.copies_for(which)) for which in tables.SETS}
    for driver in timing.DRIVERS:
        for which in tables.SETS:
            estimate = runs[which] * tables.RUN_MINUTES.get(driver, tables.RUN_MINUTES_CELL)
            assert tables.minutes(driver, which) == max(tables.LEAST_MINUTES,
                                                        math.ceil(tables.LIMIT_FACTOR * estimate))
    # the pad driver over the whole set: 36 lines, 7 load pins and 4 copies, against 8, 7 and 2
    assert tables.minutes(timing.PAD, "all") >= 9 * tables.minutes(timing.PAD, "ci") - 9


def test_each_set_has_one_bench_per_driver_with_every_load():
    for which in tables.SETS:
        text = "\n".join(tables.benches(which))
        assert text.count("[[bench]]") == len(timing.DRIVERS)
        assert f"--heldout {which}" in text and "$heldout" not in text
        for driver in timing.DRIVERS:
            assert f'name = "{timing.bench_name(driver)}"' in text


def test_every_driver_and_load_pin_keeps_its_four_rows():
    text = "\n".join(tables.rows())
    for driver, load, pin in tables.pairs():
        for what in ("delay", "slew"):
            for edge in timing.EDGES:
                name = f"heldout_{timing.short_name(driver)}_{timing.short_name(load)}_{pin}_{what}_{edge}"
                figure = f"{timing.bench_name(driver)}.{timing.pin_name(load, pin)}_{what}_{edge}_of_bound"
                assert f'name = "{name}"\nfigure = "{figure}"' in text


def test_a_stale_bench_file_is_found(tmp_path, monkeypatch):
    for name in ("ciwirefit.limits.toml", "heldout.ci.toml", "heldout.all.toml"):
        (tmp_path / "signoff").mkdir(exist_ok=True)
        (tmp_path / "signoff" / name).write_text((ROOT / "signoff" / name).read_text())
    monkeypatch.setattr(tables, "ROOT", tmp_path)
    assert tables.main(check=True) == 0
    path = tmp_path / "signoff" / "heldout.all.toml"
    path.write_text(path.read_text().replace("minutes = ", "minutes = 1", 1))
    assert tables.main(check=True) == 1
    path.unlink()
    assert tables.main(check=True) == 1


def test_missing_marker_lines_fail(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text("kind = \"models\"\n")
    with pytest.raises(SystemExit, match="marker lines"):
        tables.splice(path, "rows", [])
