"""Connectivity of the top level against the leaf cells' ports"""

import collections
import pathlib
import re

import pytest

SPICE = pathlib.Path(__file__).resolve().parent.parent / "spice"
LEAVES = ["vq_bias", "vq_fold", "vq_pump", "vq_lpf", "vq_pfd", "vq_ring", "vq_cml2cmos", "vq_div23"]


def logical_lines(text):
    """Join continuation lines and drop comments."""
    lines = []
    for line in text.splitlines():
        line = line.split("$")[0].rstrip()
        if not line or line.lstrip().startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.strip())
    return lines


def subcircuits(path):
    """{name: (ports, instances)} of every .subckt in a file; params are dropped."""
    found, current = {}, None
    for line in logical_lines(path.read_text()):
        words = [word for word in line.split() if "=" not in word]
        if words[0].lower() == ".subckt":
            current = words[1]
            found[current] = (words[2:], [])
        elif words[0].lower() == ".ends":
            current = None
        elif current and words[0][0] in "xX":
            found[current][1].append((words[0], words[1:-1], words[-1]))
    return found


@pytest.fixture(scope="module")
def cells():
    known = {}
    for path in sorted(SPICE.glob("*.sp")):
        known.update(subcircuits(path))
    return known


def test_every_leaf_is_defined_once_in_its_own_file(cells):
    for leaf in LEAVES:
        defined = subcircuits(SPICE / f"{leaf}.sp")
        assert list(defined) == [leaf], f"{leaf}.sp defines {list(defined)}"


@pytest.mark.parametrize("level", ["vq_pll", "vq_divchain"])
def test_instances_match_their_ports(cells, level):
    for name, nets, master in cells[level][1]:
        assert master in cells, f"{level}.{name} uses unknown {master}"
        assert len(nets) == len(cells[master][0]), f"{level}.{name}: {len(nets)} nets for {master}'s {len(cells[master][0])} ports"


def test_every_pin_and_bias_output_reaches_a_leaf(cells):
    ports, instances = cells["vq_pll"]
    fanout = collections.Counter(net for _, nets, _ in instances for net in nets)
    loads = {nets[-1] for name, nets, _ in instances if name.lower().startswith("xdummy")}
    for port in ports:
        assert fanout[port] >= 1, f"vq_pll pin {port} reaches no block"
    for net, count in fanout.items():
        if net not in ports and net not in loads:
            assert count >= 2, f"internal net {net} of vq_pll has one block pin only"


def pins_of(cells, level, master, port):
    """Nets on the given port of every instance of master in level."""
    index = cells[master][0].index(port)
    return [nets[index] for _, nets, used in cells[level][1] if used == master]


def test_bias_feeds_its_consumers(cells):
    def net(master, port):
        return pins_of(cells, "vq_pll", master, port)

    assert net("vq_bias", "iref_pump") == net("vq_fold", "iref")
    assert net("vq_fold", "icp_ctl") == net("vq_pump", "icp_ctl")
    assert net("vq_bias", "iref_ring") == net("vq_ring", "iref")
    assert set(net("vq_cml2cmos", "en")) == set(net("vq_ring", "en"))
    for reference in ["vlo", "vref", "vhi"]:
        assert net("vq_bias", reference) == net("vq_pump", reference)
    assert net("vq_bias", "vref") == net("vq_fold", "vref")
    for bit in ["t0", "t1", "t2"]:
        assert net("vq_fold", bit) == [bit]
    control = net("vq_pump", "vctrl")
    assert control == net("vq_lpf", "vctrl") == net("vq_ring", "vctrl") == net("vq_fold", "vctrl")


def test_every_ring_node_drives_two_buffer_inputs(cells):
    ring = pins_of(cells, "vq_pll", "vq_ring", "o1p")
    outputs = [port for port in cells["vq_ring"][0] if re.fullmatch(r"o\dp|o\dn", port)]
    nets = [pins_of(cells, "vq_pll", "vq_ring", port)[0] for port in outputs]
    inputs = collections.Counter(pins_of(cells, "vq_pll", "vq_cml2cmos", "inp") + pins_of(cells, "vq_pll", "vq_cml2cmos", "inn"))
    assert ring and len(nets) == 8
    for node in nets:
        assert inputs[node] == 2, f"ring node {node} drives {inputs[node]} buffer inputs"


def test_quadrature_outputs_take_the_planned_taps(cells):
    buffers = {nets[-1]: (nets[3], nets[4]) for _, nets, master in cells["vq_pll"][1] if master == "vq_cml2cmos"}
    assert buffers["ck0"] == ("o1p", "o1n")
    assert buffers["ck180"] == ("o1n", "o1p")
    assert buffers["ck90"] == ("o3p", "o3n")
    assert buffers["ck270"] == ("o3n", "o3p")
    assert buffers["ckd"] == ("o2p", "o2n")


def test_no_multiplier_on_project_subcircuits():
    for path in sorted(SPICE.glob("**/*.sp")):
        for line in logical_lines(path.read_text()):
            if line[0] in "xX":
                assert not re.search(r"\bm\s*=", line, re.I), f"{path.name}: m= on {line.split()[0]}"


def test_pins_in_the_agreed_order(cells):
    assert cells["vq_pll"][0] == ["vdd", "vss", "ref", "b0", "b1", "b2", "b3", "b4", "p0", "p1", "p2", "t0", "t1", "t2",
                                  "pump_en", "ring_en", "bias_en", "div_rst_n", "vc_lo", "vc_mid", "vc_hi", "fb",
                                  "ck0", "ck90", "ck180", "ck270"]
    assert cells["vq_fold"][0] == ["vdd", "vss", "vctrl", "vref", "iref", "t0", "t1", "t2", "icp_ctl"]
    behavioural = subcircuits(SPICE / "behav" / "vq_fold_behav.sp")
    assert behavioural["vq_fold_behav"][0] == cells["vq_fold"][0]
