"""Import graph tests"""

import ast
from pathlib import Path

PACKAGE = Path(__file__).resolve().parents[1] / "snalt"


def module_name(path):
    parts = path.relative_to(PACKAGE.parent).with_suffix("").parts
    return ".".join(parts[:-1] if parts[-1] == "__init__" else parts)


def imports(path, known):
    """The package's modules that one file imports, at its top or inside a function."""
    found = set()
    for node in ast.walk(ast.parse(path.read_text())):
        if isinstance(node, ast.Import):
            found |= {alias.name for alias in node.names}
        elif isinstance(node, ast.ImportFrom) and node.module:
            # a submodule taken from its package counts as an import of the submodule alone
            submodules = {f"{node.module}.{alias.name}" for alias in node.names} & known
            found |= submodules if len(submodules) == len(node.names) else {node.module} | submodules
    return {name for name in found if name in known}


def graph():
    paths = {module_name(path): path for path in PACKAGE.rglob("*.py")}
    return {name: imports(path, set(paths)) - {name} for name, path in paths.items()}


def cycle(edges):
    """One import circle as a list of modules, or None."""
    state = {}

    def visit(name, trail):
        state[name] = "open"
        for child in sorted(edges[name]):
            if state.get(child) == "open":
                return trail[trail.index(child):] + [child]
            if child not in state:
                found = visit(child, trail + [child])
                if found:
                    return found
        state[name] = "done"
        return None

    for name in sorted(edges):
        if name not in state:
            found = visit(name, [name])
            if found:
                return found
    return None


def test_finds_a_planted_circle():
    assert cycle({"a": {"b"}, "b": {"c"}, "c": {"a"}}) == ["a", "b", "c", "a"]
    assert cycle({"a": {"b"}, "b": set(), "c": {"a", "b"}}) is None


def test_no_import_circle():
    edges = graph()
    assert "snalt.sizing.avt_fit" in edges["snalt.sizing.avt_check"]
    found = cycle(edges)
    print(f"{len(edges)} modules, circle: {found}")
    assert found is None, " -> ".join(found)


def test_fit_imports_neither_check_nor_plot():
    edges = graph()
    assert not edges["snalt.sizing.avt_fit"] & {"snalt.sizing.avt", "snalt.sizing.avt_check", "snalt.sizing.avt_plot"}
    assert {"snalt.sizing.avt_fit", "snalt.sizing.avt_check", "snalt.sizing.avt_plot"} <= edges["snalt.sizing.avt"]
