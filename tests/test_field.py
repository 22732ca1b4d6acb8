import numpy as np
import pytest

from juniper_rx import ngspice
from juniper_rx.field import extremes, label

BOX = {(1.08, 0): dict(zt_dbohm=60.4, bw_ghz=1.02, noise_uarms=0.48),
       (1.08, 85): dict(zt_dbohm=59.6, bw_ghz=0.97, noise_uarms=0.55),
       (1.32, 0): dict(zt_dbohm=60.7, bw_ghz=1.31, noise_uarms=0.46),
       (1.32, 85): dict(zt_dbohm=60.1, bw_ghz=1.25, noise_uarms=0.52)}


def test_extremes_known_answer():
    span = extremes(BOX)
    assert span["zt_dbohm"] == (59.6, 60.7)
    assert span["bw_ghz"] == (0.97, 1.31)
    assert span["noise_uarms"] == (0.46, 0.55)


def test_extremes_in_both_orders():
    forward = extremes(BOX)
    backward = extremes(dict(reversed(list(BOX.items()))))
    assert forward == backward
    swapped = dict(BOX)
    swapped[(1.08, 0)], swapped[(1.32, 85)] = BOX[(1.32, 85)], BOX[(1.08, 0)]
    assert extremes(swapped) == forward


@pytest.mark.parametrize("points", [
    {},
    None,
    {(1.08, 0): dict(zt_dbohm=60.0, bw_ghz=1.0)},                      # noise missing
    {(1.08, 0): dict(zt_dbohm=np.nan, bw_ghz=1.0, noise_uarms=0.5)},
    {(1.08, 0): dict(zt_dbohm="high", bw_ghz=1.0, noise_uarms=0.5)},
    {(1.08, 0): None},
])
def test_extremes_rejects_missing_or_garbled(points):
    with pytest.raises(ValueError):
        extremes(points)


def test_labels():
    assert label((1.08, 0)) == "1v08_0c"
    assert label((1.32, 85)) == "1v32_85c"


HEADER = """.lib models/cornerMOSlv.lib mos_ss
.option seed=1 method=gear reltol=1e-4
.temp 0
.param vdd=1.08
"""


def test_move_replaces_supply_and_temperature_alone():
    moved = ngspice.move(HEADER, vdd=1.2, temp=27)
    assert ".temp 27\n" in moved and ".param vdd=1.2\n" in moved
    assert ".temp 0" not in moved and "vdd=1.08" not in moved
    assert "mos_ss" in moved and "seed=1" in moved


@pytest.mark.parametrize("header", [HEADER.replace(".temp 0\n", ""), HEADER + ".temp 85\n",
                                    HEADER.replace(".param vdd=1.08\n", "")])
def test_move_fails_without_exactly_one_line(header):
    with pytest.raises(ngspice.SimulationError):
        ngspice.move(header, vdd=1.2, temp=27)
