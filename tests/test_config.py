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
