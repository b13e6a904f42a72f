import re

import pytest

from sculpin import SculpinError, kits, spice

GOOD = "Circuit: fdota\n\nNo. of Data Rows : 401\ngain_db = 6.000000e+01\npm_deg = 6.071260e+01\n"


def test_values_reads_every_figure():
    assert spice.values(GOOD) == {"gain_db": [60.0], "pm_deg": [60.7126]}


@pytest.mark.parametrize("output", ["", "\n\n", "Circuit: fdota\nNo. of Data Rows : 401\n", "pm_deg = \n",
                                    "pm_deg = 6.0e+01 deg\n", "pm_deg = 6.0.1\n", "\x00\x1b[0m garbage ="],
                         ids=["empty", "blank", "no_figure", "no_value", "trailing_word", "two_points", "binary"])
def test_values_without_figures_fails(output):
    with pytest.raises(SculpinError):
        spice.values(output)


@pytest.mark.parametrize("line", ["pm_deg = -inf", "pm_deg = nan", "pm_deg = 0.000000e+00,1.000000e+00"],
                         ids=["infinite", "nan", "complex"])
def test_values_with_one_unreadable_figure_fails(line):
    with pytest.raises(SculpinError):
        spice.values(f"gain_db = 6.000000e+01\n{line}\n")


@pytest.mark.parametrize("line", ["Error: no such vector ugbw", "error: measure ugbw (WHEN) : out of interval",
                                  "doAnalyses: TRAN:  Timestep too small; time = 5e-07, timestep = 4.9e-21",
                                  "tran simulation(s) aborted"], ids=["error", "lower_case", "timestep", "aborted"])
def test_values_with_an_error_line_fails(line):
    with pytest.raises(SculpinError, match="ngspice failed"):
        spice.values(GOOD + line + "\n")


def test_values_with_nonzero_exit_fails():
    with pytest.raises(SculpinError, match="exit 1"):
        spice.values(GOOD, code=1)


def test_run_of_a_broken_deck_fails(tmp_path):
    deck = "broken deck\nv1 a 0 1\nxdut a 0 nosuchcell\n.control\nop\nlet x = 5\nprint x\n.endc\n.end\n"

    with pytest.raises(SculpinError, match="ngspice failed"):
        spice.run(deck, tmp_path / "run")


def test_run_without_ngspice_fails(tmp_path, monkeypatch):
    empty = tmp_path / "bin"
    empty.mkdir()
    monkeypatch.setenv("PATH", str(empty))

    with pytest.raises(SculpinError, match="ngspice is not on PATH"):
        spice.run("no ngspice\n.end\n", tmp_path / "run")


@pytest.mark.parametrize("setting", ["unset", "absent_folder"])
@pytest.mark.parametrize("call", ["pdk_root", "model_lines"])
def test_without_a_pdk_folder_fails(call, setting, tmp_path, monkeypatch):
    absent = tmp_path / "pdk"
    if setting == "unset":
        monkeypatch.delenv("PDK_ROOT", raising=False)
        words = "PDK_ROOT is not set"
    else:
        monkeypatch.setenv("PDK_ROOT", str(absent))
        words = f"PDK_ROOT={absent} is not an existing folder"
    calls = {"pdk_root": kits.pdk_root, "model_lines": lambda: spice.model_lines("sky130", spice.Corner())}

    with pytest.raises(SculpinError, match=re.escape(words)):
        calls[call]()


def test_sg13g2_corner_loads_three_sections_of_its_libraries():
    lines = spice.model_lines("sg13g2", spice.Corner("ss", 1.08, 125, "wcs", "wcs"))

    assert [line.split()[1].rsplit("/", 1)[1] + " " + line.split()[2] for line in lines] == [
        "cornerMOSlv.lib mos_ss", "cornerRES.lib res_wcs", "cornerCAP.lib cap_wcs"]
    assert spice.model_lines("sg13g2", spice.Corner("tt"), mismatch=True)[0].endswith("mos_tt_mismatch")


def test_sg13g2_corner_the_kit_lacks_is_refused():
    with pytest.raises(SculpinError, match="no section res_high"):
        spice.model_lines("sg13g2", spice.Corner("tt", res="high"))


def test_sg13g2_runs_load_the_compiled_psp_model():
    assert any(line.startswith("osdi ") and line.rstrip("'").endswith("psp103.osdi") for line in spice.spiceinit("sg13g2"))
