"""Tests of the crossed-corner table"""

import re
from pathlib import Path

import pytest

from coastshaper import crossed

ROOT = Path(__file__).resolve().parents[1]

CONFIG = """
include = "limits.toml"

[[corner]]
name = "cold"
process = "ss"
vdd = 1.32
temp = -40
res = "wcs"
cap = "wcs"

[[corner]]
name = "hot"
process = "ff"
vdd = 1.08
temp = 105

[[spec]]
name = "ntf_zero_window"
figure = "network_gain.a"
min = 0.78
max = 0.82
"""

LIMITS = """
[[spec]]
name = "passive_gain"
figure = "network_gain.gain"
min = 3.5
max = 4.0

[[spec]]
name = "comparator_delay"
figure = "comparator_delay.t_decide_ns"
max = 5

[[spec]]
name = "comparator_noise"
figure = "comparator_noise.vn_uv"
max = 300
at = {temp = 105}

[[spec]]
name = "bootstrap_startup"
figure = "bootstrap_startup.vgs_first_ratio"
min = 0.95

[[spec]]
name = "weight_w256"
figure = "weights.error_w256_lsb"
min = -4
max = 4
samples = 10

[[spec]]
name = "sndr_stretch"
figure = "model.sndr_db"
min = 78
stretch = true
"""

# Figures of a crossing that meets every bound
GOOD = {
    "network_gain.gain": 3.87, "network_gain.a": 0.80,
    "weights.error_w256_lsb": -0.03, "weights.error_w128_lsb": 0.01,
    "weights.error_w64_lsb": 0.002, "weights.error_w32_lsb": -0.001,
    "comparator_delay.t_decide_ns": 3.9, "comparator_noise.vn_uv": 253.0,
    "bootstrap_startup.vgs_first_ratio": 1.001, "bootstrap_startup.ron_max_ohm": 443.0,
    "bootstrap_startup.vpair_max_v": 1.235, "bootstrap_startup.leak_na": 0.07,
    "adc_corners.error_max_lsb": 0.98, "adc_corners.wrong_decision_max_mv": 1.2, "adc_corners.ntf_zero": 0.73,
}


def write_config(folder):
    (folder / "limits.toml").write_text(LIMITS)
    config = folder / "crossed.toml"
    config.write_text(CONFIG)
    return config


def write_runs(spec, corner, figures, netlist="schematic"):
    """Run folders of one corner as signoff leaves them, with ngspice's own measure lines mixed in."""
    for bench in dict.fromkeys(key.split(".")[0] for key in figures):
        name = f"{corner}_temp_105" if bench == "comparator_noise" else corner
        folder = spec / bench / name
        folder.mkdir(parents=True)
        lines = [f"{key.split('.')[1]} = {value}" for key, value in figures.items() if key.startswith(bench + ".")]
        log = "command.log" if bench == "adc_corners" else "run.log"
        if log == "run.log":
            (folder / "run.log").write_text("Circuit: * run\nr0                  =  3.999887e-02\n")
        with (folder / log).open("a") as handle:
            handle.write("\n".join(lines) + "\n")
    values = spec / "values.csv"
    if not values.exists():
        values.write_text("row,where,value,unit,netlist\n")
    with values.open("a") as handle:
        handle.write(f"passive_gain,{corner},{figures['network_gain.gain']},,{netlist}\n")


def cell(text, label, column):
    """One cell of the figures table, by the start of its row label and its column number."""
    rows = re.split(r"\n   \* - ", text)
    row = next(row for row in rows if row.startswith(label))
    return [part.strip() for part in row.split("\n     - ")][column]


@pytest.fixture
def setup(tmp_path):
    config = write_config(tmp_path)
    return config, tmp_path / "spec"


def test_reads_the_crossings_and_the_bounds_through_the_include(setup, tmp_path):
    print("two crossings and rows split between a configuration and its include")
    config, _ = setup
    crossings = crossed.load_crossings(config)
    assert [crossing["name"] for crossing in crossings] == ["cold", "hot"]
    assert crossings[0]["vdd"] == 1.32 and crossings[0]["temp"] == -40 and crossings[0]["cap"] == "wcs"
    assert crossings[1]["res"] == "typ"
    rows = crossed.load_rows(config, tmp_path)
    assert crossed.bounds_of("network_gain.gain", rows) == ("passive_gain", 3.5, 4.0)
    assert crossed.bounds_of("network_gain.a", rows) == ("ntf_zero_window", 0.78, 0.82)
    assert crossed.bounds_of("comparator_delay.t_decide_ns", rows) == ("comparator_delay", None, 5)
    assert crossed.bounds_of("bootstrap_startup.ron_max_ohm", rows) == ("plan", None, 500.0)
    assert crossed.bounds_of("bootstrap_startup.leak_na", rows) is None
    assert "model.sndr_db" not in rows


def test_the_project_configuration_bounds_every_judged_figure():
    print("bounds of the committed crossed configuration")
    rows = crossed.load_rows(ROOT / "corners" / "crossed.toml", ROOT)
    crossings = crossed.load_crossings(ROOT / "corners" / "crossed.toml")
    assert len(crossings) == 10
    assert crossed.bounds_of("network_gain.gain", rows)[1:] == (3.5, 4.0)
    assert crossed.bounds_of("comparator_delay.t_decide_ns", rows)[1:] == (None, 5)
    assert crossed.bounds_of("adc_corners.wrong_decision_max_mv", rows)[1:] == (None, 2)
    unbounded = [f"{bench}.{name}" for bench, name, _ in crossed.FIGURES
                 if crossed.bounds_of(f"{bench}.{name}", rows) is None]
    assert unbounded == ["bootstrap_startup.leak_na", "adc_corners.ntf_zero"]


def test_known_figures_reach_the_table(setup, tmp_path):
    print("two crossings with known figures")
    config, spec = setup
    hot = dict(GOOD, **{"comparator_delay.t_decide_ns": 0.61, "bootstrap_startup.leak_na": 9.4})
    write_runs(spec, "cold", GOOD)
    write_runs(spec, "hot", hot)
    crossings = crossed.load_crossings(config)
    figures = crossed.collect(spec, crossings)
    assert figures["cold"]["comparator_delay.t_decide_ns"] == 3.9
    assert figures["hot"]["comparator_delay.t_decide_ns"] == 0.61
    assert figures["hot"]["bootstrap_startup.leak_na"] == 9.4
    assert figures["cold"]["comparator_noise.vn_uv"] == 253.0
    assert figures["hot"]["adc_corners.error_max_lsb"] == 0.98

    rows = crossed.load_rows(config, tmp_path)
    text = crossed.render(crossings, figures, rows, crossed.read_netlists(spec / "values.csv"))
    assert "generated by scripts/crossed_table.py" in text
    assert "schematic" in text
    assert cell(text, "Comparator decision time", 2) == "3.9"
    assert cell(text, "Comparator decision time", 3) == "0.61"
    assert cell(text, "Input switch hold leakage", 1) == "none"
    assert "** (miss)" not in text
    assert crossed.missed(crossings, figures, rows) == []


@pytest.mark.parametrize("order", [("cold", "hot"), ("hot", "cold")])
def test_a_miss_is_marked_in_either_order(setup, tmp_path, order):
    print(f"the hot crossing misses the gain and the cold one the plan's on-resistance, columns {order}")
    config, spec = setup
    write_runs(spec, "cold", dict(GOOD, **{"bootstrap_startup.ron_max_ohm": 520.0}))
    write_runs(spec, "hot", dict(GOOD, **{"network_gain.gain": 4.2}))
    crossings = sorted(crossed.load_crossings(config), key=lambda crossing: order.index(crossing["name"]))
    rows = crossed.load_rows(config, tmp_path)
    figures = crossed.collect(spec, crossings)
    text = crossed.render(crossings, figures, rows, "schematic")

    column = {name: index + 2 for index, name in enumerate(order)}
    assert cell(text, "Passive gain", column["hot"]) == "**4.2** (miss)"
    assert cell(text, "Passive gain", column["cold"]) == "3.87"
    assert cell(text, "Input switch on-resistance", column["cold"]) == "**520** (miss)"
    assert cell(text, "Input switch on-resistance", column["hot"]) == "443"
    found = {(corner, key) for corner, _, key, _ in crossed.missed(crossings, figures, rows)}
    assert found == {("hot", "network_gain.gain"), ("cold", "bootstrap_startup.ron_max_ohm")}


@pytest.mark.parametrize("value, missed", [(3.49, True), (3.5, False), (4.0, False), (4.01, True), (-3.8, True)])
def test_bounds_are_inclusive_and_signed(value, missed):
    print(f"gain {value} against 3.5 to 4.0")
    assert crossed.misses(value, 3.5, 4.0) is missed


def test_a_missing_run_fails(setup):
    print("the hot crossing has no runs")
    config, spec = setup
    write_runs(spec, "cold", GOOD)
    with pytest.raises(crossed.CrossedError, match="0 runs of .* at hot"):
        crossed.collect(spec, crossed.load_crossings(config))


def test_a_missing_bench_fails(setup):
    print("the hot crossing has no comparator_delay run")
    config, spec = setup
    write_runs(spec, "cold", GOOD)
    write_runs(spec, "hot", {key: value for key, value in GOOD.items() if not key.startswith("comparator_delay")})
    with pytest.raises(crossed.CrossedError, match="comparator_delay at hot"):
        crossed.collect(spec, crossed.load_crossings(config))


@pytest.mark.parametrize("line, message", [
    ("", "prints t_decide_ns 0 times"),
    ("t_decide_ns = 3.9\nt_decide_ns = 4.1", "prints t_decide_ns 2 times"),
    ("t_decide_ns = fast", "not a number"),
    ("t_decide_ns = nan", "prints t_decide_ns = nan"),
    ("t_decide_ns = 3.9\nError: timestep too small", "reports a failure"),
])
def test_an_unreadable_figure_fails(setup, line, message):
    print(f"comparator_delay log holding {line!r}")
    config, spec = setup
    write_runs(spec, "cold", GOOD)
    write_runs(spec, "hot", GOOD)
    (spec / "comparator_delay" / "hot" / "run.log").write_text(f"Circuit: * run\n{line}\n")
    with pytest.raises(crossed.CrossedError, match=message):
        crossed.collect(spec, crossed.load_crossings(config))


def test_a_failed_command_fails(setup):
    print("adc_corners command that printed one figure and then raised")
    config, spec = setup
    write_runs(spec, "cold", GOOD)
    write_runs(spec, "hot", GOOD)
    log = spec / "adc_corners" / "hot" / "command.log"
    log.write_text(log.read_text() + "Traceback (most recent call last):\nValueError: no strobes\n")
    with pytest.raises(crossed.CrossedError, match="Traceback"):
        crossed.collect(spec, crossed.load_crossings(config))


def test_a_run_without_a_log_fails(setup):
    print("adc_corners run folder at hot with no log at all")
    config, spec = setup
    write_runs(spec, "cold", GOOD)
    write_runs(spec, "hot", GOOD)
    (spec / "adc_corners" / "hot" / "command.log").unlink()
    with pytest.raises(crossed.CrossedError, match="neither run.log nor command.log"):
        crossed.collect(spec, crossed.load_crossings(config))


def test_values_of_mixed_or_missing_netlists_fail(setup):
    print("a values.csv with schematic and extracted figures, then none")
    _, spec = setup
    write_runs(spec, "cold", GOOD)
    write_runs(spec, "hot", GOOD, netlist="extracted")
    with pytest.raises(crossed.CrossedError, match="2 netlist kinds"):
        crossed.read_netlists(spec / "values.csv")
    (spec / "values.csv").unlink()
    with pytest.raises(crossed.CrossedError, match="missing"):
        crossed.read_netlists(spec / "values.csv")


def test_the_generated_part_replaces_only_its_markers(tmp_path):
    print("a document with written text around the markers")
    document = tmp_path / "crossed.rst"
    document.write_text(f"Title\n\n{crossed.BEGIN}\nold table\n{crossed.END}\n\nFindings\n")
    crossed.replace_generated(document, f"{crossed.BEGIN}\nnew table\n{crossed.END}\n")
    assert document.read_text() == f"Title\n\n{crossed.BEGIN}\nnew table\n{crossed.END}\n\nFindings\n"
    document.write_text("Title\n\nFindings\n")
    with pytest.raises(crossed.CrossedError, match="markers"):
        crossed.replace_generated(document, "table\n")
