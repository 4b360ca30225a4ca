"""The isolated p-well junction that the merge adds to the analog loop's extracted netlist."""

import importlib.util
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
TOOL = ROOT / "layout" / "merge_fingers.py"
spec = importlib.util.spec_from_file_location("merge_fingers", TOOL)
merge_fingers = importlib.util.module_from_spec(spec)
spec.loader.exec_module(merge_fingers)

# The smallest junction the kit's dpwdnw gives the drawn well over the pass gate's range (about
# 0.9 V reverse), against a few fF of wiring between the same nets.
LEAST_JUNCTION = 50e-15


def mag(rects, scale="1 2"):
    lines = ["magic\n", "tech ihp-sg13g2\n", f"magscale {scale}\n", "<< nwell >>\n", "rect 0 0 9000 9000\n", "<< dnwell >>\n"]
    lines += ["rect " + " ".join(str(corner) for corner in rect) + "\n" for rect in rects]
    return lines + ["<< end >>\n"]


def capacitance_between(path, first, second):
    """Summed capacitance in farads of the capacitors between two nets of a netlist."""
    total = 0.0
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if len(words) >= 4 and words[0][0] in "Cc" and {words[1], words[2]} == {first, second}:
            total += float(words[3]) if not words[3][-1].isalpha() else merge_fingers.value(words[3])
    return total


def simulated_netlist():
    config = tomllib.loads((ROOT / "signoff" / "alnsmc.toml").read_text())
    cells = [cell for cell in config["cell"] if cell["name"] == "analog_loop"]
    assert cells and cells[0].get("extracted"), "signoff/alnsmc.toml simulates no extracted analog loop"
    return ROOT / cells[0]["extracted"]


def test_known_well():
    # 2696 by 1656 units at 5 nm: 13.48 by 8.28 um, so 70.33 um2 and 32.12 um of the kit's area and perimeter
    wells = merge_fingers.deep_wells(mag([(100, 200, 2796, 1856)]))
    assert wells == [pytest.approx((13.48e-6, 8.28e-6))]
    assert merge_fingers.junction_capacitance(*wells[0]) == pytest.approx(82.03e-15, rel=1e-3)


def test_scale_is_read():
    wells = merge_fingers.deep_wells(mag([(0, 0, 1348, 828)], scale="1 1"))
    assert merge_fingers.junction_capacitance(*wells[0]) == pytest.approx(82.03e-15, rel=1e-3)


def test_capacitor_goes_before_ends():
    lines = [".subckt cell vin gate\n", "X0 gate amp vin gate sg13_lv_nmos w=4u l=0.4u\n", ".ends cell\n"]
    wells = [(13.48e-6, 8.28e-6), (5e-6, 5e-6)]
    out = merge_fingers.add_junctions(lines, wells, "gate", "vin")
    assert out[-1] == ".ends cell\n"
    added = [line.split() for line in out if line.startswith("Cjunction")]
    assert [words[1:3] for words in added] == [["gate", "vin"], ["gate", "vin"]]
    assert float(added[0][3]) == pytest.approx(82.03e-15, rel=1e-3)
    assert float(added[1][3]) < float(added[0][3])


@pytest.mark.parametrize("lines, message", [
    (mag([]), "no deep n-well"),
    (mag([(0, 0, 10, 10)]), "too small"),
    (mag([(0, 0, 2000, 2000), (2000, 0, 3000, 2000)]), "not a well of its own"),
    (mag([(0, 0, 2000, 2000)])[:2] + mag([(0, 0, 2000, 2000)])[3:], "magscale"),
    (mag([(0, 0, 2000)]), "garbled"),
])
def test_bad_layout_fails(lines, message):
    netlist = [".subckt cell vin gate\n", "X0 gate amp vin gate sg13_lv_nmos w=4u l=0.4u\n", ".ends cell\n"]
    with pytest.raises(merge_fingers.NetlistError, match=message):
        wells = merge_fingers.deep_wells(lines)
        for well in wells:
            merge_fingers.junction_capacitance(*well)
        merge_fingers.add_junctions(netlist, wells, "gate", "vin")


def test_unknown_net_fails():
    netlist = [".subckt cell vin gate\n", "X0 gate amp vin gate sg13_lv_nmos w=4u l=0.4u\n", ".ends cell\n"]
    with pytest.raises(merge_fingers.NetlistError, match="no net pgate"):
        merge_fingers.add_junctions(netlist, [(13.48e-6, 8.28e-6)], "pgate", "vin")


def test_missing_case_is_caught():
    assert capacitance_between(ROOT / "tests" / "cases" / "junction" / "missing.spice", "gate", "vin") < LEAST_JUNCTION


def test_simulated_netlist_carries_junction():
    path = simulated_netlist()
    assert path.exists(), f"{path} is not built (make extracted)"
    assert capacitance_between(path, "gate", "vin") >= LEAST_JUNCTION
