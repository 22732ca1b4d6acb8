import math
from pathlib import Path

import pytest

from juniper_rx import crossed, mismatch, ngspice
from juniper_rx.crossed import Figure, FigureError, Result
from juniper_rx.mismatch import Record, RecordError

TIA_LOG = """\
Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
out_level_v = 5.7435034779e-01
zt_ref              =  6.326495e+01
bw                  =  1.248073e+09
zt_dbohm = 6.3264950000e+01
bw_ghz = 1.2480730000e+00
Note: Simulation executed from .control section
"""


def result(block, corner, **values):
    return Result(block, corner, values=values)


# FIGURE PARSING

def test_parse_reads_each_figure_once():
    values = crossed.parse(TIA_LOG, crossed.BLOCKS["tia"])
    assert values == {"zt_dbohm": pytest.approx(63.26495), "bw_ghz": pytest.approx(1.248073),
                      "out_level_v": pytest.approx(0.57435034779)}


def test_parse_ignores_measure_lines_of_other_names():
    # "bw" is the measure in Hz; the figure is bw_ghz, a thousand million times smaller
    values = crossed.parse(TIA_LOG, crossed.BLOCKS["tia"])
    assert values["bw_ghz"] < 2


def test_parse_fails_on_a_missing_figure():
    log = TIA_LOG.replace("bw_ghz = 1.2480730000e+00\n", "")
    with pytest.raises(FigureError, match="bw_ghz is missing"):
        crossed.parse(log, crossed.BLOCKS["tia"])


def test_parse_fails_on_a_garbled_figure():
    log = TIA_LOG.replace("zt_dbohm = 6.3264950000e+01", "zt_dbohm = 6.32.6e+01")
    with pytest.raises(FigureError, match="zt_dbohm is not a number"):
        crossed.parse(log, crossed.BLOCKS["tia"])


def test_parse_fails_on_nan_and_on_a_repeat():
    with pytest.raises(FigureError, match="not finite"):
        crossed.parse(TIA_LOG.replace("bw_ghz = 1.2480730000e+00", "bw_ghz = nan"), crossed.BLOCKS["tia"])
    with pytest.raises(FigureError, match="printed 2 times"):
        crossed.parse(TIA_LOG + "bw_ghz = 1.3\n", crossed.BLOCKS["tia"])


def test_parse_fails_on_an_empty_log():
    with pytest.raises(FigureError):
        crossed.parse("", crossed.BLOCKS["bias"])


# RANGES

def test_judge_both_edges():
    level = Figure("out_level_v", "V", 3, 0.15, 0.45)
    assert level.judge(0.30) == "met"
    assert level.judge(0.139) == "missed"
    assert level.judge(0.46) == "missed"
    assert level.judge(math.nan) == "missed"
    floor = Figure("sink_margin_mv", "mV", 1, 50)
    assert floor.judge(49.4) == "missed"
    assert floor.judge(50.5) == "met"
    # a swapped sign must miss
    assert Figure("droop_mv_per_us", "mV/us", 3, -1, 1).judge(-2.0) == "missed"
    assert Figure("gbw_khz", "kHz", 0).judge(1e9) is None


def test_every_block_has_a_deck_with_its_figures():
    for block, figures in crossed.BLOCKS.items():
        text = (crossed.DECKS / f"{block}.sp").read_text()
        assert text.startswith(f"* {block}:")
        for figure in figures:
            assert f"print {figure.name}\n" in text, (block, figure.name)


# TABLE

def test_missed_figure_is_marked_and_listed():
    results = [
        result("outbuf", "tt", gain_db=-1.9, bw_ghz=2.1, out_level_v=0.25, sink_margin_mv=106.0),
        result("outbuf", "slow_cold", gain_db=-2.0, bw_ghz=1.7, out_level_v=0.139, sink_margin_mv=6.1),
    ]
    text = crossed.document(results, ["tt", "slow_cold"], 10)
    assert "**0.139 missed**" in text
    assert "**6.1 missed**" in text
    assert "0.250" in text and "0.250 missed" not in text
    lines = crossed.misses(results)
    assert lines == ["outbuf out_level_v at slow_cold: 0.139 V, range 0.15 to 0.45",
                     "outbuf sink_margin_mv at slow_cold: 6.1 mV, range >= 50"]


def test_failed_deck_is_recorded_not_dropped():
    results = [result("bias", "tt", i_ref_ua=10.0, i_ref_vdd_pct=25.5),
               Result("bias", "slow_hot", error="bias.sp failed: timestep too small")]
    text = crossed.document(results, ["tt", "slow_hot"], 3)
    assert text.count("**failed**") == 2
    assert "bias at slow_hot: failed, bias.sp failed: timestep too small" in text
    assert "1 of 2 runs failed" in text


def test_document_says_it_is_generated_and_by_what():
    text = crossed.document([result("bias", "tt", i_ref_ua=10.0, i_ref_vdd_pct=25.5)], ["tt"], 1)
    first = text.splitlines()[0]
    assert first.startswith(".. Generated") and "juniper_rx.crossed" in first and "make crossed" in first


def test_run_one_records_a_missing_deck(tmp_path, monkeypatch):
    monkeypatch.setattr(crossed, "DECKS", tmp_path)
    outcome = crossed.run_one("tia", "tt", tmp_path / "out")
    assert outcome.values is None
    assert "missing" in outcome.error


def test_run_one_records_a_log_without_figures(tmp_path, monkeypatch):
    monkeypatch.setattr(crossed, "deck", lambda block, corner: "* stub\n.end\n")
    monkeypatch.setattr(ngspice, "run", lambda *args, **kwargs: ("no figures here\n", {}))
    outcome = crossed.run_one("bias", "tt", tmp_path)
    assert outcome.error == "i_ref_ua is missing"


# CORNERS

def test_locked_corners_unchanged_and_crossed_apart():
    assert list(ngspice.CORNERS) == ["tt", "slow_cold", "fast_hot"]
    assert ngspice.CORNERS["slow_cold"] == dict(process="ss", vdd=1.08, temp=0, res="wcs", cap="wcs", hbt="wcs")
    assert not set(ngspice.CORNERS) & set(ngspice.CROSSED)
    assert crossed.CORNERS[:3] == ("tt", "slow_cold", "fast_hot")
    assert len(crossed.CORNERS) == 12


def test_crossed_corners_stay_inside_the_ranges():
    for c in ngspice.CROSSED.values():
        assert 1.08 <= c["vdd"] <= 1.32
        assert 0 <= c["temp"] <= 85
        assert c["process"] in ("tt", "ss", "ff", "sf", "fs")
        assert c["res"] in ("typ", "bcs", "wcs")


def test_headers_name_sections_the_kit_has():
    models = ngspice.pdk_root() / ngspice.MODELS
    sections = {}
    for name in ("cornerMOSlv.lib", "cornerRES.lib", "cornerCAP.lib", "cornerDIO.lib"):
        text = (models / name).read_text()
        sections[name] = {line.split()[1].lower() for line in text.splitlines()
                          if line.strip().lower().startswith(".lib ") and len(line.split()) > 1}
    for corner in crossed.CORNERS:
        for line in ngspice.header(corner).splitlines():
            if line.startswith(".lib"):
                path, section = line.split()[1:]
                assert section in sections[Path(path).name], (corner, line)
    assert "dio_tt" in ngspice.header("sf_low_cold")
    assert "mos_fs" in ngspice.header("fs_high_hot")
    assert "dio_ss" in ngspice.header("slow_cold")


# MISMATCH RECORD

def write_sample(root, bench, number, lines, corner="slow_cold"):
    folder = root / "spec" / bench / f"{corner}_sample_{number}"
    folder.mkdir(parents=True)
    (folder / "run.log").write_text("\n".join(lines) + "\n")


def test_summary_known_answer():
    samples = {1: {"vos_mv": [1.0]}, 2: {"vos_mv": [2.0]}, 3: {"vos_mv": [3.0]}, 4: {"vos_mv": [4.0]}}
    s = mismatch.summary(samples, "vos_mv", "abs")
    assert s["count"] == 4
    assert s["mean"] == pytest.approx(2.5)
    # sample standard deviation of 1, 2, 3, 4 is sqrt(5/3)
    assert s["three_sigma"] == pytest.approx(3 * math.sqrt(5 / 3))
    assert (s["worst"], s["worst_sample"]) == (4.0, 4)


@pytest.mark.parametrize("order", [(-5.0, 3.0), (3.0, -5.0)])
def test_summary_worst_magnitude_in_both_orders(order):
    samples = {7: {"vos_mv": [order[0]]}, 8: {"vos_mv": [order[1]]}}
    s = mismatch.summary(samples, "vos_mv", "abs")
    assert s["worst"] == -5.0
    assert s["worst_sample"] == (7 if order[0] == -5.0 else 8)


@pytest.mark.parametrize("order", [(-30.0, -22.0), (-22.0, -30.0)])
def test_summary_worst_gain_in_both_orders(order):
    # each sample prints one gain for each code and counts with the higher
    samples = {1: {"gain_db": list(order)}, 2: {"gain_db": [-35.0, -33.0]}}
    s = mismatch.summary(samples, "gain_db", "max")
    assert (s["worst"], s["worst_sample"]) == (-22.0, 1)
    assert s["mean"] == pytest.approx(-27.5)


def test_summary_fails_on_missing_figure_or_count():
    with pytest.raises(RecordError, match="sample 2 has no vos_mv"):
        mismatch.summary({1: {"vos_mv": [1.0]}, 2: {"vos_0ua_mv": [1.0]}}, "vos_mv", "abs")
    with pytest.raises(RecordError, match="2 samples where 300"):
        mismatch.summary({1: {"vos_mv": [1.0]}, 2: {"vos_mv": [2.0]}}, "vos_mv", "abs", 300)
    with pytest.raises(RecordError, match="two samples"):
        mismatch.summary({1: {"vos_mv": [1.0]}}, "vos_mv", "abs")


def test_read_samples_from_logs(tmp_path):
    write_sample(tmp_path, "psrr", 1, ["gain_db             =  -3.4e+01 at=  2.0e+08",
                                       "gain_db = -3.4e+01", "gain_db = -2.8e+01"])
    write_sample(tmp_path, "psrr", 2, ["gain_db = -3.6e+01", "gain_db = -2.9e+01"])
    write_sample(tmp_path, "psrr", 1, ["gain_db = 0"], corner="tt")
    samples = mismatch.read_samples(tmp_path, "psrr")
    assert samples == {1: {"gain_db": [-34.0, -28.0]}, 2: {"gain_db": [-36.0, -29.0]}}


def test_read_samples_fails_on_missing_logs(tmp_path):
    with pytest.raises(RecordError, match="missing"):
        mismatch.read_samples(tmp_path, "offset")
    (tmp_path / "spec" / "offset" / "slow_cold_sample_1").mkdir(parents=True)
    with pytest.raises(RecordError, match="run.log is missing"):
        mismatch.read_samples(tmp_path, "offset")


def test_read_samples_fails_on_a_garbled_value(tmp_path):
    write_sample(tmp_path, "offset", 1, ["vos_mv = 1.2.3"])
    write_sample(tmp_path, "offset", 2, ["vos_mv = 0.5"])
    with pytest.raises(RecordError, match="garbled vos_mv"):
        mismatch.read_samples(tmp_path, "offset")


def test_record_table_known_answer():
    record = Record("offset", "vos_mv", "mV", "abs", "mean and 3 sigma within +-12")
    s = mismatch.summary({1: {"vos_mv": [-2.0]}, 2: {"vos_mv": [4.0]}}, "vos_mv", "abs")
    text = mismatch.document([(record, s)], seconds=600)
    assert text.splitlines()[0].startswith(".. Generated") and "make mismatch300" in text.splitlines()[0]
    # mean 1, sigma sqrt(18), so 3 sigma 12.73
    row = text[text.index("   * - offset"):].splitlines()
    assert [line.split("- ", 1)[1] for line in row[:11]] == [
        "offset", "vos_mv", "mV", "2", "1.00", "12.73", "-11.73", "13.73", "4.00", "2",
        "mean and 3 sigma within +-12"]
    assert "10 minutes" in text


def test_record_takes_its_corner(tmp_path):
    # 300 samples at fast_hot with a known worst, and one stray slow_cold sample that must be left out
    for number in range(1, 301):
        for bench, lines in (("psrr", [f"gain_db = {-40 + number / 100:.2f}", "gain_quiet_db = -30"]),
                             ("offset", ["vos_mv = 1", "vos_0ua_mv = -2", "vos_5ua_mv = 0.5"])):
            write_sample(tmp_path / bench, bench, number, lines, corner="fast_hot")
    write_sample(tmp_path / "psrr", "psrr", 1, ["gain_db = 0", "gain_quiet_db = 0"])
    doc = tmp_path / "record.rst"
    assert mismatch.main(["--no-run", "--corner", "fast_hot", "--out", str(tmp_path), "--doc", str(doc)]) == 0
    text = doc.read_text()
    assert "--corner fast_hot --samples 300" in text
    row = text[text.index("   * - psrr\n     - gain_db\n"):].splitlines()
    assert [line.split("- ", 1)[1] for line in row[3:10]] == ["300", "-38.50", "2.60", "-41.10", "-35.89", "-37.00", "300"]


def test_record_fails_without_samples_at_its_corner(tmp_path):
    write_sample(tmp_path / "psrr", "psrr", 1, ["gain_db = -30"], corner="fast_hot")
    with pytest.raises(RecordError):
        mismatch.main(["--no-run", "--corner", "tt", "--out", str(tmp_path), "--doc", str(tmp_path / "r.rst")])
