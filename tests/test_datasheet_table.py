"""The datasheet's generated tables: worst figures, status, netlist source and bad inputs."""

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("datasheet_table", ROOT / "doc" / "datasheet_table.py")
datasheet_table = importlib.util.module_from_spec(spec)
spec.loader.exec_module(datasheet_table)
TableError = datasheet_table.TableError

LIMITS = """kind = "models"

[[spec]]
name = "droop"
figure = "step.droop_mv"
max = 200
unit = "mV"
about = "Droop for the load step"

[[spec]]
name = "phase_margin"
figure = "loop.pm_deg"
min = 45
max = 180
unit = "deg"
about = "Analog loop phase margin"

[[spec]]
name = "controller_current"
figure = "iq.controller_ua"
max = 400
unit = "uA"
about = "Controller current"
corners = ["tt"]

[[spec]]
name = "psr"
figure = "psr.rejection_db"
min = 15
unit = "dB"
about = "Supply rejection at 1 MHz"
stretch = true
"""

OWN = """
[[spec]]
name = "polarity_up"
figure = "polarity.count_up"
min = 8
unit = "units"
about = "Units added over 10 cycles"

[[spec]]
name = "loop_offset"
figure = "offset.offset_mv"
min = -4
max = 4
unit = "mV"
about = "Analog loop input offset"
"""

HEADER = "row,where,value,unit,netlist\n"


@pytest.fixture
def config(tmp_path):
    limits = tmp_path / "limits.toml"
    limits.write_text(LIMITS)
    top = tmp_path / "top.toml"
    top.write_text(f'include = "{limits}"\n' + OWN)
    return top


def lines_of(config, text, pending=()):
    path = config.parent / "values.csv"
    path.write_text(HEADER + text)
    return datasheet_table.characteristics(datasheet_table.read_rows(config), datasheet_table.read_values(path), set(pending))


def row_of(lines, about):
    found = [line for line in lines if line.startswith(f"| {about} |")]
    assert len(found) == 1
    return [cell.strip() for cell in found[0].strip("|").split("|")]


@pytest.mark.parametrize("reverse", [False, True])
def test_worst_figure_and_corner_in_either_order(config, reverse):
    droop = ["droop,tt,36.96,mV,schematic", "droop,ss_hot,68.97,mV,schematic"]
    margin = ["phase_margin,ss_hot,75.78,deg,configured", "phase_margin,ff_cold,53.66,deg,configured"]
    if reverse:
        droop, margin = droop[::-1], margin[::-1]
    lines = lines_of(config, "\n".join(droop + margin) + "\n")
    assert row_of(lines, "Droop for the load step") == [
        "Droop for the load step", "at most 200", "68.97", "mV", "ss_hot", "met", "extracted core, kit netlist of sg13g2_buf_4"]
    assert row_of(lines, "Analog loop phase margin")[1:6] == ["at least 45, at most 180", "53.66", "deg", "ff_cold", "met"]


def test_a_row_of_fewer_corners_takes_only_its_own(config):
    text = "controller_current,ss_hot,420,uA,schematic\ncontroller_current,tt,307.8,uA,schematic\n"
    assert row_of(lines_of(config, text), "Controller current")[2:6] == ["307.8", "uA", "tt", "met"]
    text = "controller_current,ss_hot,420,uA,schematic\n"
    assert row_of(lines_of(config, text), "Controller current")[2:6] == ["", "uA", "", "not run"]


def test_missed_stretch_pending_and_not_run(config):
    text = "phase_margin,tt,190,deg,configured\nphase_margin,ff_cold,53.66,deg,configured\npsr,ss_hot,6.5005,dB,configured\n"
    lines = lines_of(config, text, pending={"psr"})
    assert row_of(lines, "Analog loop phase margin")[2:6] == ["190", "deg", "tt", "missed"]
    assert row_of(lines, "Supply rejection at 1 MHz")[2:6] == ["6.5005", "dB", "ss_hot", "missed (stretch), pending"]
    assert row_of(lines, "Droop for the load step")[2:6] == ["", "mV", "", "not run"]
    assert lines.index("Rows of the specification:") < lines.index("Rows of our own, from the design reviews:")
    assert lines.index("Rows of our own, from the design reviews:") < lines.index(
        next(line for line in lines if line.startswith("| Units added")))


@pytest.mark.parametrize("values, worst", [((-6.2, 6.97), "6.97"), ((6.97, -6.2), "6.97"), ((-7.0, 6.0), "-7")])
def test_two_sided_row_takes_the_nearer_bound(config, values, worst):
    text = "".join(f'loop_offset,"{where}, 3sigma of 30 samples",{value},mV,configured\n' for where, value in zip(("tt", "ff_hot"), values))
    assert row_of(lines_of(config, text), "Analog loop input offset")[2] == worst


@pytest.mark.parametrize("text", [
    "droop,tt,fast,mV,schematic\n",
    "droop,tt,36.9,mV\n",
    "droop,tt,nan,mV,schematic\n",
    ",tt,36.9,mV,schematic\n",
    "",
])
def test_garbled_values_fail(config, text):
    with pytest.raises(TableError):
        lines_of(config, text)


def test_missing_values_or_header_fail(tmp_path):
    with pytest.raises(TableError, match="no such file"):
        datasheet_table.read_values(tmp_path / "values.csv")
    (tmp_path / "values.csv").write_text("droop,tt,36.9,mV,schematic\n")
    with pytest.raises(TableError, match="first line"):
        datasheet_table.read_values(tmp_path / "values.csv")


def test_unknown_rows_fail(config, tmp_path):
    with pytest.raises(TableError, match="no configuration names"):
        lines_of(config, "droop,tt,36.9,mV,schematic\nmystery,tt,1,mV,schematic\n")
    config.write_text(config.read_text() + '\n[[spec]]\nname = "mystery"\nfigure = "x.y"\nmax = 1\n')
    with pytest.raises(TableError, match="no netlist source"):
        lines_of(config, "droop,tt,36.9,mV,schematic\n")


def test_wrong_unit_or_schematic_core_fails(config):
    with pytest.raises(TableError, match="is in 'ns'"):
        lines_of(config, "droop,tt,36.9,ns,schematic\n")
    with pytest.raises(TableError, match="on the schematic"):
        lines_of(config, "phase_margin,tt,60,deg,schematic\n")


def test_fill_replaces_only_between_the_markers(tmp_path):
    document = tmp_path / "datasheet.md"
    document.write_text(f"# Head\n\n{datasheet_table.BEGIN}\nold figures\n{datasheet_table.END}\n\nTail\n")
    datasheet_table.fill(document, ["| new |"])
    datasheet_table.fill(document, ["| newer |"])
    assert document.read_text() == f"# Head\n\n{datasheet_table.BEGIN}\n| newer |\n{datasheet_table.END}\n\nTail\n"
    document.write_text("# Head\n\nno markers\n")
    with pytest.raises(TableError, match="markers"):
        datasheet_table.fill(document, ["| new |"])


def test_main_fails_on_a_missing_run(tmp_path, config):
    document = tmp_path / "datasheet.md"
    document.write_text(f"{datasheet_table.BEGIN}\n{datasheet_table.END}\n")
    (tmp_path / "pending").write_text("# open\nalnsmc:spec:psr   reason\n")
    with pytest.raises(SystemExit) as stop:
        datasheet_table.main(["characteristics", str(tmp_path / "absent"), "--label", "a run", "--config", str(config),
                              "--pending", str(tmp_path / "pending"), "--document", str(document)])
    assert stop.value.code == 1
    assert document.read_text() == f"{datasheet_table.BEGIN}\n{datasheet_table.END}\n"


def test_pending_takes_spec_rows_only(tmp_path):
    (tmp_path / "pending").write_text("# open\nalnsmc:spec:psr   reason\nmodel   not built\nalnsmc:spec:light_load x\n")
    assert datasheet_table.read_pending(tmp_path / "pending") == {"psr", "light_load"}


def write_run(root, corner, text):
    folder = root / "spec" / "step_down" / corner
    folder.mkdir(parents=True)
    if text is not None:
        (folder / "post.log").write_text(text)


FIGURES = "overshoot_mv = 65.63\nrecovery_ns = 443.2\nfrozen_ns = 14.09\nmoves = 5\nunits_before = 5\nfinal_units = 0\n"


def test_step_down_lists_every_corner_and_its_failures(tmp_path):
    write_run(tmp_path, "tt", FIGURES)
    write_run(tmp_path, "ss_hot", "error: step_down: the signal ends at 0.9400, outside 0.8750 to 0.9250\n")
    write_run(tmp_path, "ss_cold", FIGURES.replace("443.2", "slow"))
    write_run(tmp_path, "ff_cold", None)
    text, failed = datasheet_table.step_down(tmp_path, "abc1234", 0)
    assert text.startswith("Generated by `make step-down`") and "abc1234" in text.splitlines()[0]
    assert "| tt | 65.63 | 443.2 | 14.09 | 5 | 5 | 0 |  |" in text
    assert "failed: error: step_down: the signal ends at 0.9400" in text
    assert "failed: garbled line 'recovery_ns = slow'" in text
    assert "failed: no post.log" in text
    assert "failed: no run folder" in text
    assert failed == 4


def test_step_down_missing_figure_fails_its_corner(tmp_path):
    for corner in datasheet_table.CORNERS:
        write_run(tmp_path, corner, FIGURES if corner != "ff_hot" else FIGURES.replace("moves = 5\n", ""))
    text, failed = datasheet_table.step_down(tmp_path, "abc1234", 0)
    assert failed == 1 and "failed: post.log gave no moves" in text


def test_every_row_of_the_project_has_a_netlist_source(monkeypatch):
    monkeypatch.chdir(ROOT)
    names = [spec["name"] for spec, _ in datasheet_table.read_rows("signoff/alnsmc.toml")]
    assert names and not [name for name in names if name not in datasheet_table.SOURCES]
