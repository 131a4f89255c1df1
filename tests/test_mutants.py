import difflib

import pytest

import mutants

TARGET = "ciwirefit/line/twopi.py"
OPENING = "Deliberate test bug: written by tests/test_mutants.py to try the mutant helper."
CATCHING_TEST = "tests/test_twopi.py::test_end_correction_lines"
OTHER_TEST = "tests/test_geometry.py::test_grid_overlap_caught"

# end_lines: the first capacitor moved to the second port, or only its docstring changed
SWAPPED_PORT = ('[f"Cend1 {first} {ground}', '[f"Cend1 {second} {ground}')
DOCSTRING = ("one shunt capacitor at each outer end", "one shunt capacitor at either outer end")


def write_patch(folder, name, change, opening=OPENING, context=None):
    """A patch of the live twopi.py; with context, a line near the change is altered on both sides first."""
    source = (mutants.ROOT / TARGET).read_text()
    old, new = change
    assert source.count(old) == 1, f"{TARGET} no longer holds {old!r}"
    if context:
        assert source.count(context[0]) == 1, f"{TARGET} no longer holds {context[0]!r}"
        source = source.replace(*context)
    lines = difflib.unified_diff(source.splitlines(True), source.replace(old, new).splitlines(True),
                                 f"a/{TARGET}", f"b/{TARGET}")
    folder.mkdir(exist_ok=True)
    (folder / f"{name}.patch").write_text(f"{opening}\n\n{''.join(lines)}")
    return folder


def test_a_caught_mutant_passes(tmp_path):
    mutations = write_patch(tmp_path / "mutations", "swapped_port", SWAPPED_PORT)
    mutants.assert_caught("swapped_port", [CATCHING_TEST], tmp_path, mutations)


def test_a_mutant_that_no_test_catches_fails(tmp_path):
    mutations = write_patch(tmp_path / "mutations", "docstring", DOCSTRING)
    with pytest.raises(AssertionError, match="pytest exit code 0 on docstring"):
        mutants.assert_caught("docstring", [CATCHING_TEST], tmp_path, mutations)


def test_a_mutant_that_one_of_two_tests_catches_fails(tmp_path):
    mutations = write_patch(tmp_path / "mutations", "swapped_port", SWAPPED_PORT)
    for tests in ([CATCHING_TEST, OTHER_TEST], [OTHER_TEST, CATCHING_TEST]):
        with pytest.raises(AssertionError, match="not every test failed"):
            mutants.assert_caught("swapped_port", tests, tmp_path / tests[0].split("::")[1], mutations)


def test_a_test_name_that_is_not_there_fails(tmp_path):
    mutations = write_patch(tmp_path / "mutations", "swapped_port", SWAPPED_PORT)
    with pytest.raises(AssertionError, match="pytest exit code 4"):
        mutants.assert_caught("swapped_port", ["tests/test_twopi.py::test_no_such_test"], tmp_path, mutations)


def test_a_patch_whose_context_moved_fails(tmp_path):
    # the line above end_lines' return is altered in the patch only, so its context no longer matches
    context = ("first, second, ground = ports\n    return", "first, second, ground = tuple(ports)\n    return")
    mutations = write_patch(tmp_path / "mutations", "moved", SWAPPED_PORT, context=context)
    with pytest.raises(AssertionError, match="moved.patch does not apply"):
        mutants.planted_copy("moved", tmp_path / "copy", mutations)


@pytest.mark.parametrize("name", ["unlabelled", "missing"])
def test_a_missing_or_unlabelled_patch_fails(tmp_path, name):
    mutations = write_patch(tmp_path / "mutations", "unlabelled", SWAPPED_PORT, opening="A change of end_lines.")
    with pytest.raises(AssertionError, match="does not open as a deliberate test bug|mutation missing"):
        mutants.planted_copy(name, tmp_path / "copy", mutations)


# planted bugs of the product, each with the tests that must all fail on it
CAUGHT = {
    "dense_resistance_at_25c": ["tests/test_spef.py::test_dense_net_resistance_at_the_corner_temperature"],
    "pad_max_capacitance_first_load": ["tests/test_padlib.py::test_max_capacitance_on_in_is_the_last_load"],
}


@pytest.mark.parametrize("name", sorted(CAUGHT))
def test_a_planted_bug_is_caught(tmp_path, name):
    mutants.assert_caught(name, CAUGHT[name], tmp_path)
