import ast
import os

import pytest

BENCHES = os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "benches")


def bench_imports(folder):
    """{script: the bench scripts it imports}, at any depth of its code."""
    names = {f[:-3] for f in os.listdir(folder) if f.endswith(".py")}
    graph = {}
    for name in names:
        with open(os.path.join(folder, name + ".py")) as f:
            tree = ast.parse(f.read())
        found = set()
        for node in ast.walk(tree):
            if isinstance(node, ast.Import):
                found |= {a.name.split(".")[0] for a in node.names}
            elif isinstance(node, ast.ImportFrom) and node.module and node.level == 0:
                found.add(node.module.split(".")[0])
        graph[name] = (found & names) - {name}
    return graph


def cycle(graph):
    """One import circle as a list of scripts, or None."""
    state = {}

    def visit(node, path):
        state[node] = "open"
        for nxt in sorted(graph[node]):
            if state.get(nxt) == "open":
                return path[path.index(nxt):] + [nxt]
            if nxt not in state:
                found = visit(nxt, path + [nxt])
                if found:
                    return found
        state[node] = "done"
        return None

    for start in sorted(graph):
        if start not in state:
            found = visit(start, [start])
            if found:
                return found
    return None


def test_bench_scripts_import_no_circle():
    assert cycle(bench_imports(BENCHES)) is None


def test_runner_imports_no_bench_script():
    assert bench_imports(BENCHES)["runner"] == set()


def write(folder, name, text):
    (folder / f"{name}.py").write_text(text)


def test_a_circle_through_a_function_is_found(tmp_path):
    write(tmp_path, "a", "import b\n")
    write(tmp_path, "b", "def f():\n    import c\n")
    write(tmp_path, "c", "from a import x\n")
    write(tmp_path, "d", "import a\nimport numpy\n")
    found = cycle(bench_imports(str(tmp_path)))
    assert found is not None and found[0] == found[-1] and set(found) == {"a", "b", "c"}


def test_a_tree_has_no_circle(tmp_path):
    write(tmp_path, "a", "import b\nimport c\n")
    write(tmp_path, "b", "import c\n")
    write(tmp_path, "c", "import os\n")
    assert cycle(bench_imports(str(tmp_path))) is None


def test_garbled_script_fails(tmp_path):
    write(tmp_path, "a", "import (\n")
    with pytest.raises(SyntaxError):
        bench_imports(str(tmp_path))
