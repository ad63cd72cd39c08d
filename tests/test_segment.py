import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import gen_benches  # noqa: E402

IMAGE = ROOT / "build" / "cosim" / "segment_top.vvp"
CLOCK = "Vclk clk 0 pulse(0 1.35 20n 0.2n 0.2n 5.8n 20n)"


def run_ngspice(tmp_path, netlist, control, stop):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    deck = tmp_path / "deck.sp"
    deck.write_text("\n".join(["* segment measurement check", *netlist, f".tran 0.5n {stop}n",
                               ".control", "set num_threads=1", "run", *control, ".endc", ".end", ""]))
    run = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, timeout=300,
                         cwd=tmp_path)
    figures = {}
    for line in run.stdout.splitlines():
        match = re.match(r"^(\w+) = (\S+)$", line.strip())
        if match:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                figures[match.group(1)] = match.group(2)
    return figures


def status(done_at=None, fail_at=None, fail_addr=0):
    """Self-test status nodes as sources: each rises 0.5 ns after the edge at the time given."""
    def level(node, at, high=True):
        if at is None or not high:
            return f"V{node} {node} 0 0"
        return f"V{node} {node} 0 pwl(0 0 {at + 0.5}n 0 {at + 0.7}n 1.35)"
    lines = ["Vvcc vcc 0 1.35", CLOCK, level("done", done_at), level("fail", fail_at)]
    lines += [level(f"fail_addr{bit}", fail_at, (fail_addr >> bit) & 1) for bit in range(4)]
    return lines


def test_pass_known_answer(tmp_path):
    figures = run_ngspice(tmp_path, status(done_at=100), gen_benches.segment_control(14, 110), 120)
    # edges at 20, 40, 60, 80 and 100 ns
    assert figures == {"passed": 1, "cycles": 5, "fail_addr": 0}


def test_fail_reports_its_address(tmp_path):
    figures = run_ngspice(tmp_path, status(done_at=100, fail_at=60, fail_addr=10),
                          gen_benches.segment_control(14, 110), 120)
    assert figures == {"passed": 0, "cycles": 5, "fail_addr": 10}


def test_no_done_is_no_pass(tmp_path):
    figures = run_ngspice(tmp_path, status(), gen_benches.segment_control(14, 110), 120)
    assert figures["passed"] == 0


def test_short_run_gives_no_figure(tmp_path):
    figures = run_ngspice(tmp_path, status(done_at=100), gen_benches.segment_control(14, 200), 120)
    assert figures == {name: "window_beyond_run" for name in ("passed", "cycles", "fail_addr")}


def verilog_ports(text):
    """(direction, name, width) of each port of the first module header in text."""
    header = re.search(r"module\s+\w+\s*\((.*?)\);", text, re.S).group(1)
    header = re.sub(r"//[^\n]*", "", header)
    ports, direction, width = [], None, 1
    for item in header.split(","):
        match = re.match(r"\s*(?:(input|output)\s+logic\s*(?:\[(\d+):0\])?)?\s*(\w+)\s*$", item)
        if match is None:
            raise ValueError(f"port {item.strip()!r} is not read")
        if match.group(1):
            direction, width = match.group(1), int(match.group(2) or 0) + 1
        ports.append((direction, match.group(3), width))
    return ports


def test_bridge_follows_the_wrapper_port_order():
    ports = verilog_ports((ROOT / "tb" / "segment_top.sv").read_text())
    assert [(name, width) for direction, name, width in ports if direction == "input"] == \
        [(name, width) for name, width, _ in gen_benches.SELF_TEST_INPUTS]
    assert [(name, width) for direction, name, width in ports if direction == "output"] == \
        [(name, width) for name, width, _ in gen_benches.SELF_TEST_OUTPUTS]


def test_garbled_port_list_is_refused():
    with pytest.raises(ValueError):
        verilog_ports("module broken (input logic clk, output logic [3:0] addr data);")


def test_bridges_have_explicit_delays_and_drive_through_the_source():
    text = gen_benches.segment_deck()
    models = dict(re.findall(r"^\.model (\w+) (\w+)", text, re.M))
    assert sorted(models.values()) == ["adc_bridge", "d_cosim", "dac_bridge"]
    for line in re.findall(r"^\.model .*$", text, re.M):
        kind = line.split()[2]
        needed = {"adc_bridge": ("rise_delay=", "fall_delay="), "dac_bridge": ("t_rise=", "t_fall="),
                  "d_cosim": ("delay=",)}[kind]
        assert all(word in line for word in needed), line
    for pin in ["ce", "we", "boost_off"] + [f"a{bit}" for bit in range(4)] + [f"d{bit}" for bit in range(16)]:
        assert re.search(rf"^R{pin} {pin}_drv {pin} {gen_benches.SOURCE_OHMS}$", text, re.M), pin
        assert not re.search(rf"^V\w* {pin} ", text, re.M), pin


def test_self_test_finds_a_stuck_output(tmp_path):
    """The compiled self-test against Q stuck at 0x5555: the first read of word 1 fails.

    The march's 40 operations end on the 44th edge after start, two edges for the start
    flops and two for the last read's launch and compare.
    """
    if not IMAGE.exists():
        pytest.fail(f"{IMAGE.relative_to(ROOT)} is missing; make netlists builds it")
    edges = 44
    end = gen_benches.edge_time(edges - 1) + 6
    stop = end + 4
    # ngspice lowercases the .model line, so a path with capitals would name no file.
    # The image is linked beside the deck and named relative to it.
    (tmp_path / "segment_top.vvp").symlink_to(IMAGE)
    circuit = [line.replace("$ROOT/build/cosim/", "") for line in gen_benches.segment_circuit(edges)]
    assert any('sim_args=["segment_top.vvp"]' in line for line in circuit)
    stuck = [f"Vq{bit} q{bit} 0 {1.35 if bit % 2 == 0 else 0}" for bit in range(16)]
    netlist = [".param vdd=1.35 boost=0.15", *circuit, *stuck]
    figures = run_ngspice(tmp_path, netlist, gen_benches.segment_control(gen_benches.START_HIGH[0], end), stop)
    assert figures["passed"] == 0
    assert figures["fail_addr"] == 1, figures
    assert figures["cycles"] == 44
