import argparse
import sys
import tomllib
from pathlib import Path

from . import publish
from .kit import Kit
from .project import CONFIG, checkout

SAMPLE_CORNER = "tt_025C_1v80"
SAMPLE_CELLS = ["sky130_fd_sc_hd__buf_8", "sky130_fd_sc_hd__nand3b_1"]     # at SAMPLE_CORNER
SAMPLE_CELLS_ELSEWHERE = ["sky130_fd_sc_hd__buf_8"]                         # at every other written corner


# CONFIGURATION

class ConfigError(ValueError):
    pass


def _toml(path):
    try:
        return tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise ConfigError(f"{path}: {error}") from None


def load_config(path=None):
    path = Path(path) if path else checkout() / CONFIG
    if not path.is_file():
        raise FileNotFoundError(f"{path} is missing")
    config = _toml(path)
    included = config.get("include")
    for name in ([included] if isinstance(included, str) else included or []):
        part = _toml(Path(name))
        for key, value in part.items():
            if isinstance(value, list) and key in config:
                config[key] = value + config[key]
            elif isinstance(value, dict) and key in config:
                config[key] = {**value, **config[key]}
            else:
                config.setdefault(key, value)
    return config


def study_cells(config):
    """The cells of [library], which the study and its routed nets cover."""
    library = config.get("library")
    cells = library.get("cells") if isinstance(library, dict) else None
    if not isinstance(cells, list) or not all(isinstance(cell, str) for cell in cells):
        raise ConfigError(f"{CONFIG}: [library] has no list of cells")
    return list(cells)


def listed_cells(config, kit=None):
    """The cells of [library] and then the [[cell]] entries, which are characterised alike."""
    cells = study_cells(config)
    entries = config.get("cell", [])
    if not isinstance(entries, list):
        raise ConfigError(f"{CONFIG}: cell must be [[cell]] tables")
    kit = kit or Kit()
    names = []
    for number, entry in enumerate(entries, 1):
        name = entry.get("name") if isinstance(entry, dict) else None
        if not isinstance(name, str) or not name.strip():
            raise ConfigError(f"{CONFIG}: [[cell]] entry {number} has no name")
        layout = kit.root / "libs.ref" / kit.library / "mag" / f"{name}.mag"
        if not name.startswith(kit.library + "__") or not layout.is_file():
            raise ConfigError(f"{CONFIG}: [[cell]] {name} is not a cell of {kit.library} (no layout {layout.name})")
        names.append(name)
    return list(dict.fromkeys(cells + names))


def listed_corners(config):
    return list(corner_tables(config))


def corner_tables(config):
    """Each [[corner]] by name, with the keys of the locked table and of the project's table together."""
    entries = config.get("corner", [])
    if not isinstance(entries, list):
        raise ConfigError(f"{CONFIG}: corner must be [[corner]] tables")
    tables = {}
    for number, entry in enumerate(entries, 1):
        name = entry.get("name") if isinstance(entry, dict) else None
        if not isinstance(name, str) or not name.strip():
            raise ConfigError(f"{CONFIG}: [[corner]] entry {number} has no name")
        tables.setdefault(name, {}).update(entry)
    return tables


def corners_with_lib(config):
    return list(dict.fromkeys(corner["name"] for corner in config.get("corner", []) if corner.get("lib")))


def written_corners(config=None):
    """The corners that have a lib, of which there must be one at least."""
    corners = corners_with_lib(config or load_config())
    if not corners:
        raise ConfigError(f"{CONFIG}: no corner has a lib")
    return corners


def sample_plan(corners):
    """The CI sample's cells at each of the given corners, in their order."""
    return {corner: list(SAMPLE_CELLS if corner == SAMPLE_CORNER else SAMPLE_CELLS_ELSEWHERE)
            for corner in dict.fromkeys(corners)}


def workers(text):
    try:
        count = int(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"worker count {text!r} is not a whole number") from None
    if count < 1:
        raise argparse.ArgumentTypeError(f"worker count {count} must be 1 or more")
    return count


class Parser(argparse.ArgumentParser):
    """argparse with its usage left out of an error, so that every refusal is one line"""

    def error(self, message):
        print(f"ipolate: {message}", file=sys.stderr)
        sys.exit(2)


def read_listing():
    """The pending list and the configuration's text, checked before any run."""
    checkout()
    if not publish.PENDING.is_file():
        raise FileNotFoundError(f"{publish.PENDING} is missing")
    pending = publish.PENDING.read_text()
    config = publish.CONFIG.read_text()
    publish.pending_text(pending, publish.PENDING, set(), [])
    publish.rebuilt_entries(config, publish.CONFIG)
    return pending, config
