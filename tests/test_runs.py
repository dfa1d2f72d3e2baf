import pytest

from ipolate import runs


def test_a_failed_run_keeps_its_name(tmp_path):
    root = tmp_path / "runs"
    first, folder = runs.new_run("sample", root)
    with pytest.raises(runs.RunFailed):
        with runs.guarded(folder):
            raise runs.RunFailed("ngspice failed")
    second, _ = runs.new_run("sample", root)
    assert first.endswith("-1") and second.endswith("-2")
    assert (tmp_path / "failed" / first).is_dir()


def test_guarded_failure_names_the_folder_where_it_went(tmp_path):
    _, folder = runs.new_run("dcalc", tmp_path / "runs")
    (folder / "dcalc.sta.log").write_text("Error: nokit\n")
    with pytest.raises(runs.RunFailed) as caught:
        with runs.guarded(folder):
            raise runs.RunFailed(f"OpenSTA failed:\n  Error: nokit (log {folder.resolve() / 'dcalc.sta.log'})")
    moved = tmp_path / "failed" / folder.name
    assert str(caught.value) == f"OpenSTA failed: Error: nokit (log {moved / 'dcalc.sta.log'})"
    assert (moved / "dcalc.sta.log").is_file() and not folder.exists()


def test_a_fault_in_the_code_keeps_its_traceback(tmp_path):
    _, folder = runs.new_run("dcalc", tmp_path / "runs")
    with pytest.raises(KeyError):
        with runs.guarded(folder):
            raise KeyError("points")
    assert (tmp_path / "failed" / folder.name).is_dir()


def test_a_run_that_passes_stays(tmp_path):
    _, folder = runs.new_run("dcalc", tmp_path / "runs")
    with runs.guarded(folder):
        (folder / "summary.md").write_text("ok\n")
    assert (folder / "summary.md").is_file()
    assert not (tmp_path / "failed").exists()
