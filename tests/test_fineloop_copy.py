# ==========================================================================
# test_fineloop_copy.py: fine-loop bench against the converter netlist
# ==========================================================================
import re
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
TOP = ROOT / "cells" / "sopsar.spice"
BENCH = ROOT / "tb" / "blocks" / "fineloop.sp"

# Parts of the converter that the bench leaves out, with the loads it puts in their place
LEFT_OUT = re.compile(r"(?i)^(xcoarse$|xsa\d$|xth\d_(set|rst)$|xladder$|xsmpe_buf$|cw_smpe$"
                      r"|xhold_dly$|xhold_buf$|cw_hold$|xd\d$|xvalid$)")


def instances(text):
    """Instance name (lower case) to its nodes and cell, or value for a capacitor."""
    lines = re.sub(r"\n\+", " ", text).splitlines()
    found = {}
    for line in lines:
        words = line.split("$")[0].split()
        if not words or words[0][0].lower() not in "xc" or words[0].startswith("*"):
            continue
        found[words[0].lower()] = [word.lower() for word in words[1:]]
    return found


def top_body():
    text = TOP.read_text()
    return re.search(r"(?ims)^\.subckt\s+sopsar\b.*?$(.*?)^\.ends", text)[1]


def test_bench_copies_every_kept_instance_of_the_converter_exactly():
    top = instances(top_body())
    bench = instances(BENCH.read_text().split(".control")[0])
    kept = {name: words for name, words in top.items() if not LEFT_OUT.match(name)}
    missing = sorted(set(kept) - set(bench))
    differing = sorted(name for name in kept if name in bench and bench[name] != kept[name])
    assert not missing, f"left out of the bench: {missing}"
    assert not differing, f"wired or sized differently in the bench: {differing}"


def test_left_out_instances_still_exist_in_the_converter():
    top = instances(top_body())
    assert sum(bool(LEFT_OUT.match(name)) for name in top) >= 20
