import ast
import random
from dataclasses import dataclass, fields, replace
from pathlib import Path

import pytest

from thermcells.primitives import (PRIMITIVES, CurrentMirrorParameters, DiffPairParameters, GateCapParameters,
                                   GuardRingParameters, MimArrayParameters, ParameterError, PnpArrayParameters,
                                   ResArrayParameters)
from thermcells.primitives.common import claim, pattern_tag
from thermcells.primitives.diff_pair import PairSize

ROOT = Path(__file__).resolve().parents[1]
PACKAGE = ROOT / "thermcells"


def local_imports(path: Path) -> set[Path]:
    """The package's own modules that a module imports, as files."""
    found = set()
    for node in ast.walk(ast.parse(path.read_text())):
        if isinstance(node, ast.ImportFrom) and node.level:
            base = path.parent
            for _ in range(node.level - 1):
                base = base.parent
            parts = node.module.split(".") if node.module else []
            names = [alias.name for alias in node.names] if not parts else [None]
            for name in names:
                target = base.joinpath(*parts, *([name] if name else []))
                for candidate in (target.with_suffix(".py"), target / "__init__.py"):
                    if candidate.is_file():
                        found.add(candidate)
    return found


def test_no_module_imports_itself_round_a_circle():
    # a circle makes the load order decide whether the package imports at all
    graph = {path: local_imports(path) for path in PACKAGE.rglob("*.py")}
    for start in graph:
        if start.name == "__init__.py":
            continue
        seen, stack = set(), list(graph[start])
        while stack:
            module = stack.pop()
            assert module != start, f"{start.relative_to(ROOT)} imports itself through a circle"
            if module not in seen and module.name != "__init__.py":
                seen.add(module)
                stack.extend(graph.get(module, ()))


@dataclass(frozen=True)
class Forgetful:
    """A parameter set whose name leaves out one of its fields, as a naming slip would."""
    size: int
    colour: str = "red"

    @property
    def name(self) -> str:
        return f"forgetful_{self.size}"


def test_registry_refuses_an_unequal_set_under_a_taken_name():
    assert claim(Forgetful(3)) == "forgetful_3"
    assert claim(Forgetful(3)) == "forgetful_3"
    with pytest.raises(ParameterError, match="forgetful_3 already stands for"):
        claim(Forgetful(3, colour="blue"))


def test_rings_on_other_nets_are_other_cells():
    names = {GuardRingParameters("psub", 8.0, 6.0, net=net).name for net in ("vss", "agnd")}
    assert len(names) == 2


def test_pattern_tags_of_many_orders_differ():
    # a 16-bit tag collided after 261 random orders of these units; 20,000 seeded orders must all differ
    shuffle = random.Random(20261221)
    units = list("A" * 4 + "B" * 39)
    patterns = set()
    while len(patterns) < 20000:
        shuffle.shuffle(units)
        patterns.add("D" + "".join(units) + "D")
    assert len({pattern_tag(pattern) for pattern in patterns}) == len(patterns)


# Each field of every primitive, with another value that it accepts (None where it accepts only one). A
# change must either rename the cell or leave its netlist and drawing exactly as they were.
VARIANTS = {
    PnpArrayParameters(): {"unit": None, "ratio": 7, "dummies": 2, "ring_width": 0.6},
    ResArrayParameters(6.06, "DBABBABD"): {"unit_length": 6.07, "pattern": "DBBAABBD", "ring_width": 0.6,
                                           "unit_width": 5.73, "parallel": {"A": 2}},
    MimArrayParameters(17.49, "DABBAD/DBAABD/DABBAD/DBAABD"): {
        "unit": 17.5, "pattern": "DBAABD/DABBAD/DBAABD/DABBAD", "ring_width": 0.6},
    GuardRingParameters("psub", 8.0, 6.0, sample=True): {
        "style": "nwell", "inner_width": 8.5, "inner_height": 6.5, "width": 0.6, "net": "agnd", "sample": False},
    CurrentMirrorParameters(ratio=(3, 3, 3, 2), w=5.0, l=20.0, cascode_l=5.0): {
        "ratio": (3, 3, 2, 3), "w": 5.5, "l": 21.0, "fingers": 2, "kind": "nfet_g5v0d10v5", "dummies": 2,
        "cascode": False, "cascode_l": 6.0, "ring_width": 0.6, "rows": 5, "stack": 3, "cascode_w": 6.0,
        "filtered": (3, 4)},
    GateCapParameters(20.0, 18.0, 18.0, "DAAAAD/DAAAAD/DAAAAD"): {
        "unit": 21.0, "gate_w": 17.0, "gate_l": 17.0, "pattern": "DAAAAAD/DAAAAAD", "ring_width": 0.6},
    DiffPairParameters(w=10.0, l=4.0, fingers=8): {
        "w": 11.0, "l": 5.0, "fingers": 4, "kind": "nfet_g5v0d10v5", "dummies": 2, "ring_width": 0.6,
        "also": (PairSize("null", 4.0, 4.0, 4),)},
}


def views(parameters):
    kind = next(kind for kind, (_, kind_parameters) in PRIMITIVES.items() if isinstance(parameters, kind_parameters))
    cell = PRIMITIVES[kind][0](parameters)
    return cell.subcircuit().text().replace(cell.name, "CELL"), "\n".join(cell.drawing().commands).replace(cell.name, "CELL")


@pytest.mark.parametrize("base", list(VARIANTS), ids=lambda parameters: type(parameters).__name__)
def test_every_field_that_changes_the_cell_is_in_its_name(base):
    covered = {field.name for field in fields(base)}
    assert covered == set(VARIANTS[base]), "every field needs a variant here"
    for field, value in VARIANTS[base].items():
        if value is None:
            continue
        other = replace(base, **{field: value})
        if other.name == base.name:
            assert views(other) == views(base), f"{field} changes the cell but not its name"


def test_every_field_of_a_further_pair_is_in_the_name():
    base = PairSize("null", 4.0, 4.0, 4)
    variants = {"name": "zero", "w": 5.0, "l": 5.0, "fingers": 8, "split_source": True}
    assert {field.name for field in fields(base)} == set(variants), "every field needs a variant here"
    main = DiffPairParameters(w=10.0, l=4.0, fingers=8)
    names = {replace(main, also=(replace(base, **{field: value}),)).name for field, value in variants.items()}
    assert len(names | {replace(main, also=(base,)).name}) == len(variants) + 1
