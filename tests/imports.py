import ast
from pathlib import Path

# The wings from the bottom up; the base is the package's top folder with liberty/
WINGS = ("base", "characterise", "timing", "study")
BASE_PACKAGES = ("liberty",)
TOP_MODULES = ("cli", "__main__")


class LayoutError(ValueError):
    pass


def module_name(root, path):
    parts = list(path.relative_to(root.parent).with_suffix("").parts)
    if parts[-1] == "__init__":
        parts.pop()
    return ".".join(parts)


def wing(name):
    """Rank of a module of the package: base 0, then each wing, with the command line on top."""
    parts = name.split(".")[1:]
    if not parts or (len(parts) == 1 and parts[0] not in WINGS[1:] + TOP_MODULES) or parts[0] in BASE_PACKAGES:
        return 0
    if parts[0] in TOP_MODULES and len(parts) == 1:
        return len(WINGS)
    if parts[0] in WINGS[1:]:
        return WINGS.index(parts[0])
    raise LayoutError(f"{name} lies in no wing ({', '.join(WINGS[1:])} or the base)")


def imported(root, path, modules):
    """Every module of the package that one file imports, at its top or inside a function."""
    name = module_name(root, path)
    try:
        tree = ast.parse(path.read_text(), str(path))
    except (SyntaxError, UnicodeDecodeError) as error:
        raise LayoutError(f"{path}: cannot be read ({error})") from None
    package = name if path.name == "__init__.py" else name.rpartition(".")[0]
    found = set()
    for node in ast.walk(tree):
        if isinstance(node, ast.Import):
            targets = [alias.name for alias in node.names]
        elif isinstance(node, ast.ImportFrom):
            if node.level:
                parts = package.split(".")
                if node.level - 1 >= len(parts):
                    raise LayoutError(f"{path}:{node.lineno}: relative import beyond the top of {root.name}")
                base = ".".join(parts[:len(parts) - node.level + 1])
                source = f"{base}.{node.module}" if node.module else base
            else:
                source = node.module or ""
            targets = [f"{source}.{alias.name}" if f"{source}.{alias.name}" in modules else source
                       for alias in node.names]
        else:
            continue
        for target in targets:
            if target.split(".")[0] != root.name:
                continue
            if target not in modules:
                raise LayoutError(f"{path}:{node.lineno}: {target} is not a module of {root.name}")
            if target != name:
                found.add(target)
    return found


def import_graph(root):
    root = Path(root)
    files = sorted(root.rglob("*.py"))
    if not files:
        raise LayoutError(f"{root}: no Python modules")
    modules = {module_name(root, path): path for path in files}
    return {name: imported(root, path, modules) for name, path in modules.items()}


def upward_imports(graph):
    return sorted((name, target) for name, targets in graph.items() for target in targets
                  if wing(target) > wing(name))


def circles(graph):
    """Each group of modules that import one another, directly or through others (Tarjan)."""
    index, low, stack, on_stack, found = {}, {}, [], set(), []

    def visit(node):
        index[node] = low[node] = len(index)
        stack.append(node)
        on_stack.add(node)
        for target in sorted(graph.get(node, ())):
            if target not in index:
                visit(target)
                low[node] = min(low[node], low[target])
            elif target in on_stack:
                low[node] = min(low[node], index[target])
        if low[node] == index[node]:
            group = []
            while True:
                member = stack.pop()
                on_stack.discard(member)
                group.append(member)
                if member == node:
                    break
            if len(group) > 1:
                found.append(sorted(group))

    for node in sorted(graph):
        if node not in index:
            visit(node)
    return sorted(found)


def layout_faults(root):
    """One line for each upward import and each circle of a package, empty where it keeps its layout."""
    graph = import_graph(root)
    for name in graph:
        wing(name)
    faults = [f"{name} imports {target}, a wing above it" for name, target in upward_imports(graph)]
    faults += [f"{', '.join(group)} import one another" for group in circles(graph)]
    return faults
