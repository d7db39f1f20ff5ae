# ==========================================================================
# test_agree_reuse.py: when the agreement bench takes signoff's sine run
# ==========================================================================
import os
import time

import pytest

from sopsar import agree_bench, blockruns

HEADER = """* typ
.lib /kit/models/cornerMOSlv.lib mos_tt
.option seed=1 method=trap reltol=1e-3
.temp 27
.param vdd=1.2
"""

CELLS = """* The cells of bench {bench}
.subckt inv a y vdd vss
XMN y a vss vss sg13_lv_nmos w=1u l=0.13u
XMP y a vdd vdd sg13_lv_pmos w=2u l=0.13u
.ends inv
.subckt buf a y vdd vss
X1 a m vdd vss inv
X2 m y vdd vss inv
.ends buf
"""

CELLS_SWAPPED = """* The cells of bench {bench}
.subckt buf a y vdd vss
X1 a m vdd vss inv
X2 m y vdd vss inv
.ends buf
.subckt inv a y vdd vss
XMN y a vss vss sg13_lv_nmos w=1u l=0.13u
XMP y a vdd vdd sg13_lv_pmos w=2u l=0.13u
.ends inv
"""

BODY = """.param fclk = 200e6
Actrl [a] [b] ctrl_model
.model ctrl_model d_cosim simulation="{library}"   $ controller
Vclk clk 0 pulse(0 {{vdd}} 0 100p 100p
+ 2.4n 5n)
.control
tran 10p 975n 0 100p
.endc
"""


def signoff_run(run, library, cells=CELLS, body=BODY, post="code_err_lsb = 1\n"):
    """A finished signoff sine run as signoff lays it out: joined lines, no comments, its own params."""
    run.mkdir(parents=True)
    statements = agree_bench.spice_lines(HEADER + ".include cells.spice\n" + body.format(library=library))
    (run / "run.sp").write_text("* run at tt, 1.2 V, 27 C\n" + "\n".join(statements)
                                + "\n.param vdd=1.2\n.param signoff_spare0=0\n.end\n")
    (run / "cells.spice").write_text(cells.format(bench="sine"))
    for name in ("waves.txt", "params.txt"):
        (run / name).write_text("0\n")
    if post is not None:
        (run / "post.log").write_text(post)


@pytest.fixture
def layout(tmp_path):
    library = tmp_path / "ctrl.so"
    library.write_text("")
    past = time.time() - 60
    os.utime(library, (past, past))
    spec = tmp_path / "spec"
    own = spec / "agree" / "typ"
    own.mkdir(parents=True)
    (own / "header.spice").write_text(HEADER)
    (own / "cells.spice").write_text(CELLS.format(bench="agree"))
    corner = blockruns.Corner(name="typ", process="tt", vdd=1.2, temp=27, header=own / "header.spice",
                              netlist=own / "cells.spice", folder=own, vref=1.0)
    return spec, corner, library, blockruns.deck(agree_bench.TITLE, corner, BODY.format(library=library))


def test_same_run_is_taken(layout):
    spec, corner, library, text = layout
    signoff_run(spec / "sine" / "typ", library, cells=CELLS_SWAPPED)
    run, reason = agree_bench.shared_sine_run(corner, text)
    assert run == spec / "sine" / "typ", reason


def test_no_run(layout):
    _, corner, _, text = layout
    run, reason = agree_bench.shared_sine_run(corner, text)
    assert run is None and "has no" in reason


def test_unfinished_post(layout):
    spec, corner, library, text = layout
    signoff_run(spec / "sine" / "typ", library, post="")
    run, reason = agree_bench.shared_sine_run(corner, text)
    assert run is None and "not printed" in reason


def test_other_cells(layout):
    spec, corner, library, text = layout
    signoff_run(spec / "sine" / "typ", library, cells=CELLS.replace("w=2u", "w=3u"))
    run, reason = agree_bench.shared_sine_run(corner, text)
    assert run is None and "cells" in reason


def test_other_deck(layout):
    spec, corner, library, text = layout
    signoff_run(spec / "sine" / "typ", library, body=BODY.replace("975n", "900n"))
    run, reason = agree_bench.shared_sine_run(corner, text)
    assert run is None and "deck" in reason


def test_other_corner_header(layout):
    spec, corner, library, text = layout
    signoff_run(spec / "sine" / "typ", library)
    corner.header.write_text(HEADER.replace("mos_tt", "mos_ss"))
    text = blockruns.deck(agree_bench.TITLE, corner, BODY.format(library=library))
    run, reason = agree_bench.shared_sine_run(corner, text)
    assert run is None and "deck" in reason


def test_controller_rebuilt_after_the_run(layout):
    spec, corner, library, text = layout
    signoff_run(spec / "sine" / "typ", library)
    later = time.time() + 60
    os.utime(library, (later, later))
    run, reason = agree_bench.shared_sine_run(corner, text)
    assert run is None and "newer" in reason
