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


# --------------------------------------------------------------------------
# Controller outputs through kit cells
# --------------------------------------------------------------------------
def ports(text, name):
    header = re.search(rf"(?ims)^\.subckt\s+{name}\b(.*?)$", "\n".join(joined(text)))
    assert header, f"no subcircuit {name}"
    return header[1].lower().split()


def readers(lines, net, skip):
    """Cells (or 'c' for a capacitor) on a net, other than the instances in skip."""
    found = [cell for name, cell, nodes in instances(lines) if net in nodes and name not in skip]
    for line in lines:
        words = line.split("$")[0].lower().split()
        if words and words[0].startswith("c") and net in words[1:3]:
            found.append("c")
    return found


def analog_readers_of_controller(top_text, ctrl_text):
    """Controller output nets that reach anything but a kit cell or a wire capacitor."""
    ctrl_ports = ports(ctrl_text, "sopsar_ctrl")
    outputs = ctrl_ports[ctrl_ports.index("fine") + 1:]
    outputs = [port for port in outputs if port not in ("vdd", "vss")]
    loop_lines = body(top_text, "fine_loop")
    loop_ports = ports(top_text, "fine_loop")
    top_lines = body(top_text, "sopsar")
    (ctrl,) = [nodes for _, cell, nodes in instances(loop_lines) if cell == "sopsar_ctrl"]
    (loop,) = [nodes for _, cell, nodes in instances(top_lines) if cell == "fine_loop"]
    wired = dict(zip(ctrl_ports, ctrl))
    bad = []
    for port in outputs:
        net = wired[port]
        found = readers(loop_lines, net, {"xctrl"})
        if net in loop_ports:
            found += readers(top_lines, loop[loop_ports.index(net)], {"xloop"})
        bad += [f"{port}: {cell}" for cell in found if cell != "c" and not cell.startswith("sg13g2_")]
    return bad


def test_every_controller_output_meets_kit_cells_first():
    ctrl = (ROOT / "cells" / "sopsar_ctrl.spice").read_text()
    assert analog_readers_of_controller(TOP.read_text(), ctrl) == []


def test_a_controller_output_straight_into_an_analog_block_is_found():
    ctrl = (ROOT / "cells" / "sopsar_ctrl.spice").read_text()
    text = TOP.read_text().replace("lp_c settle_c vdd vss sopsar_ctrl", "lp_q settle vdd vss sopsar_ctrl")
    assert sorted(analog_readers_of_controller(text, ctrl)) == ["lp_q: bias", "lp_q: ladder", "settle: bias"]
