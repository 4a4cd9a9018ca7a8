import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

from ulholdcontour import bench, config, kit

ROOT = Path(__file__).resolve().parent.parent
CELL = "sky130_fd_sc_hd__dfxtp_1"


def test_netlist_comes_from_the_given_folder():
    assert config.netlist(CELL, ROOT / "netlists") == ROOT / "netlists" / f"{CELL}.spice"


def test_netlist_folder_has_no_default():
    with pytest.raises(TypeError):
        config.netlist(CELL)


def test_missing_netlist_names_its_path(tmp_path):
    with pytest.raises(config.ConfigError, match=re.escape(f"{tmp_path / CELL}.spice: netlist is missing")):
        config.netlist(CELL, tmp_path)


def test_unknown_corner_fails_with_its_name():
    with pytest.raises(kit.KitError, match="no corner nokit_corner"):
        config.corner_view("nokit_corner")


def test_unknown_cell_fails_with_its_name():
    with pytest.raises(config.ConfigError, match="nokit is not in config/cells.toml"):
        config.cell_config("nokit")


def test_bench_corner_is_the_shared_one():
    assert bench.Corner is config.Corner


def test_build_folder_follows_the_environment(tmp_path):
    env = dict(os.environ, ULHC_BUILD=str(tmp_path / "elsewhere"))
    run = subprocess.run(
        [sys.executable, "-c", "from ulholdcontour import cli, config; print(cli.BUILD); print(config.BUILD)"],
        cwd=ROOT, env=env, capture_output=True, text=True, timeout=120)
    assert run.returncode == 0, run.stderr
    assert run.stdout.split() == [str(tmp_path / "elsewhere")] * 2


def test_models_are_the_combined_ones_by_default(monkeypatch):
    monkeypatch.delenv("ULHC_MODELS", raising=False)
    assert config.models().parent.name == "combined"


def test_older_models_need_a_build_folder_of_their_own(monkeypatch, tmp_path):
    monkeypatch.setenv("ULHC_MODELS", "ngspice")
    monkeypatch.setattr(config, "BUILD", ROOT / "build")
    with pytest.raises(kit.KitError, match="ULHC_BUILD"):
        config.models()
    monkeypatch.setattr(config, "BUILD", tmp_path)
    assert config.models().parent.name == "ngspice"
    monkeypatch.setenv("ULHC_MODELS", "nokit")
    with pytest.raises(kit.KitError):
        config.models()


# the far setup and hold margin: the search section's, or the corner's own

def test_far_margin_is_two_ns_at_the_cold_corner_and_one_elsewhere():
    assert config.far_margin("ss_n40C_1v60") == pytest.approx(2e-9)
    for name in ("tt_025C_1v80", "ss_125C_1v60", "ff_125C_1v95", "ff_n40C_1v95"):
        assert config.far_margin(name) == pytest.approx(1e-9)


def fake_config(monkeypatch, corner, search):
    tables = {"corners": {"nokit": corner}, "grids": {"search": search}}
    monkeypatch.setattr(config, "config", lambda name: tables[name])


@pytest.mark.parametrize("corner, search, margin", [({}, {"far_margin_ns": 1.5}, 1.5e-9),
                                                    ({"far_margin_ns": 3}, {"far_margin_ns": 1.5}, 3e-9)])
def test_a_corners_margin_overrides_the_search_sections(monkeypatch, corner, search, margin):
    fake_config(monkeypatch, corner, search)
    assert config.far_margin("nokit") == pytest.approx(margin)


@pytest.mark.parametrize("corner, search", [({}, {}), ({"far_margin_ns": 0}, {"far_margin_ns": 1.0}),
                                            ({"far_margin_ns": -1.0}, {}), ({"far_margin_ns": "2"}, {}),
                                            ({"far_margin_ns": True}, {}), ({}, {"far_margin_ns": None})])
def test_a_missing_or_garbled_margin_fails(monkeypatch, corner, search):
    fake_config(monkeypatch, corner, search)
    with pytest.raises(config.ConfigError, match="far_margin_ns"):
        config.far_margin("nokit")


def test_the_replay_takes_the_same_far_values_as_the_methods():
    from types import SimpleNamespace

    from ulholdcontour import methods, replay
    _, corner = config.corner_view("ss_n40C_1v60")
    job = methods.TableJob.__new__(methods.TableJob)
    job.bench = SimpleNamespace(corner=corner)
    edges = replay.Edges(corner.thresholds, corner.far_margin)
    for data_slew, clock_slew in ((0.01e-9, 0.01e-9), (5e-9, 0.01e-9), (0.01e-9, 5e-9)):
        assert job.far(data_slew, clock_slew) == pytest.approx(edges.far(data_slew, clock_slew))
    # at the least slews the far values are the margin and the two half ramps
    assert job.far(0.01e-9, 0.01e-9) == pytest.approx(2e-9 + corner.thresholds.ramp(0.01e-9, True))
