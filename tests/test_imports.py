"""Import structure tests"""

import ast
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
PACKAGES = ("model", "sim")
SIMULATING = {"sim", "subprocess"}


def imported(path):
    """Every module that a file imports, at its top or inside a function."""
    names = set()
    for node in ast.walk(ast.parse(path.read_text())):
        if isinstance(node, ast.Import):
            names.update(alias.name for alias in node.names)
        elif isinstance(node, ast.ImportFrom) and node.module:
            names.add(node.module)
            names.update(f"{node.module}.{alias.name}" for alias in node.names)
    return names


def project_modules():
    return {f"{package}.{path.stem}": path
            for package in PACKAGES for path in sorted((ROOT / package).glob("*.py")) if path.stem != "__init__"}


def test_the_model_runs_no_simulator():
    for name, path in project_modules().items():
        if name.startswith("model."):
            reached = {module.split(".")[0] for module in imported(path)} & SIMULATING
            assert not reached, f"{name} imports {sorted(reached)}"


def circle(graph):
    """The first import circle found in a graph of module names, as a path, or None."""
    state = {}

    def visit(name, path):
        state[name] = "open"
        for other in graph.get(name, ()):
            if state.get(other) == "open":
                return path + [other]
            if other not in state:
                found = visit(other, path + [other])
                if found:
                    return found
        state[name] = "done"
        return None

    for name in graph:
        if name not in state:
            found = visit(name, [name])
            if found:
                return found
    return None


def test_no_module_imports_itself_through_others():
    modules = project_modules()
    graph = {name: sorted(imported(path) & set(modules) - {name}) for name, path in modules.items()}
    found = circle(graph)
    assert found is None, "import circle: " + " -> ".join(found)


def test_a_circle_through_a_late_import_is_found(tmp_path):
    (tmp_path / "first.py").write_text("from sim import second\n")
    (tmp_path / "second.py").write_text("def late():\n    from sim.first import value\n")
    graph = {"sim.first": ["sim.second"] if "sim.second" in imported(tmp_path / "first.py") else [],
             "sim.second": ["sim.first"] if "sim.first" in imported(tmp_path / "second.py") else []}
    assert circle(graph) == ["sim.first", "sim.second", "sim.first"]
    assert circle({"a": ["b"], "b": ["c"], "c": []}) is None
