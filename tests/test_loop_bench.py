import importlib.util
import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "benches" / "loop_bench.py"
SPEC = importlib.util.spec_from_file_location("loop_bench", SCRIPT)
loop_bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(loop_bench)


def test_gap_from_a_valid_run():
    transistor = {"density": 0.5117, "density_error": 0.0117}
    assert loop_bench.density_gap(transistor, 0.5) == pytest.approx(0.0117)


def test_voided_run_never_agrees():
    # a slipping loop reads about 0.5 and is voided; it must not match a model at 0.5
    transistor = {"density": 0.5, "density_error": 1.0}
    assert loop_bench.density_gap(transistor, 0.5) == 1.0


def test_deck_takes_header_and_netlist(tmp_path):
    template = tmp_path / "loop.sp"
    template.write_text("loop: title\n.include $ROOT/circuits/frontend.spice\n.param settle = 8\n.end\n")
    deck = loop_bench.transistor_deck(template, "/run/header.spice", "/run/cells.spice",
                                      library_text="").splitlines()
    assert deck[0] == "loop: title"
    assert deck[1:3] == [".include /run/header.spice", ".include /run/cells.spice"]
    assert deck[3] == f".include {ROOT}/circuits/frontend.spice"
    assert "$ROOT" not in "\n".join(deck)


def test_committed_deck_composes():
    deck = loop_bench.transistor_deck(ROOT / "benches" / "loop.sp", "h.spice", "n.spice")
    assert ".include n.spice" in deck and "wrdata loop_waves.txt" in deck


def test_deck_without_the_top_level_include_fails(tmp_path):
    template = tmp_path / "loop.sp"
    template.write_text("loop: title\n.param settle = 8\n")
    with pytest.raises(loop_bench.BenchError, match="frontend.spice"):
        loop_bench.transistor_deck(template, "h", "n", library_text="")


@pytest.mark.parametrize("text", ["", "power_uw = 8.7\npower_uw = 8.8\n", "power_uw = nan\n"])
def test_power_must_be_printed_once(text):
    with pytest.raises(loop_bench.BenchError, match="power_uw"):
        loop_bench.power(text, "loop.log")


def test_power_read():
    assert loop_bench.power("noise\npower_uw = 8.75\nmore\n", "loop.log") == 8.75


def test_command_fails_without_its_environment(tmp_path):
    env = {"PATH": "/usr/bin:/bin"}
    done = subprocess.run([sys.executable, str(SCRIPT), str(ROOT / "benches" / "loop.sp")],
                          capture_output=True, text=True, env=env, cwd=tmp_path)
    assert done.returncode != 0
    assert "SIGNOFF_DIR" in done.stderr
    assert done.stdout == ""


def test_failed_simulation_exits_non_zero(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".param vdd=1.8\n.param vin=0\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* no cells\n")
    env = {"PATH": "/usr/local/bin:/usr/bin:/bin", "PDK_ROOT": os.environ["PDK_ROOT"],
           "SIGNOFF_DIR": str(tmp_path),
           "SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(netlist),
           "SIGNOFF_CORNER": "ss_cold", "SIGNOFF_VIN": "0"}
    done = subprocess.run([sys.executable, str(SCRIPT), str(ROOT / "benches" / "loop.sp")],
                          capture_output=True, text=True, env=env, cwd=tmp_path, timeout=120)
    assert done.returncode != 0
    assert "loop_bench:" in done.stderr
    assert done.stdout == ""


LIBRARY = """* kit
.subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y
X0 VGND A Y VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
.ends
.subckt sky130_fd_sc_hd__buf_1 A VGND VNB VPB VPWR X
.ends
"""


def test_bench_loads_come_from_the_kit():
    body = ["xload dout 0 0 vb vb out sky130_fd_sc_hd__inv_1", "* xnot sky130_fd_sc_hd__buf_1",
            "xdut a b frontend"]
    blocks = loop_bench.bench_cells(body, ".subckt frontend a b\n.ends\n", LIBRARY)
    assert len(blocks) == 1
    assert blocks[0].startswith(".subckt sky130_fd_sc_hd__inv_1") and blocks[0].endswith(".ends")


def test_cells_in_the_netlist_are_not_copied():
    body = ["xload dout 0 0 vb vb out sky130_fd_sc_hd__inv_1"]
    netlist = ".subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y\n.ends\n"
    assert loop_bench.bench_cells(body, netlist, LIBRARY) == []


def test_unknown_kit_cell_fails():
    with pytest.raises(loop_bench.BenchError, match="not in the kit"):
        loop_bench.bench_cells(["xload a 0 0 v v y sky130_fd_sc_hd__inv_16"], "", LIBRARY)
