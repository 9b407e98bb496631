"""Register file generator tests."""

import re
import shutil
from pathlib import Path

import pytest

from exlatch.array import netlist, plan, register_file
from exlatch.array.__main__ import main
from exlatch.array.plan import Block, Instance, PlanError
from exlatch.array.sampler import LibraryCell

ROOT = Path(__file__).resolve().parent.parent
OWN_CELLS = ("exl_gglatch_d2_1", "exl_gglatch_d4_1", "exl_tap_1", "exl_wcgate_1", "exl_wldrv_1",
             "exl_rdrv_1", "exl_fill_1", "exl_fill_2", "exl_fill_4")
WORD_ROW = ["exl_tap_1", "exl_wcgate_1", "exl_wldrv_1", "exl_wldrv_1"] + ["exl_rdrv_1", "bit"] * 8 + ["exl_tap_1"]
KIT_WORD_ROW = ["sg13g2_lgcp_1", "sg13g2_buf_2", "sg13g2_inv_2"] + ["sg13g2_dlhq_1", "sg13g2_ebufn_2"] * 8


def own_cells(folder: Path = ROOT / "views/lef") -> list[LibraryCell]:
    return [LibraryCell(name, folder / f"{name}.lef", ROOT / "build/gds" / f"{name}.gds",
                        ROOT / "views/spice" / f"{name}.spice") for name in OWN_CELLS]


def cells() -> list[LibraryCell]:
    return own_cells() + register_file.kit_cells()


def word_part(row: list[Instance]) -> list[str]:
    """Masters of a row from its first tap on, with the bit named as such."""
    start = next(index for index, instance in enumerate(row) if instance.macro.name == "exl_tap_1")
    return ["bit" if "gglatch" in instance.macro.name else instance.macro.name for instance in row[start:]]


@pytest.mark.parametrize("depth", [2, 4])
def test_every_port_and_word_row_cell_in_the_netlist(depth):
    block = register_file.register_file(cells(), depth)
    text = netlist.verilog(block)
    print(f"{block.name}: {len(block.instances)} instances, {len(block.rows)} rows, {block.width_sites} sites")
    for declaration in ["input CLK;", "input WE;", "input [2:0] WA;", "input [2:0] RA;", "input [7:0] D;",
                        "output [7:0] Q;"]:
        assert declaration in text, declaration
    assert block.name == f"exlatch_array_d{depth}"
    assert len(block.rows) == 8
    for row in block.rows:
        assert word_part(row) == WORD_ROW
    for name in {*WORD_ROW[:4], "exl_rdrv_1", f"exl_gglatch_d{depth}_1", "sg13g2_dfrbpq_1", "sg13g2_buf_4",
                 "sg13g2_nor4_1", "sg13g2_nor3_1", "sg13g2_inv_1", "sg13g2_tiehi"}:
        assert re.search(rf"^\s+{name} \w+ \(", text, re.M), f"{name} is not in the netlist"


def test_kit_array_has_the_same_heads_and_a_word_of_kit_cells():
    mine = register_file.register_file(cells(), 2)
    block = register_file.register_file(cells(), register_file.KIT)
    text = netlist.verilog(block)
    print(f"{block.name}: {len(block.instances)} instances, rows {block.width_sites * 0.48:.2f} um")
    assert block.name == "exlatch_array_kit"
    assert [port.name for port in block.ports] == [port.name for port in mine.ports]

    # heads equal to the released array's, then the kit word of 290 sites (139.20 um rows)
    for row, own_row in zip(block.rows, mine.rows):
        head = [(instance.name, instance.macro.name, instance.nets) for instance in row if instance.name.startswith("head")]
        assert head == [(instance.name, instance.macro.name, instance.nets) for instance in own_row
                        if instance.name.startswith("head")]
        assert [instance.macro.name for instance in row if instance.name.startswith("word")] == KIT_WORD_ROW
    assert block.row_sites() == [290] * 8

    # TE_B of each read driver is the inverted read select of its own word
    for word in range(8):
        select = next(instance for instance in block.instances if instance.name == f"word{word}_read_line")
        assert select.nets == {"A": f"select{word}", "Y": f"oe_n{word}"}
        assert re.search(rf"sg13g2_ebufn_2 word{word}_read7 \(\.A\(stored{word}_7\), \.TE_B\(oe_n{word}\), "
                         rf"\.Z\(Q\[7\]\)\);", text)


@pytest.mark.parametrize("depth", [2, 4, "kit"])
def test_bit_columns_line_up_and_rows_are_equal(depth):
    block = register_file.register_file(cells(), depth)
    widths = block.row_sites()
    columns = {tuple(placement.site for placement in block.placements()
                     if placement.row == row and placement.instance.name.startswith(f"word{row}_bit"))
               for row in range(8)}
    word_sites = [sum(instance.macro.sites for instance in row if instance.name.startswith("word"))
                  for row in block.rows]
    print(f"rows {widths[0] * 0.48:.2f} um, word part {word_sites[0] * 0.48:.2f} um, "
          f"first bit columns {sorted(columns)[0][:3]}")
    assert len(set(widths)) == 1
    assert len(columns) == 1
    assert {width - word for width, word in zip(widths, word_sites)} == {50}


def test_rows_of_the_word_row_width_pass_and_one_site_more_fails():
    block = register_file.register_file(cells(), 2)
    register_file.require_rows_fit(block)
    filler = next(instance.macro for instance in block.instances if instance.macro.name == "exl_fill_1")

    # a row of shared cells beside the word rows, first exactly as wide, then one site wider
    shared = [Instance(f"shared{index}", filler, {}) for index in range(block.width_sites)]
    block.rows.append(shared)
    register_file.require_rows_fit(block)
    shared.append(Instance("shared_extra", filler, {}))
    with pytest.raises(PlanError, match=f"row 8 is {len(shared)} sites wide, wider than the {len(shared) - 1}-site") as error:
        register_file.require_rows_fit(block)
    print(error.value)


def test_a_capture_row_is_refused():
    block = register_file.register_file(cells(), 2)
    flop = next(instance.macro for instance in block.instances if instance.macro.name == "sg13g2_dfrbpq_1")
    nor = next(instance.macro for instance in block.instances if instance.macro.name == "sg13g2_nor4_1")
    block.rows.append([Instance(f"capture{index}", flop, {}) for index in range(8)]
                      + [Instance(f"decode{index}", nor, {}) for index in range(16)])
    with pytest.raises(PlanError, match="row 8 is 312 sites wide") as error:
        register_file.require_rows_fit(block)
    print(error.value)


@pytest.mark.parametrize("bits", [8, 5, 12])
def test_one_capture_flip_flop_for_each_bit(bits):
    block = register_file.register_file(cells(), 2, bits=bits)
    flops = [instance for instance in block.instances if instance.macro.name == "sg13g2_dfrbpq_1"]
    print(f"{bits} bits: {len(flops)} flip-flops in rows {sorted({name.name[4] for name in flops})}")
    assert len(flops) == bits
    assert sorted(instance.nets["D"] for instance in flops) == sorted(f"D[{bit}]" for bit in range(bits))
    register_file.require_rows_fit(block)


@pytest.mark.parametrize("depth", [2, 4, "kit"])
def test_each_data_column_is_driven_by_a_buffer_behind_its_flip_flop(depth):
    block = register_file.register_file(cells(), depth)
    drivers = {}
    for instance in block.instances:
        for pin, net in instance.nets.items():
            if net.startswith("data") and pin in ("Q", "X", "Y"):
                drivers.setdefault(net, []).append(instance)
    print({net: [instance.name for instance in found] for net, found in sorted(drivers.items())})
    assert sorted(drivers) == [f"data{bit}" for bit in range(8)]
    for bit in range(8):
        [buffer] = drivers[f"data{bit}"]
        assert buffer.macro.name == "sg13g2_buf_4" and buffer.nets == {"A": f"captured{bit}", "X": f"data{bit}"}
        loads = [instance for instance in block.instances if f"captured{bit}" in instance.nets.values()]
        assert sorted(instance.macro.name for instance in loads) == ["sg13g2_buf_4", "sg13g2_dfrbpq_1"]
        flop = next(instance for instance in loads if instance.macro.name == "sg13g2_dfrbpq_1")
        assert flop.nets["D"] == f"D[{bit}]" and flop.nets["Q"] == f"captured{bit}"
        row = next(row for row in block.rows if flop in row)
        head = [instance for instance in row if instance.name.startswith("head") and "_fill" not in instance.name]
        assert head[-1] is buffer and row.index(flop) < row.index(buffer)


@pytest.mark.parametrize("depth", [2, 4])
def test_each_read_driver_sits_mirrored_at_the_q_n_end_of_its_bit(depth):
    block = register_file.register_file(cells(), depth)
    orientations = {}
    for placement in block.placements():
        instance = placement.instance
        if instance.name.startswith("word") and "_bit" in instance.name:
            driver = block.rows[placement.row][block.rows[placement.row].index(instance) - 1]
            assert driver.macro.name == "exl_rdrv_1" and driver.nets["A"] == instance.nets["Q_N"]
            assert driver.mirrored and not instance.mirrored
        if instance.macro.name == "exl_rdrv_1":
            orientations.setdefault(placement.row % 2, set()).add(placement.orientation)
    print(orientations)
    assert orientations == {0: {"MY"}, 1: {"R180"}}


def test_orientations_of_plain_and_mirrored_instances():
    block = register_file.register_file(cells(), "kit")
    found = {(placement.flipped, placement.instance.mirrored, placement.orientation)
             for placement in block.placements()}
    print(sorted(found))
    assert found == {(False, False, "R0"), (True, False, "MX")}
    assert plan.ORIENTATIONS == {(False, False): "R0", (True, False): "MX", (False, True): "MY", (True, True): "R180"}


def test_decoders_select_each_word_once():
    block = register_file.register_file(cells(), 2)
    inverted = {instance.nets["Y"]: instance.nets["A"] for instance in block.instances
                if instance.macro.name == "sg13g2_inv_1"}

    # a NOR's output is high when each of its inputs is low
    def selected(gate: Instance, address: int, bus: str, enable: int = 1) -> bool:
        values = {f"{bus}[{bit}]": address >> bit & 1 for bit in range(3)} | {"WE": enable}
        values |= {net: 1 - values[source] for net, source in inverted.items() if source in values}
        return not any(values[net] for pin, net in gate.nets.items() if pin != "Y")

    for word in range(8):
        write = next(instance for instance in block.instances if instance.name == f"head{word}_write")
        read = next(instance for instance in block.instances if instance.name == f"head{word}_read")
        assert [selected(write, address, "WA") for address in range(8)] == [address == word for address in range(8)]
        assert not any(selected(write, address, "WA", enable=0) for address in range(8))
        assert [selected(read, address, "RA") for address in range(8)] == [address == word for address in range(8)]
    print("each address enables one write and one read decoder, and WE low enables none")


def device_count(text: str, name: str, definitions: dict[str, str]) -> int:
    """Transistors under one subcircuit, through every level of instances."""
    body = definitions[name]
    count = 0
    for line in body.splitlines():
        words = line.split()
        if not words or not words[0][0] in "Xx":
            continue
        master = next((word for word in reversed(words[1:]) if "=" not in word), "")
        if master in ("sg13_lv_nmos", "sg13_lv_pmos"):
            count += 1
        elif master in definitions:
            count += device_count(text, master, definitions)
        else:
            raise AssertionError(f"{name}: no subcircuit {master}")
    return count


def subcircuits(*texts: str) -> dict[str, str]:
    found = {}
    for text in texts:
        for name, body in re.findall(r"^\.subckt (\S+)[^\n]*\n(.*?)^\.ends", text, re.M | re.S | re.I):
            found.setdefault(name, body)
    return found


@pytest.mark.parametrize("depth", [2, 4, "kit"])
def test_spice_device_count_is_the_sum_of_its_cells(depth, tmp_path):
    block = register_file.register_file(cells(), depth)
    pins = {cell.name: netlist.subcircuit_pins(cell.schematic, cell.name) for cell in cells()
            if cell.name in block.masters()}
    text = netlist.spice(block, pins)
    kit = register_file.kit_cells()[0].schematic.read_text()
    own = "\n".join((ROOT / "views/spice" / f"{name}.spice").read_text() for name in OWN_CELLS)
    definitions = subcircuits(text, kit, own)

    # once through the written netlist, once from the block's instances
    written = device_count(text, block.name, definitions)
    expected = sum(device_count(text, instance.macro.name, definitions) for instance in block.instances)
    print(f"{block.name}: {written} transistors in the netlist, {expected} from its {len(block.instances)} cells")
    assert written == expected
    assert len(re.findall(r"^X", text, re.M)) == len(block.instances)


def test_spice_refuses_an_open_pin():
    block = register_file.register_file(cells(), 2)
    pins = {cell.name: netlist.subcircuit_pins(cell.schematic, cell.name) for cell in cells()}
    driver = next(instance for instance in block.rows[0] if instance.name == "word0_read7")
    del driver.nets["Z"]
    with pytest.raises(PlanError, match="pin Z of word0_read7 is left open") as error:
        netlist.spice(block, pins)
    print(error.value)


def test_missing_lef_refused(tmp_path):
    folder = tmp_path / "lef"
    shutil.copytree(ROOT / "views/lef", folder)
    (folder / "exl_rdrv_1.lef").unlink()
    with pytest.raises(PlanError, match="exl_rdrv_1: no LEF at") as error:
        register_file.register_file(own_cells(folder) + register_file.kit_cells(), 2)
    print(error.value)


def test_cell_off_the_site_grid_refused(tmp_path):
    folder = tmp_path / "lef"
    shutil.copytree(ROOT / "views/lef", folder)
    path = folder / "exl_wcgate_1.lef"
    path.write_text(path.read_text().replace("SIZE 5.76 BY 3.78", "SIZE 5.77 BY 3.78"))
    with pytest.raises(PlanError, match="exl_wcgate_1 is 5.77 um wide, off the 0.48 um site grid") as error:
        register_file.register_file(own_cells(folder) + register_file.kit_cells(), 2)
    print(error.value)


@pytest.mark.parametrize("option, value, said", [
    ("--words", "3", "a power of two of at least 2 words, not 3"),
    ("--words", "0", "a power of two of at least 2 words, not 0"),
    ("--words", "-8", "a power of two of at least 2 words, not -8"),
    ("--bits", "0", "at least 1 bit a word, not 0"),
    ("--depth", "3", "the bit depth is 2 or 4, not 3"),
])
def test_bad_size_refused_and_nothing_written(option, value, said, tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(ROOT)
    config = tmp_path / "cells.toml"
    config.write_text('[library]\ncells = [' + ", ".join(f'"{name}"' for name in OWN_CELLS) + ']\n'
                      'lef = ["views/lef/{cell}.lef"]\nlayout = "build/gds/{cell}.gds"\n'
                      'schematic = "views/spice/{cell}.spice"\n')
    out = tmp_path / "out"
    status = main(["array", option, value, "--config", str(config), "--out", str(out), "--plan-only"])
    printed = capsys.readouterr()
    print(f"exlatch block array {option} {value}: {printed.err.strip()}")
    assert status == 2
    assert said in printed.err and len(printed.err.strip().splitlines()) == 1
    assert not out.exists()


def test_plan_writes_the_netlists(tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(ROOT)
    config = tmp_path / "cells.toml"
    config.write_text('[library]\ncells = [' + ", ".join(f'"{name}"' for name in OWN_CELLS) + ']\n'
                      'lef = ["views/lef/{cell}.lef"]\nlayout = "build/gds/{cell}.gds"\n'
                      'schematic = "views/spice/{cell}.spice"\n')
    status = main(["array", "--depth", "4", "--config", str(config), "--out", str(tmp_path), "--plan-only"])
    print(capsys.readouterr().out)
    folder = tmp_path / "exlatch_array_d4"
    assert status == 0
    assert {path.suffix for path in folder.iterdir()} == {".v", ".tcl", ".spice"}
    assert ".subckt exlatch_array_d4 CLK WE WA[0] WA[1] WA[2] RA[0]" in (folder / "exlatch_array_d4.spice").read_text()


def steps(vectors: list[str]):
    """Each vector with the input levels after it, buses as numbers, and whether CLK rose."""
    state = dict.fromkeys(("CLK", "WE", "WA", "RA", "D"), 0)
    for vector in vectors:
        before = state["CLK"]
        for word in vector.removeprefix("? ").split():
            pin, level = word.split("=")
            name, _, bit = pin.partition("[")
            assert name in state, f"{vector}: no pin {pin}"
            if bit:
                state[name] = state[name] & ~(1 << int(bit[:-1])) | int(level) << int(bit[:-1])
            else:
                state[name] = int(level)
        yield vector, dict(state), state["CLK"] and not before


def replay(vectors: list[str], also: tuple[int, int] | None = None):
    """Words written with WE high at each rising edge, and each judged read with its data.

    With `also`, every write of the first word lands in the second word as well."""
    stored, written, reads = {}, [], []
    for index, (vector, state, rose) in enumerate(steps(vectors)):
        if rose and state["WE"]:
            stored[state["WA"]] = state["D"]
            written.append(state["WA"])
            if also and state["WA"] == also[0]:
                stored[also[1]] = state["D"]
        if not vector.startswith("?"):
            assert state["RA"] in stored, f"{vector}: reads a word never written"
            reads.append((index, state["RA"], stored[state["RA"]]))
    return written, reads


def test_vectors_write_every_word_and_read_it_back():
    vectors = register_file.logic_vectors()
    print("\n".join(vectors))
    written, reads = replay(vectors)
    first_pass_end = 2 * 8

    # every word written with its own data and read at once, with each column at both levels
    assert written == list(range(8))
    assert len({data for index, word, data in reads if index < first_pass_end}) == 8
    assert {word for index, word, _ in reads if index < first_pass_end and vectors[index].startswith("CLK=1")} \
        == set(range(8))
    for bit in range(8):
        assert {data >> bit & 1 for _, _, data in reads} == {0, 1}
    assert 18 <= len(vectors) <= 22

    # a write with WE low, then WE, WA and D raised while CLK stays high, and both words read after
    low = next(index for index, vector in enumerate(vectors) if vector.startswith("CLK=0 WE=0"))
    assert vectors[low + 1].startswith("CLK=1") and vectors[low + 2].startswith("CLK=1 WE=1 WA[")
    assert {word for index, word, _ in reads if index > low} == {4, 7}


@pytest.mark.xfail(strict=True, reason="the 20 vectors that the sign-off stage's time allows read only words 2, 4 and 7 "
                                      "after the first pass, and see such a fault for 8 of the 56 pairs "
                                      "(design review row 27)")
def test_vectors_catch_a_write_that_also_lands_in_another_word():
    vectors = register_file.logic_vectors()
    _, expected = replay(vectors)
    pairs = [(first, second) for first in range(8) for second in range(8) if first != second]
    caught = sum(replay(vectors, also=pair)[1] != expected for pair in pairs)
    print(f"a write landing in a second word as well is seen in {caught} of {len(pairs)} pairs")
    # a second word written after the first hides the fault, so half the pairs are out of reach of any read
    assert caught >= len(pairs) // 2


def test_vectors_in_the_configuration_are_the_generated_ones():
    import tomllib
    data = tomllib.loads((ROOT / "signoff/exlatch.toml").read_text())
    arrays = [entry for entry in data["cell"] if entry["name"].startswith("exlatch_array")]
    print([entry["name"] for entry in arrays])
    assert [entry["name"] for entry in arrays] == ["exlatch_array_d2", "exlatch_array_d4", "exlatch_array_kit"]
    for entry in arrays:
        assert entry["vectors"] == register_file.logic_vectors()
        assert entry["row"] is False
