"""bench/excursions.spice on a stand-in core whose every node is a source."""

import re
import subprocess

import pytest

import simulation

VDD = 1.2
SAMPLE_NS = 10

TOP_NODES = ["vin", "vref", "smp", "trim_sign", "top_rst"] + [f"dac{bit}" for bit in range(10)] + [
    f"trim{bit}" for bit in range(7)]
CORE_NODES = ["top", "tgn", "tgp", "conv", "convb", "phase", "railb", "rail"] + [
    f"b{bit}" for bit in range(10)] + ["bd"] + [f"t{bit}" for bit in range(7)]
INNER = {"msb": ["pg", "ng", "a1", "o1"], "bit": ["dacb", "ng", "gm", "psw", "nsw"], "dummy": [], "trim": ["pg", "g1"],
         "driver": ["s1", "s2", "s3", "s4", "ten", "ten_m", "conv_m", "convd", "railc", "raild", "trimconv",
                    "trimconv_m", "signb"]}
SLICES = {"xb9": "msb", **{f"xb{bit}": "bit" for bit in range(9)}, "xbd": "dummy",
          **{f"xtrim{bit}": "trim" for bit in range(7)}, "xdriver": "driver"}


def source(name, node, after=0.0, before=None):
    """A source that holds before and steps to after 2 ns ahead of the sampling instant."""
    before = after if before is None else before
    return (f"V{name} {node} 0 pwl(0 {before} {SAMPLE_NS - 3}n {before} {SAMPLE_NS - 2}n {after} "
            f"{3 * SAMPLE_NS}n {after})")


def stand_in(levels, missing=()):
    """levels maps a node's saved name (v(...) without v) to its level after the sampling instant,
    or to a pair (before, after)."""
    def level(name):
        value = levels.get(name, 0.0)
        return value if isinstance(value, tuple) else (value, value)

    lines = ["excursions on a stand-in core", f"Vdda vdda 0 {VDD}", "Vssa vssa 0 0"]
    lines.append(f"Vtop_rst top_rst 0 pwl(0 {VDD} {SAMPLE_NS - 1}n {VDD} {SAMPLE_NS + 1}n 0)")
    lines += [source(node, node, level(node)[1], level(node)[0]) for node in TOP_NODES if node != "top_rst"]
    lines += ["Xcore stand_in_core"]
    for slice_name, kind in SLICES.items():
        lines += [f".subckt stand_in_{slice_name}"]
        for node in INNER[kind]:
            if f"{slice_name}.{node}" not in missing:
                before, after = level(f"xcore.{slice_name}.{node}")
                lines.append(source(node, node, after, before))
        lines += ["Vspare spare 0 0", ".ends"]
    lines += [".subckt stand_in_core"]
    for node in CORE_NODES:
        before, after = level(f"xcore.{node}")
        lines.append(source(node, node, after, before))
    lines += [f"X{slice_name[1:]} stand_in_{slice_name}" for slice_name in SLICES]
    lines += [".ends", ".control", f"tran 0.5n {3 * SAMPLE_NS}n"]
    lines.append(simulation.source_text("bench/excursions.spice"))
    return "\n".join(lines + [".endc", ".end", ""])


def run(tmp_path, levels, missing=()):
    deck = tmp_path / "excursions.cir"
    deck.write_text(stand_in(levels, missing))
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True)
    output = result.stdout + result.stderr
    simulation.check_output(deck, output)
    figures = dict(re.findall(r"^(\w+) = (\S+)$", output, re.MULTILINE))
    names = dict(re.findall(r"^(lowest bottom plate|highest bottom plate|most stressed switch device): (\S+)$",
                            output, re.MULTILINE))
    return {name: float(value) for name, value in figures.items()}, names


def test_quiet_core_gives_the_supply_across_the_wells(tmp_path):
    figures, names = run(tmp_path, {})
    assert figures["slice_stress_v"] == pytest.approx(VDD, abs=1e-6)
    assert figures["bottom_plate_min_v"] == pytest.approx(0, abs=1e-6)
    assert figures["bottom_plate_headroom_v"] == pytest.approx(VDD, abs=1e-6)


def test_plate_below_ground_is_named_in_both_orders(tmp_path):
    figures, names = run(tmp_path, {"xcore.b8": -0.33, "xcore.t4": -0.2, "xcore.b3": 1.3})
    assert figures["bottom_plate_min_v"] == pytest.approx(-0.33, abs=1e-6)
    assert figures["b8_min_v"] == pytest.approx(-0.33, abs=1e-6)
    assert figures["t4_min_v"] == pytest.approx(-0.2, abs=1e-6)
    assert figures["b3_max_v"] == pytest.approx(1.3, abs=1e-6)
    assert figures["bottom_plate_headroom_v"] == pytest.approx(VDD - 1.3, abs=1e-6)
    assert names == {"lowest bottom plate": "b8", "highest bottom plate": "b3",
                     "most stressed switch device": names["most stressed switch device"]}
    figures, names = run(tmp_path, {"xcore.b8": -0.2, "xcore.t4": -0.33})
    assert figures["bottom_plate_min_v"] == pytest.approx(-0.33, abs=1e-6)
    assert names["lowest bottom plate"] == "t4"


def test_excursion_before_the_first_sample_is_left_out(tmp_path):
    figures, names = run(tmp_path, {"xcore.b5": (-0.6, 0.0), "xcore.xb5.nsw": (-0.9, 0.0)})
    assert figures["bottom_plate_min_v"] == pytest.approx(0, abs=1e-6)
    assert figures["slice_stress_v"] == pytest.approx(VDD, abs=1e-6)


def test_stress_follows_each_device_terminals(tmp_path):
    # series ground switch of bit 5: gate on rail at vdd, source pulled 0.5 V below ground
    figures, names = run(tmp_path, {"xcore.rail": VDD, "xcore.xb5.nsw": -0.5, "xcore.xtrim2.pg": -0.4})
    assert figures["slice_stress_v"] == pytest.approx(VDD + 0.5, abs=1e-6)
    assert names["most stressed switch device"] == "xb5.xsr"
    figures, names = run(tmp_path, {"xcore.rail": VDD, "xcore.xb5.nsw": -0.3, "xcore.xtrim2.pg": -0.4})
    assert figures["slice_stress_v"] == pytest.approx(VDD + 0.4, abs=1e-6)
    assert names["most stressed switch device"].startswith("xtrim2.")


@pytest.mark.parametrize("levels, device", [
    ({"xcore.xb9.o1": -0.45}, "xb9.xo1p"),
    ({"xcore.xdriver.raild": VDD + 0.45}, "xdriver.xrd2n"),
    ({"xcore.bd": VDD + 0.45}, "xbd."),
    ({"xcore.railb": -0.45}, "xb"),
])
def test_stress_reaches_every_slice_kind(tmp_path, levels, device):
    figures, names = run(tmp_path, levels)
    assert figures["slice_stress_v"] == pytest.approx(VDD + 0.45, abs=1e-6)
    assert names["most stressed switch device"].startswith(device)


def test_missing_inner_node_fails(tmp_path):
    with pytest.raises(simulation.BenchError):
        run(tmp_path, {}, missing=("xb2.psw",))


KIND_CELLS = {"msb": "sar10_msbswitch", "bit": "sar10_bpswitch", "dummy": "sar10_dummyswitch",
              "trim": "sar10_trimswitch", "driver": "sar10_smpdriver"}
# the slice ports that the slice loop maps to core nodes, by the names the cells give them
MAPPED = {"bot", "vin", "vref", "railb", "rail", "tgn", "tgp", "dac", "trim", "conv", "convb", "phase", "smp",
          "sign", "vdd", "vss"}


def tables():
    """Each slice kind's lists from bench/excursions.spice, continuation lines joined."""
    text = re.sub(r"\n\+ ", " ", simulation.source_text("bench/excursions.spice"))
    kinds = {}
    for kind, block in re.findall(r"strcmp other \$kind (\w+)\n(.*?)\n  end\n", text, re.DOTALL):
        kinds[kind] = {name: words.split() for name, words in re.findall(r"set (\w+) = \(([^)]*)\)", block)}
    return kinds


def cell_devices(cell):
    text = simulation.source_text(f"spice/{cell}.spice")
    body = text[text.index(f".subckt {cell}"):text.index(f".ends {cell}")]
    header, *lines = re.sub(r"\n\+", " ", body).splitlines()
    ports = [word for word in header.split()[2:] if "=" not in word]
    devices = [line.split()[:5] for line in lines if line.startswith("X")]
    return ports, [[name.lower(), *nodes] for name, *nodes in devices]


@pytest.mark.parametrize("kind, cell", sorted(KIND_CELLS.items()))
def test_device_table_matches_the_cell(kind, cell):
    table = tables()[kind]
    ports, devices = cell_devices(cell)
    listed = list(zip(table["stress_device"], table["stress_drain"], table["stress_gate"], table["stress_source"],
                      table["stress_bulk"]))
    assert [list(row) for row in listed] == devices
    inner = {node for device in devices for node in device[1:]} - set(ports)
    assert set(table["inner"]) == inner
    assert set(ports) <= MAPPED


def test_every_kind_has_a_table():
    assert set(tables()) == set(KIND_CELLS)
