import re
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import gen_benches  # noqa: E402
from test_bench_measures import run_ngspice  # noqa: E402
from test_leakage_measures import TOY_DEVICES  # noqa: E402

VCC, VBOOST = 1.35, 1.5
WINDOW_NS = 10.0


# macro with its supply groups apart

TOY_MACRO = """* toy macro
.subckt subdra A Q VCC VBOOST VSS
xcontrol A REN VCC VSS control
* a comment line
xcol0 REN SO0 VCC
+ VBOOST VSS column
Cren REN VSS 17f
xio0 SO0 REN Q VCC VSS bit_io
.ends subdra
"""


def test_metered_macro_gives_each_group_its_rails():
    lines, pins = gen_benches.metered_macro(TOY_MACRO)
    text = "\n".join(lines).replace("\n+", "")
    assert pins == [("vcc", "control"), ("vcc", "columns"), ("vboost", "columns"), ("vcc", "slices")]
    assert text.splitlines()[0] == ".subckt subdra_metered A Q vcc_control vcc_columns vboost_columns vcc_slices VSS"
    assert "xcontrol A REN vcc_control VSS control" in text
    assert "xcol0 REN SO0 vcc_columns vboost_columns VSS column" in text
    assert "xio0 SO0 REN Q vcc_slices VSS bit_io" in text
    assert "Cren REN VSS 17f" in text
    assert "comment" not in text
    assert text.splitlines()[-1] == ".ends subdra_metered"


def test_metered_macro_refuses_an_instance_outside_the_groups():
    with pytest.raises(ValueError):
        gen_benches.metered_macro(TOY_MACRO.replace("xio0", "xkeeper0"))


def test_metered_macro_refuses_a_device_on_a_rail():
    with pytest.raises(ValueError):
        gen_benches.metered_macro(TOY_MACRO.replace("Cren REN VSS", "Cren VCC VSS"))


def test_metered_macro_refuses_a_missing_or_open_macro():
    with pytest.raises(ValueError):
        gen_benches.metered_macro(TOY_MACRO.replace(".subckt subdra", ".subckt other"))
    with pytest.raises(ValueError):
        gen_benches.metered_macro(TOY_MACRO.replace(".ends subdra", ""))


def test_the_macro_is_metered_whole():
    lines, pins = gen_benches.metered_macro(gen_benches.MACRO_FILE.read_text())
    text = "\n".join(lines).replace("\n+", "")
    assert len(re.findall(r"^xcol\d+ ", text, re.MULTILINE)) == gen_benches.BITS
    assert len(re.findall(r"^xio\d+ ", text, re.MULTILINE)) == gen_benches.BITS
    assert not re.search(r"\b(VCC|VBOOST)\b", text, re.IGNORECASE)
    assert len(pins) == 10
    assert ("vboost", "well") in pins


# split of the energy, on a stand-in with a sink on every metered group

# Each group draws a current (uA) from its rail from 20 ns on; the two moved currents
# are carried by kit-named PMOS into sinks, each inside the group that it leaves.
GROUP_UA = {("vcc", "control"): 110, ("vcc", "rowdec"): 70, ("vcc", "rail"): 5, ("vboost", "rail"): 90,
            ("vcc", "well"): 3, ("vboost", "well"): 45,
            ("vcc", "slices"): 130, ("vboost", "slices"): 60, ("vcc", "columns"): 300,
            ("vboost", "columns"): 250, ("vcc", "loads"): 15}
MOVED_UA = {"vcs_vcc": 40, "ren": 25}
MOVED_FROM = {"vcs_vcc": ("vcc", "columns"), "ren": ("vcc", "control")}


def step(current_ua):
    return f"pwl(0 0 20n 0 20.001n {current_ua}u)"


def toy_split(extra=(), reversed_current=None):
    lines = ["Vvcc vcc_src 0 1.35", "Rvcc vcc_src vcc 1", "Vvboost vboost_src 0 1.5", "Rvboost vboost_src vboost 1"]
    lines += TOY_DEVICES
    for (rail, group), current in GROUP_UA.items():
        node = gen_benches.rail_pin(rail, group)
        lines.append(f"{gen_benches.meter_name(rail, group)} {rail} {node} 0")
        lines.append(f"I{node} {node} 0 {step(current)}")
    moved = []
    for name, current in MOVED_UA.items():
        rail, group = MOVED_FROM[name]
        node = gen_benches.rail_pin(rail, group)
        if name == reversed_current:
            # a supply above the rail pushes the current back through the PMOS
            lines += [f"xm{name} {name}_fed 0 {node} {node} sky130_fd_pr__pfet_01v8 w=100u l=1u",
                      f"V{name}_above {name}_top 0 {VBOOST + 0.3}",
                      f"I{name}_push {name}_top {name}_fed {step(current)}"]
        else:
            lines += [f"xm{name} {name}_fed 0 {node} {node} sky130_fd_pr__pfet_01v8 w=100u l=1u",
                      f"I{name}_fed {name}_fed 0 {step(current)}"]
        source = "vcc_src" if rail == "vcc" else "vboost_src"
        moved.append((name, source, [(f"xm{name}", "sky130_fd_pr__pfet_01v8", node, f"{name}_fed")]))
    return lines + list(extra), moved


def run_split(tmp_path, netlist, moved, start=25, end=35):
    probes = [gen_benches.device_probe(path, model) for _, _, devices in moved for path, model, _, _ in devices]
    saves = [".save all"] + [f".save {probe}" for probe in probes]
    control = gen_benches.energy_lines("window", start, end)
    control += gen_benches.split_lines("window", start, end, list(GROUP_UA), moved)
    return run_ngspice(tmp_path, netlist + saves, control)


def energy_pj(current_ua, volts):
    return current_ua * 1e-6 * volts * WINDOW_NS * 1e-9 * 1e12


def test_split_known_answer(tmp_path):
    netlist, moved = toy_split()
    figures = run_split(tmp_path, netlist, moved)
    expected = {
        "cell_supplies": energy_pj(GROUP_UA["vboost", "columns"], VBOOST) + energy_pj(MOVED_UA["vcs_vcc"], VCC),
        "wordline_rail": energy_pj(GROUP_UA["vcc", "rail"], VCC) + energy_pj(GROUP_UA["vboost", "rail"], VBOOST),
        "well_selector": energy_pj(GROUP_UA["vcc", "well"], VCC) + energy_pj(GROUP_UA["vboost", "well"], VBOOST),
        "sense_bitlines": energy_pj(GROUP_UA["vcc", "columns"], VCC),
        "control": energy_pj(GROUP_UA["vcc", "control"], VCC),
        "ren_driver": energy_pj(MOVED_UA["ren"], VCC),
        "row_decoder": energy_pj(GROUP_UA["vcc", "rowdec"], VCC),
        "bit_slices": energy_pj(GROUP_UA["vcc", "slices"], VCC) + energy_pj(GROUP_UA["vboost", "slices"], VBOOST),
        "output_loads": energy_pj(GROUP_UA["vcc", "loads"], VCC),
    }
    for part, value in expected.items():
        assert figures[f"window_{part}_pj"] == pytest.approx(value, rel=0.01), part
    vboost_ua = sum(current for (rail, _), current in GROUP_UA.items() if rail == "vboost")
    assert figures["window_vboost_pj"] == pytest.approx(energy_pj(vboost_ua, VBOOST), rel=0.01)
    assert figures["window_split_sum_pj"] == pytest.approx(figures["window_pj"], rel=1e-3)
    assert abs(figures["window_split_gap_pj"]) < gen_benches.SPLIT_TOLERANCE_PJ
    assert figures["window_split_tolerance_pj"] == gen_benches.SPLIT_TOLERANCE_PJ


def test_a_current_fed_back_counts_against_its_part(tmp_path):
    netlist, moved = toy_split(reversed_current="ren")
    figures = run_split(tmp_path, netlist, moved)
    assert figures["window_ren_driver_pj"] == pytest.approx(-energy_pj(MOVED_UA["ren"], VCC), rel=0.05)
    assert figures["window_control_pj"] == pytest.approx(energy_pj(GROUP_UA["vcc", "control"], VCC), rel=0.05)


def test_an_unmetered_load_voids_the_split(tmp_path):
    netlist, moved = toy_split(extra=["Iunmetered vcc 0 100u"])
    figures = run_split(tmp_path, netlist, moved)
    assert figures["window_split_gap_pj"] == pytest.approx(energy_pj(100, VCC), rel=0.01)
    assert figures["window_control_pj"] == "split_gap_too_large"
    assert figures["window_vcc_pj"] == "split_gap_too_large"


def test_a_window_beyond_the_run_voids_the_split(tmp_path):
    netlist, moved = toy_split()
    figures = run_split(tmp_path, netlist, moved, start=35, end=45)
    assert figures["window_cell_supplies_pj"] == "window_beyond_run"
    assert figures["window_split_gap_pj"] == "window_beyond_run"


def test_a_window_before_the_step_reads_nothing(tmp_path):
    netlist, moved = toy_split()
    figures = run_split(tmp_path, netlist, moved, start=5, end=15)
    assert abs(figures["window_cell_supplies_pj"]) < 0.01 * energy_pj(GROUP_UA["vboost", "columns"], VBOOST)
    assert abs(figures["window_ren_driver_pj"]) < 0.01 * energy_pj(MOVED_UA["ren"], VCC)


def test_split_needs_every_group_and_moved_current():
    pins = [pin for pin in GROUP_UA if pin != ("vcc", "rowdec")]
    with pytest.raises(ValueError):
        gen_benches.split_lines("window", 25, 35, pins)
    _, moved = toy_split()
    with pytest.raises(ValueError):
        gen_benches.split_lines("window", 25, 35, list(GROUP_UA), moved[1:])
    with pytest.raises(ValueError):
        gen_benches.split_lines("window", 35, 25, list(GROUP_UA))


# WE toggled in a low phase

def test_we_pulse_lands_after_the_launch():
    cycles = [gen_benches.write(2, 1), gen_benches.Cycle(1, 0, 0, 0, we_toggle=((3.0, 5.0),))]
    points = gen_benches.toggle_points(gen_benches.pwl_points([1, 0], 0.0, False), cycles)
    launch = gen_benches.edge_time(1) - gen_benches.PERIOD / 2
    assert points == [(0.0, 1), (launch, 0), (launch + 3.0, 1), (launch + 5.0, 0)]


def test_we_pulse_must_stay_in_its_low_phase():
    late = [gen_benches.write(2, 1), gen_benches.Cycle(1, 0, 0, 0, we_toggle=((3.0, 7.0),))]
    with pytest.raises(ValueError):
        gen_benches.toggle_points([(0.0, 1)], late)
    backwards = [gen_benches.write(2, 1), gen_benches.Cycle(1, 0, 0, 0, we_toggle=((5.0, 3.0),))]
    with pytest.raises(ValueError):
        gen_benches.toggle_points([(0.0, 1)], backwards)
    first = [gen_benches.Cycle(1, 0, 0, 0, we_toggle=((3.0, 5.0),))]
    with pytest.raises(ValueError):
        gen_benches.toggle_points([(0.0, 0)], first)


def test_energy_deck_toggles_we_once_before_its_last_read():
    text = gen_benches.energy_deck()
    we = re.search(r"^Vwe .*?(?=^R)", text, re.MULTILINE | re.DOTALL).group(0)
    launch = gen_benches.edge_time(12) - gen_benches.PERIOD / 2
    start, end = gen_benches.WE_TOGGLE_NS
    assert f"{launch + start:g}n '0*vdd' {launch + start + gen_benches.EDGE:g}n '1*vdd'" in we.replace("\n+", "")
    assert f"{launch + end:g}n '1*vdd' {launch + end + gen_benches.EDGE:g}n '0*vdd'" in we.replace("\n+", "")
    assert "echo \"read_we_toggle_pj = $&read_we_toggle_pj\"" in text
