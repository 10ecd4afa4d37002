from benches.spice import band_alters, band_levels, defined, enables, supply


# supply
def test_supply_with_decoupling():
    assert supply("1n") == ["vsupply supply 0 {vdd}", "rsupply supply vdd 0.2", "csupply vdd 0 1n"]


def test_supply_without_decoupling():
    assert supply() == ["vsupply supply 0 {vdd}", "rsupply supply vdd 0.2"]


# enables and band lines
def test_band_three_sources():
    assert enables(band_levels(3)) == [
        "vband0 band0_src 0 {vdd}", "rband0 band0_src band0 1k",
        "vband1 band1_src 0 {vdd}", "rband1 band1_src band1 1k",
        "vband2 band2_src 0 {vdd}", "rband2 band2_src band2 1k",
        "vband3 band3_src 0 0", "rband3 band3_src band3 1k",
        "vband4 band4_src 0 0", "rband4 band4_src band4 1k",
        "vband5 band5_src 0 0", "rband5 band5_src band5 1k",
        "vband6 band6_src 0 0", "rband6 band6_src band6 1k",
    ]


def test_band_ends():
    assert set(band_levels(0).values()) == {0}
    assert set(band_levels(7).values()) == {1}
    assert len(band_levels(7)) == 7


def test_enables_keep_order_and_levels():
    assert enables({"reg_en": 1, "hold": 0}) == [
        "vreg_en reg_en_src 0 {vdd}", "rreg_en reg_en_src reg_en 1k", "vhold hold_src 0 0", "rhold hold_src hold 1k"]


# alters
def test_band_two_alters_at_low_supply():
    assert band_alters(2, 1.71) == [
        "alter vband0 dc=1.71", "alter vband1 dc=1.71", "alter vband2 dc=0", "alter vband3 dc=0",
        "alter vband4 dc=0", "alter vband5 dc=0", "alter vband6 dc=0",
    ]


# subcircuits a netlist defines
def test_defined_reads_every_subcircuit(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* cells\n.subckt ring_stage vring vss in out\n.ends\n  .SUBCKT Ring_Core vdd vss\n.ends\n"
                       "xstage vring vss a b ring_stage\n")
    assert defined(netlist) == {"ring_stage", "ring_core"}
