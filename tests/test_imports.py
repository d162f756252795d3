# ----------------------------------------------------------------------------
# test_imports.py : no import circle under uprise/
# ----------------------------------------------------------------------------
import ast
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent


def module_name(path):
    parts = list(path.relative_to(ROOT).with_suffix("").parts)
    if parts[-1] == "__init__":
        parts.pop()
    return ".".join(parts)


def imported(tree, modules):
    """Project modules that a module imports, function-level imports included."""
    found = set()
    for node in ast.walk(tree):
        if isinstance(node, ast.Import):
            names = [alias.name for alias in node.names]
        elif isinstance(node, ast.ImportFrom) and node.module and node.level == 0:
            names = [node.module] + [f"{node.module}.{alias.name}" for alias in node.names]
        else:
            continue
        found |= {name for name in names if name in modules}
    return found


def graph(root):
    files = sorted(Path(root).rglob("*.py"))
    modules = {module_name(path): path for path in files}
    return {name: imported(ast.parse(path.read_text()), modules) - {name} for name, path in modules.items()}


def circle(edges):
    """One import circle as a list of modules, or None."""
    state = {}

    def visit(node, trail):
        state[node] = "open"
        for target in sorted(edges.get(node, ())):
            if state.get(target) == "open":
                return trail[trail.index(target):] + [target]
            if target not in state:
                found = visit(target, trail + [target])
                if found:
                    return found
        state[node] = "done"
        return None

    for node in sorted(edges):
        if node not in state:
            found = visit(node, [node])
            if found:
                return found
    return None


# ============================================================================
# The finder on made-up graphs
# ============================================================================

@pytest.mark.parametrize("edges, expected", [
    ({"a": {"b"}, "b": {"a"}}, ["a", "b", "a"]),
    ({"a": {"b"}, "b": {"c"}, "c": {"b"}}, ["b", "c", "b"]),
    ({"a": {"b", "c"}, "b": {"c"}, "c": set()}, None),
])
def test_circle_finder(edges, expected):
    assert circle(edges) == expected


def test_function_level_import_counts(tmp_path):
    package = tmp_path / "uprise"
    package.mkdir()
    (package / "__init__.py").write_text("")
    (package / "one.py").write_text("from uprise import two\n")
    (package / "two.py").write_text("def late():\n    from uprise import one\n")
    global ROOT
    saved, ROOT = ROOT, tmp_path
    try:
        assert circle(graph(package)) == ["uprise.one", "uprise.two", "uprise.one"]
    finally:
        ROOT = saved


# ============================================================================
# The package itself
# ============================================================================

def test_no_import_circle_under_uprise():
    edges = graph(ROOT / "uprise")
    assert "uprise.study.report" in edges
    assert circle(edges) is None, " -> ".join(circle(edges))
