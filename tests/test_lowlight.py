import pytest

from juniper_rx.lowlight import body, figures, header, main, worst
from juniper_rx.ngspice import SimulationError


def write_sample(folder, sample, text):
    run = folder / f"slow_cold_sample_{sample}"
    run.mkdir(parents=True)
    (run / "run.log").write_text(text)
    return run


def test_worst_takes_both_ends():
    sink = {1: 30.0, 2: 12.5, 3: 41.0, 4: 19.0, 5: 28.0}
    assert worst(sink, 1) == [2, 3]
    assert worst(sink, 2) == [2, 4, 3, 1]


def test_worst_does_not_depend_on_the_order_given():
    forward = {7: 22.0, 9: 8.0, 11: 35.0}
    backward = dict(reversed(list(forward.items())))
    assert worst(forward, 1) == worst(backward, 1) == [9, 11]


def test_worst_never_repeats_a_sample():
    assert worst({1: 5.0, 2: 6.0, 3: 7.0}, 2) == [1, 2, 3]


@pytest.mark.parametrize("sink, count", [({1: 5.0, 2: 6.0}, 0), ({1: 5.0}, 1), ({1: 5.0, 2: 6.0}, True)])
def test_worst_refuses_bad_requests(sink, count):
    with pytest.raises(ValueError):
        worst(sink, count)


def test_figures_reads_each_sample(tmp_path):
    write_sample(tmp_path, 3, "vos_mv = 1.0\nsink_0ua_ua = 2.750000e+01\nvos_5ua_mv = -1.25\n")
    write_sample(tmp_path, 12, "sink_0ua_ua = 19.5\nvos_5ua_mv = 2.5\n")
    assert figures(tmp_path) == {3: {"sink_0ua_ua": 27.5, "vos_5ua_mv": -1.25},
                                 12: {"sink_0ua_ua": 19.5, "vos_5ua_mv": 2.5}}


def test_figures_of_a_failed_sample_fail(tmp_path):
    write_sample(tmp_path, 1, "sink_0ua_ua = 19.5\nvos_5ua_mv = 2.5\n")
    write_sample(tmp_path, 2, "operating point outside the rails\n")
    with pytest.raises(SimulationError):
        figures(tmp_path)


def test_figures_of_an_empty_run_fail(tmp_path):
    with pytest.raises(SimulationError):
        figures(tmp_path)


def test_header_keeps_models_and_seed(tmp_path):
    deck = tmp_path / "run.sp"
    deck.write_text("* run at ss\n.lib models mos_ss_mismatch\n.option seed=5 method=gear\n.temp 0\n"
                    ".include cells.spice\n.subckt frontend pd pad\n.ends\n")
    text = header(deck)
    assert text.splitlines() == [".lib models mos_ss_mismatch", ".option seed=5 method=gear", ".temp 0",
                                 f".include {(tmp_path / 'cells.spice').resolve()}"]


@pytest.mark.parametrize("text", [
    "* run\n.lib models mos_ss\n.option method=gear\n.include cells.spice\n",
    "* run\n.lib models mos_ss_mismatch\n.option seed=5\n",
])
def test_header_of_a_nominal_or_garbled_run_fails(tmp_path, text):
    deck = tmp_path / "run.sp"
    deck.write_text(text)
    with pytest.raises(SimulationError):
        header(deck)


def test_main_without_offset_run_fails(tmp_path):
    assert main([str(tmp_path / "missing"), "--out", str(tmp_path / "eye")]) != 0


def test_body_drops_blocks_that_the_cells_define(tmp_path):
    bench = tmp_path / "eye.sp"
    bench.write_text("* title\n.include benches/frontend.inc\n.include spice/rx_core.spice\n"
                     ".include spice/juniper_rx.spice\nXrx in out juniper_rx\n")
    cells = ".subckt outbuf in out\n.ends\n.subckt rx_core in rep\n.ends rx_core\n"
    assert body(bench, cells).splitlines() == [".include benches/frontend.inc", ".include spice/juniper_rx.spice",
                                               "Xrx in out juniper_rx"]
    assert ".include spice/rx_core.spice" in body(bench, ".subckt outbuf in out\n.ends\n")
