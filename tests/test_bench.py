from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

from ulholdcontour import states
from ulholdcontour.bench import BenchError, ConstraintBench, NS, PS, crossing_times, internal_nodes, pad
from ulholdcontour.waveform import Thresholds

THRESHOLDS = Thresholds(0.5, 0.5, 0.5, 0.5, 0.2, 0.8, 0.2, 0.8, 1.0)


def test_crossings_interpolate_both_directions():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    values = np.array([0.0, 1.0, 1.0, 0.0])
    assert crossing_times(time, values, 0.25, True) == [pytest.approx(0.25)]
    assert crossing_times(time, values, 0.25, False) == [pytest.approx(2.75)]


def test_pad_fills_the_first_flat_interval():
    points = pad([(0.0, 1.0), (3.0, 1.0), (4.0, 0.0)], 5)
    assert points == [(0.0, 1.0), (1.0, 1.0), (2.0, 1.0), (3.0, 1.0), (4.0, 0.0)]
    assert pad(points, 5) == points


def test_pad_refuses_a_sloped_start_or_too_many_points():
    with pytest.raises(BenchError):
        pad([(0.0, 0.0), (1.0, 1.0)], 4)
    with pytest.raises(BenchError):
        pad([(0.0, 0.0), (1.0, 0.0), (2.0, 1.0)], 2)


class Stub(ConstraintBench):
    def __init__(self, latch, prior="cycle"):
        self.storage = states.Storage("latch" if latch else "ff", "G" if latch else "CLK", True, "D")
        self.corner = type("Corner", (), {"thresholds": THRESHOLDS})()
        self.prior = prior


def test_latch_setup_keeps_the_data_edge_and_moves_the_gate():
    bench = Stub(latch=True)
    test = type("Test", (), {"preamble": [], "reference": "data"})()
    layout = bench.layout(test, 10 * PS, 10 * PS, 2 * NS, 2 * NS, 2 * NS)
    assert layout.anchor is not None
    assert bench.edge_time(layout, 100 * PS) - 100 * PS == layout.anchor
    assert bench.edge_time(layout, 200 * PS) - 200 * PS == layout.anchor
    assert bench.edge_time(layout, -1 * NS) < layout.anchor
    with pytest.raises(BenchError):
        bench.edge_time(layout, layout.earliest - layout.anchor - 1 * PS)


def test_flip_flop_edge_stays_put_and_a_preamble_makes_room():
    bench = Stub(latch=False)
    plain = type("Test", (), {"preamble": [], "reference": "clock"})()
    moved = type("Test", (), {"preamble": ["D"], "reference": "clock"})()
    first = bench.layout(plain, 10 * PS, 10 * PS, 2 * NS, 2 * NS, 2 * NS)
    second = bench.layout(moved, 10 * PS, 10 * PS, 2 * NS, 2 * NS, 2 * NS)
    assert first.anchor is None and bench.edge_time(first, 100 * PS) == first.t_c
    assert second.t_c > first.t_c


def test_falling_q_is_timed_at_the_fall_threshold_from_ground():
    # thresholds count from ground on both edges, so a 40% fall threshold is 0.4 of the supply
    bench = Stub(latch=False)
    bench.corner = type("Corner", (), {"thresholds": Thresholds(0.5, 0.5, 0.5, 0.4, 0.2, 0.8, 0.2, 0.8, 1.0),
                                       "vdd": 1.0})()
    bench.output = "Q"
    time = np.linspace(0.0, 2.0 * NS, 2001)
    q = np.clip(1.0 - (time - 1.0 * NS) / (0.1 * NS), 0.0, 1.0)
    test = states.Test("D", True, 0, 0, 1, {}, {}, "clock")
    record = bench.measure({"time": time, "q": q}, 1.0 * NS, 1.0 * NS, test)
    assert record["delay"] == pytest.approx(0.06 * NS, abs=0.002 * NS)
    assert record["held"] <= 0.1

    # a bump after Q reached its rail is what a latch's contour must see
    q[(time > 1.5 * NS) & (time < 1.6 * NS)] = 0.3
    assert bench.measure({"time": time, "q": q}, 1.0 * NS, 1.0 * NS, test)["held"] == pytest.approx(0.3)


@pytest.mark.parametrize("latch, preamble", [(False, []), (False, ["D"]), (True, [])])
def test_state_mode_keeps_every_edge_at_its_distance_from_ready(latch, preamble):
    # time 0 of a state-mode run stands for `ready` of the cycle mode
    test = type("Test", (), {"preamble": preamble, "reference": "data" if latch else "clock"})()
    cycle = Stub(latch, "cycle").layout(test, 30 * PS, 200 * PS, 2 * NS, 2 * NS, 2 * NS)
    state = Stub(latch, "state").layout(test, 30 * PS, 200 * PS, 2 * NS, 2 * NS, 2 * NS)
    assert cycle.ready > 1 * NS and state.ready == 0.0 and state.mode == "state"
    assert state.t_c == pytest.approx(cycle.t_c - cycle.ready, abs=1e-15)
    assert state.stop == pytest.approx(cycle.stop - cycle.ready, abs=1e-15)
    assert state.earliest == pytest.approx(cycle.earliest - cycle.ready, abs=1e-15)
    if latch:
        assert state.anchor == pytest.approx(cycle.anchor - cycle.ready, abs=1e-15)


def test_a_run_ends_a_window_after_its_last_near_edge():
    # THRESHOLDS put the ramp at 1/0.6 of the slew, so 30 ps of data slew is a 50 ps ramp
    bench = Stub(latch=False)
    test = type("Test", (), {"preamble": [], "reference": "clock"})()
    far, window = 1 * NS, 2 * NS
    layout = bench.layout(test, 30 * PS, 10 * PS, 2 * far, 2 * far, window, far=far)
    t_c, ramp = layout.t_c, 50 * PS
    assert layout.data_ramp == pytest.approx(ramp)

    # a hold edge just short of far is in the run, one at far is not
    assert layout.stop_after(t_c, far - 1 * PS) == pytest.approx(t_c + far - 1 * PS + ramp + window, abs=1e-15)
    assert layout.stop_after(t_c, far) == pytest.approx(t_c + window, abs=1e-15)
    assert layout.stop_after(t_c, 2 * far) == pytest.approx(t_c + window, abs=1e-15)
    assert layout.stop_after(t_c, -100 * PS) == pytest.approx(t_c + ramp + window, abs=1e-15)
    assert layout.stop_after(t_c, 300 * PS) > layout.stop_after(t_c, 200 * PS)

    # never past the layout's own end; without a far value every edge counts
    assert layout.stop_after(layout.stop, far - 1 * PS) == layout.stop
    plain = bench.layout(test, 30 * PS, 10 * PS, 2 * far, 2 * far, window)
    assert plain.stop_after(t_c, 2 * far) == plain.stop
    assert plain.stop_after(t_c, far) == pytest.approx(t_c + far + ramp + window, abs=1e-15)
    assert replace(plain, window=None).stop_after(t_c, 0.0) == plain.stop


def test_internal_nodes_leave_out_the_ports(tmp_path):
    netlist = tmp_path / "cell.spice"
    netlist.write_text(
        "* two devices and a capacitor\n"
        ".subckt cell A Y VGND VPWR\n"
        "X0 Y mid VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15\n"
        "X1 mid A VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=0.42\n"
        "+ l=0.15\n"
        "C0 mid VGND 0.5f\n"
        "C1 Stack VGND 0.1f\n"
        ".ends\n")
    assert internal_nodes(netlist, "cell") == ["mid", "stack"]


def test_internal_nodes_of_a_missing_cell_fail(tmp_path):
    netlist = tmp_path / "cell.spice"
    netlist.write_text(".subckt other A Y\nX0 A Y n1 n1 model w=1\n.ends\n")
    with pytest.raises(BenchError):
        internal_nodes(netlist, "cell")


def test_committed_flip_flop_has_its_storage_nodes_inside():
    netlist = Path(__file__).resolve().parent.parent / "netlists" / "sky130_fd_sc_hd__dfxtp_1.spice"
    nodes = internal_nodes(netlist, "sky130_fd_sc_hd__dfxtp_1")
    assert len(nodes) == 11 and "q" not in nodes and "clk" not in nodes
    assert "a_466_413" in nodes and "a_592_47" in nodes
