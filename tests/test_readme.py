import os
import re
import subprocess

import pytest

from ciwirefit.kits import kit
from ciwirefit.run import spice

README = kit.ROOT / "README.md"


def code_blocks():
    return re.findall(r"^```\n(.*?)^```$", README.read_text(), re.M | re.S)


def block_with(text):
    found = [block for block in code_blocks() if text in block]
    assert len(found) == 1, f"README has {len(found)} code blocks with {text!r}"
    return found[0]


@pytest.fixture
def plain_shell(tmp_path):
    """A folder that holds only the clone's .venv, and a PATH without it, as a new user's shell has."""
    venv = kit.ROOT / ".venv"
    assert (venv / "bin" / "ciwirefit").is_file(), "set up the clone with tools/main or tools/check first"
    (tmp_path / ".venv").symlink_to(venv)
    path = os.pathsep.join(part for part in os.environ["PATH"].split(os.pathsep)
                           if not part.startswith(str(venv)))
    return tmp_path, dict(os.environ, PATH=path)


def test_model_command_and_deck_as_written(plain_shell):
    folder, environment = plain_shell
    command = block_with("ciwirefit model").strip()
    result = subprocess.run(["bash", "-c", command], cwd=folder, env=environment, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    deck = block_with(".include")
    included = re.search(r"^\.include\s+(\S+)", deck, re.M).group(1)
    assert ".subckt met5_l700_w2_tt p1 p2 sub" in (folder / included).read_text()

    (folder / "deck.sp").write_text(deck)
    output, _ = spice.run(folder / "deck.sp", limit_s=120, error_lines=True)
    delay = float(re.search(r"^delay\s*=\s*(\S+)", output, re.M).group(1))

    # by hand: met5 2 x 700 um at tt is 0.0275 * 700 / (2 - 0.09) ohm and Magic's area and side fringe
    # (6.32 aF/um2, 38.85 aF/um round the line as drawn, ends too); 0.693 of the Elmore time from mid-ramp
    wire_r = 0.0275 * 700 / (2 - 0.09) * (1 + 3.5e-3 * (25 - 27))
    wire_c = (6.32 * 700 * 2 + 38.85 * (2 * 700 + 2 * 2)) * 1e-18
    elmore = 1e3 * (wire_c + 10e-15) + wire_r * (wire_c / 2 + 10e-15)
    assert delay == pytest.approx(0.693 * elmore, rel=0.03, abs=0)


def test_readme_names_what_a_user_needs():
    text = README.read_text()
    for needed in ("p1 p2 sub", "tied to ground", "µm", "Training box, met3", "Training box, met4", "Training box, met5", "tt (", "ss (",
                   "ff (", "range:", "RC only", "ceil(l / 800)", "ciwirefit spef",
                   "--output reports/report.md"):
        assert needed in text, needed
    assert "python3 -m ciwirefit model" not in text


def required_tools(setup):
    """The tools of the 'for tool in ...' check in tools/setup.sh."""
    found = re.findall(r"^for tool in ([^;]+); do$", setup, re.M)
    if len(found) != 1 or not found[0].split():
        raise ValueError(f"tools/setup.sh has {len(found)} tool checks, so its required tools cannot be read")
    return found[0].split()


def tools_section(readme):
    found = re.findall(r"^## Tools\n(.*?)(?=^## |\Z)", readme, re.M | re.S)
    if len(found) != 1 or not found[0].strip():
        raise ValueError(f"README has {len(found)} Tools sections with text")
    return found[0]


def unnamed_tools(readme, setup):
    section = tools_section(readme)
    return [tool for tool in required_tools(setup)
            if not re.search(rf"(?<![\w-]){re.escape(tool)}(?![\w-])", section, re.I)]


def test_readme_names_every_tool_setup_requires():
    setup = (kit.ROOT / "tools" / "setup.sh").read_text()
    assert "sta" in required_tools(setup)
    assert unnamed_tools(README.read_text(), setup) == []


def test_unnamed_tool_check_on_made_up_files():
    setup = "set -e\nfor tool in ngspice magic sta patch; do\n    command -v \"$tool\"\ndone\n"
    readme = "# x\n\n## Tools\n\nngspice 45, Magic 8.3, OpenSTA and `patch`.\n\n## Layout\n\n`sta` is here.\n"
    # OpenSTA is not the command, and a name outside the Tools section does not count
    assert unnamed_tools(readme, setup) == ["sta"]
    assert unnamed_tools(readme.replace("OpenSTA", "OpenSTA (`sta`)"), setup) == []
    with pytest.raises(ValueError, match="0 tool checks"):
        unnamed_tools(readme, "set -e\ncommand -v ngspice\n")
    with pytest.raises(ValueError, match="2 tool checks"):
        unnamed_tools(readme, setup + setup)
    with pytest.raises(ValueError, match="0 Tools sections"):
        unnamed_tools(readme.replace("## Tools", "## Tooling"), setup)


def test_flow_names_every_built_layer():
    text = (kit.ROOT / "doc" / "flow.rst").read_text()
    first = text.split("\n\n")[1]
    for layer in kit.LAYERS:
        assert layer in first, layer
    assert "comes next" not in text
