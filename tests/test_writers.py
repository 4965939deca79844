import subprocess
import sys

import pytest

from thermcells import designs
from thermcells.geometry import Rect, nm
from thermcells.magic import Drawing
from thermcells.primitives import ParameterError
from thermcells.spice import Subcircuit


def test_lengths_keep_to_the_grid():
    assert nm(0.505) == 505
    with pytest.raises(ValueError):
        nm(0.5051)
    with pytest.raises(ValueError):
        nm(0.502)
    with pytest.raises(ValueError):
        Rect(0, 0, 3, 10)
    with pytest.raises(ValueError):
        Rect(10, 0, 0, 10)


def test_subcircuit_refuses_m_and_repeated_ports():
    circuit = Subcircuit("cell", ["a", "b"])
    with pytest.raises(ValueError, match="repeat the instance"):
        circuit.instance("Q1", ["a", "b", "b"], "sky130_fd_pr__pnp_05v5_W3p40L3p40", m=8)
    with pytest.raises(ValueError):
        Subcircuit("cell", ["a", "a"])


def test_script_stops_magic_on_any_tcl_error():
    drawing = Drawing("cell")
    drawing.paint("met1", Rect(0, 0, 500, 500))
    drawing.port("a", "met1", Rect(0, 0, 500, 500))
    with pytest.raises(ValueError):
        drawing.port("a", "met1", Rect(0, 0, 500, 500))
    with pytest.raises(KeyError):
        drawing.paint("nokit_layer", Rect(0, 0, 5, 5))
    script = drawing.script("build/gds/cell.gds")
    assert "box 0.000um 0.000um 0.500um 0.500um\n    paint metal1" in script
    assert "exit 1" in script and script.rstrip().endswith("quit -noprompt")


def write(folder, text):
    folder.mkdir(exist_ok=True)
    (folder / "cells.toml").write_text(text)
    return folder


def test_designs_refuse_garbled_and_unknown_entries(tmp_path):
    with pytest.raises(ParameterError, match="no parameter sets"):
        designs.load(tmp_path / "empty")
    with pytest.raises(ParameterError):
        designs.load(write(tmp_path / "a", "[[cell]\nprimitive = 'pnp_array'\n"))
    with pytest.raises(ParameterError, match="unknown primitive"):
        designs.load(write(tmp_path / "b", "[[cell]]\nprimitive = 'nokit'\n"))
    with pytest.raises(ParameterError, match="unexpected keyword"):
        designs.load(write(tmp_path / "c", "[[cell]]\nprimitive = 'pnp_array'\nratios = 8\n"))
    with pytest.raises(ParameterError, match="also in"):
        designs.load(write(tmp_path / "d", "[[cell]]\nprimitive = 'pnp_array'\n[[cell]]\nprimitive = 'pnp_array'\n"))
    assert [cell.name for cell in designs.load(write(tmp_path / "e", "[[cell]]\nprimitive = 'pnp_array'\nratio = 7\n"))] == [
        "pnp_array_w3p40l3p40_1to7_d1_w0p5"]


def test_command_line_fails_on_a_bad_parameter_set(tmp_path):
    write(tmp_path / "designs", "[[cell]]\nprimitive = 'pnp_array'\nratio = 7.5\n")
    done = subprocess.run([sys.executable, "-m", "thermcells", "cells"], cwd=tmp_path, capture_output=True, text=True,
                          env={"PYTHONPATH": str(__import__("pathlib").Path(__file__).resolve().parents[1])})
    assert done.returncode == 1 and "whole number" in done.stderr
