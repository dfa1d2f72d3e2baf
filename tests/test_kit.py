import pytest

from ipolate.kit import Corner, Kit, KitError


def test_unknown_kit_fails():
    with pytest.raises(KitError, match="unknown kit 'nokit'"):
        Kit("nokit")


def test_kit_without_pdk_root_fails(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(KitError, match="PDK_ROOT is not set"):
        Kit()


def test_kit_under_an_empty_folder_fails(tmp_path):
    with pytest.raises(KitError, match="does not exist"):
        Kit(pdk_root=tmp_path)


def test_kit_liberty_for_the_typical_corner_exists():
    path = Kit().liberty("tt_025C_1v80")
    assert path.is_file()
    assert path.name == "sky130_fd_sc_hd__tt_025C_1v80.lib"


def test_kit_liberty_missing_for_a_corner_without_a_file():
    with pytest.raises(KitError, match="kit Liberty for corner tt_099C_1v80 not found"):
        Kit().liberty("tt_099C_1v80")


def test_kit_models_exist():
    assert Kit().models().is_file()


def test_full_name_adds_the_library_prefix_once():
    kit = Kit()
    assert kit.full_name("buf_8") == "sky130_fd_sc_hd__buf_8"
    assert kit.full_name("sky130_fd_sc_hd__buf_8") == "sky130_fd_sc_hd__buf_8"


# CORNER NAMES

@pytest.mark.parametrize("name, process, temperature, voltage", [
    ("ss_100C_1v60", "ss", 100.0, 1.6),
    ("tt_025C_1v80", "tt", 25.0, 1.8),
    ("ff_n40C_1v95", "ff", -40.0, 1.95),
])
def test_corner_from_name(name, process, temperature, voltage):
    corner = Corner.from_name(name)
    assert (corner.name, corner.process, corner.temperature, corner.voltage) == (name, process, temperature, voltage)


@pytest.mark.parametrize("name", ["typical", "tt_025C", "tt_025c_1v80", "xx_025C_1v80", "tt_025C_1v80_extra",
                                  "tt_-40C_1v80", ""])
def test_corner_name_of_another_form_fails(name):
    with pytest.raises(KitError, match="is not of the form tt_025C_1v80"):
        Corner.from_name(name)
