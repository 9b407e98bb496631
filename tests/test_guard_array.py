"""Guard delay in the register files: bench tests."""

import os
import subprocess
from pathlib import Path

import pytest

from exlatch.array.register_file import READ_DRIVER
from exlatch.characterise import measure
from exlatch.characterise.corners import Corner, kit_root, model_lines, osdi_lines
from exlatch.study import guard_array
from exlatch.study.guard_array import BitDelay, Row, Verdict

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff/exlatch.limits.toml"
TYPICAL = Corner("typ_1p20V_25C", "tt", 1.2, 25)
EXTRACTED = ROOT / "build/extracted"
BENCH_RUN = ROOT / "build/guard_array/exlatch_array_d2/typ_1p20V_25C/guard.txt"
HIGH = Row("guard_high_d2", 2, "slow_edge_ps", None, 75.0, ("typ_1p20V_25C",))
LOW = Row("guard_low_d2", 2, "fast_edge_ps", 55.0, None, None)


def test_rows_are_the_specification_rows_of_each_depth():
    for depth, names in ((2, ["guard_low_d2", "guard_high_d2", "guard_slow_d2"]),
                         (4, ["guard_low_d4", "guard_high_d4", "guard_slow_d4"])):
        rows = guard_array.guard_rows(LIMITS, depth)
        print([(row.name, row.figure, row.bounds, row.corners) for row in rows])
        assert [row.name for row in rows] == names
    high = guard_array.guard_rows(LIMITS, 2)[1]
    assert high == HIGH
    assert high.applies("typ_1p20V_25C") and not high.applies("slow_1p08V_125C")
    assert guard_array.guard_rows(LIMITS, 2)[0].applies("slow_1p08V_125C")


@pytest.mark.parametrize("text, message", [
    ("[[spec]\nname = 'x'\n", "cannot read the limits"),
    ("[[spec]]\nname = 'other'\nfigure = 'qcrit_d2.y_ratio'\nmin = 1\n", "no guard-delay row of depth 2"),
    ("[[spec]]\nname = 'odd'\nfigure = 'guard_d2.middle_ps'\nmax = 70\n", "which the bench does not give"),
    ("[[spec]]\nname = 'open'\nfigure = 'guard_d2.slow_edge_ps'\n", "has no limit"),
])
def test_garbled_or_empty_limits_fail(tmp_path, text, message):
    limits = tmp_path / "limits.toml"
    limits.write_text(text)
    with pytest.raises(guard_array.GuardArrayError, match=message) as error:
        guard_array.guard_rows(limits, 2)
    print(error.value)
    with pytest.raises(guard_array.GuardArrayError, match="cannot read the limits"):
        guard_array.guard_rows(tmp_path / "none.toml", 2)


@pytest.mark.parametrize("row, value, holds", [(HIGH, 75.0, True), (HIGH, 75.1, False), (LOW, 55.0, True),
                                               (LOW, 54.9, False)])
def test_limits_just_past(row, value, holds):
    print(f"{row.name} {row.bounds}: {value} ps {'holds' if holds else 'fails'}")
    assert row.holds(value) is holds


def delays(*values) -> list[BitDelay]:
    """Rise and fall of consecutive bits of word 0."""
    return [BitDelay(0, index // 2, index % 2 == 0, value) for index, value in enumerate(values)]


@pytest.mark.parametrize("values, fast, slow", [
    ((61.0, 63.0, 70.0, 66.0), (61.0, 0), (70.0, 1)),
    ((70.0, 66.0, 61.0, 63.0), (61.0, 1), (70.0, 0)),
    ((64.0, 62.0, 63.0, 65.0), (62.0, 0), (65.0, 1)),
    ((63.0, 65.0, 64.0, 62.0), (62.0, 1), (65.0, 0)),
])
def test_figures_pick_the_least_fast_and_the_greatest_slow_edge_in_either_order(values, fast, slow):
    found = delays(*values)
    least, where_least = guard_array.figure(found, "fast_edge_ps")
    greatest, where_greatest = guard_array.figure(found, "slow_edge_ps")
    print(f"{values}: fast {least} at {where_least.label}, slow {greatest} at {where_greatest.label}")
    assert (least, where_least.bit) == fast and (greatest, where_greatest.bit) == slow
    with pytest.raises(guard_array.GuardArrayError, match="no bit delay"):
        guard_array.figure([], "slow_edge_ps")


def test_verdicts_for_listed_and_unlisted_rows():
    worst = BitDelay(0, 3, True, 0.0)
    results = [Verdict("exlatch_array_d2", "typ_1p20V_25C", HIGH, 74.0, worst),
               Verdict("exlatch_array_d4", "typ_1p20V_25C", HIGH, 76.0, worst),
               Verdict("exlatch_array_d2", "slow_1p08V_125C", HIGH, 80.0, worst),
               Verdict("exlatch_array_d2", "slow_1p08V_125C", LOW, 60.0, worst)]
    listed = {"guard:exlatch_array_d4/typ_1p20V_25C/guard_high_d2",
              "guard:exlatch_array_d2/slow_1p08V_125C/guard_low_d2",
              "guard:exlatch_array_d4/slow_1p08V_125C/guard_slow_d4"}
    lines, failed = guard_array.verdicts(results, listed)
    print("\n".join(lines))
    assert [line.split()[1] for line in lines] == ["pass", "miss", "FAIL", "FAIL", "FAIL"]
    assert "holds but is listed" in lines[3] and "was not measured" in lines[4]
    assert failed == 3


def waveform(folder: Path, plan, bits: int, delay_ps: dict, vdd: float = 1.2, follow: bool = True) -> Path:
    """Y and YD of the timed words: Y moves 0.3 ns after each edge, YD the given delay later."""
    words = guard_array.timed_words(plan)
    edge = 40e-12
    moves = {}
    for index, write in enumerate(plan):
        for bit in range(bits):
            if write.timed:
                moves.setdefault((write.word, bit), []).append(
                    (guard_array.edge_ns(index) * 1e-9 + 0.3e-9, 1 - (write.data >> bit & 1)))
    times = sorted({0.0, guard_array.stop_ns(len(plan)) * 1e-9}
                   | {start + shift for entries in moves.values() for start, _ in entries
                      for shift in (0.0, edge, delay_ps.get(True, 70) * 1e-12, delay_ps.get(False, 70) * 1e-12,
                                    delay_ps.get(True, 70) * 1e-12 + edge, delay_ps.get(False, 70) * 1e-12 + edge)})

    def level(time, entries, start_level, lag):
        value = start_level
        for start, target in entries:
            shift = lag(target) if lag else 0.0
            share = min(1.0, max(0.0, (time - start - shift) / edge))
            value = value + (target - value) * share if time >= start + shift else value
        return value * vdd

    columns = {}
    for word in words:
        for bit in range(bits):
            entries = moves[(word, bit)]
            start_level = 1 - (guard_array.PATTERN >> bit & 1)
            y_name, yd_name = (f"v({net})" for net in guard_array.nets(word, bit))
            columns[y_name] = [level(time, entries, start_level, None) for time in times]
            yd = [level(time, entries, start_level, lambda target: delay_ps.get(bool(target), 70) * 1e-12)
                  for time in times]
            stuck = not follow and (word, bit) == (words[-1], bits - 1)
            columns[yd_name] = [start_level * vdd] * len(times) if stuck else yd
    path = folder / "guard.txt"
    lines = [" ".join(["time", *columns])]
    lines += [" ".join(f"{value:.6e}" for value in [time, *(column[index] for column in columns.values())])
              for index, time in enumerate(times)]
    path.write_text("\n".join(lines) + "\n")
    return path


def test_each_bit_and_edge_is_timed_at_its_own_write(tmp_path):
    plan = guard_array.writes(8)
    wave = measure.read_wrdata(waveform(tmp_path, plan, 2, {True: 72.0, False: 66.0}), "made-up")
    found = guard_array.bit_delays(wave, plan, 2, 1.2)
    print("\n".join(f"{entry.label}: {entry.delay_ps:.2f} ps" for entry in found))
    assert len(found) == 8
    assert {(entry.word, entry.bit) for entry in found} == {(0, 0), (0, 1), (7, 0), (7, 1)}
    for entry in found:
        assert entry.delay_ps == pytest.approx(72.0 if entry.rising else 66.0, abs=0.05)
    assert sorted(entry.rising for entry in found) == [False] * 4 + [True] * 4


def test_a_bit_that_never_takes_the_write_fails(tmp_path):
    plan = guard_array.writes(8)
    wave = measure.read_wrdata(waveform(tmp_path, plan, 2, {}, follow=False), "made-up")
    with pytest.raises(guard_array.GuardArrayError, match="word 7 bit 1 in write 3: YD is at") as error:
        guard_array.bit_delays(wave, plan, 2, 1.2)
    print(error.value)


def test_a_waveform_without_a_bit_or_cut_short_fails(tmp_path):
    plan = guard_array.writes(8)
    path = waveform(tmp_path, plan, 2, {})
    lines = path.read_text().splitlines()
    header = lines[0].split()
    dropped = header.index(f"v({guard_array.nets(7, 1)[1]})")
    path.write_text("\n".join(" ".join(word for index, word in enumerate(line.split()) if index != dropped)
                              for line in lines) + "\n")
    with pytest.raises(measure.MeasureError, match="no vector v\\(xarray.xword7_bit1_yd\\)") as error:
        guard_array.bit_delays(measure.read_wrdata(path, "made-up"), plan, 2, 1.2)
    print(error.value)

    # a run that ends before the last write has settled
    lines = waveform(tmp_path, plan, 2, {}).read_text().splitlines()
    stop = guard_array.settled_ns(len(plan) - 1) * 1e-9
    kept = [lines[0]] + [line for line in lines[1:] if float(line.split()[0]) < stop]
    path.write_text("\n".join(kept) + "\n")
    with pytest.raises(measure.MeasureError, match="no value at") as error:
        guard_array.bit_delays(measure.read_wrdata(path, "made-up"), plan, 2, 1.2)
    print(error.value)


def test_every_timed_bit_moves_in_both_of_its_writes():
    plan = guard_array.writes(8)
    print([(write.word, hex(write.data), write.timed) for write in plan])
    assert [write.word for write in plan] == [1, 0, 0, 7, 7]
    column = plan[0].data
    for word in (0, 7):
        first, second = (write.data for write in plan if write.word == word)
        assert first ^ guard_array.PATTERN == 0xFF and second == guard_array.PATTERN
    for write in plan[1:]:
        assert write.data ^ column == 0xFF
        column = write.data
    with pytest.raises(guard_array.GuardArrayError, match="at least 3 words"):
        guard_array.writes(2)


def sources(text: str) -> dict[str, str]:
    return {line.split()[0]: line for line in text.splitlines() if line.startswith("v_")}


def test_deck_moves_the_inputs_in_each_low_phase_and_holds_the_bits(tmp_path):
    netlist = tmp_path / "tiny.spice"
    lines = [".subckt tiny_array CLK WE WA[0] WA[1] WA[2] RA[0] D[0] D[1] VDD VSS"]
    lines += [f"X{word}{bit} VSS xword{word}_bit{bit}_x stored_n{word}_{bit} VSS sg13_lv_nmos w=0.74u l=0.13u"
              for word in (0, 1, 7) for bit in (0, 1)]
    netlist.write_text("\n".join(lines + [".ends tiny_array"]) + "\n")
    plan = guard_array.writes(8)
    text = guard_array.deck(netlist, "tiny_array", TYPICAL, plan, kit_root())
    found = sources(text)
    print("\n".join(found.values()))

    # address 1, 0, 0, 7, 7 and data 0x55 then its complement in turn, moving after each falling edge
    assert found["v_wa_0"].endswith("pwl(0 1.2 1.7500n 1.2 1.8000n 0 3.7500n 0 3.8000n 0 5.7500n 0 "
                                    "5.8000n 1.2 7.7500n 1.2 7.8000n 1.2)")
    assert found["v_wa_2"].endswith("pwl(0 0 1.7500n 0 1.8000n 0 3.7500n 0 3.8000n 0 5.7500n 0 "
                                    "5.8000n 1.2 7.7500n 1.2 7.8000n 1.2)")
    assert found["v_d_0"].endswith("pwl(0 1.2 1.7500n 1.2 1.8000n 0 3.7500n 0 3.8000n 1.2 5.7500n 1.2 "
                                   "5.8000n 0 7.7500n 0 7.8000n 1.2)")
    assert found["v_ra_0"].endswith(" 0") and found["v_we"].endswith(" 1.2")

    # timed words start from the pattern, every other word from 0
    held = [line for line in text.splitlines() if line.startswith(".ic")]
    assert ".ic v(xarray.xword0_bit0_x)=1.2" in held and ".ic v(xarray.xword0_bit1_x)=0" in held
    assert ".ic v(xarray.xword7_bit0_x)=1.2" in held and ".ic v(xarray.xword1_bit0_x)=0" in held
    assert "noopiter" in text and "rshunt=1e12" in text
    assert "v(xarray.stored_n7_1) v(xarray.xword7_bit1_yd)" in text and "v(xarray.data1)" in text


@pytest.mark.parametrize("header, message", [
    (".subckt tiny_array CLK WE RA[0] D[0] VDD VSS", "no D or WA port"),
    (".subckt tiny_array WE WA[0] D[0] VDD VSS", "no CLK port"),
    (".subckt tiny_array CLK WE WA[0] WA[1] WA[2] D[0] VDD VSS", "has no bits of word 0"),
])
def test_deck_refuses_an_array_it_cannot_write(tmp_path, header, message):
    netlist = tmp_path / "tiny.spice"
    netlist.write_text(f"{header}\n.ends tiny_array\n")
    with pytest.raises(guard_array.GuardArrayError, match=message) as error:
        guard_array.deck(netlist, "tiny_array", TYPICAL, guard_array.writes(8), kit_root())
    print(error.value)


def test_array_names_give_the_depth():
    assert guard_array.depth_of("exlatch_array_d4") == 4
    assert guard_array.depth_of("exlatch_array_d2_16x8") == 2
    with pytest.raises(guard_array.GuardArrayError, match="not an exlatch array"):
        guard_array.depth_of("exlatch_array_kit")


def test_missing_netlist_or_pending_list_fails(tmp_path, capsys):
    status = guard_array.main(["exlatch_array_d2", "--extracted", str(tmp_path), "--work", str(tmp_path / "work")])
    printed = capsys.readouterr().err
    print(printed)
    assert status == 1 and "no extracted netlist" in printed
    pending = tmp_path / "pending"
    pending.write_text("guard:exlatch_array_d2/typ_1p20V_25C/guard_high_d2\n")
    status = guard_array.main(["exlatch_array_d2", "--pending", str(pending), "--extracted", str(tmp_path)])
    printed = capsys.readouterr().err
    print(printed)
    assert status == 1 and "gives no reason" in printed


def wire_capacitance(netlist: Path, net: str) -> float:
    """Capacitance of one net to everything else, from the extraction's C lines."""
    total = 0.0
    for line in netlist.read_text().splitlines():
        words = line.split()
        if len(words) >= 4 and words[0].lower().startswith("c") and net in words[1:3]:
            total += float(words[3])
    return total


def test_second_simulation_of_one_bit_with_its_array_loads(tmp_path):
    """The lone extracted bit and read driver, the array's wire on Y lumped, D replayed from the bench run."""
    array = EXTRACTED / "exlatch_array_d2.spice"
    assert array.is_file() and BENCH_RUN.is_file(), "make array-guard builds the bench run that this compares"
    word, bit = 7, 0
    bench_wave = measure.read_wrdata(BENCH_RUN, "bench")
    plan = guard_array.writes(8)
    bench = [entry for entry in guard_array.bit_delays(bench_wave, plan, 8, 1.2)
             if (entry.word, entry.bit) == (word, bit)]

    # the routed wire on Y beyond the two cells' own
    bit_cell, driver = EXTRACTED / "exl_gglatch_d2_1.spice", EXTRACTED / f"{READ_DRIVER}.spice"
    wire = (wire_capacitance(array, f"stored_n{word}_{bit}") - wire_capacitance(bit_cell, "Q_N")
            - wire_capacitance(driver, "A"))
    print(f"wire on stored_n{word}_{bit} beyond the cells: {wire * 1e15:.2f} fF")
    assert 0 < wire < 10e-15

    # W held open, D replaying the bench's data column, the read driver off as in word 7
    column = bench_wave[f"v({guard_array.column(bit)})"]
    points = [f"{time:.6e} {value:.6g}" for time, value in zip(bench_wave.time, column)]
    rows = [" ".join(points[index:index + 8]) for index in range(0, len(points), 8)]
    root = kit_root()
    lines = ["* one bit with its array loads", *model_lines(TYPICAL, root), f".include {bit_cell}",
             f".include {driver}", "vdd_supply VDD 0 1.2", "vss_supply VSS 0 0", "v_w w 0 1.2", "v_w_n w_n 0 0",
             "v_d d 0 pwl(", *(f"+ {row}" for row in rows), "+ )",
             "xbit d w w_n y VDD VSS exl_gglatch_d2_1", f"xread y 0 VDD z VDD VSS {READ_DRIVER}", "v_z z 0 0",
             f"c_wire y 0 {wire:.4e}", ".option method=gear reltol=1e-3", ".control", *osdi_lines(root),
             "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "option numdgt=9",
             f"tran 1p {guard_array.stop_ns(len(plan))}n 0 {guard_array.MAX_STEP_PS}p",
             "wrdata lone.txt v(y) v(xbit.yd)", "quit", ".endc", ".end"]
    (tmp_path / "lone.sp").write_text("\n".join(lines) + "\n")
    print("ngspice -b lone.sp")
    result = subprocess.run(["ngspice", "-b", "lone.sp"], cwd=tmp_path, capture_output=True, text=True,
                            env=dict(os.environ, OMP_NUM_THREADS="1"))
    assert result.returncode == 0, result.stdout[-2000:]
    lone = measure.read_wrdata(tmp_path / "lone.txt", "lone")

    # each edge of the bench against the same write of the lone bit, and Y crossing in that write in both
    y_name = f"v({guard_array.nets(word, bit)[0]})"
    edges = {}
    for entry in bench:
        index = next(number for number, write in enumerate(plan) if write.timed and write.word == word
                     and (1 - (write.data >> bit & 1)) == entry.rising)
        start = guard_array.edge_ns(index) * 1e-9
        alone = measure.delay(lone.time, lone["v(y)"], lone["v(xbit.yd)"], 1.2, entry.rising, entry.rising,
                              start) * 1e12
        crossings = [measure.crossing(wave.time, wave[name], 0.6, entry.rising, start) * 1e9
                     for wave, name in ((bench_wave, y_name), (lone, "v(y)"))]
        edges[entry.rising] = (entry.delay_ps, alone)
        print(f"{entry.label}: bench {entry.delay_ps:.1f} ps, lone bit {alone:.1f} ps; Y crosses at "
              f"{crossings[0]:.4f} and {crossings[1]:.4f} ns, {guard_array.edge_ns(index):.2f} ns being the edge")
        assert crossings[0] == pytest.approx(crossings[1], abs=0.1)
        assert 0 < crossings[0] - guard_array.edge_ns(index) < guard_array.HIGH_NS
    assert set(edges) == {True, False}
    for bench_ps, alone_ps in edges.values():
        assert bench_ps == pytest.approx(alone_ps, rel=0.08)
