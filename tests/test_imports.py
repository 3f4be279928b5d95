import ast
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
PACKAGES = ("model", "spice", "bench", "tb", "flow")

# What each part of the tree may import of the project besides itself
ALLOWED = {
    "model": set(),
    "spice": {"model"},
    "tb": {"model"},
    "flow": set(),
    "bench": {"spice", "model"},
}
EXCEPTIONS = {"bench.model": {"tb"}}     # the model bench runs the logic's lock cases around the model


def module_name(path, root):
    parts = list(path.relative_to(root).with_suffix("").parts)
    if parts[-1] == "__init__":
        parts.pop()
    return ".".join(parts)


def imports(path, root, modules):
    """Project modules that a file imports, at any depth of its code, relative imports resolved. From a package,
    a name that is a module of its own counts as that module, any other name as the package."""
    name = module_name(path, root)
    package = name if path.name == "__init__.py" else name.rpartition(".")[0]
    found = set()
    for node in ast.walk(ast.parse(path.read_text(), str(path))):
        if isinstance(node, ast.Import):
            for alias in node.names:
                parts = alias.name.split(".")
                prefixes = [".".join(parts[:depth]) for depth in range(len(parts), 0, -1)]
                found.add(next((prefix for prefix in prefixes if prefix in modules), alias.name))
        elif isinstance(node, ast.ImportFrom):
            if node.level:
                parts = package.split(".")
                base = parts[:len(parts) - node.level + 1]
                target = ".".join(base + ([node.module] if node.module else []))
            else:
                target = node.module
            for alias in node.names:
                found.add(f"{target}.{alias.name}" if f"{target}.{alias.name}" in modules else target)
    return {module for module in found if module in modules}


def graph(root):
    """{module: project modules it imports} for every Python file of the project's packages."""
    files = [path for package in PACKAGES for path in sorted((root / package).rglob("*.py"))]
    modules = {module_name(path, root): path for path in files}
    return {module: imports(path, root, modules) - {module} for module, path in modules.items()}


def own_bench(module):
    """The bench that a module belongs to: bench.loop for bench.loop.search, bench.osc for bench.osc."""
    parts = module.split(".")
    return ".".join(parts[:2]) if parts[0] == "bench" and len(parts) > 1 else module


def wrong_way(edges):
    """Imports that run against the layout, as (importer, imported)."""
    wrong = []
    for module, targets in edges.items():
        top = module.split(".")[0]
        allowed = ALLOWED[top] | EXCEPTIONS.get(own_bench(module), set())
        for target in sorted(targets):
            other = target.split(".")[0]
            if other == top and (top != "bench" or own_bench(target) in (own_bench(module), "bench")):
                continue
            if other != top and other in allowed:
                continue
            wrong.append((module, target))
    return sorted(wrong)


def circles(edges):
    """Every module that lies on a circle of imports."""
    on_circle, state = set(), {}

    def visit(module, path):
        state[module] = "open"
        for target in sorted(edges.get(module, ())):
            if state.get(target) == "open":
                on_circle.update(path[path.index(target):])
            elif target not in state:
                visit(target, path + [target])
        state[module] = "done"

    for module in sorted(edges):
        if module not in state:
            visit(module, [module])
    return on_circle


def test_imports_run_one_way():
    edges = graph(ROOT)
    assert len(edges) > 30 and "bench.model" in edges and "model.loop" in edges
    assert wrong_way(edges) == []


def test_no_circle_of_imports():
    assert circles(graph(ROOT)) == set()


def test_model_imports_nothing_of_the_project_outside_itself():
    edges = graph(ROOT)
    assert not {target for module, targets in edges.items() if module.startswith("model") for target in targets
                if not target.startswith("model")}


# THE CHECKS THEMSELVES

def tree(tmp_path, files):
    for name, text in files.items():
        path = tmp_path / name
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(text)
    for package in PACKAGES:
        (tmp_path / package).mkdir(exist_ok=True)
    return graph(tmp_path)


def test_a_model_that_imports_the_library_is_caught(tmp_path):
    edges = tree(tmp_path, {"model/__init__.py": "", "model/loop.py": "from spice.measure import crossings\n",
                            "spice/__init__.py": "", "spice/measure.py": "import numpy\n"})
    assert wrong_way(edges) == [("model.loop", "spice.measure")]


def test_an_import_inside_a_function_and_a_relative_one_are_read(tmp_path):
    edges = tree(tmp_path, {"spice/__init__.py": "", "spice/core.py": "def deck():\n    from bench import osc\n",
                            "bench/__init__.py": "", "bench/osc.py": "from .drift import WINDOW\n",
                            "bench/drift.py": "WINDOW = 1\n"})
    assert wrong_way(edges) == [("bench.osc", "bench.drift"), ("spice.core", "bench.osc")]


def test_a_bench_package_may_import_its_own_parts(tmp_path):
    edges = tree(tmp_path, {"bench/__init__.py": "", "bench/loop/__init__.py": "",
                            "bench/loop/__main__.py": "from . import search\nfrom .runs import lock_run\n",
                            "bench/loop/search.py": "", "bench/loop/runs.py": "from bench.loop import search\n",
                            "bench/model.py": "from tb.lock import lock_time_us\n", "tb/__init__.py": "",
                            "tb/lock.py": "from model.params import load\n", "model/__init__.py": "",
                            "model/params.py": "", "bench/osc.py": "from tb import lock\n"})
    assert wrong_way(edges) == [("bench.osc", "tb.lock")]


@pytest.mark.parametrize("files, expected", [
    ({"model/a.py": "from . import b\n", "model/b.py": "from model import a\n"}, {"model.a", "model.b"}),
    ({"model/a.py": "from . import b\n", "model/b.py": "from . import c\n", "model/c.py": "import model.a\n"},
     {"model.a", "model.b", "model.c"}),
    ({"model/a.py": "from . import b\n", "model/b.py": "import numpy\n"}, set()),
])
def test_circles_are_found(tmp_path, files, expected):
    assert circles(tree(tmp_path, {"model/__init__.py": "", **files})) == expected
