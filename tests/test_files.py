import os
import stat

import pytest

from ipolate import files


class Refused(ValueError):
    pass


def test_utf8_text_is_read_whole(tmp_path):
    path = tmp_path / "text.txt"
    path.write_text("µ and ohm\nsecond\n", encoding="utf-8")
    assert files.utf8_text(path, Refused) == "µ and ohm\nsecond\n"


@pytest.mark.parametrize("data, line, offset, byte", [
    (b"\xff", 1, 0, "0xff"),
    (b"first\nsecond\n\xb5F\n", 3, 13, "0xb5"),
    (b"ok \xc2", 1, 3, "0xc2"),                 # cut inside a two-byte character
], ids=["first byte", "third line", "cut"])
def test_a_byte_that_is_not_utf8_names_file_line_and_offset(tmp_path, data, line, offset, byte):
    path = tmp_path / "latin.txt"
    path.write_bytes(data)
    with pytest.raises(Refused, match=f"^{path} line {line}, byte offset {offset}: {byte} is not UTF-8"):
        files.utf8_text(path, Refused)


def test_a_missing_file_is_an_os_error(tmp_path):
    with pytest.raises(FileNotFoundError):
        files.utf8_text(tmp_path / "none.txt", Refused)


@pytest.mark.parametrize("data", ["new text\n", b"\x89PNG new bytes"], ids=["text", "bytes"])
def test_replace_writes_the_whole_file_and_nothing_beside_it(tmp_path, data):
    path = tmp_path / "file"
    path.write_text("old text, longer than the new one\n")
    files.replace(path, data)
    assert path.read_bytes() == (data if isinstance(data, bytes) else data.encode())
    assert os.listdir(tmp_path) == ["file"]


def test_replace_keeps_the_mode_of_the_old_file(tmp_path):
    path = tmp_path / "script"
    path.write_text("old\n")
    path.chmod(0o755)
    files.replace(path, "new\n")
    assert stat.S_IMODE(path.stat().st_mode) == 0o755


def test_a_new_file_is_readable_by_all(tmp_path):
    files.replace(tmp_path / "new", "text\n")
    assert stat.S_IMODE((tmp_path / "new").stat().st_mode) == 0o644


def test_a_failed_rename_leaves_the_old_file_and_no_temporary(tmp_path, monkeypatch):
    path = tmp_path / "fixture.spef"
    path.write_text("old\n")

    def crash(source, target):
        raise OSError("disk full")

    monkeypatch.setattr(files.os, "replace", crash)
    with pytest.raises(OSError, match="disk full"):
        files.replace(path, "new\n")
    assert path.read_text() == "old\n"
    assert os.listdir(tmp_path) == ["fixture.spef"]


def test_a_failed_write_leaves_the_old_file_and_no_temporary(tmp_path):
    path = tmp_path / "report.md"
    path.write_text("old\n")
    with pytest.raises(UnicodeEncodeError):
        files.replace(path, "half written \udc80")
    assert path.read_text() == "old\n"
    assert os.listdir(tmp_path) == ["report.md"]
