import math

import numpy as np
import pytest

from juniper_rx import sizing
from juniper_rx.sizing import Candidate, SizingError
from juniper_rx.tables import INVERTER_COLUMNS, MOS_COLUMNS, Tables, write_csv


def result(wn, rf, corner, snr, current=1.0e-3, bandwidth=1.5e9):
    return dict(wn_um=wn, wp_um=3 * wn, l_um=0.2, rf_ohm=rf, corner=corner, snr=snr,
                current_a=current, bandwidth_hz=bandwidth)


def at_corners(wn, rf, snr_tt, snr_slow, snr_fast, current=1.0e-3, bandwidth_slow=1.5e9):
    return [result(wn, rf, "tt", snr_tt, current),
            result(wn, rf, "slow_cold", snr_slow, current / 4, bandwidth_slow),
            result(wn, rf, "fast_hot", snr_fast, current * 2),
            result(wn, rf, "slow_hot", snr_slow + 1, current / 3, bandwidth_slow * 1.05),
            result(wn, rf, "fast_low_hot", snr_fast + 1, current)]


# CHOICE

@pytest.mark.parametrize("flip", [False, True])
def test_choose_takes_best_worst_corner(flip):
    # A is best at tt but poor at fast_hot, so B wins on its worst corner
    a = at_corners(20, 1000, 40, 30, 12)
    b = at_corners(30, 1250, 25, 28, 20)
    chosen = sizing.choose(b + a if flip else a + b)
    assert chosen["tt"]["wn_um"] == 30 and chosen["tt"]["rf_ohm"] == 1250


@pytest.mark.parametrize("flip", [False, True])
def test_choose_skips_high_current_and_narrow_bandwidth(flip):
    best = at_corners(20, 1000, 40, 40, 40, current=1.3e-3)
    narrow = at_corners(25, 2400, 35, 35, 35, bandwidth_slow=1.2e9)
    fair = at_corners(30, 1250, 20, 22, 21)
    results = best + narrow + fair
    chosen = sizing.choose(results[::-1] if flip else results)
    assert chosen["tt"]["wn_um"] == 30


@pytest.mark.parametrize("flip", [False, True])
def test_choose_skips_narrow_bandwidth_at_slow_hot(flip):
    hot_narrow = at_corners(20, 1000, 40, 40, 40)
    hot_narrow[3]["bandwidth_hz"] = 1.2e9
    fair = at_corners(30, 1250, 20, 22, 21)
    results = hot_narrow + fair
    assert sizing.choose(results[::-1] if flip else results)["tt"]["wn_um"] == 30


def test_choose_ignores_candidate_missing_a_corner():
    partial = at_corners(20, 1000, 50, 50, 50)[:2]
    full = at_corners(30, 1250, 20, 22, 21)
    assert sizing.choose(partial + full)["tt"]["wn_um"] == 30
    with pytest.raises(SizingError):
        sizing.choose(partial)


def test_choose_with_no_feasible_candidate_fails():
    with pytest.raises(SizingError):
        sizing.choose(at_corners(20, 1000, 40, 40, 40, bandwidth_slow=1.0e9))
    with pytest.raises(SizingError):
        sizing.choose([])


@pytest.mark.parametrize("flip", [False, True])
def test_start_point_is_best_feasible_tt(flip):
    results = [result(10, 800, "tt", 15), result(20, 1000, "tt", 25),
               result(40, 1000, "tt", 30, current=1.5e-3), result(20, 3000, "tt", 45, bandwidth=1.0e9),
               result(20, 3000, "slow_cold", 60)]
    picked = sizing.start_point(results[::-1] if flip else results)
    assert (picked["wn_um"], picked["rf_ohm"]) == (20, 1000)


def test_start_point_without_feasible_tt_fails():
    with pytest.raises(SizingError):
        sizing.start_point([result(40, 1000, "tt", 30, current=1.5e-3)])


def test_next_centre_moves_to_widest_slow_cold_bandwidth_when_none_is_feasible():
    results = (at_corners(20, 1950, 40, 40, 40, bandwidth_slow=1.0e9)
               + at_corners(20, 1550, 35, 35, 35, bandwidth_slow=1.2e9)
               + at_corners(30, 1950, 38, 38, 38, bandwidth_slow=1.1e9))
    centre = Candidate(20, 60, 0.2, 1950)
    assert sizing.next_centre(results, centre) == Candidate(20, 60, 0.2, 1550)


def test_neighbours_on_grid_edge_and_inside():
    grid = [Candidate(w, 3 * w, 0.2, r) for w in (10, 20, 30) for r in (800, 1000, 1250, 1550)]
    corner = sizing.neighbours(grid, Candidate(10, 30, 0.2, 800))
    assert {(c.wn_um, c.rf_ohm) for c in corner} == {(10, 800), (10, 1000), (20, 800), (20, 1000)}
    assert len(sizing.neighbours(grid, Candidate(20, 60, 0.2, 1000))) == 9


# GRID FROM TABLES

def synthetic_tables(folder, gain_over_delay):
    rows = []
    for corner in ("tt", "slow_cold"):
        for length, merit in gain_over_delay.items():
            for ratio in (1.5, 2.0, 3.0):
                rows.append(dict(corner=corner, l_um=length, ratio=ratio, trip_v=0.5 + 0.05 * ratio,
                                 current_a_per_um=20e-6, gain=merit * 1e-10, fo4_s=1e-10))
    write_csv(folder / "inverter.csv", INVERTER_COLUMNS, rows)
    write_csv(folder / "mos.csv", MOS_COLUMNS, [dict(corner="tt", device="sg13_lv_nmos", l_um=0.3, vgs_v=0.5,
                                                    id_a_per_um=1e-5, gm_id=9.0, gm_gds=20.0, ft_hz=1e10)])
    return Tables(folder)


@pytest.mark.parametrize("merits, expected", [({0.2: 30, 0.3: 20, 0.4: 10}, 0.2),
                                              ({0.2: 10, 0.3: 20, 0.4: 30}, 0.4)])
def test_choose_length_by_gain_over_delay(tmp_path, merits, expected):
    assert sizing.choose_length(synthetic_tables(tmp_path, merits)) == expected


def test_grid_widths_follow_table_current(tmp_path):
    tables = synthetic_tables(tmp_path, {0.2: 30, 0.3: 20, 0.4: 10})
    candidates = sizing.grid(tables)
    widths = sorted({c.wn_um for c in candidates})
    # 20 uA per um at the 0.6 V trip of ratio 2, so 0.3 to 1.5 mA is 15 to 75 um
    assert widths[0] == 15.0 and widths[-1] == 75.0
    assert all(c.wp_um == 2 * c.wn_um for c in candidates)
    assert sorted({c.rf_ohm for c in candidates})[::6] == [800, 3000]


# MEASUREMENTS

def test_bandwidth_of_single_pole():
    freq = np.geomspace(1e6, 2e10, 400)
    magnitude = 1000 / np.sqrt(1 + (freq / 1.5e9) ** 2)
    assert sizing.bandwidth(freq, magnitude) == pytest.approx(1.5e9, rel=0.01)


def test_bandwidth_past_peaking():
    freq = np.geomspace(1e6, 2e10, 800)
    s = 1j * freq / 1e9
    magnitude = 1000 * np.abs(1 / (s ** 2 + 0.5 * s + 1))
    # Q = 2, so |H|^2 = 1/2 where w^4 - 1.75 w^2 - 1 = 0
    expected = 1e9 * math.sqrt((1.75 + math.sqrt(1.75 ** 2 + 4)) / 2)
    assert sizing.bandwidth(freq, magnitude) == pytest.approx(expected, rel=0.01)


def test_bandwidth_that_never_falls_fails():
    freq = np.geomspace(1e6, 1e9, 100)
    with pytest.raises(SizingError):
        sizing.bandwidth(freq, np.full_like(freq, 1000.0))


def test_ripple_peak_from_start_value():
    t = np.linspace(0, 25e-9, 5001)
    v = 0.1 + 2e-3 * np.sin(2 * np.pi * 1e8 * t) - 1e-3 * (t > 12e-9)
    assert sizing.ripple_peak(t, v, 5e-9) == pytest.approx(3e-3, rel=1e-3)


def test_deck_uses_kit_devices_on_both_inputs():
    text = sizing.deck(Candidate(30.5, 91.5, 0.2, 1250), "slow_cold")
    assert text.count("diodevdd_2kv") == 2 and text.count("diodevss_2kv") == 2
    assert "mos_ss" in text and "klu" not in text.lower()
    assert "XNTmain tia_main in_main 0 0 sg13_lv_nmos w=30.5u l=0.2u ng=7" in text
    with pytest.raises(SizingError):
        sizing.rppd("XR", "a", "b", 100)


# SNR OF ONE CANDIDATE

def write_columns(path, names, columns):
    lines = [" ".join(names)] + [" ".join(f"{x:.10e}" for x in row) for row in zip(*columns)]
    path.write_text("\n".join(lines) + "\n")


def candidate_files(folder, ripple_peak_v=0.5e-3):
    freq = np.geomspace(1e5, 1e10, 2001)
    write_columns(folder / "ac.dat", ("frequency", "ztia"), (freq, 1000 / np.sqrt(1 + (freq / 2e9) ** 2)))
    # white 10 nV/sqrt(Hz) to 5 GHz is 0.7071 mVrms
    write_columns(folder / "noise.dat", ("frequency", "onoise_spectrum"), (freq, np.full_like(freq, 1e-8)))
    t = np.arange(0, 10.6e-9, 2e-12)
    # 10 mV main cursor at 1.5 ns and a 1 mV post-cursor one bit later
    sbr = 10e-3 * np.exp(-((t - 1.5e-9) / 0.1e-9) ** 2) + 1e-3 * np.exp(-((t - 2.3e-9) / 0.1e-9) ** 2)
    write_columns(folder / "sbr.dat", ("time", "sbr"), (t, sbr))
    t = np.arange(0, 25e-9, 5e-12)
    write_columns(folder / "ripple.dat", ("time", "ripple", "ripple_main"),
                  (t, ripple_peak_v * np.sin(2 * np.pi * 1e8 * t), 5e-3 * np.sin(2 * np.pi * 1e8 * t)))
    return dict(current_main=[-0.9e-3], current_dummy=[-0.9e-3], vin_main=[0.58])


def test_measure_known_snr(tmp_path):
    figures = candidate_files(tmp_path)
    r = sizing.measure(Candidate(30, 90, 0.2, 1250), "tt", tmp_path, figures)
    assert r["h0_v"] == pytest.approx(10e-3, rel=0.01)
    assert r["ripple_v"] == pytest.approx(0.5e-3, rel=0.01)
    # eye is h0 less the 1 mV post-cursor less twice the 0.5 mV ripple peak
    assert r["height_v"] == pytest.approx(8e-3, rel=0.02)
    assert r["noise_v"] == pytest.approx(1e-8 * math.sqrt(5e9 - 1e5), rel=1e-3)
    assert r["snr"] == pytest.approx(8e-3 / 7.071e-4, rel=0.02)
    assert r["bandwidth_hz"] == pytest.approx(2e9, rel=0.01)
    assert r["current_a"] == pytest.approx(0.9e-3)


def test_measure_more_ripple_lowers_snr(tmp_path):
    quiet = sizing.measure(Candidate(30, 90, 0.2, 1250), "tt", tmp_path, candidate_files(tmp_path, 0.2e-3))
    loud = sizing.measure(Candidate(30, 90, 0.2, 1250), "tt", tmp_path, candidate_files(tmp_path, 1e-3))
    assert quiet["snr"] - loud["snr"] == pytest.approx(2 * 0.8e-3 / 7.071e-4, rel=0.02)


@pytest.mark.parametrize("broken", ["noise.dat", "sbr.dat", "figure", "garbled"])
def test_measure_missing_or_garbled_input_fails(tmp_path, broken):
    figures = candidate_files(tmp_path)
    if broken == "figure":
        del figures["current_main"]
    elif broken == "garbled":
        (tmp_path / "ripple.dat").write_text("time ripple ripple_main\n0 1e-3\n1e-9 x 2\n")
    else:
        (tmp_path / broken).unlink()
    with pytest.raises((SizingError, ValueError, RuntimeError)):
        sizing.measure(Candidate(30, 90, 0.2, 1250), "tt", tmp_path, figures)


# CHAIN OVER THE BOX

CTLE = """.subckt ctle in out vdd vss
XG1N sum in vss vss sg13_lv_nmos w=6u l=0.5u ng=2
XG1P sum in vdd vdd sg13_lv_pmos w=12u l=0.5u ng=2
XG2N sum hp vss vss sg13_lv_nmos w=4u l=0.3u ng=2
XG2P sum hp vdd vdd sg13_lv_pmos w=8u l=0.3u ng=2
XRN rep rep vss vss sg13_lv_nmos w=4u l=0.3u ng=2
XRP rep rep vdd vdd sg13_lv_pmos w=8u l=0.3u ng=2
XR2 sum out vss rppd w=2u l=12u
XFN sum vdd out vss sg13_lv_nmos w=4u l=0.5u ; gate on vdd
XFP sum vss out vdd sg13_lv_pmos w=8u l=0.5u
.ends ctle
"""


def test_chain_ctle_sets_each_size():
    text = sizing.chain_ctle(CTLE, sizing.ChainCandidate(14.0, 6.0, 12.0, 9.0))
    assert "XR2 sum out vss rppd w=2u l=14u" in text
    assert "XG1N sum in vss vss sg13_lv_nmos w=9u l=0.5u ng=2" in text
    assert "XG1P sum in vdd vdd sg13_lv_pmos w=18u l=0.5u ng=2" in text
    assert "XFN sum vdd out vss sg13_lv_nmos w=6u l=0.5u ; gate on vdd" in text
    assert "XFP sum vss out vdd sg13_lv_pmos w=12u l=0.5u" in text
    assert "XG2N sum hp vss vss sg13_lv_nmos w=4u l=0.3u ng=2" in text


def test_chain_ctle_without_a_device_fails():
    with pytest.raises(SizingError):
        sizing.chain_ctle(CTLE.replace("XFP", "XFQ"), sizing.ChainCandidate(12.0, 1.0, 1.0, 1.0))


def test_high_light_load_sits_on_each_tia_node():
    core = ".subckt rx_core in rep vdd vss\nXTM in tm vdd vss tia\n.ends rx_core\n"
    text = sizing.with_high_light_load(core)
    assert text.index("XHL") < text.index(".ends rx_core")
    for node, farad in sizing.HIGH_LIGHT_LOAD:
        assert f" {node} vss cparasitic c={farad * 1e15:g}f" in text
    with pytest.raises(SizingError):
        sizing.with_high_light_load(core.replace(".ends rx_core", ".ends"))


def chain_rows(candidate, drift, bandwidth=1.0e9, noise=0.5e-6, peaking=1.0, skip=()):
    """Rows of one candidate: the trim point at 60 dBOhm and the box points moved by drift."""
    rows = []
    for k, process in enumerate(sizing.CHAIN_PROCESSES):
        for j, point in enumerate((sizing.TRIM_POINT, *sizing.BOX)):
            if (process, point) in skip:
                continue
            zt = 60.0 + 0.5 * k + (drift[j - 1] if j else 0.0)
            rows.append(dict(r2_l_um=candidate[0], gate_n_um=candidate[1], gate_p_um=candidate[2],
                             gm1_n_um=candidate[3], process=process, vdd=point[0], temp=point[1],
                             zt_db=zt, bandwidth_hz=bandwidth + 0.1e9 * j, noise_a=noise - 0.01e-6 * j,
                             peaking_db=peaking))
    return rows


def test_chain_summary_known_answer():
    summary = sizing.chain_summary(chain_rows((12.0, 1.0, 1.0, 1.0), (0.1, -0.3, 0.2, 0.0)))
    assert len(summary) == 1
    s = summary[0]
    assert s["drift_db"] == pytest.approx(0.3)
    assert s["drift_low_db"] == pytest.approx(-0.3)
    assert s["drift_high_db"] == pytest.approx(0.2)
    assert s["spread_db"] == pytest.approx(0.5 * (len(sizing.CHAIN_PROCESSES) - 1))
    assert s["bandwidth_hz"] == pytest.approx(1.0e9)
    assert s["noise_a"] == pytest.approx(0.5e-6)


def test_chain_summary_drops_a_candidate_missing_a_point():
    rows = chain_rows((12.0, 1.0, 1.0, 1.0), (0.1, -0.3, 0.2, 0.0), skip=(("fast_hot", sizing.BOX[1]),))
    assert sizing.chain_summary(rows) == []


@pytest.mark.parametrize("flip", [False, True])
def test_chain_choose_balances_bandwidth_and_noise(flip):
    # A has the widest bandwidth but misses the noise aim by more than B misses either
    a = chain_rows((10.0, 1.0, 1.0, 1.25), (0.1, -0.2, 0.1, 0.0), bandwidth=1.3e9, noise=0.65e-6)
    b = chain_rows((12.0, 1.0, 1.0, 1.0), (0.1, -0.2, 0.1, 0.0), bandwidth=1.05e9, noise=0.52e-6)
    rows = b + a if flip else a + b
    assert sizing.chain_choose(sizing.chain_summary(rows))["r2_l_um"] == 12.0


@pytest.mark.parametrize("flip", [False, True])
def test_chain_choose_skips_a_drifting_candidate(flip):
    best = chain_rows((10.0, 1.0, 1.0, 1.0), (0.1, -0.6, 0.1, 0.0), bandwidth=1.3e9, noise=0.4e-6)
    fair = chain_rows((14.0, 1.0, 1.0, 1.0), (0.1, -0.3, 0.1, 0.0))
    rows = fair + best if flip else best + fair
    assert sizing.chain_choose(sizing.chain_summary(rows))["r2_l_um"] == 14.0


def test_chain_choose_with_everything_drifting_fails():
    with pytest.raises(SizingError):
        sizing.chain_choose(sizing.chain_summary(chain_rows((10.0, 1.0, 1.0, 1.0), (0.5, -0.6, 0.1, 0.0))))
