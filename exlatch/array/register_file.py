"""Register file of word rows with row heads."""

from __future__ import annotations

import os
from dataclasses import dataclass
from pathlib import Path

from exlatch.array.plan import SITE_WIDTH_NM, Block, Instance, Macro, PlanError, Port, read_macro
from exlatch.array.sampler import LibraryCell

WORDS = 8
BITS = 8
DEPTHS = {2: "exl_gglatch_d2_1", 4: "exl_gglatch_d4_1"}

# library cells of a word row
TAP = "exl_tap_1"
CLOCK_GATE = "exl_wcgate_1"
LINE_DRIVER = "exl_wldrv_1"
READ_DRIVER = "exl_rdrv_1"
FILLS = ("exl_fill_4", "exl_fill_2", "exl_fill_1")

# kit cells of the row heads, with the decoder gate for each number of inputs
KIT_LIBRARY = "sg13g2_stdcell"
FLOP = "sg13g2_dfrbpq_1"
DATA_BUFFER = "sg13g2_buf_4"
INVERTER = "sg13g2_inv_1"
TIE_HIGH = "sg13g2_tiehi"
DECODERS = {1: "sg13g2_inv_1", 2: "sg13g2_nor2_1", 3: "sg13g2_nor3_1", 4: "sg13g2_nor4_1"}
DECODER_PINS = ("A", "B", "C", "D")

# word row of the kit-cell array, the reference of the area ratio
KIT = "kit"
KIT_BIT = "sg13g2_dlhq_1"
KIT_READ_DRIVER = "sg13g2_ebufn_2"
KIT_CLOCK_GATE = "sg13g2_lgcp_1"
KIT_WRITE_LINE = "sg13g2_buf_2"
KIT_READ_SELECT = "sg13g2_inv_2"


def name_of(depth: int | str, words: int = WORDS, bits: int = BITS) -> str:
    base = "exlatch_array_kit" if depth == KIT else f"exlatch_array_d{depth}"
    return base if (words, bits) == (WORDS, BITS) else f"{base}_{words}x{bits}"


def address_bits(words: int) -> int:
    """Address width of a word count, refusing counts the row heads cannot decode."""
    if isinstance(words, bool) or not isinstance(words, int) or words < 2 or words & (words - 1):
        raise PlanError(f"a register file needs a power of two of at least 2 words, not {words}")
    width = words.bit_length() - 1
    if width + 1 > max(DECODERS):
        raise PlanError(f"the row heads decode at most {2 ** (max(DECODERS) - 1)} words, not {words}")
    return width


def check_bits(bits: int) -> int:
    if isinstance(bits, bool) or not isinstance(bits, int) or bits < 1:
        raise PlanError(f"a register file needs at least 1 bit a word, not {bits}")
    return bits


def check_depth(depth: int | str) -> str:
    if depth == KIT:
        return KIT_BIT
    if depth not in DEPTHS:
        raise PlanError(f"the bit depth is 2 or 4, not {depth}")
    return DEPTHS[depth]


def kit_cells(root: Path | None = None) -> list[LibraryCell]:
    """The kit cells of the row heads, from the kit's LEF and GDS."""
    if root is None:
        root = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
    library = root / "libs.ref" / KIT_LIBRARY
    lef = library / "lef" / f"{KIT_LIBRARY}.lef"
    gds = library / "gds" / f"{KIT_LIBRARY}.gds"
    schematic = library / "spice" / f"{KIT_LIBRARY}.spice"
    names = sorted({FLOP, DATA_BUFFER, INVERTER, TIE_HIGH, *DECODERS.values(), KIT_BIT, KIT_READ_DRIVER, KIT_CLOCK_GATE,
                    KIT_WRITE_LINE, KIT_READ_SELECT})
    return [LibraryCell(name, lef, gds, schematic) for name in names]


@dataclass
class Parts:
    """Every macro that a register file is built of."""
    bit: Macro
    tap: Macro | None
    clock_gate: Macro
    line_driver: Macro
    read_line: Macro
    read_driver: Macro
    flop: Macro
    data_buffer: Macro
    inverter: Macro
    tie_high: Macro
    decoders: dict[int, Macro]
    fills: list[Macro]


def parts(cells: list[LibraryCell], depth: int | str) -> Parts:
    """Read each macro from the LEF that its library cell names."""
    by_name = {cell.name: cell for cell in cells}

    def read(name: str) -> Macro:
        if name not in by_name:
            raise PlanError(f"no LEF is given for {name}")
        macro = read_macro(by_name[name].lef, name)
        if macro.width_nm % SITE_WIDTH_NM:
            raise PlanError(f"{name} is {macro.width_nm / 1000} um wide, off the "
                            f"{SITE_WIDTH_NM / 1000} um site grid")
        return macro

    fills = sorted((read(name) for name in FILLS), key=lambda macro: -macro.sites)
    if fills[-1].sites != 1:
        raise PlanError(f"the narrowest fill {fills[-1].name} is not one site wide")
    head = (read(FLOP), read(DATA_BUFFER), read(INVERTER), read(TIE_HIGH),
            {inputs: read(name) for inputs, name in DECODERS.items()}, fills)
    if depth == KIT:
        return Parts(read(KIT_BIT), None, read(KIT_CLOCK_GATE), read(KIT_WRITE_LINE), read(KIT_READ_SELECT),
                     read(KIT_READ_DRIVER), *head)
    return Parts(read(check_depth(depth)), read(TAP), read(CLOCK_GATE), read(LINE_DRIVER), read(LINE_DRIVER),
                 read(READ_DRIVER), *head)


def fill(sites: int, fills: list[Macro], prefix: str) -> list[Instance]:
    """Fill cells that take exactly the given number of sites, widest first."""
    placed = []
    for macro in fills:
        while sites >= macro.sites:
            placed.append(Instance(f"{prefix}_fill{len(placed)}", macro, {}))
            sites -= macro.sites
    return placed


def literal(net: str, inverted: str, address: int, bit: int) -> str:
    """NOR input that is low when the address bit matches."""
    return inverted if address >> bit & 1 else net


def word_row(kit: Parts, word: int, bits: int) -> list[Instance]:
    """Clock gate, both word-line drivers and the bits with their read drivers, between taps."""
    row = [
        Instance(f"word{word}_tap_left", kit.tap, {}),
        Instance(f"word{word}_gate", kit.clock_gate, {"CLK": "CLK", "EN": f"en{word}", "GCLK": f"gclk{word}"}),
        Instance(f"word{word}_write_line", kit.line_driver,
                 {"A": f"gclk{word}", "W": f"w{word}", "W_N": f"w_n{word}"}),
        Instance(f"word{word}_read_line", kit.read_line,
                 {"A": f"select{word}", "W": f"oe{word}", "W_N": f"oe_n{word}"}),
    ]
    # each read driver mirrored, so that its A, at the left end of the cell, meets the bit's
    # Q_N at the bit's left end and the guarded node Y gets little wire
    for bit in range(bits):
        row.append(Instance(f"word{word}_read{bit}", kit.read_driver,
                            {"A": f"stored_n{word}_{bit}", "OE": f"oe{word}", "OE_N": f"oe_n{word}",
                             "Z": f"Q[{bit}]"}, mirrored=True))
        row.append(Instance(f"word{word}_bit{bit}", kit.bit,
                            {"D": f"data{bit}", "W": f"w{word}", "W_N": f"w_n{word}",
                             "Q_N": f"stored_n{word}_{bit}"}))
    row.append(Instance(f"word{word}_tap_right", kit.tap, {}))
    return row


def kit_word_row(kit: Parts, word: int, bits: int) -> list[Instance]:
    """The same word of kit cells, whose cells carry their own ties.

    TE_B of the kit's three-state buffer is active low, so the read select drives it through
    an inverter. Through a buffer the selected word would be the one disabled.
    """
    row = [
        Instance(f"word{word}_gate", kit.clock_gate, {"CLK": "CLK", "GATE": f"en{word}", "GCLK": f"gclk{word}"}),
        Instance(f"word{word}_write_line", kit.line_driver, {"A": f"gclk{word}", "X": f"w{word}"}),
        Instance(f"word{word}_read_line", kit.read_line, {"A": f"select{word}", "Y": f"oe_n{word}"}),
    ]
    for bit in range(bits):
        row.append(Instance(f"word{word}_bit{bit}", kit.bit,
                            {"D": f"data{bit}", "GATE": f"w{word}", "Q": f"stored{word}_{bit}"}))
        row.append(Instance(f"word{word}_read{bit}", kit.read_driver,
                            {"A": f"stored{word}_{bit}", "TE_B": f"oe_n{word}", "Z": f"Q[{bit}]"}))
    return row


def register_file(cells: list[LibraryCell], depth: int | str = 2, words: int = WORDS,
                  bits: int = BITS) -> Block:
    """The register file, one word a row, with the shared cells spread over the row heads.

    A depth of "kit" builds the same register file of kit cells.
    """
    width = address_bits(words)
    check_bits(bits)
    kit = parts(cells, depth)
    block = Block(name_of(depth, words, bits))
    block.ports = [Port("CLK", "input"), Port("WE", "input"), Port("WA", "input", width),
                   Port("RA", "input", width), Port("D", "input", bits), Port("Q", "output", bits)]

    # inverters of the enable and address bits, then the tie of the flip-flops' resets
    heads: list[list[Instance]] = [[] for _ in range(words)]
    shared = [("we_n", {"A": "WE", "Y": "we_n"})]
    shared += [(f"wa_n{bit}", {"A": f"WA[{bit}]", "Y": f"wa_n{bit}"}) for bit in range(width)]
    shared += [(f"ra_n{bit}", {"A": f"RA[{bit}]", "Y": f"ra_n{bit}"}) for bit in range(width)]
    for index, (net, pins) in enumerate(shared):
        heads[index % words].append(Instance(f"head{index % words}_{net}", kit.inverter, pins))
    tie_row = len(shared) % words
    heads[tie_row].append(Instance(f"head{tie_row}_tie", kit.tie_high, {"L_HI": "reset_off"}))

    # capture flip-flop of each data column
    for bit in range(bits):
        heads[bit % words].append(Instance(
            f"head{bit % words}_capture{bit}", kit.flop,
            {"CLK": "CLK", "D": f"D[{bit}]", "RESET_B": "reset_off", "Q": f"captured{bit}"}))

    # write and read decoder gates of each word
    for word in range(words):
        write_inputs = ["we_n"] + [literal(f"WA[{bit}]", f"wa_n{bit}", word, bit) for bit in range(width)]
        read_inputs = [literal(f"RA[{bit}]", f"ra_n{bit}", word, bit) for bit in range(width)]
        for role, inputs, output in (("write", write_inputs, f"en{word}"),
                                     ("read", read_inputs, f"select{word}")):
            gate = kit.decoders[len(inputs)]
            pins = dict(zip(DECODER_PINS, inputs)) if len(inputs) > 1 else {"A": inputs[0]}
            heads[word].append(Instance(f"head{word}_{role}", gate, {**pins, "Y": output}))

    # buffer of each data column, last in its head and so nearest the columns
    for bit in range(bits):
        heads[bit % words].append(Instance(
            f"head{bit % words}_column{bit}", kit.data_buffer, {"A": f"captured{bit}", "X": f"data{bit}"}))

    # pad every head to the widest so that the bit columns line up
    head_sites = max(sum(instance.macro.sites for instance in head) for head in heads)
    for word, head in enumerate(heads):
        head += fill(head_sites - sum(instance.macro.sites for instance in head), kit.fills, f"head{word}")

    # word rows
    for word in range(words):
        row = kit_word_row(kit, word, bits) if depth == KIT else word_row(kit, word, bits)
        block.rows.append(heads[word] + row)

    block.check()
    require_rows_fit(block)
    return block


def holds_a_word(row: list[Instance]) -> bool:
    return any(instance.name.startswith("word") for instance in row)


def require_rows_fit(block: Block) -> None:
    """Refuse a row that is wider than the word rows, such as a row of shared cells."""
    widths = block.row_sites()
    words = [sites for sites, row in zip(widths, block.rows) if holds_a_word(row)]
    if not words:
        raise PlanError(f"{block.name}: no row holds a word")
    for index, (sites, row) in enumerate(zip(widths, block.rows)):
        if sites > min(words):
            raise PlanError(f"{block.name}: row {index} is {sites} sites wide, wider than the "
                            f"{min(words)}-site word row")


# data of each word in the logic check: every column takes both levels, and neighbours differ in every bit
PATTERNS = (0x5A, 0xA5, 0x3C, 0xC3, 0x0F, 0xF0, 0x96, 0x69)


def levels(name: str, value: int, width: int, before: int | None = None) -> list[str]:
    """PIN=level words of a bus, only the bits that change from the value before."""
    return [f"{name}[{bit}]={value >> bit & 1}" for bit in range(width - 1, -1, -1)
            if before is None or (value ^ before) >> bit & 1]


def logic_vectors(words: int = WORDS, bits: int = BITS) -> list[str]:
    """Vectors of signoff's logic check on a register file.

    Each word is written in turn with its own pattern and read at once, while the word
    written the cycle before is read in the low phase. A write with WE low follows, during
    whose high phase WE, WA and D move to write another word, which must keep its data too.
    """
    width = address_bits(words)
    check_bits(bits)
    mask = (1 << bits) - 1
    patterns = [PATTERNS[word % len(PATTERNS)] & mask for word in range(words)]
    sizes = {"WA": width, "RA": width, "D": bits}
    state = dict.fromkeys(sizes, 0)
    vectors = []

    def step(clock: int, first: str = "", **buses: int) -> None:
        pins = [f"CLK={clock}"] + first.split()
        for name, value in buses.items():
            pins += levels(name, value, sizes[name], state[name])
            state[name] = value
        vectors.append(" ".join(pins))

    # write every word, reading it at once and the one before in the low phase
    step(0, "WE=1", D=patterns[0])
    vectors[0] = "? " + vectors[0]
    step(1)
    for word in range(1, words):
        step(0, WA=word, D=patterns[word], RA=word - 1)
        step(1, RA=word)

    # a write with WE low changes nothing, and nor do WE, WA and D raised after the edge
    kept = words // 2
    late = words - 1 if words > 2 else 0
    earlier = words // 4
    step(0, "WE=0", WA=kept, D=~patterns[kept] & mask, RA=earlier)
    step(1, RA=kept)
    step(1, "WE=1", WA=late, D=~patterns[late] & mask)
    step(0, RA=late)
    return vectors
