"""Study topology netlists and their wiring."""

import re
import shutil
import subprocess
from collections import Counter
from pathlib import Path

import pytest

from avstore import rules as kit_rules
from avstore.char import corners
from avstore.char.deck import header, spiceinit
from avstore.study import wiring

ROOT = Path(__file__).resolve().parents[1]
TOPOLOGIES = ROOT / "study" / "topologies"
EXTRACTED = ROOT / "build" / "extracted"
NAMES = list(wiring.CELLS)
CORNERS = ["typ_1p20V_25C", "slow_1p08V_125C"]
SUPPLIES = {"VDD", "VSS"}
AGREEMENT = 0.001

# hand counts at the library sizing, in um of terminal width:
# tgms m1 is TG1 0.42 + 0.42, the M2 gates 0.42 + 0.64 and TG2 0.30 + 0.30;
# ipp sn is PRE 0.64, ECLK 0.84, the SNB gates 0.30 + 0.42, KSN 0.15 + 0.15,
# the CK1B gates 0.30 + 0.42 and the SET gate 0.64
HAND_COUNTS = {("tgms", "m1"): 2.50, ("ipp", "sn"): 3.86}

# branches of the .if in each file
BRANCHES = {"tgms": [{}, {"tgms_input": 0}], "ipp": [{}]}

# own readers of the netlist text, apart from avstore.study.wiring
PARAMETER = re.compile(r"^\.param (\w+) = (\S+)$", re.MULTILINE)
DEVICE = re.compile(r"^X\w+ (\S+) (\S+) (\S+) \S+ sg13_lv_[np]mos w=\{(\w+) \* 1u\} l=0\.13u ng=1 m=1 pre_layout=0$")
WIRE = re.compile(r"^Cw_\w+ (\S+) (\S+) \{(\w+) \* (?:\(([\w +]+)\)|(\w+)) \* 1f\}$")

# transient: clock edges and data edges in ns, 30 ps ramps, Q loaded by 4 fF
EDGE = 0.03
CLOCK = [(1, 1), (2, 0), (3, 1), (4, 0), (5, 1), (6, 0)]
DATA = [(1.4, 1), (3.4, 0), (5.4, 1)]
STOP = 7
LOAD = "4f"
# check times in ns and the D captured by then; a falling-edge or transparent circuit fails at 2.9, 4.9 and 6.9
CHECKS = [(1.9, 0), (2.9, 0), (3.9, 1), (4.9, 1), (5.9, 0), (6.9, 0)]
CAPTURES = {"one": 3, "zero": 5}
LEVEL_SHARE = 0.1
INSTANCES = {"tgms": "tgms", "ipp": "ipp", "cell_tgms": "DFF_TGMS_1", "cell_ipp": "DFF_IPP_1"}

# second run: TGMS without I1 and IPP without wiring, set by alterparam and reset
RUNS = [{}, {"tgms_input": 0, "ipp_wiring": 0}]
WIRING_EFFECT = 0.1

# The wiring is calibrated on the cell's total capacitance, which counts a coupling capacitor
# once although it loads both of its nets, so the topologies run up to about 20 % faster
# than the extracted cells. The bound only catches a lost or doubled wiring.
DELAY_SHARE = 0.3
GMIN_NOTES = {"Note: Starting dynamic gmin stepping", "Note: Dynamic gmin stepping completed"}


def topology(name):
    return TOPOLOGIES / f"{name}.cir"


def extracted(name):
    path = EXTRACTED / f"{wiring.CELLS[name]}.spice"
    if not path.is_file():
        pytest.fail(f"{path} not found; run `make extract`")
    return path


def active_lines(path, choice):
    """Lines of the file outside .if blocks or on the branch that choice selects."""
    values = {name: float(value) for name, value in PARAMETER.findall(path.read_text())}
    values.update(choice)
    kept = []
    state = None
    for line in path.read_text().splitlines():
        text = line.strip()
        condition = re.fullmatch(r"\.if \((\w+) == (\S+)\)", text)
        if condition:
            state = values[condition[1]] == float(condition[2])
        elif text == ".else":
            state = not state
        elif text == ".endif":
            state = None
        elif state is None or state:
            kept.append(text)
    return kept, values


# calibration

@pytest.mark.parametrize("name", NAMES)
def test_committed_coefficient_matches_extracted_cell(name):
    committed = wiring.parameters(topology(name))[f"{name}_wiring"]
    computed = wiring.coefficient(topology(name), extracted(name))
    total = wiring.extracted_total(extracted(name))
    share = abs(committed - computed) / computed
    print(f"{name}: committed {committed:.5g} fF/um, from {wiring.CELLS[name]} ({total:.5f} fF) {computed:.6g} fF/um, "
          f"apart {share * 100:.4f} % (limit {AGREEMENT * 100:g} %)")
    assert share <= AGREEMENT


@pytest.mark.parametrize("name, choice", [(name, choice) for name in NAMES for choice in BRANCHES[name]],
                         ids=lambda value: value if isinstance(value, str) else ",".join(map(str, value.items())) or "default")
def test_wiring_expression_of_every_net_matches_its_devices(name, choice):
    lines, values = active_lines(topology(name), choice)
    attached = {}
    for text in lines:
        if text.startswith("X"):
            match = DEVICE.fullmatch(text)
            assert match, f"device line not understood: {text}"
            for net in match.group(1, 2, 3):
                if net not in SUPPLIES:
                    attached.setdefault(net, Counter())[match[4]] += 1

    wires = {}
    for text in lines:
        if text.startswith("Cw"):
            match = WIRE.fullmatch(text)
            assert match, f"wiring line not understood: {text}"
            assert match[2] == "VSS", f"wiring to {match[2]}, not VSS: {text}"
            assert match[3] == f"{name}_wiring", f"wiring coefficient {match[3]}: {text}"
            assert match[1] not in wires, f"second wiring capacitor on {match[1]}"
            terms = (match[4] or match[5]).split("+")
            wires[match[1]] = Counter(term.strip() for term in terms)

    coefficient = values[f"{name}_wiring"]
    for net in attached:
        devices_um = sum(values[width] * count for width, count in attached[net].items())
        wire_um = sum(values[width] * count for width, count in wires.get(net, Counter()).items())
        print(f"{name} {net}: devices {devices_um:.2f} um, wiring {coefficient * wire_um:.4f} fF "
              f"= {coefficient:.5g} x {wire_um:.2f} um")
    assert set(wires) == set(attached), f"nets with wiring {sorted(wires)}, nets with devices {sorted(attached)}"
    for net in attached:
        assert wires[net] == attached[net], f"{net}: wiring names {dict(wires[net])}, devices {dict(attached[net])}"


@pytest.mark.parametrize("name, net", list(HAND_COUNTS))
def test_width_sum_matches_hand_count(name, net):
    reader = wiring.net_widths(topology(name))[net]
    lines, values = active_lines(topology(name), {})
    wire = next(WIRE.fullmatch(text) for text in lines if text.startswith(f"Cw_{net} "))
    expression = sum(values[term.strip()] for term in (wire[4] or wire[5]).split("+"))
    print(f"{name} {net}: hand {HAND_COUNTS[name, net]:.2f} um, reader {reader:.2f} um, expression {expression:.2f} um")
    assert reader == pytest.approx(HAND_COUNTS[name, net], abs=1e-9)
    assert expression == pytest.approx(HAND_COUNTS[name, net], abs=1e-9)


def test_tgms_without_input_inverter_puts_the_master_gate_on_d():
    widths = wiring.net_widths(topology("tgms"), {"tgms_input": 0})
    print(f"tgms without I1: D {widths['D']:.2f} um (expected 0.84), nets {sorted(widths)}")
    assert widths["D"] == pytest.approx(0.84, abs=1e-9)
    assert "dn" not in widths


# failures

@pytest.mark.parametrize("old, new", [
    ("XMN_M2 m2 m1 VSS VSS", "XMN_M2 m2 m1 VSS"),
    ("w={tgms_wn_m2 * 1u}", "w=0.42u"),
    ("w={tgms_wn_m2 * 1u}", "w={tgms_wn_m9 * 1u}"),
    ("XMN_M2 m2 m1 VSS VSS sg13_lv_nmos", "MN_M2 m2 m1 VSS VSS sg13_lv_nmos"),
])
def test_garbled_device_line_fails(tmp_path, old, new):
    text = topology("tgms").read_text()
    assert old in text
    garbled = tmp_path / "tgms.cir"
    garbled.write_text(text.replace(old, new, 1))
    with pytest.raises(wiring.WiringError) as error:
        wiring.net_widths(garbled)
    print(f"{new!r}: {error.value}")
    assert f"{garbled}:" in str(error.value)


def test_garbled_device_line_on_inactive_branch_fails(tmp_path):
    text = topology("tgms").read_text()
    old = "XMN_TG1 D clkn m1 VSS"
    assert old in text
    garbled = tmp_path / "tgms.cir"
    garbled.write_text(text.replace(old, "XMN_TG1 D clkn m1", 1))
    with pytest.raises(wiring.WiringError, match="device line not understood") as error:
        wiring.net_widths(garbled)
    print(error.value)


def test_missing_extracted_netlist_fails(tmp_path):
    with pytest.raises(wiring.WiringError, match="not found") as error:
        wiring.coefficient(topology("tgms"), tmp_path / "DFF_TGMS_1.spice")
    print(error.value)


@pytest.mark.parametrize("line", ["Cw9 D VSS 1.9x-16", "Cw9 D VSS", "Cw9 D VSS abc"])
def test_unreadable_capacitor_fails(tmp_path, line):
    netlist = tmp_path / "DFF_TGMS_1.spice"
    netlist.write_text(f".subckt DFF_TGMS_1 CLK D Q VDD VSS\nCw0 CLK VSS 1e-16\n{line}\n.ends\n")
    with pytest.raises(wiring.WiringError, match="capacitor value not understood") as error:
        wiring.extracted_total(netlist)
    print(error.value)


def test_extracted_total_reads_suffixes(tmp_path):
    netlist = tmp_path / "cell.spice"
    netlist.write_text("* cell\nC1 a VSS 1.5f\nC2 a b 2e-16\nc3 b VSS 0.3p\nC4 VDD VSS 5f\n"
                       "X1 a b VSS VSS sg13_lv_nmos w=1u\n")
    total = wiring.extracted_total(netlist)
    print(f"1.5 fF + 0.2 fF on both of its nets + 300 fF, and no supply-to-supply 5 fF, read as {total:.4f} fF")
    assert total == pytest.approx(301.9, abs=1e-9)


# transients

def pwl(edges, vdd):
    points = ["0 0"]
    level = 0
    for time, value in edges:
        points += [f"{time:g}n {level * vdd:g}", f"{time + EDGE:g}n {value * vdd:g}"]
        level = value
    return "PWL(" + " ".join(points) + ")"


def deck(corner):
    netlists = [topology(name) for name in NAMES] + [extracted(name) for name in NAMES]
    lines = header("* study topologies beside the extracted cells", corner, netlists)
    lines += [f"Vdd VDD 0 {corner.vdd:g}", "Vss VSS 0 0",
              f"Vclk CLK 0 {pwl(CLOCK, corner.vdd)}", f"Vd D 0 {pwl(DATA, corner.vdd)}"]
    for key, subcircuit in INSTANCES.items():
        lines += [f"X{key} CLK D q_{key} VDD VSS {subcircuit}", f"Cload_{key} q_{key} 0 {LOAD}"]
    lines += [".control"]
    half = corner.vdd / 2
    for number, changes in enumerate(RUNS):
        if changes:
            lines += [f"alterparam {name} = {value}" for name, value in changes.items()] + ["reset"]
        lines += [f"tran 1p {STOP}n"]
        for key in INSTANCES:
            for index, (time, _) in enumerate(CHECKS):
                lines += [f"meas tran level_{key}_{number}_{index} find v(q_{key}) at={time}n"]
            for captured, edge in CAPTURES.items():
                start = f"{edge - 0.5}n"
                lines += [f"meas tran delay_{captured}_{key}_{number} trig v(clk) val={half:g} td={start} rise=1 "
                          f"targ v(q_{key}) val={half:g} td={start} cross=1"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


@pytest.fixture(scope="module")
def transients(tmp_path_factory):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    results = {}
    for name in CORNERS:
        corner = corners.get(name)
        folder = tmp_path_factory.mktemp(name)
        (folder / ".spiceinit").write_text(spiceinit())
        (folder / "topologies.sp").write_text(deck(corner))
        print(f"running {folder / 'topologies.sp'}", flush=True)
        result = subprocess.run(["ngspice", "-b", "topologies.sp"], cwd=folder, capture_output=True, text=True,
                                env=kit_rules.tool_env(), timeout=300)
        stderr = [line for line in result.stderr.splitlines() if line.strip() and line.strip() not in GMIN_NOTES]
        failures = re.findall(r"(?im)^.*(?:\berror\b|failed|timestep too small|aborted).*$", result.stdout)
        assert result.returncode == 0 and not stderr and not failures, \
            f"{name}: exit {result.returncode}, stderr {stderr[:3]}, failures {failures[:3]}"
        results[name] = (corner, {key: float(value) for key, value in
                                  re.findall(r"(?m)^(\w+)\s*=\s*(\S+)", result.stdout)})
    return results


def figure(measures, key):
    if key not in measures:
        pytest.fail(f"measure {key} missing from the ngspice output")
    return measures[key]


def check_levels(corner, measures, key, number, invert):
    vdd = corner.vdd
    wrong = []
    for index, (time, captured) in enumerate(CHECKS):
        expected = (1 - captured) if invert else captured
        level = figure(measures, f"level_{key}_{number}_{index}")
        print(f"{corner.name} {key} run {number}: Q at {time} ns {level:.4f} V, expected {expected * vdd:g} V "
              f"within {LEVEL_SHARE * vdd:.3f} V")
        if abs(level - expected * vdd) > LEVEL_SHARE * vdd:
            wrong.append(time)
    assert not wrong, f"{corner.name} {key}: Q wrong at {wrong} ns"


@pytest.mark.parametrize("key", list(INSTANCES))
@pytest.mark.parametrize("corner_name", CORNERS)
def test_captures_on_rising_clock_edge(transients, corner_name, key):
    corner, measures = transients[corner_name]
    check_levels(corner, measures, key, 0, invert=False)


@pytest.mark.parametrize("corner_name", CORNERS)
def test_tgms_without_input_inverter_captures_complement(transients, corner_name):
    corner, measures = transients[corner_name]
    check_levels(corner, measures, "tgms", 1, invert=True)


@pytest.mark.parametrize("corner_name", CORNERS)
def test_wiring_parameter_reaches_subcircuit(transients, corner_name):
    _, measures = transients[corner_name]
    for captured in CAPTURES:
        wired = figure(measures, f"delay_{captured}_ipp_0") * 1e12
        bare = figure(measures, f"delay_{captured}_ipp_1") * 1e12
        print(f"{corner_name} ipp capturing {captured}: CLK to Q {wired:.1f} ps with wiring, {bare:.1f} ps "
              f"without, at least {WIRING_EFFECT * 100:g} % apart expected")
        assert bare < wired * (1 - WIRING_EFFECT)


@pytest.mark.parametrize("name", NAMES)
@pytest.mark.parametrize("corner_name", CORNERS)
def test_clk_to_q_beside_extracted_cell(transients, corner_name, name):
    _, measures = transients[corner_name]
    shares = []
    for captured in CAPTURES:
        model = figure(measures, f"delay_{captured}_{name}_0") * 1e12
        cell = figure(measures, f"delay_{captured}_cell_{name}_0") * 1e12
        share = model / cell - 1
        shares.append(share)
        print(f"{corner_name} capturing {captured}: {name} {model:.1f} ps, {wiring.CELLS[name]} extracted "
              f"{cell:.1f} ps, {share * 100:+.1f} % (bound {DELAY_SHARE * 100:g} %)")
    assert all(abs(share) <= DELAY_SHARE for share in shares)
