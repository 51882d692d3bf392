"""The array's port reduction on small networks with known answers, without ngspice."""

import numpy
import pytest

import array_reduction
import reduction_bench

NETLIST = """* test array
.subckt sar10_caparray top b1 b0 vssa
X0 top mid cap_cmim w=2u l=2u
X1 mid b1 cap_cmim w=2u l=2u
X2 vssa vssa cap_cmim w=2u l=2u
Cw0 mid 0 1f
Cw1 b0 top 0.5f
Cw2 b0 sub 2e-15
Rsub sub 0 1m
Rfloat sub 0 1e15
.ends sar10_caparray
"""


def reduce(text, nominal=6e-15, drawn=None):
    ports, body = array_reduction.subcircuit(text)
    capacitors, shorts = array_reduction.elements(body)
    values = array_reduction.device_farads(capacitors, {("2u", "2u"): nominal}, drawn or {})
    matrix = array_reduction.nodal_matrix(ports, values, shorts)
    return ports, array_reduction.schur_complement(matrix, len(ports))


def test_series_pair_with_a_grounded_midpoint():
    # 6 fF in series with 6 fF, the midpoint 1 fF to ground: top to b1 is 36/13 fF
    ports, port_matrix = reduce(NETLIST)
    assert ports == ["top", "b1", "b0", "vssa"]
    top, b1, b0 = 0, 1, 2
    assert -port_matrix[top, b1] == pytest.approx(36 / 13)
    assert -port_matrix[top, b0] == pytest.approx(0.5)
    assert port_matrix[top, top] == pytest.approx(6 * 7 / 13 + 0.5)
    # b0 reaches ground through the shorted substrate, and the shorted dummy carries nothing
    assert port_matrix[b0].sum() == pytest.approx(2.0)
    assert not port_matrix[3].any()


def test_draws_scale_their_own_device_only():
    _, nominal = reduce(NETLIST)
    _, drawn = reduce(NETLIST, drawn={"X1": 2.0})
    # X1 doubled: 6 and 12 fF in series with 1 fF at the midpoint
    assert -drawn[0, 1] == pytest.approx(72 / 19)
    assert -drawn[0, 2] == pytest.approx(-nominal[0, 2])


def test_reduction_is_symmetric_and_charge_neutral():
    _, port_matrix = reduce(NETLIST)
    numpy.testing.assert_allclose(port_matrix, port_matrix.T, atol=1e-12)
    branches = array_reduction.branches(["top", "b1", "b0", "vssa"], port_matrix)
    assert len(branches) == 10
    assert all(femtofarads >= 0 for *_, femtofarads in branches)


def test_reduced_subcircuit_replaces_the_extracted_one():
    ports, port_matrix = reduce(NETLIST)
    text = array_reduction.subcircuit_text(ports, port_matrix, "test")
    replaced = array_reduction.replace_subcircuit("* cells\n" + NETLIST + ".subckt other a\n.ends other\n", text)
    assert "cap_cmim" not in replaced and ".subckt other a" in replaced
    _, body = array_reduction.subcircuit(replaced)
    assert len(body) == 10
    again_ports, again = reduce(replaced)
    numpy.testing.assert_allclose(again, port_matrix, rtol=1e-9, atol=1e-12)


def test_draw_deck_keeps_the_netlist_and_prints_every_scale():
    deck = "title\nXarray a b sar10_caparray\n.control\ntran 1n 10n\n.endc\n.end\n"
    devices = [("X0", "top", "mid", ("cmim", "2u", "2u")), ("X7", "mid", "b1", ("cmim", "2u", "2u"))]
    text = array_reduction.draw_deck(deck, "xcore.xarray", devices, ["@n.x1.n[delvto]"])
    assert "Xarray a b sar10_caparray" in text and "tran" not in text
    assert "print @c.xcore.xarray.x7.c1[scale]" in text and "print @n.x1.n[delvto]" in text
    output = "@c.xcore.xarray.x0.c1[scale] = 1.002\n@c.xcore.xarray.x7.c1[scale] = 9.9e-01\n"
    assert array_reduction.scales(output, "xcore.xarray", devices) == {"X0": 1.002, "X7": 0.99}


@pytest.mark.parametrize("output", ["", "@c.xcore.xarray.x0.c1[scale] = 1.0\n"])
def test_a_missing_scale_fails(output):
    devices = [("X0", "a", "b", ("cmim", "2u", "2u")), ("X1", "b", "c", ("cmim", "2u", "2u"))]
    with pytest.raises(array_reduction.ReductionError, match="printed no"):
        array_reduction.scales(output, "xcore.xarray", devices)


@pytest.mark.parametrize("line, words", [
    ("L1 top b1 1n", "not a capacitor"),
    ("R1 top b1 10k", "neither a short nor open"),
    ("X3 top b1 cap_cmim w=2u", "needs w and l"),
    ("C1 top b1 lots", "not a number"),
])
def test_foreign_or_garbled_elements_fail(line, words):
    text = NETLIST.replace("Cw0 mid 0 1f", line)
    with pytest.raises(array_reduction.ReductionError, match=words):
        reduce(text)


def test_a_floating_inner_node_fails():
    text = NETLIST.replace(".ends", "Cfloat lone other 0\n.ends")
    with pytest.raises(array_reduction.ReductionError, match="no capacitance"):
        reduce(text)


def test_shorted_ports_fail():
    with pytest.raises(array_reduction.ReductionError, match="shorted"):
        reduce(NETLIST.replace("Rfloat sub 0 1e15", "Rtie b0 0 1m"))


def test_missing_subcircuit_fails():
    with pytest.raises(array_reduction.ReductionError, match="no .subckt"):
        array_reduction.subcircuit("* nothing here\n")
    with pytest.raises(array_reduction.ReductionError, match="no .ends"):
        array_reduction.subcircuit(NETLIST.replace(".ends sar10_caparray", ""))


def test_numbers_take_their_suffix():
    assert array_reduction.number("2.5f") == pytest.approx(2.5e-15)
    assert array_reduction.number("1e15") == pytest.approx(1e15)
    assert array_reduction.number("3MEG") == pytest.approx(3e6)
    assert array_reduction.number("1m") == pytest.approx(1e-3)


def test_relative_difference_takes_the_worst_entry_in_both_orders():
    measured = [[4.0, -1.0], [-1.0, 2.0]]
    small = [[4.0, -1.0001], [-1.0, 2.0]]
    large = [[4.004, -1.0], [-1.0, 2.0]]
    assert reduction_bench.relative_difference(small, measured) == pytest.approx(1e-4)
    assert reduction_bench.relative_difference(large, measured) == pytest.approx(1e-3)
    assert reduction_bench.relative_difference([[4.0, -1.0001], [-1.0, 2.002]], measured) == pytest.approx(1e-3)
    assert reduction_bench.relative_difference([[4.0, -1.0], [-1.0, 2.002]], measured) == pytest.approx(1e-3)


def test_relative_difference_of_a_zero_entry():
    assert reduction_bench.relative_difference([[1.0, 0.0]], [[1.0, 0.0]]) == 0
    assert reduction_bench.relative_difference([[1.0, 1e-9]], [[1.0, 0.0]]) == float("inf")


def test_garbled_port_matrix_fails():
    ports = ["top", "b0"]
    good = "port_matrix top top 4\nport_matrix top b0 -1\nport_matrix b0 top -1\nport_matrix b0 b0 2\n"
    assert reduction_bench.parse_port_matrix(good, ports) == [[4.0, -1.0], [-1.0, 2.0]]
    with pytest.raises(reduction_bench.simulation.BenchError, match="unread"):
        reduction_bench.parse_port_matrix(good.replace("port_matrix b0 b0 2\n", ""), ports)
    with pytest.raises(reduction_bench.simulation.BenchError, match="garbled"):
        reduction_bench.parse_port_matrix(good.replace("b0 b0 2", "b0 b0 two"), ports)


PORTS = ["top", *[f"b{bit}" for bit in range(9, -1, -1)], "bd", "t6", "vssa"]


def lsb_matrix(plate_ff=0.5, trim_ff=2.0, ground_ff=0.5):
    """A top plate with every bit and dummy plate at plate_ff, a trim plate and some ground."""
    size = len(PORTS)
    matrix = [[0.0] * size for _ in range(size)]
    for index, port in enumerate(PORTS[1:], 1):
        coupling = trim_ff if port == "t6" else ground_ff if port == "vssa" else plate_ff
        matrix[0][index] = matrix[index][0] = -coupling
    matrix[0][0] = 11 * plate_ff + trim_ff + ground_ff
    return matrix


def test_lsb_at_the_comparator_counts_the_bit_and_dummy_plates():
    # 5.5 fF of bit and dummy plates on 8 fF of top plate
    assert reduction_bench.lsb_from_matrix(PORTS, lsb_matrix(), 1.0) == pytest.approx(5.5 / 8.0 / 1024)
    assert reduction_bench.lsb_from_matrix(PORTS, lsb_matrix(trim_ff=0.0), 2.0) == pytest.approx(
        5.5 / 6.0 * 2 / 1024)


def test_lsb_with_a_wrong_sign_or_a_missing_port_fails():
    matrix = [[-value for value in row] for row in lsb_matrix()]
    with pytest.raises(reduction_bench.simulation.BenchError):
        reduction_bench.lsb_from_matrix(PORTS, matrix, 1.0)
    with pytest.raises(reduction_bench.simulation.BenchError, match="lacks a port"):
        reduction_bench.lsb_from_matrix([port for port in PORTS if port != "b3"] + ["x"], lsb_matrix(), 1.0)
