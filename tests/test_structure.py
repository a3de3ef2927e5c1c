import ast
import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
LEAD = "The package `godwit/` is listed from the kits' facts upwards"


def imports(package):
    """Each module of the package by dotted name, with the modules of the package that it imports
    anywhere in its text, at the top or inside a function."""
    graph = {}
    for path in sorted(package.rglob("*.py")):
        parts = list(path.relative_to(package).with_suffix("").parts)
        if parts[-1] == "__init__":
            continue
        found = set()
        for node in ast.walk(ast.parse(path.read_text())):
            if not isinstance(node, ast.ImportFrom) or not node.level:
                continue
            base = parts[:len(parts) - node.level] + (node.module.split(".") if node.module else [])
            if (package / Path(*base)).is_dir():
                found |= {".".join(base + [alias.name]) for alias in node.names}
            else:
                found.add(".".join(base))
        graph[".".join(parts)] = found
    return graph


def listed(readme):
    """The modules of the README's table of the package, in the order it lists them."""
    text = readme.read_text()
    if LEAD not in text:
        raise ValueError(f"{readme}: no table of the package's modules")
    order = []
    for line in text.split(LEAD, 1)[1].splitlines()[1:]:
        if line and not line.startswith("|"):
            break
        cell = line.split("|")[1] if line.count("|") > 2 else ""
        order += [name[:-3].replace("/", ".") for name in re.findall(r"`([\w/]+\.py)`", cell)]
    if not order:
        raise ValueError(f"{readme}: the table of the package's modules lists none")
    return order


def out_of_order(order, graph):
    """Each import of a module that is not listed before the importer, and each module not listed."""
    found = [f"{module} is not listed" for module in graph if module not in order]
    for index, module in enumerate(order):
        found += [f"{module} imports {name}, listed after it or not at all"
                  for name in sorted(graph.get(module, ())) if name not in order[:index]]
    return found


def test_each_module_imports_only_modules_listed_before_it_in_the_readme():
    graph = imports(ROOT / "godwit")
    order = listed(ROOT / "README.md")
    assert out_of_order(order, graph) == []
    assert sorted(order) == sorted(graph)


def test_the_specification_reads_files_without_the_characterisation():
    graph = imports(ROOT / "godwit")
    assert graph["spec"] <= {"corners", "errors", "kits"}
    for module in ("kits", "corners"):
        assert graph[module] <= {"errors", "kits"}, module


# the order check itself

def test_an_import_of_a_later_module_is_named():
    assert out_of_order(["a", "b"], {"a": {"b"}, "b": set()}) == ["a imports b, listed after it or not at all"]
    assert out_of_order(["b", "a"], {"a": {"b"}, "b": set()}) == []


def test_a_circle_is_named_in_either_order():
    graph = {"a": {"b"}, "b": {"a"}}
    assert out_of_order(["a", "b"], graph) == ["a imports b, listed after it or not at all"]
    assert out_of_order(["b", "a"], graph) == ["b imports a, listed after it or not at all"]


def test_a_module_missing_from_the_table_is_named():
    assert out_of_order(["a"], {"a": set(), "b": set()}) == ["b is not listed"]


@pytest.mark.parametrize("text, message", [
    ("# godwit-sizer\n", "no table of the package's modules"),
    (LEAD + ".\n\n| module | contents |\n|---|---|\n| errors | no file name |\n", "lists none"),
])
def test_a_readme_without_a_readable_table_fails(tmp_path, text, message):
    path = tmp_path / "README.md"
    path.write_text(text)
    with pytest.raises(ValueError, match=message):
        listed(path)
