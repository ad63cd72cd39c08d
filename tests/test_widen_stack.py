import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import widen_stack  # noqa: E402


SIZES = ' nf=1 mult=1 ad="\'int((nf+1)/2) * W/nf * 0.29\'" model=nfet_01v8 spiceprefix=X}\n'
SCHEMATIC = (
    "C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=M5 L=0.15 W=0.42" + SIZES
    + "C {sky130_fd_pr/nfet_01v8.sym} 1000 0 0 0 {name=MR1 L=1 W=0.42" + SIZES
    + "C {lab_pin.sym} 1020 30 0 0 {name=l26 lab=RS}\n"
    + "C {sky130_fd_pr/nfet_01v8.sym} 1000 200 0 0 {name=MR2 L=3.5 W=0.42" + SIZES
)
LAYOUT = """# bitcell
set pass_w 0.42
set pass_l 0.15
set access_w 0.42
set access_l 1
set driver_w 0.42
set driver_l 3.5
    mos nfet_01v8 $driver_w $driver_l $driver_x $driver_y
"""


def tree(tmp_path, schematic=SCHEMATIC, layout=LAYOUT):
    (tmp_path / "xschem").mkdir()
    (tmp_path / "layout").mkdir()
    (tmp_path / "xschem" / "bitcell.sch").write_text(schematic)
    (tmp_path / "layout" / "bitcell.tcl").write_text(layout)
    return tmp_path


# schematic

def test_read_stack_widths_scale_and_nothing_else():
    lines = widen_stack.widen(SCHEMATIC, 4).splitlines()
    assert "{name=MR1 L=1 W=1.68 " in lines[1]
    assert "{name=MR2 L=3.5 W=1.68 " in lines[3]
    assert lines[0] == SCHEMATIC.splitlines()[0]
    assert lines[2] == SCHEMATIC.splitlines()[2]


def test_schematic_without_the_driver_fails():
    with pytest.raises(ValueError):
        widen_stack.widen(SCHEMATIC.replace("name=MR2", "name=M6"), 4)


# layout

def test_layout_widths_scale_and_nothing_else():
    lines = widen_stack.widen_layout(LAYOUT, 4).splitlines()
    assert lines[3] == "set access_w 1.68"
    assert lines[5] == "set driver_w 1.68"
    unchanged = [0, 1, 2, 4, 6, 7]
    assert [lines[index] for index in unchanged] == [LAYOUT.splitlines()[index] for index in unchanged]
    assert widen_stack.widen_layout(LAYOUT, 0.5).splitlines()[5] == "set driver_w 0.21"


@pytest.mark.parametrize("layout", [
    LAYOUT.replace("set driver_w 0.42\n", ""),
    LAYOUT.replace("set access_w 0.42", "set access_w [expr {2 * 0.21}]"),
    LAYOUT + "set access_w 0.5\n",
    "",
])
def test_layout_without_exactly_one_width_line_fails(layout):
    with pytest.raises(ValueError):
        widen_stack.widen_layout(layout, 4)


# copy of the tree

def test_tree_gets_both_views(tmp_path):
    widen_stack.widen_tree(tree(tmp_path), 4)
    assert "name=MR2 L=3.5 W=1.68 " in (tmp_path / "xschem" / "bitcell.sch").read_text()
    assert "set driver_w 1.68\n" in (tmp_path / "layout" / "bitcell.tcl").read_text()


def test_tree_without_the_layout_lines_fails_and_keeps_the_schematic(tmp_path):
    with pytest.raises(ValueError):
        widen_stack.widen_tree(tree(tmp_path, layout="# bitcell\n"), 4)
    assert (tmp_path / "xschem" / "bitcell.sch").read_text() == SCHEMATIC


def test_tree_without_the_layout_fails(tmp_path):
    tree(tmp_path)
    (tmp_path / "layout" / "bitcell.tcl").unlink()
    with pytest.raises(FileNotFoundError):
        widen_stack.widen_tree(tmp_path, 4)
