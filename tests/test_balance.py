import pytest

from conftest import ROOT, only
from sculpin import SculpinError, proof, spice

# the bound is 1 uV across either inductor, so 1.01 uV is refused and 0.99 uV is read
PAST = 1.01
INSIDE = 0.99
FALLBACK = ("Note: Starting source stepping\nWarning: source stepping failed\n"
            "Note: Transient op started\nNote: Transient op finished successfully\n")


def printed(lfbp="0.0", lfbn="0.0", head=""):
    """ngspice output of an op_deck run with the given inductor figures."""
    return (f"{head}gm_m1_us = 1.912643e+02\nidd_ua = 2.044210e+02\n"
            f"lfbp_uv = {lfbp}\nlfbn_uv = {lfbn}\n")


def inductors(name, value):
    return {"lfbp": value, "lfbn": "0.0"} if name == "lfbp_uv" else {"lfbp": "0.0", "lfbn": value}


@pytest.mark.parametrize("sign", [1, -1], ids=["positive", "negative"])
@pytest.mark.parametrize("name", ["lfbp_uv", "lfbn_uv"])
def test_inductor_just_past_the_bound_is_refused(name, sign):
    with pytest.raises(SculpinError, match=name):
        proof.operating_point(printed(**inductors(name, f"{sign * PAST:.6e}")))


@pytest.mark.parametrize("sign", [1, -1], ids=["positive", "negative"])
@pytest.mark.parametrize("name", ["lfbp_uv", "lfbn_uv"])
def test_inductor_just_inside_the_bound_is_read(name, sign):
    found = proof.operating_point(printed(**inductors(name, f"{sign * INSIDE:.6e}")))

    assert only(found, name) == pytest.approx(sign * INSIDE)
    assert only(found, "idd_ua") == pytest.approx(204.421)


def test_balance_left_by_the_transient_fallback_is_refused():
    # ss, -40 C, 1.62 V on the extracted cell, before the nodeset followed the temperature
    with pytest.raises(SculpinError, match="lfbp_uv"):
        proof.operating_point(printed("6.462309e+04", "6.491008e+04"))


def test_transient_fallback_is_refused_even_when_balanced():
    with pytest.raises(SculpinError, match="transient fallback"):
        proof.operating_point(printed(head=FALLBACK))


@pytest.mark.parametrize("name", ["lfbp_uv", "lfbn_uv"])
def test_missing_inductor_figure_is_refused(name):
    text = "\n".join(line for line in printed().split("\n") if not line.startswith(name))

    with pytest.raises(SculpinError, match=name):
        proof.operating_point(text)


@pytest.mark.parametrize("value", ["nan", "1.0e-0.3", "0.0 V", "-"])
def test_garbled_inductor_figure_is_refused(value):
    with pytest.raises(SculpinError, match="lfbn_uv"):
        proof.operating_point(printed(lfbn=value))


def test_inductor_figure_printed_twice_differently_is_refused():
    with pytest.raises(SculpinError, match="lfbp_uv"):
        proof.operating_point(printed() + "lfbp_uv = 5.0e+04\n")


def test_op_deck_converges_at_the_cold_slow_corner(tmp_path):
    deck = tmp_path / "op.sp"
    deck.write_text(proof.op_deck("sky130"))
    corner = spice.Corner("ss", 1.62, -40, "high", "high")
    text = spice.deck(deck, [ROOT / "cells/sky130/fdota.spice"], "sky130", corner, params=proof.load_parameter(2.0))

    output = spice.execute(text, tmp_path / "run")
    found = proof.operating_point(output, tmp_path / "run" / "run.log")

    assert "Transient op" not in output
    assert abs(only(found, "lfbp_uv")) < INSIDE and abs(only(found, "lfbn_uv")) < INSIDE
