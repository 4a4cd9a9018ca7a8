"""Mapping the small design: one netlist whatever method's library dfflibmap reads."""

import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
GATES = ROOT / "lib" / "samples" / "gates" / "tt_025C_1v80.lib"


def map_run(tmp_path, flops, gates=GATES, name="map"):
    folder = tmp_path / name
    folder.mkdir()
    shutil.copy(ROOT / "design" / "registers.v", folder)
    (folder / "flops.lib").symlink_to(flops)
    (folder / "gates.lib").symlink_to(gates)
    run = subprocess.run(["yosys", "-q", "-s", str(ROOT / "design" / "synth.ys")], cwd=folder,
                         capture_output=True, text=True, timeout=120)
    return run, folder / "netlist.v"


def mapped(tmp_path, flops, name="map"):
    run, netlist = map_run(tmp_path, flops, name=name)
    assert run.returncode == 0, run.stdout[-2000:] + run.stderr[-2000:]
    return netlist.read_text()


def test_every_method_library_maps_to_one_netlist(tmp_path):
    netlists = [mapped(tmp_path, ROOT / "lib" / "samples" / method / "tt_025C_1v80.lib", name=method)
                for method in ("a", "b", "c")]
    assert netlists[0] == netlists[1] == netlists[2]
    cells = [line.split()[0] for line in netlists[0].splitlines() if line.strip().startswith("sky130_fd_sc_hd__")]
    assert cells.count("sky130_fd_sc_hd__dfxtp_1") == 44
    # three chains of buf_1 for the shift register, the rest from the gates library
    assert cells.count("sky130_fd_sc_hd__buf_1") % 3 == 0 and cells.count("sky130_fd_sc_hd__buf_1") > 0


def test_a_library_without_the_flip_flop_does_not_map(tmp_path):
    run, netlist = map_run(tmp_path, GATES)
    assert run.returncode != 0 and not netlist.exists()


PATHS = """
Startpoint: _096_ (rising edge-triggered flip-flop clocked by clk)
Endpoint: _116_ (rising edge-triggered flip-flop clocked by clk)
Path Type: min

   0.00    0.05    0.30    0.30 ^ _096_/Q (sky130_fd_sc_hd__dfxtp_1)
           0.05    0.00    0.30 ^ _081_/A0 (sky130_fd_sc_hd__mux2_1)
   0.00    0.04    0.12    0.42 ^ _081_/X (sky130_fd_sc_hd__mux2_1)
           0.04    0.00    0.42 ^ _116_/D (sky130_fd_sc_hd__dfxtp_1)
                           0.42   data arrival time
           0.05    0.00    0.00 ^ _070_/S (sky130_fd_sc_hd__mux2_1)

Startpoint: _089_ (rising edge-triggered flip-flop clocked by clk)
Endpoint: _088_ (rising edge-triggered flip-flop clocked by clk)
Path Type: min

   0.00    0.04    0.31    0.84 ^ _089_/Q (sky130_fd_sc_hd__dfxtp_1)
           0.04    0.00    0.84 ^ _088_/D (sky130_fd_sc_hd__dfxtp_1)
                           0.84   data arrival time
           0.05    0.00    0.00 ^ _045_/B1 (sky130_fd_sc_hd__a21oi_1)
"""


def test_hold_paths_through_a_gate_with_several_states_are_named():
    from ulholdcontour import slack

    # only the data part counts: a21oi_1 B1 after the arrival line is on the clock side, and S of a mux has one state
    assert slack.multi_state_paths(PATHS) == {"_116_": ["_081_/A0 (mux2_1)"]}


def test_registers_are_named_by_their_q_net(tmp_path):
    from ulholdcontour import slack

    netlist = tmp_path / "netlist.v"
    netlist.write_text("module m;\\n  sky130_fd_sc_hd__dfxtp_1 _088_ (\\n    .CLK(c),\\n    .D(x),\\n"
                       "    .Q(stage[2])\\n  );\\n  sky130_fd_sc_hd__buf_1 b (.A(c), .X(d));\\nendmodule\\n")
    assert slack.registers(netlist) == {"_088_": "stage[2]"}
