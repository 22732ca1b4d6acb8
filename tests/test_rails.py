import pytest

from juniper_rx import ngspice, rails

INSIDE = """* operating point
in = 5.714377e-01
out_p = 2.589589e-01
vdd = 1.199372e+00
sup = 1.200000e+00
vsup#branch = -6.27942e-03
n.xrx.xr1.nr1#flow(b_re1) = -8.67362e-19
n.xrx.xm1.nsg13_lv_nmos#gp = 3.170811e-01
"""


def dump(tmp_path, *points):
    (tmp_path / rails.FILE).write_text("".join(points))
    return tmp_path


def point(**nodes):
    return rails.MARK + "\n" + "".join(f"{name} = {value:e}\n" for name, value in nodes.items())


# KNOWN ANSWERS
def test_points_inside_the_rails_pass(tmp_path):
    assert rails.check_folder(dump(tmp_path, INSIDE, INSIDE)) == 2


def test_currents_are_not_read_as_nodes(tmp_path):
    values = rails.read(dump(tmp_path, INSIDE) / rails.FILE)[0]
    assert "vsup#branch" not in values
    assert not any("flow(" in name for name in values)
    assert values["n.xrx.xm1.nsg13_lv_nmos#gp"] == pytest.approx(0.3170811)


def test_false_sink_gate_fails(tmp_path):
    # a false point of the kind seen in a mismatch sample: outputs fine, sink gate far below vss
    bad = point(vdd=1.32, out_p=0.3, out_n=0.31, **{"xrx.sg": -2.2e14, "xrx.ao": -0.33})
    with pytest.raises(rails.RailError, match=r"xrx\.sg.*xrx\.ao"):
        rails.check_folder(dump(tmp_path, INSIDE, bad))


@pytest.mark.parametrize("value, caught", [(-0.09, False), (-0.11, True), (1.29, False), (1.31, True)])
def test_margin_is_a_tenth_of_a_volt(value, caught):
    found = rails.outside({"vdd": 1.2, "node": value})
    assert bool(found) == caught


def test_worst_node_first_in_both_orders():
    high_first = rails.outside({"vdd": 1.2, "a": 1.5, "b": -0.8})
    low_first = rails.outside({"vdd": 1.2, "b": -0.8, "a": 1.5})
    assert [name for name, _ in high_first] == ["b", "a"]
    assert [name for name, _ in low_first] == ["b", "a"]
    assert rails.outside({"vdd": 1.2, "a": 2.0, "b": -0.2})[0][0] == "a"


def test_upper_rail_follows_the_points_own_supply():
    assert rails.outside({"vdd": 1.32, "node": 1.40}) == []
    assert rails.outside({"vdd": 1.08, "node": 1.20}) == [("node", 1.20)]


# MISSING AND GARBLED INPUT
@pytest.mark.parametrize("damage", ["missing", "empty", "no_mark", "garbled", "no_number", "no_vdd",
                                    "empty_point", "nan"])
def test_bad_dump_fails(tmp_path, damage):
    text = {
        "empty": "",
        "no_mark": "vdd = 1.2\nin = 0.5\n",
        "garbled": INSIDE + "out_n 0.3\n",
        "no_number": INSIDE + "out_n = oops\n",
        "no_vdd": point(sup=1.2, node=0.5),
        "empty_point": INSIDE + rails.MARK + "\n",
        "nan": point(vdd=1.2, node=float("nan")),
    }.get(damage)
    if text is not None:
        dump(tmp_path, text)
    with pytest.raises(rails.RailError):
        rails.check_folder(tmp_path)


def test_command_line_fails_without_a_dump(tmp_path, capsys):
    assert rails.main([str(tmp_path)]) == 1
    assert "rails:" in capsys.readouterr().err
    dump(tmp_path, INSIDE)
    assert rails.main([str(tmp_path)]) == 0


# IN NGSPICE
DECK = """* rails check
V1 vdd 0 1.2
R1 vdd mid 1k
R2 mid 0 1k
V2 neg 0 {level}
R3 neg 0 1k
.control
set num_threads=1
op
""" + rails.DUMP + """
.endc
.end
"""


@pytest.mark.parametrize("level, caught", [(0.3, False), (-0.5, True)])
def test_ngspice_run_voids_a_point_outside_the_rails(tmp_path, level, caught):
    deck = DECK.replace("{level}", str(level))
    if caught:
        with pytest.raises(ngspice.SimulationError, match="outside the rails.*neg"):
            ngspice.run(deck, tmp_path)
    else:
        ngspice.run(deck, tmp_path)
        assert rails.check_folder(tmp_path) == 1


def test_ngspice_run_checks_a_dump_inside_a_loop(tmp_path):
    # block decks dump inside foreach loops, indented
    indented = "\n".join("  " + line for line in rails.DUMP.splitlines())
    deck = DECK.replace("{level}", "-0.5").replace("op\n" + rails.DUMP, "foreach run 1\n  op\n" + indented + "\nend")
    assert "  print all" in deck
    with pytest.raises(ngspice.SimulationError, match="outside the rails"):
        ngspice.run(deck, tmp_path)
