"""Extracted clock gate, bit and read driver checks."""

import ast
import math
import operator
import re
from pathlib import Path

import pytest

from exlatch.characterise import library, runs
from exlatch.characterise.corners import kit_root, model_lines, osdi_lines, read_corners
from exlatch.characterise.measure import MeasureError, integral, read_wrdata
from exlatch.characterise.ngspice import RunError, printed, run_text
from exlatch.liberty_tables import Liberty, LibertyError

ROOT = Path(__file__).resolve().parent.parent
EXTRACTED = ROOT / "build/extracted"
LIMITS = ROOT / "signoff/exlatch.limits.toml"
SCRATCH = ROOT / "build" / "tests" / "cells"
PS = 1e-12
NS = 1e-9
FF = 1e-15
GATE_LOAD = 0.0234e-12
TOLERANCE = 0.20

# take the physical constants from the PSP103 source
EPSILON_0 = 8.8541878176e-12
BOLTZMANN_OVER_CHARGE = 1.3806505e-23 / 1.6021918e-19

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15,
            "a": 1e-18}
OPERATIONS = {ast.Add: operator.add, ast.Sub: operator.sub, ast.Mult: operator.mul, ast.Div: operator.truediv}


def corner_named(name):
    return {corner.name: corner for corner in read_corners(LIMITS)}[name]


def extracted(cell):
    path = EXTRACTED / f"{cell}.spice"
    if not path.is_file():
        pytest.fail(f"no extracted netlist {path}; run make extract to write it")
    return path


def spice_number(text):
    match = re.fullmatch(r"([-+]?[\d.]+(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?\w*", text.lower())
    if not match:
        raise ValueError(f"{text} is not a SPICE number")
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


def simulate(text, folder):
    """Run one deck and return its time and saved columns, failing the test with the run folder on any fault."""
    try:
        run_text(text, folder, "deck")
        wave = read_wrdata(folder / "out.txt", str(folder))
    except (RunError, MeasureError) as error:
        pytest.fail(str(error))
    return [wave.time, *wave.columns.values()]


def header(title, corner, netlist, root):
    return [f"* {title}", *model_lines(corner, root), f".include {netlist.resolve()}",
            ".option method=gear reltol=1e-4 abstol=1e-15 chgtol=1e-18",
            f"vdd_supply VDD 0 {corner.vdd:g}", "vss_supply VSS 0 0"]


def footer(root, tran, saves):
    return [".control", *osdi_lines(root), "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
            "option numdgt=9", tran, f"wrdata out.txt {saves}", "quit", ".endc", ".end"]


def pwl(start, edges, vdd, ramp=50 * PS):
    """Piecewise-linear source that toggles at each edge time."""
    points, level = [(0.0, start)], start
    for time in edges:
        points += [(time, level), (time + ramp, 1 - level)]
        level = 1 - level
    return " ".join(f"{time:.4e} {level * vdd:g}" for time, level in points)


# pulse CLK three times, with EN falling in the first pulse and rising in the third
CLOCK_EDGES = [1.0 * NS, 2.0 * NS, 3.0 * NS, 4.0 * NS, 5.0 * NS, 6.0 * NS]
ENABLE_EDGES = [1.5 * NS, 5.5 * NS]
GATE_STOP = 6.6 * NS


def gate_deck(netlist, corner, root):
    vdd = corner.vdd
    lines = header("exl_wcgate_1 enable glitch", corner, netlist, root)
    lines += [f"v_clk CLK 0 pwl({pwl(0, CLOCK_EDGES, vdd)})", f"v_en EN 0 pwl({pwl(1, ENABLE_EDGES, vdd)})",
              "xcell CLK EN GCLK VDD VSS exl_wcgate_1", f"cload GCLK 0 {GATE_LOAD:.6e}"]
    lines += footer(root, f"tran {2 * PS:.4e} {GATE_STOP:.4e} 0 {2 * PS:.4e}", "v(CLK) v(EN) v(GCLK)")
    return "\n".join(lines) + "\n"


def gate_faults(times, gated, vdd):
    """Breaches of the glitch-free gating rules in one GCLK waveform."""
    def window(start, end):
        return [volts for time, volts in zip(times, gated) if start <= time <= end]

    faults = []

    # check (a) that GCLK rises on the first pulse and holds while EN falls
    risen = [time for time, volts in zip(times, gated) if CLOCK_EDGES[0] <= time <= ENABLE_EDGES[0]
             and volts >= 0.9 * vdd]
    if not risen:
        faults.append("(a) GCLK never reached 90% of VDD before EN fell")
    else:
        lowest = min(window(risen[0], CLOCK_EDGES[1]))
        if lowest < 0.9 * vdd:
            faults.append(f"(a) GCLK dipped to {lowest:.3f} V while CLK was high")

    # check (a) that GCLK stays low through the next pulse
    highest = max(window(CLOCK_EDGES[1] + 0.5 * NS, CLOCK_EDGES[3] + 0.5 * NS))
    if highest > 0.1 * vdd:
        faults.append(f"(a) GCLK rose to {highest:.3f} V in the pulse after EN fell")

    # check (b) that GCLK stays low when EN rises while CLK is high
    highest = max(window(CLOCK_EDGES[3] + 0.5 * NS, CLOCK_EDGES[5]))
    if highest > 0.1 * vdd:
        faults.append(f"(b) GCLK rose to {highest:.3f} V after EN rose while CLK was high")
    return faults


def gate_run(netlist, corner, folder):
    root = kit_root()
    times, *_, gated = simulate(gate_deck(netlist, corner, root), folder)
    if times[-1] < GATE_STOP * 0.999:
        pytest.fail(f"{folder}: the transient stopped at {times[-1] / NS:.3f} ns")
    return gate_faults(times, gated, corner.vdd)


def hold_removed(text):
    """Clock gate netlist whose latch stays open while CLK is high."""
    lines, edited = [], 0
    for line in text.splitlines():
        words = line.split()
        if len(words) > 5 and words[0][0] in "xX":
            drain, gate, source, model = words[1], words[2], words[3], words[5]
            pmos = "pmos" in model
            # hold the input pass devices on
            if {drain, source} == {"EN", "m"}:
                words[2] = "VSS" if pmos else "VDD"
                edited += 1
            # hold the feedback devices off
            elif "m" in (drain, source) and gate in ("CLK", "clk_n"):
                words[2] = "VDD" if pmos else "VSS"
                edited += 1
            line = " ".join(words)
        lines.append(line)
    assert edited == 4, f"expected two pass and two feedback devices on net m, found {edited}"
    return "\n".join(lines) + "\n"


@pytest.mark.parametrize("corner_name", ["typ_1p20V_25C", "slow_1p08V_125C"])
def test_clock_gate_has_no_glitch(corner_name):
    corner = corner_named(corner_name)
    netlist = extracted("exl_wcgate_1")
    folder = SCRATCH / f"wcgate_{corner.name}"
    print(f"exl_wcgate_1 at {corner.name}, GCLK load {GATE_LOAD / FF:.1f} fF, run in {folder}")
    faults = gate_run(netlist, corner, folder)
    for fault in faults:
        print(f"  {fault}")
    assert not faults, f"{folder}: " + "; ".join(faults)
    print("  GCLK held high while EN fell and stayed low while EN rose")


def test_open_latch_glitches():
    corner = corner_named("typ_1p20V_25C")
    folder = SCRATCH / "wcgate_hold_removed"
    folder.mkdir(parents=True, exist_ok=True)
    planted = folder / "exl_wcgate_1.spice"
    planted.write_text(hold_removed(extracted("exl_wcgate_1").read_text()))
    print(f"exl_wcgate_1 with its latch held open, run in {folder}")
    faults = gate_run(planted, corner, folder)
    for fault in faults:
        print(f"  {fault}")
    assert faults, f"{folder}: the glitch check passed a clock gate whose latch never holds"


def on_net(netlist, net):
    """Capacitors and transistor terminals of a flat extracted cell that touch one net."""
    capacitors, terminals = [], []
    for line in netlist.read_text(errors="replace").splitlines():
        words = line.split()
        if not words or words[0][0] not in "cCxX":
            continue
        if words[0][0] in "cC":
            if net in words[1:3]:
                other = words[2] if words[1] == net else words[1]
                capacitors.append((words[0], other, spice_number(words[3])))
            continue
        values = dict(word.split("=", 1) for word in words[6:] if "=" in word)
        for here, other, side in ((words[1], words[3], "d"), (words[3], words[1], "s")):
            if here == net:
                terminals.append({"name": words[0], "device": "pmos" if "pmos" in words[5] else "nmos",
                                  "gate": words[2], "other": other, "width": spice_number(values["w"]),
                                  "length": spice_number(values["l"]), "area": spice_number(values[f"a{side}"]),
                                  "perimeter": spice_number(values[f"p{side}"])})
    return capacitors, terminals


def arithmetic(text, names):
    """Value of a model card expression built from numbers, names and + - * /."""
    def value(node):
        if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)):
            return float(node.value)
        if isinstance(node, ast.Name):
            return names[node.id.lower()]
        if isinstance(node, ast.UnaryOp) and isinstance(node.op, (ast.USub, ast.UAdd)):
            return -value(node.operand) if isinstance(node.op, ast.USub) else value(node.operand)
        if isinstance(node, ast.BinOp) and type(node.op) in OPERATIONS:
            return OPERATIONS[type(node.op)](value(node.left), value(node.right))
        raise ValueError(f"cannot evaluate {text!r}")
    return value(ast.parse(text.strip().strip("'").strip(), mode="eval").body)


def model_card(root, device, corner):
    """Evaluated parameters of the kit's lv PSP103 model card at a corner, names in lower case."""
    models = root / "libs.tech/ngspice/models"
    corners_text = (models / "cornerMOSlv.lib").read_text(errors="replace")
    section = re.search(rf"^\.lib\s+{corner.section}\s*$(.*?)^\.endl", corners_text,
                        re.IGNORECASE | re.MULTILINE | re.DOTALL)
    assert section, f"{models / 'cornerMOSlv.lib'} has no section {corner.section}"

    # set the corner multipliers and the instance values of a laid-out single finger
    names = {"pre_layout": 0.0, "ng": 1.0, "rfmode": 0.0}
    for name, text in re.findall(r"^\s*\.param\s+(\w+)\s*=\s*(\S+)", section.group(1), re.MULTILINE):
        names[name.lower()] = arithmetic(text, names)

    parameters_text = (models / "sg13g2_moslv_parm.lib").read_text(errors="replace")
    card = re.search(rf"^\.model\s+sg13g2_lv_{device}_psp\s+psp103va(.*?)(?=^\s*$|^[^+])", parameters_text,
                     re.IGNORECASE | re.MULTILINE | re.DOTALL)
    assert card, f"{models / 'sg13g2_moslv_parm.lib'} has no model sg13g2_lv_{device}_psp"
    values = {}
    for name, text in re.findall(r"(\w+)\s*=\s*('[^']*'|\S+)", card.group(1)):
        try:
            values[name.lower()] = arithmetic(text, names)
        except (ValueError, KeyError, SyntaxError):
            pass
    return values


def junction_mean(zero_bias, built_in, grading, bandgap, card, corner, swing):
    """Mean capacitance of one JUNCAP200 component over a reverse swing from 0 to SWING."""
    # scale the built-in voltage and zero-bias capacitance to the device temperature, as JUNCAP200 does
    kelvin_reference, kelvin = card["trj"] + 273.15, corner.temp + 273.15
    thermal_reference, thermal = BOLTZMANN_OVER_CHARGE * kelvin_reference, BOLTZMANN_OVER_CHARGE * kelvin
    gap_reference = bandgap - 7.02e-4 * kelvin_reference ** 2 / (1108.0 + kelvin_reference)
    gap = bandgap - 7.02e-4 * kelvin ** 2 / (1108.0 + kelvin)
    factor = (kelvin / kelvin_reference) ** 1.5 * math.exp(0.5 * (gap_reference / thermal_reference - gap / thermal))
    potential = built_in * kelvin / kelvin_reference - 2.0 * thermal * math.log(factor)
    capacitance = zero_bias * (built_in / potential) ** grading

    # average the charge over the swing
    charge = capacitance * potential / (1.0 - grading) * ((1.0 + swing / potential) ** (1.0 - grading) - 1.0)
    return charge / swing


def terminal_terms(terminal, card, corner, swing):
    """Junction, overlap and fringe of one transistor terminal on a net."""
    width = terminal["width"]
    label = f"{terminal['name']} {terminal['device']}"

    # take the widths of the junction gate edge, the overlap and the fringe (PSP103 geometry, one finger)
    junction_width = width + card["wvaro"] - 2.0 * card["wot"]
    overlap_width = junction_width + card["dwq"]
    fringe_width = width + card["wvaro"] + card["dwq"]

    # add the bottom, STI sidewall and gate-edge junctions with SWJUNCAP=3 (LS = P - WE, LG = WE)
    return [
        ("junction", f"{label} bottom", terminal["area"] * junction_mean(
            card["cjorbot"], card["vbirbot"], card["pbot"], card["phigbot"], card, corner, swing)),
        ("junction", f"{label} STI sidewall", (terminal["perimeter"] - junction_width) * junction_mean(
            card["cjorsti"], card["vbirsti"], card["psti"], card["phigsti"], card, corner, swing)),
        ("junction", f"{label} gate edge", junction_width * junction_mean(
            card["cjorgat"], card["vbirgat"], card["pgat"], card["phiggat"], card, corner, swing)),
        # add the gate overlap on oxide TOXOVO over LOV, and the outer fringe CFRW per micron
        ("overlap", f"{label} overlap", EPSILON_0 * card["epsroxo"] * overlap_width * card["lov"] / card["toxovo"]),
        ("overlap", f"{label} fringe", card["cfrw"] * fringe_width / 1e-6)]


def channel_term(terminal, card):
    """Gate to channel capacitance of a conducting transistor, PSP103 COX over LEcv by WEcv."""
    width, length = terminal["width"], terminal["length"]
    spread = card["lvaro"] * (1.0 + card["lvarl"] * 1e-6 / length) * (1.0 + card["lvarw"] * 1e-6 / width)
    channel_length = max(length + spread - 2.0 * card["lap"] + card["dlq"], 1e-9)
    channel_width = width + card["wvaro"] - 2.0 * card["wot"] + card["dwq"]
    return EPSILON_0 * card["epsroxo"] * channel_width * channel_length / card["toxo"]


def hand_terms(netlist, corner, root):
    """Off-state capacitance at Z, one named term at a time."""
    capacitors, terminals = on_net(netlist, "Z")
    cards = {device: model_card(root, device, corner) for device in ("nmos", "pmos")}

    # count every capacitor to Z once, whatever its other net
    terms = [("wiring", f"{name} Z-{other}", value) for name, other, value in capacitors]
    for terminal in terminals:
        terms += terminal_terms(terminal, cards[terminal["device"]], corner, corner.vdd)
    return terms


def tied_pair(netlist, device):
    """Internal net and transistors of the input pair that joins it to Z."""
    pair = [terminal for terminal in on_net(netlist, "Z")[1] if terminal["device"] == device]
    nets = {terminal["other"] for terminal in pair}
    assert len(nets) == 1, f"the {device} input pair on Z reaches {sorted(nets)}, not one net"
    return nets.pop(), pair


def tied_terms(netlist, corner, root, net, pair, swing):
    """Capacitance of the tied net while its pair conducts."""
    cards = {kind: model_card(root, kind, corner) for kind in ("nmos", "pmos")}
    capacitors, terminals = on_net(netlist, net)
    terms = []

    # remove the capacitor to Z, which carries no charge while the pair conducts
    for name, other, value in capacitors:
        terms.append(("wiring", f"{name} {net}-{other}", -value if other == "Z" else value))

    # average the junctions over the tied swing, which starts at zero reverse bias for either pair
    for terminal in terminals:
        terms += terminal_terms(terminal, cards[terminal["device"]], corner, swing)

    # add the inverted channel, which charges against the fixed gate A only while the pair conducts
    for terminal in pair:
        terms.append(("channel", f"{terminal['name']} {terminal['device']} channel",
                      channel_term(terminal, cards[terminal["device"]])))
    return terms


def cutoff_deck(netlist, corner, root, level, net, threshold):
    """Operating point with the driver off and Z at the rail where the input pair cuts off."""
    vdd = corner.vdd
    lines = header(f"exl_rdrv_1 input pair cut-off, A={level}", corner, netlist, root)
    lines += [f"v_a A 0 {level * vdd:g}", "v_oe OE 0 0", f"v_oe_n OE_N 0 {vdd:g}", f"v_z Z 0 {level * vdd:g}",
              "xcell A OE OE_N Z VDD VSS exl_rdrv_1"]
    lines += [".control", *osdi_lines(root), "set num_threads=1", "option numdgt=9", "op",
              f"print v(xcell.{net}) {threshold}", "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def cutoff_point(netlist, corner, root, level, net, pair):
    """Tied net voltage and pair threshold magnitude at the cut-off point."""
    terminal = pair[0]
    threshold = f"@n.xcell.{terminal['name'].lower()}.nsg13_lv_{terminal['device']}[vth]"
    folder = SCRATCH / f"rdrv_cutoff_{corner.name}_a{level}"
    try:
        run_text(cutoff_deck(netlist, corner, root, level, net, threshold), folder, "deck")
        values = printed(folder, [f"v(xcell.{net})", threshold])
    except RunError as error:
        pytest.fail(str(error))
    return values[f"v(xcell.{net})"], abs(values[threshold])


def driver_deck(netlist, corner, root, level):
    """Z ramped 0 to VDD and back in 100 ps with the driver off and A held."""
    vdd = corner.vdd
    ramp = f"0 0 100p 0 200p {vdd:g} 600p {vdd:g} 700p 0 1000p 0"
    lines = header(f"exl_rdrv_1 off-state charge at Z, A={level}", corner, netlist, root)
    lines += [f"v_a A 0 {level * vdd:g}", "v_oe OE 0 0", f"v_oe_n OE_N 0 {vdd:g}", f"v_z Z 0 pwl({ramp})",
              "xcell A OE OE_N Z VDD VSS exl_rdrv_1"]
    lines += footer(root, f"tran {0.5 * PS:.4e} {1000 * PS:.4e} 0 {0.5 * PS:.4e}", "i(v_z)")
    return "\n".join(lines) + "\n"


def simulated_capacitances(netlist, corner, root):
    """Greatest charge over VDD of either Z edge, for A low and for A high."""
    found = {}
    for level in (0, 1):
        folder = SCRATCH / f"rdrv_z_{corner.name}_a{level}"
        times, current = simulate(driver_deck(netlist, corner, root, level), folder)
        edges = {}
        for edge, start, end in (("rise", 100 * PS, 600 * PS), ("fall", 600 * PS, 1000 * PS)):
            edges[edge] = abs(integral(times, current, start, end)) / corner.vdd
        print(f"  ngspice A={level}: Z rise {edges['rise'] / FF:.3f} fF, fall {edges['fall'] / FF:.3f} fF")
        found[level] = max(edges.values())
    return found


def total(terms, leave_out=()):
    return sum(value for group, _, value in terms if group not in leave_out)


def within(hand, simulated):
    return abs(hand / simulated - 1.0) <= TOLERANCE


@pytest.mark.parametrize("corner_name", ["typ_1p20V_25C", "slow_1p08V_125C"])
def test_driver_off_capacitance_matches_hand(corner_name):
    corner = corner_named(corner_name)
    vdd = corner.vdd
    netlist = extracted("exl_rdrv_1")
    root = kit_root()
    print(f"exl_rdrv_1 pin Z with OE=0, OE_N=1 at {corner.name}")

    # list the terms on Z
    terms = hand_terms(netlist, corner, root)
    for group, name, value in terms:
        print(f"  hand {group:8s} {name:28s} {value / FF:7.4f} fF")
    pin = total(terms)
    print("  hand on Z: " + ", ".join(f"{group} {(pin - total(terms, leave_out=[group])) / FF:.3f} fF"
                                      for group in ("wiring", "junction", "overlap")) + f", total {pin / FF:.3f} fF")

    # add the net each input pair ties to Z, pmos for A low and nmos for A high
    # The threshold is the one figure taken from a DC solution, every other term comes from the netlist and
    # the model card. It is the pair's own PSP103 threshold at the cut-off point, not the tied net's DC voltage,
    # because leakage through the off enable device settles that net well inside one threshold of the rail.
    hands, tied = {}, {}
    for level, device in ((0, "pmos"), (1, "nmos")):
        net, pair = tied_pair(netlist, device)
        settled, threshold = cutoff_point(netlist, corner, root, level, net, pair)
        swing = vdd - threshold
        extra = tied_terms(netlist, corner, root, net, pair, swing)
        for group, name, value in extra:
            print(f"  hand A={level} {net} {group:8s} {name:24s} {value / FF:7.4f} fF")
        span = f"{threshold:.3f} to {vdd:.3f} V" if level == 0 else f"0 to {swing:.3f} V"
        print(f"  A={level} DC at Z={level * vdd:g} V: {net} {settled:.3f} V, pair threshold {threshold:.3f} V, "
              f"so {net} follows Z from {span}")
        hands[level] = pin + total(extra) * swing / vdd
        tied[level] = (extra, swing)
        print(f"  hand A={level}: Z {pin / FF:.3f} fF + {net} {total(extra) / FF:.3f} fF x {swing:.3f} / {vdd:g} V "
              f"= {hands[level] / FF:.3f} fF")

    simulated = simulated_capacitances(netlist, corner, root)

    # compare each A level, then the greatest figures
    greatest = max(simulated.values())
    hand = max(hands.values())
    checks = [(f"A={level}", hands[level], simulated[level]) for level in (0, 1)] + [("greatest", hand, greatest)]
    for label, estimate, figure in checks:
        print(f"  {label}: hand {estimate / FF:.3f} fF, ngspice {figure / FF:.3f} fF, ratio {estimate / figure:.3f}")
    for label, estimate, figure in checks:
        assert within(estimate, figure), \
            f"{label}: hand {estimate / FF:.3f} fF and ngspice {figure / FF:.3f} fF differ by more than {TOLERANCE:.0%}"

    # drop the junctions on Z and on the tied net to show the tolerance catches a missing term
    partial = {}
    for level in (0, 1):
        extra, swing = tied[level]
        partial[level] = total(terms, leave_out=["junction"]) + total(extra, leave_out=["junction"]) * swing / vdd
        print(f"  A={level} hand without junctions {partial[level] / FF:.3f} fF, "
              f"ratio {partial[level] / simulated[level]:.3f}")
    missing = max(partial.values())
    print(f"  greatest hand without junctions {missing / FF:.3f} fF, ratio {missing / greatest:.3f}")
    assert not within(missing, greatest), \
        f"the greatest hand figure without junctions is still within {TOLERANCE:.0%} of ngspice"

    # compare the committed Liberty's pin capacitance, in pF, with the greatest hand figure
    liberty = ROOT / f"views/lib/exlatch_{corner.name}.lib"
    try:
        listed = Liberty(liberty).attribute("exl_rdrv_1", "capacitance", "Z") * 1e-12
    except LibertyError as error:
        pytest.fail(str(error))
    print(f"  Liberty {listed / FF:.3f} fF, hand {hand / FF:.3f} fF, ratio {listed / hand:.3f}")
    assert abs(listed / hand - 1.0) <= TOLERANCE, \
        f"{liberty}: exl_rdrv_1 pin Z capacitance {listed / FF:.3f} fF is not within {TOLERANCE:.0%} " \
        f"of the hand figure {hand / FF:.3f} fF"


@pytest.mark.parametrize("text", [None, "", "time v(gclk)\n0 0\n1e-12 not\n"])
def test_missing_or_garbled_output_fails(tmp_path, monkeypatch, text):
    def fake_run(deck, folder, name):
        folder.mkdir(parents=True, exist_ok=True)
        if text is not None:
            (folder / "out.txt").write_text(text)
        return folder

    monkeypatch.setitem(globals(), "run_text", fake_run)
    with pytest.raises(pytest.fail.Exception) as raised:
        simulate("* no deck\n", tmp_path / "run")
    print(raised.value)
    assert str(tmp_path / "run") in str(raised.value)


# setup and hold against a sweep of plain runs, apart from the characteriser's search and its ngspice session

SWEEP_SLEW_NS = 0.0186
SWEEP_STEP = 1 * PS
SWEEP_CLOCK = 2.0 * NS
SWEEP_STOP = 3.2 * NS


def unguarded(stated_ns):
    """The search's limit behind a stated setup or hold."""
    less = stated_ns - library.GUARD_NS
    return less / (1 + library.GUARD_SHARE if less >= 0 else 1 - library.GUARD_SHARE)


def ramp_source(name, node, start_level, edge_50, vdd):
    ramp = SWEEP_SLEW_NS * NS / 0.6
    points = [(0.0, start_level), (edge_50 - ramp / 2, start_level), (edge_50 + ramp / 2, 1 - start_level)]
    return f"{name} {node} 0 pwl({' '.join(f'{time:.6e} {level * vdd:g}' for time, level in points)})"


def gate_race(corner, netlist, root, enable_before, folder):
    """EN rising `enable_before` ahead of CLK rising: the CLK to GCLK delay, or None where GCLK stays low."""
    vdd = corner.vdd
    lines = header("exl_wcgate_1 EN before CLK", corner, netlist, root)
    lines += [ramp_source("v_clk", "CLK", 0, SWEEP_CLOCK, vdd), ramp_source("v_en", "EN", 0, SWEEP_CLOCK - enable_before, vdd),
              "xcell CLK EN GCLK VDD VSS exl_wcgate_1", "cload GCLK 0 1e-15"]
    lines += footer(root, f"tran {2 * PS:.4e} {SWEEP_STOP:.4e} 0 {2 * PS:.4e}", "v(CLK) v(GCLK)")
    times, clock, gated = simulate("\n".join(lines) + "\n", folder)
    if gated[-1] < 0.9 * vdd:
        return None
    def half(values):
        index = next(index for index, time in enumerate(times) if time > SWEEP_CLOCK - 0.1 * NS and values[index] >= vdd / 2)
        share = (vdd / 2 - values[index - 1]) / (values[index] - values[index - 1])
        return times[index - 1] + share * (times[index] - times[index - 1])
    return half(gated) - half(clock)


def latch_race(corner, netlist, root, data_after, folder):
    """D rising `data_after` behind W falling, with 0 stored: the largest move of Q_N as a share of the swing,
    or None where Q_N does not end high."""
    vdd = corner.vdd
    lines = header("exl_gglatch_d2_1 D after W", corner, netlist, root)
    lines += [ramp_source("v_w", "W", 1, SWEEP_CLOCK, vdd), ramp_source("v_w_n", "W_N", 0, SWEEP_CLOCK, vdd),
              ramp_source("v_d", "D", 0, SWEEP_CLOCK + data_after, vdd),
              "xcell D W W_N Q_N VDD VSS exl_gglatch_d2_1", "cload Q_N 0 1e-15"]
    lines += footer(root, f"tran {2 * PS:.4e} {SWEEP_STOP:.4e} 0 {2 * PS:.4e}", "v(Q_N)")
    times, output = simulate("\n".join(lines) + "\n", folder)
    if output[-1] < 0.9 * vdd:
        return None
    return max(vdd - value for time, value in zip(times, output) if time >= 0.5 * NS) / vdd


def sweep_down(stated, trial, folder):
    """Step a figure down from its stated value until the cell fails, and give the last value that worked."""
    found = None
    for step in range(16):
        works, text = trial(stated - step * SWEEP_STEP, folder / f"{step:02d}")
        print(f"  {text}")
        if not works:
            break
        found = stated - step * SWEEP_STEP
    assert found is not None, "the cell fails at the stated value itself"
    return found


def assert_near(found, limit, what):
    # the sweep's boundary lies within one step below the last value that worked
    assert found - SWEEP_STEP < limit + 1.5 * PS and limit < found + 1.5 * PS, \
        f"the sweep puts the {what} at {found / PS:.2f} ps, the library's search at {limit / PS:.2f} ps"


def test_clock_gate_setup_against_a_sweep():
    corner = corner_named("typ_1p20V_25C")
    netlist, root = extracted("exl_wcgate_1"), kit_root()
    liberty = Liberty(ROOT / "views/lib/exlatch_typ_1p20V_25C.lib")
    stated = liberty.entry("exl_wcgate_1", "EN", "CLK", "setup_rising", "rise_constraint",
                           (SWEEP_SLEW_NS, SWEEP_SLEW_NS)) * NS
    limit = unguarded(stated / NS) * NS
    clear = gate_race(corner, netlist, root, 1.5 * NS, SCRATCH / "setup_sweep/clear")
    print(f"setup of EN rising: stated {stated / PS:.2f} ps, search limit {limit / PS:.2f} ps; "
          f"GCLK {clear / PS:.2f} ps after CLK with EN 1.5 ns early")

    def trial(before, folder):
        delay = gate_race(corner, netlist, root, before, folder)
        late = delay is None or delay > (1 + runs.PUSH_OUT_SHARE) * clear
        text = "GCLK stays low" if delay is None else f"GCLK {delay / PS:.2f} ps after CLK"
        return not late, f"EN {before / PS:.2f} ps before CLK: {text}" + (", late" if late else "")

    found = sweep_down(stated, trial, SCRATCH / "setup_sweep")
    assert_near(found, limit, "setup")


def test_bit_hold_against_a_sweep():
    corner = corner_named("typ_1p20V_25C")
    netlist, root = extracted("exl_gglatch_d2_1"), kit_root()
    liberty = Liberty(ROOT / "views/lib/exlatch_typ_1p20V_25C.lib")
    stated = liberty.entry("exl_gglatch_d2_1", "D", "W", "hold_falling", "rise_constraint",
                           (SWEEP_SLEW_NS, SWEEP_SLEW_NS)) * NS
    limit = unguarded(stated / NS) * NS
    print(f"hold of D rising: stated {stated / PS:.2f} ps, search limit {limit / PS:.2f} ps")

    def trial(after, folder):
        moved = latch_race(corner, netlist, root, after, folder)
        disturbed = moved is None or moved > runs.GLITCH_SHARE
        text = "Q_N flips" if moved is None else f"Q_N moves {moved:.1%} of the swing"
        return not disturbed, f"D {after / PS:.2f} ps after W: {text}" + (", disturbed" if disturbed else "")

    found = sweep_down(stated, trial, SCRATCH / "hold_sweep")
    assert_near(found, limit, "hold")
