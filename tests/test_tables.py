import math
import os

import numpy as np
import pytest

from juniper_rx import ngspice, tables
from juniper_rx.tables import INVERTER_COLUMNS, MOS_COLUMNS, TableError, Tables


def inverter_row(corner, l_um, ratio, trip_v, gain=20.0, fo4_s=200e-12, current=20e-6):
    return dict(corner=corner, l_um=l_um, ratio=ratio, trip_v=trip_v, current_a_per_um=current,
                gain=gain, fo4_s=fo4_s)


def mos_row(vgs, gm_id):
    return dict(corner="tt", device="sg13_lv_nmos", l_um=0.3, vgs_v=vgs, id_a_per_um=1e-5,
                gm_id=gm_id, gm_gds=20.0, ft_hz=1e10)


def write_tables(folder, inverter_rows, mos_rows=None):
    tables.write_csv(folder / "mos.csv", MOS_COLUMNS, mos_rows or [mos_row(0.4, 14.0), mos_row(0.5, 9.0)])
    tables.write_csv(folder / "inverter.csv", INVERTER_COLUMNS, inverter_rows)
    return Tables(folder)


# READER

def test_ratio_for_trip_interpolates_in_log_ratio(tmp_path):
    # trip rises 0.1 V per octave of Wp/Wn, so 0.60 V sits at ratio 2 * sqrt(2)
    rows = [inverter_row("tt", 0.3, r, 0.45 + 0.1 * math.log2(r)) for r in (1.0, 2.0, 4.0)]
    t = write_tables(tmp_path, rows)
    assert t.ratio_for_trip(0.3, 0.60) == pytest.approx(2 * math.sqrt(2), rel=1e-6)
    assert t.ratio_for_trip(0.3, 0.50) == pytest.approx(math.sqrt(2), rel=1e-6)


def test_ratio_for_trip_stays_inside_table(tmp_path):
    rows = [inverter_row("tt", 0.3, r, 0.50 + 0.02 * r) for r in (1.5, 2.0, 3.0)]
    t = write_tables(tmp_path, rows)
    assert t.ratio_for_trip(0.3, 0.9) == pytest.approx(3.0)
    assert t.ratio_for_trip(0.3, 0.1) == pytest.approx(1.5)


def test_trip_falling_with_ratio_fails(tmp_path):
    rows = [inverter_row("tt", 0.3, r, 0.60 - 0.02 * r) for r in (1.5, 2.0, 3.0)]
    t = write_tables(tmp_path, rows)
    with pytest.raises(TableError):
        t.ratio_for_trip(0.3, 0.55)


def test_inverter_at_and_unknown_length(tmp_path):
    rows = [inverter_row("slow_cold", 0.2, r, 0.5, gain=10 * r) for r in (1.0, 4.0)]
    t = write_tables(tmp_path, rows)
    assert t.inverter_at("slow_cold", 0.2, 2.0, "gain") == pytest.approx(25.0)
    with pytest.raises(TableError):
        t.inverter_at("slow_cold", 0.4, 2.0, "gain")
    with pytest.raises(TableError):
        t.inverter_at("tt", 0.2, 2.0, "gain")


def test_mos_curve_sorted(tmp_path):
    t = write_tables(tmp_path, [inverter_row("tt", 0.3, r, 0.5 + 0.01 * r) for r in (1.5, 2.0)],
                     [mos_row(0.5, 9.0), mos_row(0.4, 14.0)])
    curve = t.mos_curve("tt", "sg13_lv_nmos", 0.3)
    assert list(curve["vgs_v"]) == [0.4, 0.5]
    assert list(curve["gm_id"]) == [14.0, 9.0]


def test_missing_table_fails(tmp_path):
    write_tables(tmp_path, [inverter_row("tt", 0.3, r, 0.5 + 0.01 * r) for r in (1.5, 2.0)])
    (tmp_path / "inverter.csv").unlink()
    with pytest.raises(TableError, match="missing"):
        Tables(tmp_path)


@pytest.mark.parametrize("text", [
    "corner,l_um,ratio,trip_v,current_a_per_um,gain,fo4_s\ntt,0.3,2,0.5x,2e-5,20,2e-10\n",
    "corner,l_um,ratio,trip_v,current_a_per_um,gain\ntt,0.3,2,0.5,2e-5,20\n",
    "corner,l_um,ratio,trip_v,current_a_per_um,gain,fo4_s\ntt,0.3,2,0.5,2e-5,20\n",
    "corner,l_um,ratio,trip_v,current_a_per_um,gain,fo4_s\ntt,0.3,2,0.5,2e-5,20,2e-10,7\n",
    "corner,l_um,ratio,trip_v,current_a_per_um,gain,fo4_s\ntt,0.3,2,nan,2e-5,20,2e-10\n",
    "corner,l_um,ratio,trip_v,current_a_per_um,gain,fo4_s\n",
    "",
])
def test_garbled_table_fails(tmp_path, text):
    write_tables(tmp_path, [inverter_row("tt", 0.3, r, 0.5 + 0.01 * r) for r in (1.5, 2.0)])
    (tmp_path / "inverter.csv").write_text(text)
    with pytest.raises(TableError):
        Tables(tmp_path)


# DELAY

def ramp(t, start, level_from, level_to, edge=20e-12):
    return level_from + (level_to - level_from) * np.clip((t - start) / edge, 0, 1)


def test_fo4_delay_averages_both_edges():
    t = np.linspace(0, 4e-9, 40001)
    v_in = np.where(t < 2e-9, ramp(t, 1e-9, 1.2, 0.0), ramp(t, 3e-9, 0.0, 1.2))
    # output rises 100 ps after the falling input and falls 300 ps after the rising one
    v_out = np.where(t < 2.5e-9, ramp(t, 1.1e-9, 0.0, 1.2), ramp(t, 3.3e-9, 1.2, 0.0))
    assert tables.fo4_delay(t, v_in, v_out, 1.2) == pytest.approx(200e-12, abs=1e-13)


def test_fo4_delay_without_output_edge_fails():
    t = np.linspace(0, 4e-9, 4001)
    v_in = np.where(t < 2e-9, ramp(t, 1e-9, 1.2, 0.0), ramp(t, 3e-9, 0.0, 1.2))
    with pytest.raises(TableError):
        tables.fo4_delay(t, v_in, np.zeros_like(t), 1.2)


def test_mosfet_line_has_junctions_and_fingers():
    line = tables.mosfet("XM1", "sg13_lv_nmos", "d", "g", "s", "b", 12.0, 0.2)
    assert "ng=3" in line and "as=4.08p" in line and "ps=26.04u" in line


# ONE REAL SWEEP POINT

def test_nmos_gm_id_at_tt_is_physical(tmp_path):
    assert os.environ.get("PDK_ROOT"), "PDK_ROOT is not set"
    ngspice.run(tables.mos_deck("tt", "sg13_lv_nmos"), tmp_path, "nmos")
    rows = tables.mos_rows("tt", "sg13_lv_nmos", ngspice.read_wrdata(tmp_path / "mos.dat"))
    point = [r for r in rows if r["l_um"] == 0.3 and abs(r["vgs_v"] - 0.45) < 1e-6]
    assert len(point) == 1
    assert 5 < point[0]["gm_id"] < 30
    assert 1e-6 < point[0]["id_a_per_um"] < 1e-4
    assert 1e9 < point[0]["ft_hz"] < 1e11
