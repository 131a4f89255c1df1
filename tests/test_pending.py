import shutil
from pathlib import Path

import pytest

from ciwirefit import pending

SIGNOFF = Path(__file__).resolve().parent.parent / "signoff"
REASON = "not built yet: a row written for this test"


def write_list(tmp_path, rows):
    path = tmp_path / "pending"
    path.write_text("# rows for the test\n" + "".join(f"{row}\n" for row in rows))
    return path


def test_committed_list():
    assert pending.main(SIGNOFF / "pending", SIGNOFF) == 0


def test_plan_rows_pass(tmp_path):
    path = write_list(tmp_path, [f"plan:corner:ss    {REASON}", f"plan:next:coupled_pairs {REASON}"])
    assert pending.main(path, SIGNOFF) == 0


def test_a_left_out_corner_may_stand(tmp_path):
    path = write_list(tmp_path, [f"pathcells:liberty:ss/present left out: {REASON}"])
    assert pending.main(path, SIGNOFF) == 0


@pytest.mark.parametrize("key", [
    "ciwirefit:spec:heldout_buf_8_mux2_1_A0_delay_rise",
    "ciwirefit-met4:goals:delay",
    "plan:timing:heldout_buf_8_mux2_1_A0_slew_fall",
    "plan:heldout_buf_8_mux2_1_A0_delay_fall",
    "plan:row:heldout_buf_8_*",
    "pathcells:arcs:anything",
    "pathcells:reference:ss/extracted",
])
def test_accuracy_gate_fails(tmp_path, key):
    path = write_list(tmp_path, [f"plan:corner:ss {REASON}", f"{key} {REASON}"])
    assert pending.main(path, SIGNOFF) == 1


@pytest.mark.parametrize("row", [
    "plan:corner:ss",
    "plan:corner: ss not built yet",
    "plan :corner:ss not built yet",
    "plan corner ss not built yet",
])
def test_garbled_row_fails(tmp_path, row):
    path = write_list(tmp_path, [f"plan:next:coupled_pairs {REASON}", row])
    assert pending.main(path, SIGNOFF) == 1


def test_missing_list(tmp_path):
    assert pending.main(tmp_path / "pending", SIGNOFF) == 1


def test_garbled_config(tmp_path):
    configs = tmp_path / "signoff"
    configs.mkdir()
    for path in SIGNOFF.glob("*.toml"):
        shutil.copy(path, configs)
    (configs / "broken.toml").write_text("[[spec]\nname = \n")
    path = write_list(tmp_path, [f"plan:corner:ss {REASON}"])
    assert pending.main(path, configs) == 1
