import tomllib

import pytest

from ipolate import publish

PENDING = """# open items
views:sdf-read              no SDF is written
ipolate:liberty:cell_a/tt_025C_1v80/present    missed in run r-1: A rise, 1.3 of bound
"""

CONFIG = """include = "signoff/ipolate.limits.toml"

# CI SAMPLE AGAINST THE COMMITTED LIBRARY
[[rebuilt]]
committed = "liberty/tt/cell_a.lib"
built = "build/liberty/tt/cell_a.lib"

[[rebuilt]]
committed = "liberty/tt/cell_b.lib"
built = "build/liberty/tt/cell_b.lib"

# FAULTS
[[fault]]
name = "x"
patch = "tests/faults/x.patch"
"""

A = ("liberty/tt/cell_a.lib", "build/liberty/tt/cell_a.lib")
B = ("liberty/tt/cell_b.lib", "build/liberty/tt/cell_b.lib")
MANAGED = {A[1], B[1]}


# PENDING LIST

def test_a_passing_cell_loses_its_row_and_a_missed_one_gains_one():
    key_a = publish.present_key("cell_a", "tt_025C_1v80")
    key_b = publish.present_key("cell_b", "tt_025C_1v80")
    text = publish.pending_text(PENDING, "pending", {key_a, key_b}, [(key_b, "missed in run r-2: 1.1 of bound")])
    assert publish.pending_keys(text) == {"views:sdf-read", key_b}
    assert text.startswith("# open items\nviews:sdf-read")
    assert text.endswith("missed in run r-2: 1.1 of bound\n")


def test_a_row_given_again_is_replaced_not_doubled():
    key_a = publish.present_key("cell_a", "tt_025C_1v80")
    text = publish.pending_text(PENDING, "pending", set(), [(key_a, "missed in run r-3: 2.0 of bound")])
    assert text.count(key_a) == 1
    assert "r-3" in text and "r-1" not in text


def test_garbled_pending_row_fails():
    with pytest.raises(publish.PublishError, match="pending:2"):
        publish.pending_text("views:sdf-read  fine\nonly-a-key\n", "pending", set(), [])


# [[rebuilt]] TABLES

def test_dropping_one_sample_table_keeps_the_other_and_the_faults():
    text = publish.rebuilt_text(CONFIG, "config", MANAGED, [B])
    config = tomllib.loads(text)
    assert [entry["built"] for entry in config["rebuilt"]] == [B[1]]
    assert config["fault"][0]["name"] == "x"


@pytest.mark.parametrize("order", [[A, B], [B, A]])
def test_restored_tables_follow_the_order_given(order):
    emptied = publish.rebuilt_text(CONFIG, "config", MANAGED, [])
    assert "[[rebuilt]]" not in emptied
    text = publish.rebuilt_text(emptied, "config", MANAGED, order)
    assert [entry["committed"] for entry in tomllib.loads(text)["rebuilt"]] == [pair[0] for pair in order]
    assert text.index("[[rebuilt]]") < text.index("# FAULTS")


def test_rewriting_with_the_same_tables_changes_nothing():
    assert publish.rebuilt_text(CONFIG, "config", MANAGED, [A, B]) == CONFIG


def test_tables_of_other_files_stay():
    text = publish.rebuilt_text(CONFIG, "config", {A[1]}, [])
    assert [entry["built"] for entry in tomllib.loads(text)["rebuilt"]] == [B[1]]


@pytest.mark.parametrize("garbled, message", [
    (CONFIG.replace('built = "build/liberty/tt/cell_b.lib"', 'made = "x"'), "holds committed, made"),
    (CONFIG.replace('committed = "liberty/tt/cell_a.lib"', "committed = 3"), "not two quoted lines"),
])
def test_garbled_rebuilt_table_fails(garbled, message):
    with pytest.raises(publish.PublishError, match=message):
        publish.rebuilt_text(garbled, "config", MANAGED, [A])


# LIB LINES

ORDER = ["tt_025C_1v80", "tt_100C_1v80", "ss_100C_1v60", "ff_n40C_1v95"]
WITH_TT = CONFIG.replace("\n# CI SAMPLE", '\n[[corner]]\nname = "tt_025C_1v80"\nlib = ["liberty/tt_025C_1v80/*.lib"]\n'
                                          '\n[library]\nnetlist = "x"\n\n# CI SAMPLE')


def corner_libs(text):
    return [(entry["name"], entry.get("lib")) for entry in tomllib.loads(text).get("corner", [])]


def test_a_written_corner_gains_a_table_with_its_lib():
    text = publish.corner_lib_text(WITH_TT, "config", "ff_n40C_1v95", True, ORDER)
    assert corner_libs(text) == [("tt_025C_1v80", ["liberty/tt_025C_1v80/*.lib"]),
                                 ("ff_n40C_1v95", ["liberty/ff_n40C_1v95/*.lib"])]
    assert text.index('name = "ff_n40C_1v95"') < text.index("[library]")
    assert tomllib.loads(text)["rebuilt"] == tomllib.loads(WITH_TT)["rebuilt"]


@pytest.mark.parametrize("order", [ORDER[1:], ORDER[1:][::-1]])
def test_new_tables_follow_the_locked_order_whatever_order_they_come_in(order):
    text = WITH_TT
    for corner in order:
        text = publish.corner_lib_text(text, "config", corner, True, ORDER)
    assert [name for name, _ in corner_libs(text)] == ORDER


def test_a_corner_left_out_loses_its_lib_and_its_table():
    text = publish.corner_lib_text(WITH_TT, "config", "tt_025C_1v80", False, ORDER)
    assert "[[corner]]" not in text and "liberty/tt_025C_1v80" not in text
    assert publish.corner_lib_text(text, "config", "tt_025C_1v80", True, ORDER) == WITH_TT


def test_a_table_with_other_keys_keeps_them_without_its_lib():
    config = WITH_TT.replace('lib = ["liberty/tt_025C_1v80/*.lib"]\n',
                             'lib = ["liberty/tt_025C_1v80/*.lib"]\nunlike_kit = "a reason"\n')
    text = publish.corner_lib_text(config, "config", "tt_025C_1v80", False, ORDER)
    assert corner_libs(text) == [("tt_025C_1v80", None)]
    assert tomllib.loads(text)["corner"][0]["unlike_kit"] == "a reason"
    assert publish.corner_lib_text(text, "config", "tt_025C_1v80", True, ORDER) == \
        config.replace('lib = ["liberty/tt_025C_1v80/*.lib"]\nunlike_kit = "a reason"\n',
                       'unlike_kit = "a reason"\nlib = ["liberty/tt_025C_1v80/*.lib"]\n')


def test_writing_a_written_corner_again_changes_nothing():
    assert publish.corner_lib_text(WITH_TT, "config", "tt_025C_1v80", True, ORDER) == WITH_TT
    assert publish.corner_lib_text(WITH_TT, "config", "ff_n40C_1v95", False, ORDER) == WITH_TT


@pytest.mark.parametrize("garbled, message", [
    (WITH_TT.replace('lib = ["liberty/tt_025C_1v80/*.lib"]', 'lib = [\n  "liberty/tt_025C_1v80/*.lib",\n]'),
     "not made of one-line keys"),
    (WITH_TT.replace('name = "tt_025C_1v80"\n', ""), "has 0 name lines"),
    (WITH_TT.replace("[library]", '[[corner]]\nname = "tt_025C_1v80"\n\n[library]'), "has 2 \\[\\[corner\\]\\] tables"),
])
def test_garbled_corner_table_fails(garbled, message):
    with pytest.raises(publish.PublishError, match=message):
        publish.corner_lib_text(garbled, "config", "tt_025C_1v80", True, ORDER)


# FINAL STEP

def test_publication_replaces_and_removes_only_when_applied(tmp_path):
    kept, replaced, removed = tmp_path / "kept.lib", tmp_path / "replaced.lib", tmp_path / "removed.lib"
    for path in (kept, replaced, removed):
        path.write_text(path.name)
    publication = publish.Publication()
    publication.write(replaced, "new")
    publication.write(tmp_path / "new" / "added.lib", "added")
    publication.delete(removed)
    publication.write(kept, "kept.lib")
    assert sorted(path.name for path in publication.changes()) == ["added.lib", "removed.lib", "replaced.lib"]
    assert replaced.read_text() == "replaced.lib" and removed.exists()

    publication.apply()
    assert replaced.read_text() == "new"
    assert (tmp_path / "new" / "added.lib").read_text() == "added"
    assert not removed.exists()
    assert kept.read_text() == "kept.lib"
    assert not list(tmp_path.glob(".*.tmp"))


def test_a_file_written_after_its_removal_stays():
    publication = publish.Publication()
    publication.delete("a.lib")
    publication.write("a.lib", "text")
    assert not publication.remove and publication.replace
