"""Array static timing and energy tests."""

import dataclasses
import json
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from exlatch.array import timing
from exlatch.liberty_tables import Liberty

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests/cases/array"
BLOCKS = ROOT / "build/block"
LIBRARIES = ROOT / "build/lib"
ARRAY = "exlatch_array_d2"
TYPICAL = timing.CORNERS[0]


def canned(name: str) -> dict:
    return timing.sections((CASES / name).read_text(), name)


def paths(name: str, part: str) -> list:
    return timing.parse_paths(canned(name)[part], f"{name} {part}")


def reads() -> list:
    return paths("timing_figures.rpt", "read_access RA[0] fall") + paths("timing_figures.rpt", "read_access RA[0] rise")


def setup_in(work: Path, blocks: Path = BLOCKS, libraries: Path = LIBRARIES) -> timing.Setup:
    return timing.Setup.from_environment(blocks, libraries, work)


# canned reports

def test_each_section_of_a_canned_report_is_read():
    found = canned("timing_figures.rpt")
    timing.check_clean(found["linked"], "canned")
    timing.check_annotated(found["annotation"], "canned")
    counts = {name: len(paths("timing_figures.rpt", name)) for name in found if name not in ("linked", "annotation")}
    print(counts)
    assert counts == {"read_access RA[0] rise": 2, "read_access RA[0] fall": 2, "clk_to_q": 2, "setup_we": 2,
                      "setup_wa": 2, "setup_d": 2, "capture": 3, "setup_we_shifted": 2, "setup_wa_shifted": 2,
                      "setup_d_shifted": 2}

    # read access: the worst of four, RA[0] rising to Q[5] rising in 0.6691 ns
    worst = timing.read_access(reads(), "OE", "rise", {"RA[0]"}, {"Q[0]", "Q[5]"}, "canned")
    print(worst.describe(), worst.arrival)
    assert (worst.describe(), worst.arrival) == ("RA[0] rise -> Q[5] rise", 0.6691)

    # clock to output: the new data through D outlasts the bit opened by W
    late = timing.clk_to_q(paths("timing_figures.rpt", "clk_to_q"), {"Q[5]", "Q[6]"}, "canned")
    assert late.arrival == 0.8025 and timing.via_data(late) and late.start == "word5_bit6"

    # setup of WE: 4 ns less the slack of 3.4142 ns, and its parts 0.3802 + 0.2076 - 0.0020
    value, path = timing.worst_setup(paths("timing_figures.rpt", "setup_we"), 0.0, "canned")
    print(f"setup of WE {value:.4f} ns at {path.end}")
    assert value == pytest.approx(4.0 - 3.4142, abs=1e-9) and path.end == "word7_gate"
    assert value == pytest.approx(0.3802 + 0.2076 - 0.0020, abs=2e-4)


def test_least_high_phase_of_a_canned_capture_path():
    # word0_bit7: the data arrives 0.2163 ns after W opens, and the bit needs 0.1988 ns of setup
    # to W falling, which comes 0.0008 ns later after CLK falls than W rose after CLK rose
    capture = {path.end: path for path in paths("timing_figures.rpt", "capture")}
    least = timing.least_high_of(capture["word0_bit7"], "canned")
    print(f"least high phase {least:.4f} ns")
    assert least == pytest.approx(0.4527 - 0.2364 + 0.1988 - 0.0008, abs=1e-9)
    assert least == pytest.approx(2.0 - (1.8020 - 0.2163), abs=1e-9)

    # past the limit the slack is the shortfall: at 0.395 ns the worst misses by 0.0199 ns
    short = paths("timing_sweep.rpt", "capture 0.395")[0]
    assert short.slack == -0.0199
    assert timing.least_high_of(short, "canned") == pytest.approx(0.395 + 0.0199, abs=1e-9)


@pytest.mark.parametrize("part, pick", [
    ("read_access RA[0] rise", lambda found: timing.worst(found, lambda path: path.arrival, "reads").arrival),
    ("clk_to_q", lambda found: timing.clk_to_q(found, {path.last.pin for path in found}, "canned").arrival),
    ("setup_we", lambda found: timing.worst_setup(found, 0.0, "canned")[0]),
    ("setup_wa", lambda found: timing.worst_setup(found, 0.0, "canned")[0]),
    ("setup_d", lambda found: timing.worst_setup(found, 0.0, "canned")[0]),
    ("capture", lambda found: timing.least_high(found, "canned")[0]),
])
def test_worst_is_found_in_either_order(part, pick):
    found = paths("timing_figures.rpt", part)
    forward, backward = pick(found), pick(list(reversed(found)))
    print(f"{part}: {forward:.4f} either way")
    assert forward == backward
    assert len({round(pick([path]), 6) for path in found}) == len(found)


def test_worst_of_unequal_numbers_either_way():
    assert timing.worst([1.0, 3.0, 2.0], lambda value: value, "numbers") == 3.0
    assert timing.worst([2.0, 3.0, 1.0], lambda value: value, "numbers") == 3.0
    with pytest.raises(timing.TimingError, match="no numbers"):
        timing.worst([], lambda value: value, "numbers")


def garble(text: str, old: str, new: str, count: int = 1) -> str:
    assert old in text
    return text.replace(old, new, count)


@pytest.mark.parametrize("old, new, match", [
    ("   0.0259    0.0500    0.0000    0.0000 ^ RA[0] (in)", "   0.0259    0.05x0    0.0000    0.0000 ^ RA[0] (in)",
     "unreadable line"),
    ("                                 0.6691   data arrival time", "", "cut short"),
    ("             0.1060    0.0074    0.4318 ^ word1_read5/OE (exl_rdrv_1)",
     "             0.1060    0.0074    0.4318 ^ word1_read5/OE exl_rdrv_1", "unreadable line"),
    ("                                 3.4142   slack (MET)", "", "no slack"),
    ("actual time borrow                      0.2163", "actual time borrow                      0.21x63",
     "unreadable borrowing"),
    ("Path Type: max", "Path Type: min", "not a max path"),
])
def test_garbled_path_fails(old, new, match):
    text = garble((CASES / "timing_figures.rpt").read_text(), old, new)
    found = timing.sections(text, "garbled")
    with pytest.raises(timing.TimingError, match=match) as error:
        for name, lines in found.items():
            if name not in ("linked", "annotation"):
                timing.parse_paths(lines, f"garbled {name}")
    print(error.value)


def test_missing_or_repeated_sections_fail():
    text = (CASES / "timing_figures.rpt").read_text()
    with pytest.raises(timing.TimingError, match="stopped before its end"):
        timing.sections(text.replace("@@ end", ""), "cut")
    with pytest.raises(timing.TimingError, match="Error 2204"):
        timing.sections(text.replace("@@ end", "Error 2204: sta.tcl line 51, get_property NULL\n@@ end"), "error")
    with pytest.raises(timing.TimingError, match="given twice"):
        timing.sections(text.replace("@@ section setup_d\n", "@@ section setup_wa\n"), "twice")
    found = timing.sections(text.replace("@@ section capture\n", "@@ section captured\n"), "renamed")
    with pytest.raises(timing.TimingError, match="no capture section"):
        timing.section(found, "capture", "renamed")


def test_unlinked_or_unannotated_fails():
    with pytest.raises(timing.TimingError, match="no Liberty cell for word0_bit0"):
        timing.check_clean(["unlinked word0_bit0", "instances 207"], "made-up")
    with pytest.raises(timing.TimingError, match="instance count"):
        timing.check_clean([], "made-up")
    with pytest.raises(timing.TimingError, match="1 unannotated") as error:
        timing.check_annotated(["Found 1 unannotated drivers.", " select3", "Found 0 partially unannotated drivers."],
                               "made-up")
    print(error.value)
    assert str(error.value).endswith("partially annotated drivers: select3")
    with pytest.raises(timing.TimingError, match="incomplete"):
        timing.check_annotated(["Found 0 unannotated drivers."], "made-up")


@pytest.mark.parametrize("change", [{"capture": []}, {"slack": None}])
def test_capture_path_without_its_opening_or_slack_fails(change):
    capture = {path.end: path for path in paths("timing_figures.rpt", "capture")}
    broken = dataclasses.replace(capture["word0_bit7"], **change)
    with pytest.raises(timing.TimingError, match="lacks the opening of its latch") as error:
        timing.least_high_of(broken, "made-up")
    print(error.value)


@pytest.mark.parametrize("name", ["nominal pulse width", "clock latency difference", "library setup time",
                                  "max time borrow", "actual time borrow"])
def test_capture_path_without_a_borrowing_figure_fails(name):
    capture = {path.end: path for path in paths("timing_figures.rpt", "capture")}
    path = capture["word0_bit7"]
    path.borrow_value(name)  # the good path has it
    kept = {label: value for label, value in path.borrow.items() if not label.endswith(name)}
    assert len(kept) == len(path.borrow) - 1
    broken = dataclasses.replace(path, borrow=kept)
    with pytest.raises(timing.TimingError, match=f"^made-up: the path .* has no {name} in its borrowing$") as error:
        timing.least_high_of(broken, "made-up")
    print(error.value)


def test_setup_must_agree_with_its_parts():
    line = "                      -0.2076    3.7943   library setup time"
    text = garble((CASES / "timing_figures.rpt").read_text(), line, line.replace("-0.2076", "-0.1076"))
    found = timing.parse_paths(timing.sections(text, "altered")["setup_we"], "altered")
    with pytest.raises(timing.TimingError, match="from its parts"):
        timing.worst_setup(found, 0.0, "altered")


def test_read_path_must_open_a_driver_and_cover_every_pin():
    found = reads()
    with pytest.raises(timing.TimingError, match="OE fall"):
        timing.read_access(found, "OE", "fall", {"RA[0]"}, {"Q[0]", "Q[5]"}, "canned")
    with pytest.raises(timing.TimingError, match=r"no read path from RA\[0\] rise to Q\[0\]"):
        timing.read_access([path for path in found if path.describe() != "RA[0] rise -> Q[0] rise"], "OE", "rise",
                           {"RA[0]"}, {"Q[0]", "Q[5]"}, "canned")
    with pytest.raises(timing.TimingError, match=r"no read path from RA\[1\] fall to Q\[0\]"):
        timing.read_access(found, "OE", "rise", {"RA[0]", "RA[1]"}, {"Q[0]", "Q[5]"}, "canned")
    with pytest.raises(timing.TimingError, match=r"no path from CLK to Q\[7\]"):
        timing.clk_to_q(paths("timing_figures.rpt", "clk_to_q"), {"Q[5]", "Q[6]", "Q[7]"}, "canned")


# energy

def test_power_sections_are_read():
    found = canned("timing_power.rpt")
    power = timing.parse_power(found["power"], "canned")
    assert power == {"internal": 2.098357e-05, "switching": 7.912486e-05, "leakage": 3.12883e-08}
    caps = timing.parse_net_caps(found["input_nets"], "canned")
    print(caps)
    assert caps["CLK"] == pytest.approx((0.088679 + 0.093315) / 2)
    assert set(caps) == {"CLK", "RA[0]", "RA[1]"}

    # a read: 100.1 uW of cells over 4 ns and RA[0]'s net once at half C V^2
    nets, drivers = timing.activities("read", ["CLK", "RA[0]", "RA[1]", "Q[5]"], 4.0, 2.0)
    energy = timing.energy_pj(power, caps, nets, 1.2, 4.0, "canned")
    assert energy == pytest.approx((2.098357e-05 + 7.912486e-05) * 4e3 + 0.5 * caps["RA[0]"] * 1.44, rel=1e-9)
    with pytest.raises(timing.TimingError, match="no readable Total"):
        timing.parse_power([line.replace("Total", "Totals") for line in found["power"]], "garbled")
    with pytest.raises(timing.TimingError, match="does not add up"):
        timing.parse_power([line.replace("1.001397e-04", "2.001397e-04") for line in found["power"]], "garbled")
    with pytest.raises(timing.TimingError, match="unreadable capacitance"):
        timing.parse_net_caps(["Net CLK", " Total capacitance: 0.08x"], "garbled")


def test_activities_are_checked_pin_by_pin():
    nets = ["CLK", "RA[0]", "RA[1]", "RA[2]", "ra_n0", "select0", "oe0", "oe_n0", "oe3", "oe_n3", "stored_n0_5",
            "stored_n3_5", "Q[5]", "reset_off"]
    found, drivers = timing.activities("read", nets, 4.0, 2.0)
    lines = canned("timing_power.rpt")["activities"]
    assert timing.check_activities(lines, found, drivers, 4.0, "canned") == len(lines)
    with pytest.raises(timing.TimingError, match="has 0.5 transitions .* not 0.25 at 0.5"):
        timing.check_activities([line.replace("6.25000e+07", "1.25000e+08") for line in lines], found, drivers,
                                4.0, "altered")
    with pytest.raises(timing.TimingError, match="propagated"):
        timing.check_activities([lines[0].replace("user", "propagated")], found, drivers, 4.0, "altered")
    with pytest.raises(timing.TimingError, match="unreadable activity"):
        timing.check_activities([lines[0] + " extra"], found, drivers, 4.0, "altered")


def test_activities_of_both_cases():
    nets = ["CLK", "WE", "WA[0]", "RA[0]", "RA[1]", "RA[2]", "D[3]", "Q[3]", "we_n", "en0", "en1", "gclk0", "gclk1",
            "w0", "w_n0", "w_n1", "select7", "oe_n7", "data3", "stored_n0_3", "stored_n1_3", "stored3_3"]
    write, write_drivers = timing.activities("write", nets, 4.0, 2.0)
    read, read_drivers = timing.activities("read", nets, 4.0, 2.0)
    assert write["CLK"] == (2, 0.5) and read["CLK"] == (0, 0)
    assert write["gclk0"] == (2, 0.5) and write["gclk1"] == (0, 0) and write["w_n0"] == (2, 0.5)
    assert write["stored_n0_3"] == (0.5, 0.5) and write["stored_n1_3"][0] == 0 and write["stored3_3"][0] == 0
    assert write["select7"] == (0, 1) and write["oe_n7"] == (0, 0)
    assert read["RA[0]"] == (1, 0.5) and read["RA[1]"] == (0, 0) and read["Q[3]"] == (0.5, 0.5)
    assert sum(toggles for toggles, _ in read_drivers.values()) == 0.5
    assert sum(toggles for toggles, _ in write_drivers.values()) == 0
    with pytest.raises(timing.TimingError, match="net spare has no activity"):
        timing.activities("write", nets + ["spare"], 4.0, 2.0)


# netlist and table

def test_netlist_names_ports_and_read_driver(tmp_path):
    netlist = timing.read_netlist(BLOCKS / ARRAY / f"{ARRAY}.v", ARRAY)
    assert netlist.read_driver == "exl_rdrv_1" and netlist.bits("RA") == ["RA[0]", "RA[1]", "RA[2]"]
    assert len(netlist.nets) == 168
    with pytest.raises(timing.TimingError, match="no netlist"):
        timing.read_netlist(tmp_path / "none.v", ARRAY)
    other = tmp_path / "other.v"
    other.write_text("module exlatch_array_d4 (CLK);\n  input CLK;\n  exl_rdrv_1 word0_read0 (.A(CLK));\nendmodule\n")
    with pytest.raises(timing.TimingError, match="no module exlatch_array_d2") as error:
        timing.read_netlist(other, ARRAY)
    print(error.value)
    odd = tmp_path / "odd.v"
    odd.write_text(garble((BLOCKS / ARRAY / f"{ARRAY}.v").read_text(), "exl_rdrv_1 word3_read2",
                          "exl_other word3_read2"))
    with pytest.raises(timing.TimingError, match="read drivers are exl_other, exl_rdrv_1"):
        timing.read_netlist(odd, ARRAY)


def test_table_states_its_run_and_every_figure():
    figures = dict.fromkeys(timing.FIGURES, 1.0)
    data = {array: {corner.name: dict(figures) for corner in timing.CORNERS}
            for array in ("exlatch_array_d2", "exlatch_array_d4")}
    text = timing.table(data, "run 17")
    print(text)
    assert text.splitlines()[0] == ".. Generated by ``python -m exlatch.array.timing`` from run 17."
    assert text.count("typ_1p20V_25C") == 2 and text.count("1.000") == 4 * len(timing.TABLE_ROWS)
    columns = [len(rule) for rule in text.splitlines()[2].split()]
    assert all(len(line) <= sum(columns) + 2 * (len(columns) - 1) for line in text.splitlines()[2:])
    del data["exlatch_array_d4"]["slow_1p08V_125C"]["energy_read_pj"]
    with pytest.raises(timing.TimingError, match="no energy_read_pj"):
        timing.table(data, "run 17")


def test_table_option_needs_a_run(capsys):
    with pytest.raises(SystemExit):
        timing.main(["--table", "figures.rst"])
    print(capsys.readouterr().err)


# missing inputs

def test_missing_netlist_liberty_or_spef_fails(tmp_path, monkeypatch):
    with pytest.raises(timing.TimingError, match="no routed database"):
        timing.run([ARRAY], setup_in(tmp_path, blocks=tmp_path))
    with pytest.raises(timing.TimingError, match="no project Liberty"):
        timing.run([ARRAY], setup_in(tmp_path, libraries=tmp_path))
    with monkeypatch.context() as patch:
        patch.setenv("PDK_ROOT", str(tmp_path))
        with pytest.raises(timing.TimingError, match="no kit Liberty"):
            timing.run([ARRAY], setup_in(tmp_path))
    with pytest.raises(timing.TimingError, match="no SPEF"):
        timing.run_sta(setup_in(tmp_path), ARRAY, TYPICAL, "figures")
    blocks = tmp_path / "blocks"
    (blocks / ARRAY).mkdir(parents=True)
    shutil.copy(BLOCKS / ARRAY / f"{ARRAY}.odb", blocks / ARRAY)
    with pytest.raises(timing.TimingError, match="no netlist"):
        timing.run([ARRAY], setup_in(tmp_path, blocks=blocks))


def test_missing_tool_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(timing.TimingError, match="openroad is not on PATH"):
        timing.run([ARRAY], setup_in(tmp_path))


def test_missing_rules_fail(tmp_path, monkeypatch):
    monkeypatch.setenv("FLOW_HOME", str(tmp_path))
    with pytest.raises(timing.TimingError, match="no OpenRCX rules file"):
        timing.extract(setup_in(tmp_path), ARRAY)
    rules = tmp_path / timing.RULES
    rules.parent.mkdir(parents=True)
    rules.write_text("Extraction Rules for OpenRCX\nDensityModel 0\nEND DensityModel 0\nDensityModel 1\n")
    with pytest.raises(timing.TimingError, match="models 0, 1"):
        timing.extract(setup_in(tmp_path), ARRAY)


# runs on the routed arrays, which must be built

@pytest.fixture(scope="module")
def measured(tmp_path_factory):
    work = tmp_path_factory.mktemp("array_timing")
    setup = setup_in(work)
    results = timing.run([ARRAY], setup)
    for result in results:
        print("\n".join(result.lines))
    return setup, {result.corner: result for result in results}


@pytest.fixture(scope="module")
def libraries(measured):
    """The kit's and the project's typical Liberty, parsed once."""
    setup, _ = measured
    return [Liberty(setup.kit_lib(TYPICAL)), Liberty(setup.project_lib(TYPICAL))]


def test_unannotated_or_garbled_spef_fails(measured, tmp_path):
    setup, _ = measured
    text = setup.spef(ARRAY).read_text()
    names = dict(re.findall(r"^\*(\d+) (\S+)$", text.split("*PORTS")[0], re.M))
    number = next(key for key, name in names.items() if name == "select3")
    blocks = re.split(r"(?m)^(?=\*D_NET )", text)
    kept = "".join(block for block in blocks if not block.startswith(f"*D_NET *{number} "))
    short = setup_in(tmp_path)
    short.spef(ARRAY).parent.mkdir(parents=True)
    short.spef(ARRAY).write_text(kept)
    with pytest.raises(timing.TimingError, match="1 unannotated") as error:
        timing.run_sta(short, ARRAY, TYPICAL, "figures", shift=0.1, read_enable="word*_read*/OE", read_edge="rise")
    print(error.value)
    short.spef(ARRAY).write_text(text[: len(text) // 2].replace("*CONN", "*CONX", 1))
    with pytest.raises(timing.TimingError, match="Error") as error:
        timing.run_sta(short, ARRAY, TYPICAL, "figures", shift=0.1, read_enable="word*_read*/OE", read_edge="rise")
    print(error.value)


def test_cell_missing_from_the_liberty_fails(measured, tmp_path):
    setup, _ = measured
    library = tmp_path / "lib" / TYPICAL.name / f"exlatch_{TYPICAL.name}.lib"
    library.parent.mkdir(parents=True)
    library.write_text(garble(setup.project_lib(TYPICAL).read_text(), "cell (exl_rdrv_1)", "cell (exl_rdrv_9)"))
    short = timing.Setup(setup.blocks, tmp_path / "lib", tmp_path / "work", setup.kit, setup.rules)
    short.spef(ARRAY).parent.mkdir(parents=True)
    shutil.copy(setup.spef(ARRAY), short.spef(ARRAY))
    with pytest.raises(timing.TimingError, match="module exl_rdrv_1 not found") as error:
        timing.run_sta(short, ARRAY, TYPICAL, "figures", shift=0.1, read_enable="word*_read*/OE", read_edge="rise")
    print(error.value)
    lines = ["unlinked word0_read0", "instances 207"]
    with pytest.raises(timing.TimingError, match="no Liberty cell for word0_read0"):
        timing.check_clean(lines, "made-up")


def test_every_figure_at_both_corners(measured):
    _, results = measured
    assert set(results) == {corner.name for corner in timing.CORNERS}
    for corner, result in results.items():
        assert all(result.figures[name] > 0 for name in timing.FIGURES), result.figures
        assert re.fullmatch(r"RA\[\d\]", result.figures["read_access_from"])
        assert re.fullmatch(r"Q\[\d\]", result.figures["read_access_to"])
    typical, slow = (results[corner.name].figures for corner in timing.CORNERS)
    assert all(slow[name] > typical[name] for name in timing.FIGURES if name.endswith("_ns"))


def test_path_delay_of_the_worst_read_edge(measured):
    setup, results = measured
    figures = results[TYPICAL.name].figures
    delay = timing.path_delay(ARRAY, TYPICAL.name, figures["read_access_from"], figures["read_access_from_edge"],
                              figures["read_access_to"], figures["read_access_to_edge"], setup)
    print(f"{figures['read_access_from']} to {figures['read_access_to']}: {delay:.4f} ns")
    assert delay == pytest.approx(figures["read_access_ns"], abs=1e-4)

    # WE reaches only the clock gates' enables, so it has no edge to Q
    with pytest.raises(timing.TimingError, match="no .* paths"):
        timing.path_delay(ARRAY, TYPICAL.name, "WE", "rise", "Q[0]", "rise", setup)
    with pytest.raises(timing.TimingError, match="edges are rise or fall"):
        timing.path_delay(ARRAY, TYPICAL.name, "RA[0]", "up", "Q[0]", "rise", setup)


def own_sta(setup: timing.Setup, body: str, name: str) -> dict:
    """A short OpenSTA run of the typical corner on the extracted array."""
    folder = setup.work / "hand"
    folder.mkdir(exist_ok=True)
    script = folder / f"{name}.tcl"
    script.write_text("\n".join([
        f"read_liberty {setup.kit_lib(TYPICAL)}", f"read_liberty {setup.project_lib(TYPICAL)}",
        f"read_verilog {setup.blocks / ARRAY / f'{ARRAY}.v'}", f"link_design {ARRAY}", f"read_spef {setup.spef(ARRAY)}",
        f"create_clock -name CLK -period {timing.PERIOD_NS} -waveform {{0 {timing.HIGH_NS}}} [get_ports CLK]",
        "set_propagated_clock [all_clocks]", f"set_load {timing.Q_LOAD_PF} [get_ports Q*]", body, "puts \"@@ end\""]))
    result = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(script)], capture_output=True, text=True,
                            timeout=60)
    assert result.returncode == 0, result.stderr
    return timing.sections(result.stdout, name)


def test_setup_of_data_by_hand(measured, libraries):
    # the capture flip-flop's own setup at the slews seen, plus the wire from the port, less the clock's latency
    setup, results = measured
    kit = libraries[0]
    by_edge = {}

    # D at 0.5 ns and CLK at 0.05 ns, where the table's two axes and its two edges part
    for slew in (timing.INPUT_SLEW_NS, 0.5):
        found = own_sta(setup, "\n".join([
            f"set_input_transition {slew} [get_ports D*]",
            f"set_input_transition {timing.INPUT_SLEW_NS} [get_ports CLK]",
            "set_input_delay 0 -clock CLK [get_ports D*]", "puts \"@@ section setup_d\"",
            "report_checks -from [get_ports D*] -group_path_count 100 -endpoint_path_count 100 "
            "-format full_clock_expanded -fields {slew cap input_pin} -digits 4"]), f"setup_d_{slew}")
        value, path = timing.worst_setup(timing.parse_paths(found["setup_d"], "hand"), 0.0, "hand")
        data, clock = path.last, path.pins(path.capture)[-1]
        table = f"{data.sense}_constraint"
        point = (data.slew, clock.slew)
        library = kit.interpolated("sg13g2_dfrbpq_1", "D", "CLK", "setup_rising", table, point)
        latency = clock.time - timing.PERIOD_NS
        hand = data.time + library - latency
        others = {"swapped axes": kit.interpolated("sg13g2_dfrbpq_1", "D", "CLK", "setup_rising", table, point[::-1]),
                  "other edge": kit.interpolated("sg13g2_dfrbpq_1", "D", "CLK", "setup_rising",
                                                 "fall_constraint" if data.sense == "rise" else "rise_constraint",
                                                 point)}
        print(f"D slew {slew}: STA {value:.4f} ns, by hand {data.time:.4f} + {library:.4f} - {latency:.4f} = "
              f"{hand:.4f} ns; " + ", ".join(f"{name} {other:.4f}" for name, other in others.items()))
        assert hand == pytest.approx(value, rel=0.05)
        assert hand == pytest.approx(value, abs=0.001)
        by_edge[slew] = (value, others)
    assert results[TYPICAL.name].figures["setup_d_ns"] == pytest.approx(by_edge[timing.INPUT_SLEW_NS][0], abs=1e-4)

    # at the slow data edge the wrong axis or edge would miss by several times that
    value, others = by_edge[0.5]
    assert all(abs(other - value) > 0.005 for other in others.values())


def test_least_high_phase_by_hand(measured, libraries):
    setup, results = measured
    figures = results[TYPICAL.name].figures
    folder = setup.work / ARRAY / TYPICAL.name
    found = timing.sections((folder / "figures.rpt").read_text(), "figures")
    capture = timing.parse_paths(found["capture"], "capture")
    path = next(path for path in capture if path.last.pin == figures["least_high_bit"]
                and abs(timing.least_high_of(path, "hand") - figures["least_high_ns"]) < 1e-4)
    word = re.match(r"word(\d+)_", path.last.pin)[1]

    # arrival of the new data at D: the arcs and wires of its path from CLK rising
    arrival = sum(step.delay for step in path.pins())

    # W falls through the clock gate and the driver, with the wire delays of the rising edge
    wires = {step.pin: step.delay for step in path.pins(path.capture)}
    dcalc = own_sta(setup, "\n".join([
        f"set_input_transition {timing.INPUT_SLEW_NS} [all_inputs]", "puts \"@@ section gate\"",
        f"report_dcalc -from word{word}_gate/CLK -to word{word}_gate/GCLK -digits 4", "puts \"@@ section line\"",
        f"report_dcalc -from word{word}_write_line/A -to word{word}_write_line/W -digits 4"]), "least_high")

    def falling(lines: list[str]) -> tuple[float, float]:
        text = "\n".join(lines)
        part = text[text.index("v -> "):]
        return (float(re.search(r"^Delay = (\S+)", part, re.M)[1]), float(re.search(r"^Slew = (\S+)", part, re.M)[1]))

    gate, _ = falling(dcalc["gate"])
    line, slew = falling(dcalc["line"])
    closing = (wires[f"word{word}_gate/CLK"] + gate + wires[f"word{word}_write_line/A"] + line
               + wires[path.last.pin.replace("/D", "/W")])

    # the bit's setup to W falling at the slews seen
    own = libraries[1]
    bit = "exl_gglatch_d2_1"
    library = own.interpolated(bit, "D", "W", "setup_falling", f"{path.last.sense}_constraint", (slew, path.last.slew))
    hand = arrival + library - closing
    print(f"{path.start} -> {path.last.pin}: {arrival:.4f} + {library:.4f} - {closing:.4f} = {hand:.4f} ns by hand, "
          f"{figures['least_high_ns']:.4f} ns from STA")
    assert hand == pytest.approx(figures["least_high_ns"], abs=0.003)


def test_read_energy_by_hand(measured, libraries):
    """The read's energy from the Liberty tables and half C V^2 of each net it toggles."""
    setup, results = measured

    def cell(name):
        return next(group for library in libraries for group in library.library.get_groups("cell", name))

    def numbers(value) -> list[float]:
        return [float(item) for item in str(value).replace("\\\n", "").replace('"', "").split(",")]

    def lookup(group, slew: float, load: float) -> float:
        rows = [numbers(row) for row in group["values"]]
        first, second = (numbers(group[key][0] if isinstance(group[key], list) else group[key])
                         for key in ("index_1", "index_2"))

        def span(index, value):
            low = max(position for position in range(len(index) - 1) if index[position] <= value)
            return low, (value - index[low]) / (index[low + 1] - index[low])

        (row, down), (column, across) = span(first, slew), span(second, load)
        near = rows[row][column] * (1 - across) + rows[row][column + 1] * across
        far = rows[row + 1][column] * (1 - across) + rows[row + 1][column + 1] * across
        return near * (1 - down) + far * down

    def internal(name: str, pin: str, related: str, slew: float, load: float) -> float:
        group = next(group for group in cell(name).get_groups("pin", pin)[0].get_groups("internal_power")
                     if str(group["related_pin"]).strip('"') == related)
        return sum(lookup(group.get_groups(edge)[0], slew, load) for edge in ("rise_power", "fall_power")) / 2

    def pin_cap(name: str, pin: str) -> float:
        value = cell(name).get_groups("pin", pin)[0]["capacitance"]
        return float(value) if value is not None else 0.0

    # net loads: routed wire from the SPEF and the pins on each net from the netlist
    spef = setup.spef(ARRAY).read_text()
    names = dict(re.findall(r"^\*(\d+) (\S+)$", spef.split("*PORTS")[0], re.M))
    wire = {names[number]: float(value) for number, value in re.findall(r"^\*D_NET \*(\d+) (\S+)", spef, re.M)}
    pins = {}
    for master, _, connections in re.findall(r"^\s*(\w+)\s+(\w+)\s*\((.*)\);",
                                             (setup.blocks / ARRAY / f"{ARRAY}.v").read_text(), re.M):
        for pin, net in re.findall(r"\.(\w+)\(([^)]*)\)", connections):
            pins.setdefault(net, []).append((master, pin))

    def load(net: str) -> float:
        return wire[net] + sum(pin_cap(master, pin) for master, pin in pins[net]) + (
            timing.Q_LOAD_PF if net.startswith("Q[") else 0.0)

    # RA[0] flips between words 0 and 1, whose select and enables flip once, and half the Q bits flip
    toggled = {"RA[0]": 1, "ra_n0": 1, "select0": 1, "select1": 1, "oe0": 1, "oe1": 1, "oe_n0": 1, "oe_n1": 1}
    toggled.update({f"Q[{bit}]": 0.5 for bit in range(8)})
    vdd = TYPICAL.vdd
    switching = sum(0.5 * load(net) * vdd ** 2 * count for net, count in toggled.items())

    # take a typical internal slew of 0.1 ns, and each Q flip from one of the two enabled read drivers
    cells = internal("sg13g2_inv_1", "Y", "A", timing.INPUT_SLEW_NS, load("ra_n0"))
    for word in (0, 1):
        cells += internal("sg13g2_nor3_1", "Y", "A", 0.1, load(f"select{word}"))
        cells += internal("exl_wldrv_1", "W", "A", 0.1, load(f"oe{word}"))
        cells += internal("exl_wldrv_1", "W_N", "A", 0.1, load(f"oe_n{word}"))
        cells += sum(0.25 * internal("exl_rdrv_1", "Z", "OE", 0.1, load(f"Q[{bit}]")) for bit in range(8))
    hand = switching + cells
    figure = results[TYPICAL.name].figures["energy_read_pj"]
    print(f"read energy by hand {switching:.4f} pJ switching + {cells:.4f} pJ internal = {hand:.4f} pJ, "
          f"{figure:.4f} pJ from STA")
    assert hand == pytest.approx(figure, rel=0.2)


def test_command_writes_the_summary_and_table(tmp_path):
    table = tmp_path / "figures.rst"
    assert timing.main([ARRAY, "--out", str(tmp_path / "out"), "--table", str(table), "--run", "a test run"]) == 0
    data = json.loads((tmp_path / "out/timing.json").read_text())
    assert set(data[ARRAY]) == {corner.name for corner in timing.CORNERS}
    assert "a test run" in table.read_text().splitlines()[0]


def arc_delays(path, libraries: list[Liberty], bit_cell: str) -> tuple[float, float]:
    """The cell arcs of a path from their Liberty tables at the slew and load that STA reports, and its wires."""
    masters = {"inv": "sg13g2_inv_1", "nor3": "sg13g2_nor3_1", "read_line": "exl_wldrv_1", "read": "exl_rdrv_1",
               "bit": bit_cell}
    cells, wires = 0.0, 0.0
    steps = path.pins()
    for before, step in zip(steps, steps[1:]):
        if before.pin.split("/")[0] != step.pin.split("/")[0]:
            wires += step.delay
            continue
        instance, related = before.pin.split("/")
        pin = step.pin.split("/")[1]
        role = ("read_line" if instance.endswith("_read_line") else "nor3" if instance.endswith("_read")
                else "inv" if "_ra_n" in instance else "bit" if "_bit" in instance else "read")
        kind = {"OE": "three_state_enable"}.get(related, "combinational")
        library = next(library for library in libraries if library.library.get_groups("cell", masters[role]))
        table = f"cell_{step.sense}"
        cells += library.interpolated(masters[role], pin, related, kind, table, (before.slew, step.cap))
    return cells, wires


def test_read_access_by_hand(measured, libraries):
    # each arc of the worst read path from its table, at the input slew and the whole net's load
    setup, results = measured
    found = timing.sections((setup.work / ARRAY / TYPICAL.name / "figures.rpt").read_text(), "figures")
    figures = results[TYPICAL.name].figures
    section = f"read_access {figures['read_access_from']} {figures['read_access_from_edge']}"
    path = next(path for path in timing.parse_paths(found[section], "read")
                if abs(path.arrival - figures["read_access_ns"]) < 1e-4)
    cells, wires = arc_delays(path, libraries, "exl_gglatch_d2_1")

    # the bit line: its routed wire, eight read drivers and the port load
    spef = setup.spef(ARRAY).read_text()
    names = {name: number for number, name in re.findall(r"^\*(\d+) (\S+)$", spef.split("*PORTS")[0], re.M)}
    wire = float(re.search(rf"^\*D_NET \*{names[path.last.pin]} (\S+)", spef, re.M)[1])
    driver = libraries[1].attribute("exl_rdrv_1", f"{path.pins()[-2].sense}_capacitance", "Z")
    line = wire + 8 * driver + timing.Q_LOAD_PF
    print(f"{path.describe()}: arcs {cells:.4f} + wires {wires:.4f} = {cells + wires:.4f} ns by hand, "
          f"{figures['read_access_ns']:.4f} ns from STA; bit line {line * 1e3:.2f} fF by hand, "
          f"{path.pins()[-2].cap * 1e3:.2f} fF in STA")
    assert cells + wires == pytest.approx(figures["read_access_ns"], rel=0.05)
    assert line == pytest.approx(path.pins()[-2].cap, rel=0.02)


def test_clk_to_q_by_hand(measured, libraries):
    # the new data at the bit's D, then the bit and its read driver from their tables
    setup, results = measured
    found = timing.sections((setup.work / ARRAY / TYPICAL.name / "figures.rpt").read_text(), "figures")
    figures = results[TYPICAL.name].figures
    path = next(path for path in timing.parse_paths(found["clk_to_q"], "clk_to_q")
                if abs(path.arrival - figures["clk_to_q_ns"]) < 1e-4)
    assert timing.via_data(path)
    data = path.pins()[[step.pin for step in path.pins()].index(f"{path.start}/D")]
    capture = next(item for item in timing.parse_paths(found["capture"], "capture")
                   if item.last.pin == data.pin and item.last.sense == data.sense)
    tail = timing.TimingPath(path.start, path.end, launch=path.pins()[path.pins().index(data):])
    cells, wires = arc_delays(tail, libraries, "exl_gglatch_d2_1")
    hand = capture.arrival + cells + wires
    print(f"{path.start}: data at D {capture.arrival:.4f} + arcs {cells:.4f} + wires {wires:.4f} = {hand:.4f} ns "
          f"by hand, {figures['clk_to_q_ns']:.4f} ns from STA")
    assert hand == pytest.approx(figures["clk_to_q_ns"], rel=0.05)
