"""Input checks of tools/convert.py, which run before any simulation."""

import tomllib

import pytest

import convert


def test_inputs_in_range_pass_through():
    assert convert.checked_inputs(["0", "0.5", "1.0"]) == [0.0, 0.5, 1.0]


@pytest.mark.parametrize("values, words", [
    (["1.2"], "outside the 0 to 1.0 V"),
    (["-0.01"], "outside the 0 to 1.0 V"),
    (["half"], "is not a voltage"),
    ([], "give 1 to 8"),
    (["0.1"] * 9, "give 1 to 8"),
])
def test_bad_inputs_stop_with_a_clear_error(values, words):
    with pytest.raises(SystemExit) as stop:
        convert.checked_inputs(values)
    assert words in str(stop.value)


def test_configuration_keeps_the_project_cells_and_layouts():
    folder = convert.ROOT / "build/test_convert"
    folder.mkdir(parents=True, exist_ok=True)
    written = tomllib.loads(convert.write_configuration(folder, [0.05, 0.5]).read_text())
    project = tomllib.loads((convert.ROOT / "signoff/sar10.toml").read_text())
    assert written["library"] == project["library"]
    assert written["spice"] == project["spice"]
    assert written.get("cell", []) == project.get("cell", [])
    assert written["bench"] == [{"name": "convert_inputs",
                                 "command": "python3 tools/reduction_bench.py convert 0.05 0.5",
                                 "cell": project["library"]["cells"]}]
