import math
from pathlib import Path

from ipolate.liberty.read import Group, LibertyError, Quoted, read_library
from ipolate.liberty.write import library_text
from ipolate.project import checkout

MERGED = Path("build/merged")


class MergeError(ValueError):
    pass


def content(value):
    """Comparable form of a group, attribute value or argument, without its file and line."""
    if isinstance(value, Group):
        return ("group", value.kind, tuple(content(arg) for arg in value.args),
                tuple((name, content(item)) for name, item in value.attributes),
                tuple(content(child) for child in value.groups))
    if isinstance(value, list):
        return tuple(content(item) for item in value)
    if isinstance(value, Quoted):
        return ("text", str(value))
    # A number compares by value, so that 1.5 and 1.5000000000 are one default
    try:
        number = float(value)
    except ValueError:
        return ("word", str(value))
    return ("number", number) if math.isfinite(number) else ("word", str(value))


def _header(library: Group):
    groups = [group for group in library.groups if group.kind not in ("cell", "lu_table_template")]
    return content(Group("library", [], library.attributes, groups))


def _first_difference(first: Group, second: Group) -> str:
    for name, value in first.attributes:
        others = [item for key, item in second.attributes if key == name]
        if content(value) not in [content(item) for item in others]:
            shown = ", ".join(str(item) for item in others) or "nothing"
            return f"{name} {value} against {shown}"
    names = [name for name, _ in first.attributes]
    extra = [name for name, _ in second.attributes if name not in names]
    if extra:
        return f"attribute {extra[0]} only in one of them"
    return "groups or attribute order"


def merge_libraries(paths, name: str) -> Group:
    """One library group holding the cells of every file, each header equal to the first."""
    paths = [Path(path) for path in paths]
    if not paths:
        raise MergeError("no Liberty file to merge")

    header_from = None
    attributes = groups = None
    templates: dict[str, tuple[Group, Path]] = {}
    cells: dict[str, tuple[Group, Path]] = {}
    for path in paths:
        if not path.is_file():
            raise MergeError(f"{path}: Liberty file is missing")
        try:
            library = read_library(path)
        except LibertyError as error:
            raise MergeError(str(error)) from None

        if header_from is None:
            header_from, header = path, library
            attributes = list(library.attributes)
            groups = [group for group in library.groups if group.kind != "cell"]
        elif _header(library) != _header(header):
            raise MergeError(f"{path}: header differs from {header_from.name} "
                             f"({_first_difference(library, header)})")

        for template in library.groups_of("lu_table_template"):
            key = template.args[0] if template.args else ""
            if key in templates and content(templates[key][0]) != content(template):
                raise MergeError(f"{template.where()}: lu_table_template {key} differs from the one in "
                                 f"{templates[key][1].name}")
            templates.setdefault(key, (template, path))

        found = library.groups_of("cell")
        if not found:
            raise MergeError(f"{path}: holds no cell")
        for cell in found:
            key = cell.args[0] if cell.args else ""
            if key in cells:
                raise MergeError(f"{cell.where()}: cell {key} is also in {cells[key][1]}")
            cells[key] = (cell, path)

    # Every template goes where the first file had its first one, ahead of the waveform that uses it.
    joined = [template for template, _ in templates.values()]
    merged = []
    for group in groups:
        if group.kind != "lu_table_template":
            merged.append(group)
        elif joined:
            merged += joined
            joined = []
    merged += joined + [cell for cell, _ in cells.values()]
    return Group("library", [Quoted(name)], attributes, merged)


def corner_files(corner: str, folder=None) -> list[Path]:
    if folder is None:
        checkout()
        folder = Path("liberty")
    files = sorted((Path(folder) / corner).glob("*.lib"))
    if not files:
        raise MergeError(f"no Liberty files in {Path(folder) / corner}")
    return files


def write_merged(paths, out, corner: str) -> Path:
    paths = [Path(path) for path in paths]
    library = merge_libraries(paths, f"ipolate_{corner}")
    folders = sorted({str(path.parent) for path in paths})
    text = library_text(library, f"merge of {len(paths)} files from {', '.join(folders)}")
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text, encoding="ascii")
    return out
