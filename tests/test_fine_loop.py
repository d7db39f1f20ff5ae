# ==========================================================================
# test_fine_loop.py: fine-loop bench on the converter's own subcircuit
# ==========================================================================
import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
TOP = ROOT / "cells" / "sopsar.spice"
BENCH = ROOT / "tb" / "blocks" / "fineloop.sp"
LOOP_CELLS = {"finecmp", "bootstrap", "cdac", "cdac_drv", "bias", "sopsar_ctrl"}


def joined(text):
    return re.sub(r"\n\+", " ", text).split("\n")


def instances(lines):
    """(name, cell, nodes) of every X line, in lower case."""
    found = []
    for line in lines:
        words = line.split("$")[0].lower().split()
        if words and words[0].startswith("x"):
            args = [word for word in words[1:] if "=" not in word]
            found.append((words[0], args[-1], args[:-1]))
    return found


def body(text, name):
    match = re.search(rf"(?ims)^\.subckt\s+{name}\b(.*?)^\.ends", text)
    assert match, f"no subcircuit {name}"
    return joined(match[1])


def bench_problems(text):
    """What keeps a bench from being the converter's fine loop with its own stimulus."""
    deck = text.split(".control")[0]
    problems = []
    if not re.search(r"(?im)^\.include\s+\$ROOT/cells/sopsar\.spice\s*$", deck):
        problems.append("does not include cells/sopsar.spice")
    if re.search(r"(?im)^\.subckt\b", deck):
        problems.append("defines a subcircuit of its own")
    found = instances(joined(deck))
    loops = [name for name, cell, _ in found if cell == "fine_loop"]
    if len(loops) != 1:
        problems.append(f"{len(loops)} fine_loop instances")
    copies = sorted(name for name, cell, _ in found if cell != "fine_loop")
    if copies:
        problems.append(f"instances beside the loop: {copies}")
    return problems


def test_bench_is_the_converter_fine_loop():
    assert bench_problems(BENCH.read_text()) == []


@pytest.mark.parametrize("change", [
    lambda text: text.replace(".include $ROOT/cells/sopsar.spice", ".include $ROOT/cells/copy.spice"),
    lambda text: text.replace("valid_c fine_loop", "valid_c fine_loop_copy"),
    lambda text: text.replace(".control", "xfine topp topn fine_clk vbp fine_p fine_n vdd vss finecmp\n.control"),
    lambda text: text.replace(".control", ".subckt fine_loop a b\n.ends\n.control"),
])
def test_a_bench_that_copies_or_leaves_the_loop_fails(change):
    text = BENCH.read_text()
    assert bench_problems(change(text)) != []


def test_converter_uses_the_loop_once_and_holds_its_cells_only_there():
    text = TOP.read_text()
    top = instances(body(text, "sopsar"))
    loop = instances(body(text, "fine_loop"))
    assert [cell for _, cell, _ in top].count("fine_loop") == 1
    assert not LOOP_CELLS & {cell for _, cell, _ in top}
    assert LOOP_CELLS <= {cell for _, cell, _ in loop}


def test_nets_that_converter_benches_probe_are_sopsar_nets():
    text = TOP.read_text()
    header = re.search(r"(?ims)^\.subckt\s+sopsar\b(.*?)$", re.sub(r"\n\+", " ", text))[1].split()
    nets = set(header) | {node for _, _, nodes in instances(body(text, "sopsar")) for node in nodes}
    sources = [path for folder in ("tb", "sopsar") for path in (ROOT / folder).glob("*.*")
               if path.suffix in (".sp", ".spice", ".py")]
    probed = {name.lower() for path in sources for name in re.findall(r"\bxadc\.(\w+)\b", path.read_text())}
    assert probed, "no converter bench probes a net of the sopsar instance"
    assert probed <= nets, f"not nets of sopsar: {sorted(probed - nets)}"
