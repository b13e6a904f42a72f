import io
import shutil
import tomllib

import numpy as np
import pytest

from conftest import ROOT, sculpin
from sculpin import SculpinError, plots, spice, tables

TINY = tables.Grid(4.0, (0.5, 1.0), (0.0, 0.3), 0.8, step=0.1, noise_step=0.4)
DEVICES = [(kit, device) for kit in ("sky130", "sg13g2") for device in tables.devices(kit)]


@pytest.fixture
def project(tmp_path):
    shutil.copytree(ROOT / "signoff", tmp_path / "signoff")
    return tmp_path


@pytest.mark.parametrize("arguments, words", [
    (["--kit", "nokit"], "unknown kit 'nokit'"),
    (["--kit", "sky130", "--device", "nomos"], "kit sky130 has no device 'nomos'"),
    (["--kit", "sg13g2", "--corner", "tt,xx"], "corner 'xx' is not one of the limits file's tt, ss, ff, sf, fs"),
])
def test_bad_request_ends_with_one_line_and_writes_nothing(project, arguments, words):
    done = sculpin(project, "tables", *arguments)

    assert done.returncode == 1
    assert done.stderr.strip().splitlines() == [done.stderr.strip()]
    assert words in done.stderr
    assert not (project / "build").exists()


def test_missing_limits_file_is_refused(tmp_path):
    done = sculpin(tmp_path, "tables", "--kit", "sky130")

    assert done.returncode == 1
    assert "ota_sky130.limits.toml: no limits file" in done.stderr
    assert not (tmp_path / "build").exists()


def test_garbled_limits_file_is_refused(project):
    (project / "signoff/ota_sky130.limits.toml").write_text("[[corner]\nname = \n")

    done = sculpin(project, "tables", "--kit", "sky130")

    assert done.returncode == 1
    assert "ota_sky130.limits.toml:" in done.stderr
    assert not (project / "build").exists()


def test_corners_come_from_the_limits_file(project):
    assert tables.corners("sky130", project) == (["tt", "ss", "ff", "sf", "fs"], ["typ", "high", "low"],
                                                 ["typ", "high", "low"])
    assert tables.corners("sg13g2", project) == (["tt", "ss", "ff", "sf", "fs"], ["typ", "wcs", "bcs"],
                                                 ["typ", "wcs", "bcs"])


def test_failed_corner_is_named_and_leaves_no_table(project, monkeypatch):
    final = project / "build/tables/sky130"
    final.mkdir(parents=True)
    (final / "index.json").write_text("{}\n")
    lines = spice.model_lines

    def broken(kit, corner, mismatch=False):
        if corner.process == "ss":
            return [".include /nonexistent/models.spice"]
        return lines(kit, corner, mismatch)

    monkeypatch.setattr(spice, "model_lines", broken)
    with pytest.raises(SculpinError, match=r"sweep of sky130_fd_pr__nfet_01v8 at corner ss failed") as failure:
        tables.build("sky130", project, device=["sky130_fd_pr__nfet_01v8"], corner=["tt", "ss"], jobs=2, grid=TINY,
                     passives=False, out=io.StringIO())

    assert "sky130.failed" in str(failure.value)
    assert not final.exists()
    assert not (project / "build/tables/sky130.partial").exists()
    assert not (project / "build/tables/sky130.failed/index.json").exists()


def test_build_writes_every_table_with_progress(project):
    progress = io.StringIO()

    final = tables.build("sg13g2", project, corner=["tt", "ff"], jobs=2, grid=TINY, passives=False, out=progress)

    names = sorted(path.name for path in final.glob("*.npz"))
    assert names == sorted(tables.table_name(device, corner, temp) for device in tables.devices("sg13g2")
                           for corner in ("tt", "ff") for temp in tables.TEMPS)
    assert (final / "index.json").is_file()
    assert "tables sg13g2: 4/4 sweeps done" in progress.getvalue()
    assert not (project / "build/tables/sg13g2.partial").exists()


def highest_supply(kit):
    limits = tomllib.loads(tables.limits_path(kit, ROOT).read_text())
    supplies = [row["vdd"] for row in limits["corner"] if "vdd" in row]
    supplies += [vdd for row in limits.get("spec", []) for vdd in row.get("at", {}).get("vdd", [])]
    return max(supplies)


# vcm is half the highest supply, 1.98 V and 1.32 V, and the source of the input pair sits no higher
@pytest.mark.parametrize("kit, vcm, step", [("sky130", 0.99, 0.25), ("sg13g2", 0.66, 0.2)])
def test_body_axis_reaches_vcm_of_the_highest_supply(kit, vcm, step):
    body = np.array(tables.GRIDS[kit].vsb_v)

    assert highest_supply(kit) == pytest.approx(2 * vcm, rel=1e-9, abs=0)
    assert body[0] == 0 and body[-1] >= vcm
    # the proof points of the lookup hold their bounds at these steps
    assert np.all(np.diff(body) > 0) and np.all(np.diff(body) <= step + 1e-9)


@pytest.mark.parametrize("kit, device", DEVICES)
def test_sweep_has_the_sense_of_each_terminal(kit, device, tmp_path):
    # magnitudes from the source: more gate or drain voltage gives more current, more body bias less
    table = tables.run_job(tables.Job(kit, device, "tt"), TINY, tmp_path / "run")[27]
    current = table["id_w"]

    assert np.all(np.diff(current[:, :, 4:, -1], axis=2) > 0)
    assert np.all(np.diff(current[:, :, 6, 1:], axis=2) > 0)
    assert np.all(current[:, 1, 6, -1] < current[:, 0, 6, -1])
    assert np.all(current[0, :, 6, -1] > current[1, :, 6, -1])
    assert np.all(table["gm_w"][:, :, 6, -1] > 0) and np.all(table["cgg_w"] > 0)
    assert np.all(table["sth_w"][:, :, 6, -1] > 0) and np.all(table["sfl_w"][:, :, 6, -1] > 0)


def test_temperatures_loop_inside_one_run(tmp_path):
    table = tables.run_job(tables.Job("sky130", "sky130_fd_pr__nfet_01v8", "tt"), TINY, tmp_path / "run")
    deck = (tmp_path / "run/deck.sp").read_text()

    assert [line for line in deck.splitlines() if line.startswith("option temp")][:3] == \
        [f"option temp={temp}" for temp in tables.TEMPS]
    # weak inversion current rises with temperature
    assert table[-40]["id_w"][0, 0, 3, -1] < table[27]["id_w"][0, 0, 3, -1] < table[125]["id_w"][0, 0, 3, -1]


def test_width_slope_is_the_line_through_the_own_width():
    widths = [4.0, 8.0, 32.0, 128.0]
    straight = 0.5 - 0.008 * (1 / np.array(widths) - 1 / 8.0)

    slopes = tables.width_slopes(widths, 8.0, np.array([straight, straight + 0.1]), (0.5, 1.0), "here")

    assert slopes == pytest.approx([-0.008, -0.008], rel=1e-9, abs=0)


def test_width_slope_off_its_line_is_refused():
    # 0.2 mV more at 4 um than the line of the other widths, twice the tolerance
    widths = [4.0, 8.0, 32.0, 128.0]
    bent = 0.5 - 0.008 * (1 / np.array(widths) - 1 / 8.0) + np.array([2e-4, 0, 0, 0])

    with pytest.raises(SculpinError, match=r"here: the threshold at L = 1 um and W = 4 um lies \+0\.1\d\d mV off its "
                                           r"line in 1/W, past the 0\.1 mV allowed"):
        tables.width_slopes(widths, 8.0, np.array([bent - 2e-4 * (1 / np.array(widths) - 1 / 8.0), bent]), (0.5, 1.0),
                            "here")


def test_build_refuses_a_width_run_off_its_line(project, monkeypatch):
    # the kit's delvto holds a term in 1/W squared, a few uV at these lengths, which a tolerance of 1 nV catches
    monkeypatch.setattr(tables, "LINEARITY_V", 1e-9)

    with pytest.raises(SculpinError, match=r"sweep of sky130_fd_pr__nfet_01v8 at corner sf failed.*width0\.raw at -40 C: "
                                           r"the threshold at L = .* mV off its line in 1/W"):
        tables.build("sky130", project, device=["sky130_fd_pr__nfet_01v8"], corner=["sf"], jobs=1, grid=TINY,
                     passives=False, out=io.StringIO())
    assert not (project / "build/tables/sky130").exists()


@pytest.mark.parametrize("corner", ["tt", "sf"])
def test_width_run_gives_a_slope_at_each_length_and_temperature(corner, tmp_path):
    table = tables.run_job(tables.Job("sky130", "sky130_fd_pr__nfet_01v8", corner), TINY, tmp_path / "run")

    for temp in tables.TEMPS:
        slopes = table[temp]["vth_slope"]
        assert slopes.shape == (len(TINY.lengths_um),)
        if corner == "tt":
            # the same threshold at every width, but for rounding
            assert np.all(np.abs(slopes) < 1e-6)
        else:
            # sf lowers the NMOS threshold, and more so on a narrow device
            assert np.all(slopes < -0.005) and slopes[0] < slopes[1]


@pytest.mark.parametrize("damage", ["missing", "truncated", "no_binary"])
def test_damaged_raw_file_is_refused(tmp_path, damage):
    raw = tmp_path / "dc0.raw"
    if damage != "missing":
        header = "Title: x\nPlotname: DC\nFlags: real\nNo. Variables: 2\nNo. Points: 3\nVariables:\n\t0\tv(a)\tvoltage\n" \
                 "\t1\tv(b)\tvoltage\n"
        body = np.arange(6, dtype="<f8").tobytes()
        raw.write_bytes(header.encode() + (b"Binary:\n" + body[:-8] if damage == "truncated" else body))

    with pytest.raises(SculpinError, match="no raw file|ends early|no binary section"):
        tables.read_raw(raw)


def test_raw_file_reads_by_name(tmp_path):
    raw = tmp_path / "dc0.raw"
    header = "Title: x\nPlotname: DC\nFlags: real\nNo. Variables: 2\nNo. Points: 3\nVariables:\n\t0\tv(a)\tvoltage\n" \
             "\t1\ti(@m.x1.m1[id])\tcurrent\n"
    raw.write_bytes(2 * (header.encode() + b"Binary:\n" + np.arange(6, dtype="<f8").tobytes()))

    plots = tables.read_raw(raw)

    assert len(plots) == 2
    assert plots[1][0] == "DC"
    assert plots[1][1]["v(a)"].tolist() == [0, 2, 4]
    assert plots[1][1]["@m.x1.m1[id]"].tolist() == [1, 3, 5]


def test_plot_draws_the_overview_of_built_tables(project):
    grid = tables.Grid(4.0, plots.LENGTHS["sg13g2"], (0.0, 0.3), 0.8, step=0.1, noise_step=0.4)
    tables.build("sg13g2", project, jobs=4, grid=grid, passives=False, out=io.StringIO())
    overview = project / "overview.png"

    written = plots.draw("sg13g2", project, overview)

    assert written == [project / "build/plots/sg13g2/overview.png", overview]
    assert overview.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
    assert b"made by `sculpin plot --kit sg13g2`" in overview.read_bytes()


def test_plot_without_tables_names_the_command(project):
    done = sculpin(project, "plot", "--kit", "sky130")

    assert done.returncode == 1
    assert "no finished tables; run `sculpin tables --kit sky130`" in done.stderr
