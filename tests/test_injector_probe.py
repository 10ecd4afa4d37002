import types

import pytest

from benches import inject, spice

SCHEMATIC = """.subckt ring_core vdd vss vring inj g0 g1 g2 g3 g4 g5 g6 vbn null cko
Xstage1 vring vss ring1 ring2 ring_stage
XMinj ring2 inj ring1 vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 nf=1
.ends ring_core
"""

EXTRACTED = """.subckt ring_core vdd vss vring inj g0 g1 g2 g3 g4 g5 g6 vbn null cko
X31 ring1 ring3 vss vss sky130_fd_pr__nfet_01v8_lvt ad=4.06 pd=28.58 as=4.06 ps=28.58 w=14 l=0.5
X32 ring2 inj ring1 vss sky130_fd_pr__nfet_01v8 ad=0.87 pd=6.58 as=0.87 ps=6.58 w=3 l=0.15
.ends
"""


def where(tmp_path, text):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(text)
    return types.SimpleNamespace(netlist=netlist)


def test_schematic_injector(tmp_path):
    assert inject.injector(where(tmp_path, SCHEMATIC)) == "@m.xring.xminj.msky130_fd_pr__nfet_01v8[id]"


def test_extracted_injector_found_by_its_terminals(tmp_path):
    assert inject.injector(where(tmp_path, EXTRACTED)) == "@m.xring.x32.msky130_fd_pr__nfet_01v8[id]"


def test_swapped_terminals_are_not_the_injector(tmp_path):
    with pytest.raises(spice.SimulationError):
        inject.injector(where(tmp_path, EXTRACTED.replace("X32 ring2 inj ring1", "X32 ring1 inj ring2")))


def test_missing_core_or_second_injector_fails(tmp_path):
    with pytest.raises(spice.SimulationError):
        inject.injector(where(tmp_path, "* no ring core here\n"))
    doubled = EXTRACTED.replace(".ends", "X40 ring2 inj ring1 vss sky130_fd_pr__nfet_01v8 w=3 l=0.15\n.ends")
    with pytest.raises(spice.SimulationError):
        inject.injector(where(tmp_path, doubled))
