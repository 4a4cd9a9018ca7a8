"""Tests of the slack study, with one setup and one hold path timed by hand."""

import json
import re
import subprocess
from pathlib import Path

import pytest
from liberty.parser import parse_liberty

from ulholdcontour import slack
from ulholdcontour.gates import GateError
from ulholdcontour.lookup import Table

ROOT = Path(__file__).resolve().parent.parent
DESIGN = ROOT / "design"
SAMPLES = ROOT / "lib" / "samples"
CORNER = "tt_025C_1v80"
GATES = SAMPLES / "gates" / f"{CORNER}.lib"
LIBRARIES = {method: SAMPLES / method / f"{CORNER}.lib" for method in "abc"}
DFXTP = "sky130_fd_sc_hd__dfxtp_1"
PS = 1e-3
EDGES = ("rise", "fall")


def map_design(folder, flops_library):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "registers.v").write_text((DESIGN / "registers.v").read_text())
    (folder / "flops.lib").write_text(Path(flops_library).read_text())
    (folder / "gates.lib").write_text(GATES.read_text())
    subprocess.run(["yosys", "-q", "-s", str(DESIGN / "synth.ys")], cwd=folder, check=True,
                   capture_output=True, timeout=60)
    return folder / "netlist.v"


@pytest.fixture(scope="module")
def netlist(tmp_path_factory):
    return map_design(tmp_path_factory.mktemp("map"), LIBRARIES["a"])


@pytest.fixture(scope="module")
def corner(tmp_path_factory, netlist):
    out = tmp_path_factory.mktemp("corner")
    record = slack.corner_slack(CORNER, GATES, LIBRARIES, netlist, out)
    return record, out


# Union and reference


def test_union_holds_every_worst_endpoint_in_either_order():
    worst = {"a": ["_114_/D", "_113_/D", "_130_/D"], "c": ["_112_/D", "_114_/D"]}
    slacks = {"a": {"_114_/D": 0.107, "_113_/D": 0.247, "_130_/D": 0.301, "_112_/D": 0.392},
              "c": {"_114_/D": 0.034, "_113_/D": 0.168, "_130_/D": 0.222, "_112_/D": 0.313}}
    missing = {"a": {"setup": []}, "c": {"setup": []}}

    forward = slack.check_table("setup", worst, slacks, missing, ["a", "c"])
    backward = slack.check_table("setup", worst, slacks, missing, ["c", "a"])
    assert forward["endpoints"] == ["_114_/D", "_113_/D", "_130_/D", "_112_/D"]
    assert backward["endpoints"] == ["_112_/D", "_114_/D", "_113_/D", "_130_/D"]
    for table in (forward, backward):
        assert table["reference"] == "c"
        assert table["slack"] == slacks
        assert table["difference"]["a"] == {"_114_/D": 0.073, "_113_/D": 0.079, "_130_/D": 0.079, "_112_/D": 0.079}
        assert set(table["difference"]["c"].values()) == {0}
        assert table["no_figure"] == {}


def test_reference_is_the_least_slack_when_c_is_incomplete():
    # b has the larger total slack but the least at one endpoint
    slacks = {"a": {"_088_/D": 0.055, "_089_/D": 0.058}, "b": {"_088_/D": 0.021, "_089_/D": 0.160},
              "c": {"_088_/D": -0.004, "_089_/D": -0.002}}
    assert slack.reference_method(slacks, ["a", "b"]) == ("b", "the most pessimistic complete method")
    assert slack.reference_method(slacks, ["b", "a"]) == ("b", "the most pessimistic complete method")
    assert slack.reference_method(slacks, ["a"]) == ("a", "the most pessimistic complete method")
    assert slack.reference_method(slacks, []) == (None, "no method is complete")

    # c wins even with the most slack
    slacks["c"] = {"_088_/D": 0.300, "_089_/D": 0.400}
    for complete in (["a", "b", "c"], ["c", "b", "a"], ["c", "a"]):
        assert slack.reference_method(slacks, complete) == ("c", "method c")


def test_incomplete_c_leaves_the_reference_to_the_worst_complete_method():
    worst = {"a": ["_088_/D", "_089_/D"], "b": ["_089_/D", "_087_/D"]}
    slacks = {"a": {"_088_/D": 0.055, "_089_/D": 0.058, "_087_/D": 0.083},
              "b": {"_088_/D": 0.070, "_089_/D": 0.012, "_087_/D": 0.090}}
    reason = [f"{DFXTP} D hold_rising rise_constraint: not in the library"]
    missing = {"a": {"hold": []}, "b": {"hold": []}, "c": {"hold": reason}}

    for methods in (["a", "b", "c"], ["c", "b", "a"]):
        table = slack.check_table("hold", worst, slacks, missing, methods)
        assert sorted(table["endpoints"]) == ["_087_/D", "_088_/D", "_089_/D"]
        assert table["reference"] == "b"
        assert table["difference"]["a"] == {"_088_/D": -0.015, "_089_/D": 0.046, "_087_/D": -0.007}
        assert table["no_figure"] == {"c": reason}
        assert "c" not in table["slack"]


# Missing arcs


def without_constraint(text, timing_type, table):
    """The library text less the first `table` group inside the timing group of `timing_type`."""
    start = text.index(f"timing_type : {timing_type};")
    start = text.index(f"{table} (", start)
    start = text.rindex("\n", 0, start) + 1
    end = text.index("\n        }\n", start) + len("\n        }\n")
    return text[:start] + text[end:]


@pytest.mark.parametrize("timing_type, lost, kept", [("hold_rising", "hold", "setup"),
                                                     ("setup_rising", "setup", "hold")])
def test_a_missing_constraint_removes_only_its_own_figure(tmp_path, netlist, timing_type, lost, kept):
    library = tmp_path / "a.lib"
    library.write_text(without_constraint(LIBRARIES["a"].read_text(), timing_type, "rise_constraint"))
    timings = {(str(timing["timing_type"]), group.group_name)
               for cell in parse_liberty(library.read_text()).get_groups("cell")
               for pin in cell.get_groups("pin") for timing in pin.get_groups("timing") for group in timing.groups}
    assert (timing_type, "rise_constraint") not in timings
    assert (timing_type, "fall_constraint") in timings

    reason = f"{DFXTP} D {timing_type} rise_constraint: not in the library"
    missing = slack.completeness(library, GATES, slack.netlist_cells(netlist))
    assert missing == {lost: [reason], kept: []}

    record = slack.corner_slack(CORNER, GATES, {"a": library, "c": LIBRARIES["c"]}, netlist, tmp_path / "out")
    assert record == json.loads((tmp_path / "out" / "slack.json").read_text())
    gone, held = record["checks"][lost], record["checks"][kept]
    assert gone["complete"] == ["c"]
    assert gone["no_figure"] == {"a": [reason]}
    assert set(gone["slack"]) == set(gone["wns"]) == {"c"}
    assert held["complete"] == ["a", "c"]
    assert held["no_figure"] == {}
    assert set(held["slack"]["a"]) == set(held["endpoints"])


def test_left_out_arcs_give_their_reason(corner):
    record, _ = corner
    setup, hold = record["checks"]["setup"], record["checks"]["hold"]
    assert setup["complete"] == hold["complete"] == ["a", "c"]
    assert setup["no_figure"] == {"b": [
        f"{DFXTP} D setup_rising rise_constraint: left out, kit median error 20.2% over the 10% bound",
        f"{DFXTP} D setup_rising fall_constraint: left out, kit median error 13.2% over the 10% bound"]}
    assert hold["no_figure"] == {"b": [
        f"{DFXTP} D hold_rising rise_constraint: left out, kit median error 10.7% over the 10% bound"]}


# OpenSTA's reports


def first_lines(count):
    return lambda text: "\n".join(text.splitlines()[:count]) + "\n"


def cut_row(text):
    lines = text.splitlines()
    return "\n".join(lines[:6] + [lines[6][:len(lines[6]) // 2]]) + "\n"


def with_line(line):
    return lambda text: text.replace("\n---", f"\n{line}\n---", 1)


REPORTS = [
    ("header without rows", first_lines(4), {}, "no endpoint in the report"),
    ("row cut mid-line", cut_row, {}, r":7: line can't be read"),
    ("warning between rows", with_line("Warning: no paths found"), {}, r"line can't be read: 'Warning"),
    ("setup heading on a hold report", lambda text: text.replace("min_delay/hold", "max_delay/setup"), {},
     "a hold report holds 'max_delay/setup group clk'"),
    ("slack marked against its sign", lambda text: text.replace("(MET)", "(VIOLATED)", 1), {}, "is marked VIOLATED"),
    ("fewer rows than asked for", first_lines(8), {"count": 5}, "3 endpoints, 5 asked for"),
    ("rows of other pins", lambda text: text, {"pins": ["_130_/D", "_088_/D", "_089_/D", "_087_/D", "_116_/D"]},
     "not the 5 pins asked for"),
]


@pytest.mark.parametrize("edit, arguments, message", [case[1:] for case in REPORTS], ids=[case[0] for case in REPORTS])
def test_a_damaged_report_fails(tmp_path, corner, edit, arguments, message):
    _, out = corner
    report = tmp_path / "worst_min.txt"
    report.write_text(edit((out / "c" / "worst_min.txt").read_text()))
    with pytest.raises(slack.SlackError, match=message):
        slack.read_report(report, "hold", **arguments)


def test_a_missing_report_fails(tmp_path):
    with pytest.raises(slack.SlackError, match="cannot be read"):
        slack.read_report(tmp_path / "worst_max.txt", "setup", 5)
    with pytest.raises(slack.SlackError, match="no endpoint"):
        slack.parse_end("", "worst_max.txt", "setup")


def test_the_clean_reports_are_read(corner):
    record, out = corner
    for check, kind in slack.CHECKS.items():
        worst = slack.read_report(out / "c" / f"worst_{kind}.txt", check, slack.COUNT)
        assert {row[0] for row in worst} <= set(record["checks"][check]["endpoints"])

    for check, kind in slack.CHECKS.items():
        pins = (out / "c" / f"pins_{check}.txt").read_text().split()
        rows = slack.read_report(out / "c" / f"at_{kind}.txt", check, pins=pins)
        assert {row[0]: row[4] for row in rows} == record["checks"][check]["slack"]["c"]
        # the three figures of a row are rounded to 0.1 ps each
        for _, cell, required, arrival, figure in rows:
            assert cell == DFXTP
            assert figure == pytest.approx((arrival - required) * (1 if check == "hold" else -1), abs=2e-4)


# SDF read back


def planted(text):
    entry = (' (CELL\n  (CELLTYPE "sky130_fd_sc_hd__buf_1")\n  (INSTANCE _999_)\n  (DELAY\n   (ABSOLUTE\n'
             '    (IOPATH A X (0.082::0.082) (0.084::0.084))\n   )\n  )\n )\n')
    end = text.rstrip().rindex(")")
    return text[:end] + entry + ")\n"


def without_cell(text):
    start = text.index('(CELLTYPE "sky130_fd_sc_hd__mux2_1")')
    start = text.rindex(" (CELL\n", 0, start)
    return text[:start] + text[text.index(" (CELL\n", start + 1):]


@pytest.mark.parametrize("edit, message", [
    (planted, "instance _999_ not found"),
    (lambda text: text[:len(text) // 2], "syntax error"),
    (without_cell, "not every cell arc was annotated"),
    (lambda text: "", "missing or empty"),
], ids=["instance not in the netlist", "cut short", "cell left out", "empty"])
def test_an_sdf_that_does_not_read_back_cleanly_fails(tmp_path, corner, netlist, edit, message):
    _, out = corner
    sdf = tmp_path / "design.sdf"
    sdf.write_text(edit((out / "a" / "design.sdf").read_text()))
    with pytest.raises(slack.SlackError, match=message):
        slack.read_back(sdf, GATES, LIBRARIES["a"], netlist, tmp_path / "sdf.log")


def test_the_written_sdf_reads_back(tmp_path, corner, netlist):
    record, out = corner
    for method in "abc":
        checks = [check for check in slack.CHECKS if method in record["checks"][check]["complete"]]
        slack.read_back(out / method / "design.sdf", GATES, LIBRARIES[method], netlist, tmp_path / "sdf.log", checks)
    with pytest.raises(slack.SlackError, match="missing or empty"):
        slack.read_back(tmp_path / "none.sdf", GATES, LIBRARIES["a"], netlist, tmp_path / "sdf.log")
    # method b holds no setup arc at this corner, so its SDF has none to annotate
    with pytest.raises(slack.SlackError, match="setup arc"):
        slack.read_back(out / "b" / "design.sdf", GATES, LIBRARIES["b"], netlist, tmp_path / "sdf.log", ["setup"])


# Two paths by hand

INSTANCE = re.compile(r"^\s*(sky130_fd_sc_hd__\w+)\s+\\?(\S+)\s*\((.*?)\);", re.M | re.S)
CONNECTION = re.compile(r"\.(\w+)\(\s*([^()]*?)\s*\)")
ASSIGN = re.compile(r"^\s*assign\s+(\S+)\s*=\s*(\S+);", re.M)


def unquoted(value):
    return str(value).strip('"')


def script_settings():
    text = (DESIGN / "sta.tcl").read_text()
    period = float(re.search(rf"^\s*{CORNER}\s+(\S+)$", text, re.M).group(1))
    transition = float(re.search(r"^set transition (\S+)$", text, re.M).group(1))
    return period, transition


class HandTiming:
    """Arrivals and slews edge by edge from the Liberty tables, with no wire."""

    def __init__(self, netlist, libraries, transition):
        text = Path(netlist).read_text()
        aliases = dict(ASSIGN.findall(text))

        def net(name):
            while name in aliases:
                name = aliases[name]
            return name

        self.instances = {name: (cell, {pin: net(connected) for pin, connected in CONNECTION.findall(body)})
                          for cell, name, body in INSTANCE.findall(text)}
        self.cells = {}
        for library in libraries:
            for cell in parse_liberty(Path(library).read_text()).get_groups("cell"):
                self.cells[unquoted(cell.args[0])] = {unquoted(pin.args[0]): pin for pin in cell.get_groups("pin")}
        self.transition = transition

    def pin(self, instance, name):
        return self.cells[self.instances[instance][0]][name]

    def net(self, instance, name):
        return self.instances[instance][1][name]

    def load(self, net, edge):
        # OpenSTA takes rise_capacitance at a pin that a rising edge reaches and fall_capacitance for a falling one
        return sum(self.pin(instance, name)[f"{edge}_capacitance"]
                   for instance, (_, pins) in self.instances.items() for name, connected in pins.items()
                   if connected == net and self.pin(instance, name)["direction"] == "input")

    def driver(self, net):
        drivers = [(instance, name) for instance, (_, pins) in self.instances.items()
                   for name, connected in pins.items()
                   if connected == net and self.pin(instance, name)["direction"] == "output"]
        assert len(drivers) == 1, net
        return drivers[0]

    def timing(self, instance, pin, related, timing_type):
        for group in self.pin(instance, pin).get_groups("timing"):
            kind = unquoted(group["timing_type"]) if "timing_type" in group else "combinational"
            if unquoted(group["related_pin"]) == related and kind == timing_type:
                return group
        raise KeyError(f"{instance} {pin} has no {timing_type} arc from {related}")

    @staticmethod
    def table(group, name):
        table = group.get_group(name)
        return Table(table.get_array("index_1").ravel(), table.get_array("index_2").ravel(), table.get_array("values"))

    def arc(self, instance, related, output, timing_type, edge, slew):
        """Delay and output slew for an `edge` at the output, from the input slew and the output's load."""
        group = self.timing(instance, output, related, timing_type)
        if timing_type == "combinational":
            assert group["timing_sense"] == "positive_unate", (instance, related)
        load = self.load(self.net(instance, output), edge)
        return (self.table(group, f"cell_{edge}").lookup(slew, load),
                self.table(group, f"{edge}_transition").lookup(slew, load))

    def constraint(self, instance, timing_type, edge, data_slew, clock_slew):
        group = self.timing(instance, "D", "CLK", timing_type)
        return self.table(group, f"{edge}_constraint").lookup(data_slew, clock_slew)

    def clock(self, instance):
        """Arrival and slew of the rising clock at the instance's CLK, through the buf_1 that feed it."""
        buffers, net = [], self.net(instance, "CLK")
        while net != "clk":
            buffer, _ = self.driver(net)
            assert self.instances[buffer][0] == "sky130_fd_sc_hd__buf_1", buffer
            buffers.append(buffer)
            net = self.net(buffer, "A")
        arrival, slew = 0.0, self.transition
        for buffer in reversed(buffers):
            delay, slew = self.arc(buffer, "A", "X", "combinational", "rise", slew)
            arrival += delay
        return arrival, slew

    def flop(self, q_net):
        instance, name = self.driver(q_net)
        assert (self.instances[instance][0], name) == (DFXTP, "Q")
        return instance


def other(edge):
    return "fall" if edge == "rise" else "rise"


def setup_by_hand(timing, endpoint, period, swap=False):
    """LFSR bit 15: Q of bit 14, mux2_1 A0 to X, D."""
    mux, output = timing.driver(timing.net(endpoint, "D"))
    assert (timing.instances[mux][0], output) == ("sky130_fd_sc_hd__mux2_1", "X")
    launch = timing.flop(timing.net(mux, "A0"))
    launch_arrival, launch_slew = timing.clock(launch)
    capture_arrival, capture_slew = timing.clock(endpoint)

    slacks = {}
    for edge in EDGES:
        q_delay, q_slew = timing.arc(launch, "CLK", "Q", "rising_edge", edge, launch_slew)
        mux_delay, d_slew = timing.arc(mux, "A0", "X", "combinational", edge, q_slew)
        setup = timing.constraint(endpoint, "setup_rising", other(edge) if swap else edge, d_slew, capture_slew)
        slacks[edge] = period + capture_arrival - setup - (launch_arrival + q_delay + mux_delay)
    return min(slacks.values()), slacks


def hold_by_hand(timing, endpoint, swap=False, sign=1):
    """Shift register stage 2: Q of stage 1 straight to D, each CLK behind its own buf_1 chains."""
    launch = timing.flop(timing.net(endpoint, "D"))
    launch_arrival, launch_slew = timing.clock(launch)
    capture_arrival, capture_slew = timing.clock(endpoint)

    slacks = {}
    for edge in EDGES:
        q_delay, d_slew = timing.arc(launch, "CLK", "Q", "rising_edge", edge, launch_slew)
        hold = timing.constraint(endpoint, "hold_rising", other(edge) if swap else edge, d_slew, capture_slew)
        slacks[edge] = launch_arrival + q_delay - (capture_arrival + sign * hold)
    return min(slacks.values()), slacks


@pytest.mark.parametrize("method", ["a", "c"])
def test_slack_by_hand_at_one_setup_and_one_hold_endpoint(tmp_path, netlist, method):
    period, transition = script_settings()
    timing = HandTiming(netlist, [GATES, LIBRARIES[method]], transition)
    setup_endpoint = timing.flop("lfsr[15]")
    hold_endpoint = timing.flop("stage[2]")
    assert timing.net(hold_endpoint, "CLK") == "tap[6]"
    pins = [f"{setup_endpoint}/D", f"{hold_endpoint}/D"]

    # OpenSTA's second pass, once a check
    (tmp_path / "pins.txt").write_text("\n".join(pins) + "\n")
    for kind in ("max", "min"):
        slack.run_sta(DESIGN / "sta.tcl", {"CORNER": CORNER, "GATES_LIB": GATES, "FLOPS_LIB": LIBRARIES[method],
                                           "NETLIST": netlist, "OUT": tmp_path, "PINS": tmp_path / "pins.txt",
                                           "CHECK": kind}, tmp_path / f"sta_{kind}.log")
    setup_sta = slack.read_report(tmp_path / "at_max.txt", "setup", pins=pins)[0][4]
    hold_sta = slack.read_report(tmp_path / "at_min.txt", "hold", pins=pins)[1][4]

    setup, _ = setup_by_hand(timing, setup_endpoint, period)
    hold, _ = hold_by_hand(timing, hold_endpoint)
    assert setup == pytest.approx(setup_sta, abs=PS)
    assert hold == pytest.approx(hold_sta, abs=PS)

    # swapped edges and a flipped hold must miss
    assert abs(setup_by_hand(timing, setup_endpoint, period, swap=True)[0] - setup_sta) > PS
    assert abs(hold_by_hand(timing, hold_endpoint, swap=True)[0] - hold_sta) > PS
    assert abs(hold_by_hand(timing, hold_endpoint, sign=-1)[0] - hold_sta) > PS


# Gate groups with several states

def gate_group(pin, tables):
    labels = [f"S={k}" for k in range(len(tables))]
    per_state = {label: {"cell_rise": rise, "cell_fall": fall} for label, (rise, fall) in zip(labels, tables)}
    return {"item": f"{pin} positive_unate", "related_pin": pin, "sense": "positive_unate", "states": labels,
            "per_state": per_state}


def test_spreads_are_given_in_ns_and_a_garbled_group_fails(tmp_path):
    quick = ([[0.10e-9, 0.11e-9]], [[0.08e-9, 0.08e-9]])
    sluggish = ([[0.12e-9, 0.46e-9]], [[0.09e-9, 0.08e-9]])
    groups = [gate_group("A0", [quick, sluggish]), gate_group("S", [quick])]
    (tmp_path / "mux2_1.json").write_text(json.dumps({"cell": "sky130_fd_sc_hd__mux2_1", "groups": groups}))
    found = slack.spreads(tmp_path)
    assert list(found) == ["mux2_1 A0 positive_unate"]
    assert found["mux2_1 A0 positive_unate"] == pytest.approx({"cell_rise": 0.35, "cell_fall": 0.01})

    del groups[0]["per_state"]["S=1"]["cell_fall"]
    (tmp_path / "mux2_1.json").write_text(json.dumps({"cell": "sky130_fd_sc_hd__mux2_1", "groups": groups}))
    with pytest.raises(GateError, match="cell_fall"):
        slack.spreads(tmp_path)


def test_report_lists_the_spreads_and_a_garbled_group_fails_it(tmp_path, corner, capsys):
    _, out = corner
    folder = tmp_path / "gates" / CORNER
    folder.mkdir(parents=True)
    groups = [gate_group("A0", [([[0.10e-9]], [[0.08e-9]]), ([[0.46e-9]], [[0.09e-9]])])]
    (folder / "mux2_1.json").write_text(json.dumps({"cell": "sky130_fd_sc_hd__mux2_1", "groups": groups}))
    argv = ["--run", "a test", "--md", str(tmp_path / "slack.md"), "--json", str(tmp_path / "slack.json"),
            "--gate-results", str(folder), str(out / "slack.json")]
    assert slack.report_main(argv) == 0
    assert f"| {CORNER} | mux2_1 A0 positive_unate | 0.3600 | 0.0100 |" in (tmp_path / "slack.md").read_text()

    groups[0]["per_state"]["S=1"]["cell_rise"] = [[0.46e-9, 0.47e-9]]
    (folder / "mux2_1.json").write_text(json.dumps({"cell": "sky130_fd_sc_hd__mux2_1", "groups": groups}))
    assert slack.report_main(argv) == 1
    assert "cell_rise tables do not match (S=0 1x1, S=1 1x2)" in capsys.readouterr().err
