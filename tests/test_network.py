import pytest

from conftest import ROOT
from sculpin import design, kits, lookup, model

TT = model.Combination("tt", "tt", 1.8, 27)


@pytest.fixture(scope="module")
def network():
    sized = design.load(design.design_path(ROOT, "sky130"), "sky130")
    m = model.Model("sky130", ROOT, 0.5, 2e-12, 10e-6, card=False)
    _, points, _ = model.operating_point(m, sized, TT)
    return sized, points, model.Network(m, sized, TT, points)


def entry(network, row, column):
    return network.c[network.index[row], network.index[column]]


def test_nulling_node_holds_half_the_body_capacitance_of_its_resistor(network):
    # za meets only the nulling resistor and the Miller capacitor, whose model has no plate to the substrate, so its
    # capacitance to ground is the resistor's half: (12.6 + 2.08) um x (5.73 - 0.056) um x 0.106 fF/um2 / 2 = 4.415 fF
    sized, _, found = network
    assert sized.res["nulling"] == {"w": 5.73, "l": 12.6}

    assert found.c[found.index["za"]].sum() == pytest.approx(4.415e-15, rel=0.002, abs=0)


def test_drain_row_takes_cdg_and_gate_row_cgd_of_the_second_stage(network):
    # M6A has its source on vdd, so between d1 and outp the network holds its charge derivatives alone, and in
    # saturation the drain charge follows the gate several times as strongly as the gate charge follows the drain
    sized, points, found = network
    point = points["M6A"]
    size = sized.mos["second"]
    pmos = kits.kit("sky130").pmos

    def look(column):
        return size["w"] * size["nf"] * lookup.look("sky130", pmos, column, root=ROOT, L=size["l"], vgs=point.vgs,
                                                    vds=point.vds, vsb=point.vsb)

    assert entry(found, "outp", "d1") == pytest.approx(-look("cdg_w"), rel=1e-6, abs=0)
    assert entry(found, "d1", "outp") == pytest.approx(-look("cgd_w"), rel=1e-6, abs=0)
    assert entry(found, "outp", "d1") < 5 * entry(found, "d1", "outp") < 0
