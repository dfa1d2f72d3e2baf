import shutil
import subprocess
from pathlib import Path

import pytest

from ipolate import cli, config
from ipolate.liberty.merge import MergeError, content, merge_libraries, write_merged
from ipolate.liberty.read import read_library

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
XNOR = CASES / "unshared_index_xnor2_1.lib"
CORNER = "tt_025C_1v80"


@pytest.fixture
def other(tmp_path):
    """The same file with its cell renamed, standing in for a second cell of the corner."""
    path = tmp_path / "nokit_cell.lib"
    path.write_text(XNOR.read_text().replace("sky130_fd_sc_hd__xnor2_1", "nokit_cell"))
    return path


def edited(tmp_path, source, old, new, name=None):
    text = source.read_text()
    assert old in text
    path = tmp_path / (name or source.name)
    path.write_text(text.replace(old, new, 1))
    return path


# MERGING

def test_two_files_merge(tmp_path, other):
    out = write_merged([other, XNOR], tmp_path / "merged.lib", CORNER)
    merged = read_library(out)
    assert merged.args == ["ipolate_tt_025C_1v80"]
    assert [cell.args[0] for cell in merged.groups_of("cell")] == ["nokit_cell", "sky130_fd_sc_hd__xnor2_1"]
    for path in (other, XNOR):
        source = read_library(path)
        assert content(merged.group("cell", source.groups_of("cell")[0].args[0])) == \
            content(source.groups_of("cell")[0])

    # One header, and every template once, ahead of the waveform that names one
    names = [template.args[0] for template in merged.groups_of("lu_table_template")]
    assert len(names) == len(set(names))
    wanted = {template.args[0] for path in (other, XNOR)
              for template in read_library(path).groups_of("lu_table_template")}
    assert set(names) == wanted
    kinds = [group.kind for group in merged.groups]
    assert kinds.index("normalized_driver_waveform") > kinds.index("lu_table_template")
    assert len(merged.attributes) == len(read_library(XNOR).attributes)


def test_a_number_written_two_ways_is_one_value(tmp_path, other):
    longer = edited(tmp_path, XNOR, "default_max_transition : 1.5;", "default_max_transition : 1.5000000000;")
    assert len(merge_libraries([other, longer], "x").groups_of("cell")) == 2


def test_unequal_headers_fail(tmp_path, other):
    hotter = edited(tmp_path, XNOR, "nom_temperature : 25.000000000;", "nom_temperature : 100;")
    with pytest.raises(MergeError, match="header differs .*nom_temperature"):
        merge_libraries([other, hotter], "x")


def test_unequal_headers_fail_in_either_order(tmp_path, other):
    hotter = edited(tmp_path, XNOR, "default_max_transition : 1.5;", "default_max_transition : 5;", "hot.lib")
    with pytest.raises(MergeError, match="default_max_transition"):
        merge_libraries([hotter, other], "x")
    with pytest.raises(MergeError, match="default_max_transition"):
        merge_libraries([other, hotter], "x")


def test_template_of_one_name_with_two_contents_fails(tmp_path, other):
    text = XNOR.read_text()
    head = text.index('lu_table_template ("ipolate_del_8x8")')
    changed = text[:head] + text[head:].replace('index_1("1, 2, 3, 4, 5, 6, 7, 8");',
                                                'index_1("1, 2, 3, 4, 5, 6, 7, 9");', 1)
    assert changed != text
    path = tmp_path / XNOR.name
    path.write_text(changed)
    with pytest.raises(MergeError, match="lu_table_template ipolate_del_8x8 differs"):
        merge_libraries([other, path], "x")


def test_cell_in_two_files_fails(tmp_path, other):
    again = tmp_path / "again.lib"
    shutil.copy(XNOR, again)
    with pytest.raises(MergeError, match="cell sky130_fd_sc_hd__xnor2_1 is also in"):
        merge_libraries([XNOR, other, again], "x")


def test_missing_file_fails(tmp_path, other):
    with pytest.raises(MergeError, match="missing"):
        merge_libraries([other, tmp_path / "nokit.lib"], "x")


def test_garbled_file_fails(tmp_path, other):
    cut = tmp_path / "cut.lib"
    text = XNOR.read_text()
    cut.write_text(text[:len(text) // 2])
    with pytest.raises(MergeError, match="cut.lib"):
        merge_libraries([other, cut], "x")


def test_file_without_cell_fails(tmp_path, other):
    text = XNOR.read_text()
    empty = tmp_path / "empty.lib"
    empty.write_text(text[:text.index('    cell ("')] + "}\n")
    with pytest.raises(MergeError, match="holds no cell"):
        merge_libraries([other, empty], "x")


def test_no_file_fails():
    with pytest.raises(MergeError, match="no Liberty file"):
        merge_libraries([], "x")


# COMMAND

def test_command_writes_the_merged_file(tmp_path, other, capsys):
    out = tmp_path / "merged" / "corner.lib"
    assert cli.main(["merge", str(other), str(XNOR), "--out", str(out)]) == 0
    assert "merged 2 files" in capsys.readouterr().out
    assert len(read_library(out).groups_of("cell")) == 2


def test_command_refuses_a_bad_file_in_one_line(tmp_path, other, capsys):
    assert cli.main(["merge", str(other), str(tmp_path / "nokit.lib"), "--out", str(tmp_path / "m.lib")]) == 2
    error = capsys.readouterr().err
    assert error.count("\n") == 1 and "nokit.lib" in error
    assert not (tmp_path / "m.lib").exists()


# OPENSTA ON THE COMMITTED CORNER

@pytest.mark.spice
def test_opensta_reads_the_merged_corner_with_every_listed_cell(tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(ROOT)
    listed = config.listed_cells(config.load_config())
    assert len(listed) == 9
    out = tmp_path / f"{CORNER}.lib"
    assert cli.main(["merge", "--corner", CORNER, "--out", str(out)]) == 0
    assert f"merged {len(listed)} files" in capsys.readouterr().out
    assert sorted(cell.args[0] for cell in read_library(out).groups_of("cell")) == sorted(listed)

    script = tmp_path / "read.tcl"
    script.write_text(f"read_liberty {out}\n"
                      f"foreach cell [get_lib_cells ipolate_{CORNER}/*] {{ puts \"ipolate_cell [get_name $cell]\" }}\n")
    assert shutil.which("sta"), "OpenSTA (sta) is not on PATH"
    result = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(script)], capture_output=True, text=True,
                            cwd=tmp_path, stdin=subprocess.DEVNULL, timeout=120)
    output = result.stdout + result.stderr
    assert result.returncode == 0, output
    assert not [line for line in output.splitlines() if "Warning" in line or "Error" in line], output
    printed = [line.split()[1] for line in output.splitlines() if line.startswith("ipolate_cell ")]
    assert sorted(printed) == sorted(listed), output
