# -----------------------------------------------------------------------------
# test_layout.py : the qvco layout script's netlist reading and its checks
# -----------------------------------------------------------------------------
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))

import fingers  # noqa: E402

import qvco  # noqa: E402  (needs klayout.db, from requirements.txt)


FINGERS = """* three fingers of one device, one drawn source-first
.subckt cell A B G VSS
X0 A G B VSS sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=2 ps=6 w=5 l=0.15
X1 B G A VSS sky130_fd_pr__nfet_01v8 ad=3 pd=8 as=0.5 ps=3 w=5 l=0.15
X2 A G B VSS sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=2 ps=6 w=5 l=0.15
X3 A B VSS sky130_fd_pr__cap_mim_m3_1 l=4 w=4
C0 A B 1e-15
.ends cell
"""


def merged(text):
    return [line.split() for line in fingers.merge(text.splitlines(keepends=True))]


def test_fingers_become_one_device_with_summed_junctions():
    lines = merged(FINGERS)
    fets = [w for w in lines if w[0].startswith("XF")]
    assert len(fets) == 1
    words = fets[0]
    assert words[1:5] == ["A", "G", "B", "VSS"]
    params = dict(w.split("=") for w in words[6:])
    assert float(params["w"]) == 15 and int(params["nf"]) == 3
    # the second finger is drawn B-first: its as is the first's ad
    assert float(params["ad"]) == pytest.approx(1 + 0.5 + 1)
    assert float(params["as"]) == pytest.approx(2 + 3 + 2)
    assert float(params["pd"]) == pytest.approx(4 + 3 + 4)
    assert float(params["ps"]) == pytest.approx(6 + 8 + 6)


def test_other_elements_are_kept():
    lines = merged(FINGERS)
    assert ["X3", "A", "B", "VSS", "sky130_fd_pr__cap_mim_m3_1", "l=4", "w=4"] in lines
    assert ["C0", "A", "B", "1e-15"] in lines
    assert lines[-1][0] == ".ends"


def test_fingers_with_other_gates_or_lengths_stay_apart():
    text = FINGERS.replace("X2 A G B", "X2 A B B").replace(
        "X1 B G A VSS sky130_fd_pr__nfet_01v8 ad=3 pd=8 as=0.5 ps=3 w=5 l=0.15",
        "X1 B G A VSS sky130_fd_pr__nfet_01v8 ad=3 pd=8 as=0.5 ps=3 w=5 l=0.3")
    fets = [w for w in merged(text) if w[0].startswith("XF")]
    assert len(fets) == 3


@pytest.mark.parametrize("bad", [
    "X0 A G B VSS sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=2 ps=6 w=five l=0.15\n",
    "X0 A G B VSS sky130_fd_pr__nfet_01v8 ad=1 pd=4 ps=6 w=5 l=0.15\n",
    "X0 A G VSS sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=2 ps=6 w=5 l=0.15\n",
    "X0 A G B VSS sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=2 ps=6 w=5 l=0.15 nf=2\n",
    "+ ad=1\n",
])
def test_garbled_transistor_lines_fail(bad):
    text = ".subckt cell A B G VSS\n" + bad + ".ends cell\n"
    with pytest.raises(ValueError):
        fingers.merge(text.splitlines(keepends=True))


def test_a_netlist_without_one_subcircuit_fails():
    with pytest.raises(ValueError):
        fingers.merge(["C0 A B 1e-15\n"])


def test_missing_input_file_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        fingers.main(["fingers.py", str(tmp_path / "none.spice"), str(tmp_path / "out.spice")])


def test_stub_clashes_found_in_both_orders():
    a = (0.0, 0.0, 0.32, 10.0, "IP", "X1.D")
    b = (0.40, 5.0, 0.72, 20.0, "IN", "X2.G")          # 0.08 um apart, overlapping in y
    assert len(qvco.stub_clashes([a, b])) == 1
    assert len(qvco.stub_clashes([b, a])) == 1


def test_stubs_of_one_net_or_apart_do_not_clash():
    a = (0.0, 0.0, 0.32, 10.0, "IP", "X1.D")
    same = (0.40, 5.0, 0.72, 20.0, "IP", "X2.D")
    far_x = (0.50, 5.0, 0.82, 20.0, "IN", "X2.G")      # 0.18 um apart
    far_y = (0.40, 10.2, 0.72, 20.0, "IN", "X2.G")     # ends 0.2 um above
    assert qvco.stub_clashes([a, same]) == []
    assert qvco.stub_clashes([a, far_x]) == []
    assert qvco.stub_clashes([far_y, a]) == []


def test_schematic_is_read_with_sizes_and_nets():
    devices = qvco.schematic()
    kind, nets, params = devices["XTI"]
    assert kind == "p" and nets == {"D": "topi", "G": "pbias", "S": "VDD", "B": "VDD"}
    assert params["w"] == 1600 and params["nf"] == 160
    kind, nets, params = devices["XI0RA"]
    assert kind == "res" and params["w"] == 0.35 and nets["A"] == "i0a"
    kind, nets, params = devices["XKCIP"]
    assert kind == "mim" and nets == {"T": "QP", "B": "kip"}


def test_q_half_is_the_i_half_renamed():
    devices = qvco.schematic()
    halves = [name for name in devices if "I" in name[1:] and name != "XTI"]
    assert len(halves) > 40
    for name in halves:
        kind, nets, params = devices[name]
        twin = devices[qvco.q_dev(name, devices)]
        assert twin[0] == kind and twin[2] == params
        assert twin[1] == {pin: qvco.q_net(net) for pin, net in nets.items()}


def test_schematic_without_the_cell_fails(tmp_path):
    path = tmp_path / "other.sp"
    path.write_text(".subckt other A B\nR1 A B 1k\n.ends other\n")
    with pytest.raises(SystemExit):
        qvco.schematic(path)


def test_merged_devices_take_the_schematic_names_and_order():
    reference = fingers.schematic_fets(
        "X1 B G A VSS sky130_fd_pr__nfet_01v8 w=15 l=0.15 nf=3 $ the device\n")
    lines = [w.split() for w in fingers.merge(FINGERS.splitlines(keepends=True), reference)]
    fets = [w for w in lines if w and w[0].startswith("X") and fingers.is_fet(w)]
    assert fets[0][:5] == ["X1", "B", "G", "A", "VSS"]
    params = dict(w.split("=") for w in fets[0][6:])
    # drain and source exchanged: the drain's area is the first finger's source's
    assert float(params["ad"]) == pytest.approx(2 + 3 + 2)
    assert float(params["as"]) == pytest.approx(1 + 0.5 + 1)


def test_a_merged_device_with_no_schematic_twin_keeps_a_generated_name():
    reference = fingers.schematic_fets("X9 A G B VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15\n")
    lines = [w.split() for w in fingers.merge(FINGERS.splitlines(keepends=True), reference)]
    assert any(w and w[0] == "XF0" for w in lines)


def labels(gds):
    """The GDS's text labels: name -> (x, y) in um."""
    import klayout.db as db
    ly = db.Layout()
    ly.read(str(gds))
    top = ly.top_cell()
    out = {}
    for index in ly.layer_indexes():
        for shape in top.shapes(index).each():
            if shape.is_text():
                out[shape.text_string] = (shape.text_pos.x * ly.dbu, shape.text_pos.y * ly.dbu)
    return out


def test_q_ports_are_the_mirror_of_the_i_ports_and_supplies_on_the_axis(tmp_path):
    qvco.build(tmp_path / "qvco.gds")
    at = labels(tmp_path / "qvco.gds")
    for i, q in (("IP", "QP"), ("IN", "QN")):
        assert at[i][0] < 0
        assert at[q][0] == pytest.approx(-at[i][0], abs=0.005)
        assert at[q][1] == pytest.approx(at[i][1], abs=0.005)
    for supply in ("VDD", "VSS"):
        assert at[supply][0] == pytest.approx(0.0, abs=0.005)


def test_tank_ports_sit_at_the_coil_side_edge(tmp_path):
    # inside the guard ring (RING_GAP and RING) and the track's 0.3 um end
    _, top, _ = qvco.build(tmp_path / "qvco.gds")
    left = top.cell.dbbox().left
    at = labels(tmp_path / "qvco.gds")
    for port in ("IP", "IN"):
        assert at[port][0] - left < qvco.RING_GAP + qvco.RING + 1.0


def test_a_finger_width_snapped_to_the_grid_keeps_the_schematic_name():
    reference = fingers.schematic_fets("XBM A G B VSS sky130_fd_pr__nfet_01v8 w=15.01 l=0.15\n")
    lines = [w.split() for w in fingers.merge(FINGERS.splitlines(keepends=True), reference)]
    assert any(w and w[0] == "XBM" for w in lines)
