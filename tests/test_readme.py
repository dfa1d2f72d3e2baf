import re
from pathlib import Path

import pytest

README = Path(__file__).resolve().parent.parent / "README.md"


def setup_lines(text):
    section = re.search(r"^## Set-up\n(.*?)^## ", text, re.S | re.M)
    if not section:
        raise ValueError("README.md has no Set-up section")
    block = re.search(r"^```\n(.*?)^```", section.group(1), re.S | re.M)
    if not block:
        raise ValueError("the Set-up section has no command block")
    return [line.split("#")[0].strip() for line in block.group(1).splitlines() if line.strip()]


def test_setup_installs_into_a_virtual_environment_first():
    lines = setup_lines(README.read_text())
    assert lines[0] == "python3 -m venv .venv && . .venv/bin/activate"
    assert [line.split()[:2] for line in lines[1:]] == [["make", "sample"], ["make", "test"]]


def test_setup_commands_set_their_workers():
    assert all(re.search(r"\bJOBS=\d+\b", line) for line in setup_lines(README.read_text())[1:])


def test_setup_gives_the_test_time_with_its_commit():
    section = README.read_text().split("## Set-up", 1)[1].split("\n## ", 1)[0]
    assert re.search(r"The tests took [\d,.]+ minutes on 8 cores .* and [\d,.]+ minutes on 2 cores", section)
    assert re.search(r"at commit `[0-9a-f]{7}`", section)


@pytest.mark.parametrize("text", ["# ipolate\n", "## Set-up\n\nno block\n\n## Tools\n"])
def test_a_readme_without_its_setup_block_fails(text):
    with pytest.raises(ValueError):
        setup_lines(text)
