import math
from pathlib import Path

import numpy as np
import pytest

from sculpin import SculpinError, kits, mismatch, spice

CASES = Path(__file__).resolve().parent / "cases"
SEEDS = range(1, 18)
COPIES = 12

# device, finger width (um), length (um) and fingers of each group of copies in the decks
GROUPS = {
    "sky130": {"na": ("n", 4, 1, 2), "nb": ("n", 4, 2, 4), "pa": ("p", 4, 1, 2), "pb": ("p", 4, 2, 4),
               "ns": ("n", 4, 0.15, 1), "ps": ("p", 4, 0.15, 1)},
    "sg13g2": {"na": ("n", 4, 1, 2), "nb": ("n", 4, 2, 4), "pa": ("p", 4, 1, 2), "pb": ("p", 4, 2, 4),
               "ns": ("n", 4, 0.13, 1), "ps": ("p", 4, 0.13, 1)},
}
LONG = ("na", "nb", "pa", "pb")
SHORT = ("ns", "ps")

# 204 draws estimate a standard deviation to about 5 % (1/sqrt(2*203)), so a bound of 20 % is four of
# those and still catches an error of sqrt(2) either way. The drain current gets 25 % because its
# first-order link to the threshold is off by up to 18 % at the shortest SKY130 length in strong inversion.
BOUND = 0.2
CURRENT_BOUND = 0.25


def monte_carlo(kit, folder):
    bench = CASES / f"mismatch_{kit}.sp"
    nominal = spice.run(spice.deck(bench, [], kit, spice.Corner(), mismatch=False), folder / "nominal", kit)
    runs = [spice.run(spice.deck(bench, [], kit, spice.Corner(), mismatch=True, seed=seed), folder / f"seed{seed}", kit)
            for seed in SEEDS]

    found = {}
    for group in GROUPS[kit]:
        vth0, id0 = abs(nominal[f"vth_{group}1"][0]), abs(nominal[f"id_{group}1"][0])
        vth = np.array([[abs(run[f"vth_{group}{k}"][0]) for k in range(1, COPIES + 1)] for run in runs])
        current = np.array([[abs(run[f"id_{group}{k}"][0]) / id0 - 1 for k in range(1, COPIES + 1)] for run in runs])
        gm_id = nominal[f"gm_{group}1"][0] / id0
        found[group] = {"vth": vth, "current": current, "gm_id": gm_id,
                        "residual": current + gm_id * (vth - vth0)}
    return found


@pytest.fixture(scope="module")
def draws(tmp_path_factory):
    done = {}

    def get(kit):
        if kit not in done:
            done[kit] = monte_carlo(kit, tmp_path_factory.mktemp(f"mismatch_{kit}"))
        return done[kit]

    return get


def spread(values):
    return float(np.std(values, ddof=1))


def every_group():
    return [(kit, group) for kit in GROUPS for group in GROUPS[kit]]


# monte carlo against the model

@pytest.mark.parametrize("kit, group", every_group())
def test_threshold_spread_matches_the_kit(draws, kit, group):
    device, w, l, nf = GROUPS[kit][group]
    measured = spread(draws(kit)[group]["vth"])
    predicted = mismatch.sigma(kit, device, w, l, nf).vth_v

    assert abs(measured / predicted - 1) <= BOUND, f"{measured * 1e3:.3f} mV against {predicted * 1e3:.3f} mV"


@pytest.mark.parametrize("kit, group", every_group())
def test_current_spread_matches_the_kit(draws, kit, group):
    device, w, l, nf = GROUPS[kit][group]
    found = draws(kit)[group]
    measured = spread(found["current"])
    predicted = mismatch.current_sigma(kit, device, w, l, nf, found["gm_id"])

    assert abs(measured / predicted - 1) <= CURRENT_BOUND, f"{measured:.5f} against {predicted:.5f} at gm/ID {found['gm_id']:.2f}"


def check_current_factor(found, predicted):
    # what the threshold does not explain; with no current-factor term it is second order only
    measured = spread(found["residual"])
    if predicted:
        assert abs(measured / predicted - 1) <= BOUND, f"{measured:.5f} against {predicted:.5f}"
    else:
        assert measured <= 0.05 * spread(found["current"]), f"{measured:.5f} with no current-factor term"


@pytest.mark.parametrize("kit, group", [(kit, group) for kit in GROUPS for group in LONG])
def test_current_factor_spread_matches_the_kit(draws, kit, group):
    device, w, l, nf = GROUPS[kit][group]
    check_current_factor(draws(kit)[group], mismatch.sigma(kit, device, w, l, nf).beta)


@pytest.mark.xfail(strict=True, reason="at the shortest length the current moves with the threshold by more or less "
                   "than gm/ID: on SKY130 the threshold shift also changes the mobility in strong inversion, and on "
                   "SG13G2 the length draw moves the threshold as well as W/L")
@pytest.mark.parametrize("kit, group", [(kit, group) for kit in GROUPS for group in SHORT])
def test_current_factor_spread_at_the_shortest_length(draws, kit, group):
    device, w, l, nf = GROUPS[kit][group]
    check_current_factor(draws(kit)[group], mismatch.sigma(kit, device, w, l, nf).beta)


@pytest.mark.parametrize("kit", GROUPS)
def test_copies_in_one_run_draw_apart(draws, kit):
    for group, (device, w, l, nf) in GROUPS[kit].items():
        vth = draws(kit)[group]["vth"]
        assert all(len(set(row)) == COPIES for row in vth), f"{group}: copies of one run share a draw"
        assert len(set(vth[:, 0])) == len(SEEDS), f"{group}: seeds repeat a draw"

        # a draw shared by the copies of a run would shrink the spread inside each run
        within = math.sqrt(np.mean(np.var(vth, axis=1, ddof=1)))
        predicted = mismatch.sigma(kit, device, w, l, nf).vth_v
        assert abs(within / predicted - 1) <= BOUND, f"{group}: {within * 1e3:.3f} mV inside runs"


# model by hand from the kit's cards

def sky130_nmos(w, l):
    # sky130_fd_pr__nfet_01v8 scales its whole threshold shift, mismatch included, with w and l in um
    return 3.356e-3 / math.sqrt(w * l) * (0.008 * 8 / l + 0.992) * (0.035 * 7 / w + 0.965) * (0.001 * 56 / (w * l) + 0.999)


def sg13g2_beta(slope, w, l):
    return math.hypot(slope / math.sqrt(w * l), 4e-3 / w, 2e-3 / l)


HAND = [
    ("sky130", "n", 4, 1, 2, sky130_nmos(8, 1), 0),
    ("sky130", "n", 4, 0.15, 1, sky130_nmos(4, 0.15), 0),
    ("sky130", "n", 4, 4, 40, sky130_nmos(160, 4), 0),
    ("sky130", "p", 4, 1, 2, 5.856e-3 / math.sqrt(8), 0),
    ("sky130", "p", 4, 0.15, 1, 5.856e-3 / math.sqrt(0.6), 0),
    ("sg13g2", "n", 4, 1, 2, 3.9e-3 / math.sqrt(8), sg13g2_beta(5e-3, 8, 1)),
    ("sg13g2", "n", 4, 0.13, 1, 3.9e-3 / math.sqrt(0.52), sg13g2_beta(5e-3, 4, 0.13)),
    ("sg13g2", "p", 4, 1, 2, 2.2e-3 / math.sqrt(8), sg13g2_beta(3.3e-3, 8, 1)),
    ("sg13g2", "p", 4, 4, 40, 2.2e-3 / math.sqrt(640), sg13g2_beta(3.3e-3, 160, 4)),
]


@pytest.mark.parametrize("kit, device, w, l, nf, vth, beta", HAND)
def test_sigma_is_the_kit_formula(kit, device, w, l, nf, vth, beta):
    found = mismatch.sigma(kit, device, w, l, nf)

    assert found.vth_v == pytest.approx(vth, rel=1e-9)
    assert found.beta == pytest.approx(beta, rel=1e-9, abs=1e-15)


@pytest.mark.parametrize("kit, device", [("sky130", "p"), ("sg13g2", "n"), ("sg13g2", "p")])
def test_four_times_the_area_halves_the_threshold_spread(kit, device):
    assert mismatch.sigma(kit, device, 4, 2, 4).vth_v / mismatch.sigma(kit, device, 4, 1, 2).vth_v == pytest.approx(0.5, rel=1e-9)
    assert mismatch.sigma(kit, device, 4, 1, 8).vth_v / mismatch.sigma(kit, device, 4, 1, 2).vth_v == pytest.approx(0.5, rel=1e-9)


def test_sky130_nmos_departs_from_the_area_law_by_its_geometry_factor():
    ratio = mismatch.sigma("sky130", "n", 4, 0.3, 2).vth_v / mismatch.sigma("sky130", "n", 4, 0.15, 1).vth_v

    assert ratio == pytest.approx(sky130_nmos(8, 0.3) / sky130_nmos(4, 0.15), rel=1e-9)
    assert ratio < 0.4


def test_sg13g2_length_term_does_not_fall_with_width():
    wide = mismatch.sigma("sg13g2", "n", 4, 1, 8).beta

    assert wide == pytest.approx(sg13g2_beta(5e-3, 32, 1), rel=1e-9)
    assert wide > 0.7 * mismatch.sigma("sg13g2", "n", 4, 1, 2).beta


@pytest.mark.parametrize("kit, device, gm_id", [("sg13g2", "n", 10.0), ("sg13g2", "p", 0.0), ("sky130", "n", 20.0)])
def test_current_sigma_adds_both_terms(kit, device, gm_id):
    row = next(row for row in HAND if row[:5] == (kit, device, 4, 1, 2))

    assert mismatch.current_sigma(kit, device, 4, 1, 2, gm_id) == pytest.approx(math.hypot(gm_id * row[5], row[6]), rel=1e-9)


def test_sigma_takes_numpy_sizes():
    assert mismatch.sigma("sky130", "n", np.float64(4), np.float64(1), np.int64(2)) == mismatch.sigma("sky130", "n", 4, 1, 2)


# limits and bad input

@pytest.mark.parametrize("w, l, nf", [(0, 1, 1), (4, -1, 1), (4, 1, 0), (4, 1, 1.5), (float("nan"), 1, 1),
                                      (4, float("inf"), 1), ("4", 1, 1), (4, 1, True)],
                         ids=["zero_width", "negative_length", "no_finger", "half_finger", "nan_width",
                              "infinite_length", "text_width", "bool_fingers"])
def test_bad_size_fails(w, l, nf):
    with pytest.raises(SculpinError):
        mismatch.sigma("sky130", "n", w, l, nf)


def test_smallest_sizes_pass():
    assert mismatch.sigma("sky130", "n", 1e-3, 1e-3, 1).vth_v > 0


@pytest.mark.parametrize("gm_id", [-1e-9, float("nan"), float("inf")], ids=["negative", "nan", "infinite"])
def test_bad_gm_id_fails(gm_id):
    with pytest.raises(SculpinError, match="gm/ID"):
        mismatch.current_sigma("sg13g2", "n", 4, 1, 2, gm_id)


def test_unknown_kit_fails():
    with pytest.raises(SculpinError, match="nokit"):
        mismatch.sigma("nokit", "n", 4, 1, 2)


@pytest.mark.parametrize("device", ["x", "nmos", "N", "sky130_fd_pr__nfet_01v8"])
def test_unknown_device_fails(device):
    with pytest.raises(SculpinError, match="unknown device"):
        mismatch.sigma("sky130", device, 4, 1, 2)


@pytest.mark.parametrize("kit", GROUPS)
def test_unknown_corner_fails(kit):
    with pytest.raises(SculpinError, match="no section"):
        mismatch.sigma(kit, "n", 4, 1, 2, corner="xx")


@pytest.mark.parametrize("kit", GROUPS)
def test_missing_model_library_fails(kit, tmp_path, monkeypatch):
    monkeypatch.setattr(kits, "pdk_root", lambda: str(tmp_path))

    with pytest.raises(SculpinError, match="no such model"):
        mismatch.sigma(kit, "n", 4, 1, 2)


def kit_copy(root, path, old=None, new=None):
    """A PDK root of links into the real one, with the model file at path copied and edited, or left out."""
    real = Path(kits.pdk_root())
    parts = Path(path).parts
    for depth in range(len(parts)):
        here = Path(root, *parts[:depth])
        here.mkdir(parents=True, exist_ok=True)
        for entry in Path(real, *parts[:depth]).iterdir():
            if entry.name != parts[depth]:
                (here / entry.name).symlink_to(entry)
    if old is not None:
        text = Path(real, path).read_text()
        assert text.count(old) == 1, f"{path}: {old!r} is not there exactly once"
        Path(root, path).write_text(text.replace(old, new))
    return str(root)


SKY130_CARDS = "sky130A/libs.tech/combined/continuous"
SG13G2_CARDS = "ihp-sg13g2/libs.tech/ngspice/models"
NFET_LINE = ("Msky130_fd_pr__nfet_01v8  d g s b nshort_model l = {l} w = {w} ad = {ad} as = {as} pd = {pd} ps = {ps} "
             "nrd = {nrd} nrs = {nrs} sa = {sa} sb = {sb} sd = {sd} nf = {nf}\n* + deltox")
# the oxide mismatch that the kit leaves commented out, as a term of the device line
OXIDE_TERM = "+ deltox = {sw_mm_tox_lv*mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(l*w*mult)}\n* + deltox"


def test_missing_included_file_fails(tmp_path, monkeypatch):
    root = kit_copy(tmp_path, f"{SKY130_CARDS}/models_global.spice")
    monkeypatch.setattr(kits, "pdk_root", lambda: root)

    with pytest.raises(SculpinError, match="models_global.spice: no such model file"):
        mismatch.sigma("sky130", "n", 4, 1, 2)


@pytest.mark.parametrize("kit, path, old, new, message", [
    ("sky130", f"{SKY130_CARDS}/models_global.spice", "sw_mm_vth0_sky130_fd_pr__nfet_01v8 = 3.356e-03",
     "sw_mm_vth0_sky130_fd_pr__nfet_01v8 = 3.3.56e-03", "models_global.spice:.*cannot read the expression"),
    ("sg13g2", f"{SG13G2_CARDS}/sg13g2_moslv_mismatch.lib", "sg13g2_lv_nmos_delvto_mm  = 0.0039",
     "sg13g2_lv_nmos_delvto_mm  = {0.0039", "sg13g2_moslv_mismatch.lib:.*unclosed"),
    ("sg13g2", f"{SG13G2_CARDS}/sg13g2_moslv_mismatch.lib", ".param sg13g2_lv_nmos_delvto_mm",
     ".param sg13g2_lv_nmos_delvto", "sg13g2_lv_nmos_delvto_mm is not defined"),
    ("sky130", f"{SKY130_CARDS}/models_fet.spice", NFET_LINE, NFET_LINE.replace("* + deltox", OXIDE_TERM),
     "deltox varies under mismatch"),
], ids=["sky130_number", "sg13g2_brace", "sg13g2_name", "sky130_oxide_term"])
def test_garbled_model_file_fails(kit, path, old, new, message, tmp_path, monkeypatch):
    root = kit_copy(tmp_path, path, old, new)
    monkeypatch.setattr(kits, "pdk_root", lambda: root)

    with pytest.raises(SculpinError, match=message):
        mismatch.sigma(kit, "n", 4, 1, 2)


def test_the_copy_of_the_kit_reads_like_the_kit(tmp_path, monkeypatch):
    expected = mismatch.sigma("sg13g2", "n", 4, 1, 2)
    root = kit_copy(tmp_path, f"{SG13G2_CARDS}/sg13g2_moslv_mismatch.lib", "0.0039", "0.0039")
    monkeypatch.setattr(kits, "pdk_root", lambda: root)

    assert mismatch.sigma("sg13g2", "n", 4, 1, 2) == expected


@pytest.fixture
def empty_cache():
    # the parsed models are cached by kit, corner and PDK root, which a patched loader does not change
    mismatch._library.cache_clear()
    mismatch._sigma.cache_clear()
    yield
    mismatch._library.cache_clear()
    mismatch._sigma.cache_clear()


@pytest.mark.parametrize("kit", GROUPS)
def test_models_without_mismatch_fail(kit, monkeypatch, empty_cache):
    lines = spice.model_lines
    monkeypatch.setattr(spice, "model_lines", lambda kit, corner, mismatch=False: lines(kit, corner, False))

    with pytest.raises(SculpinError, match="no threshold mismatch"):
        mismatch.sigma(kit, "n", 4, 1, 2)
