"""Word-line skew bench tests."""

import os
import subprocess
from collections import defaultdict
from pathlib import Path

import pytest

from exlatch.array import skew
from exlatch.characterise import measure
from exlatch.characterise.corners import Corner, kit_root, model_lines, osdi_lines

ROOT = Path(__file__).resolve().parent.parent
TYPICAL = Corner("typ_1p20V_25C", "tt", 1.2, 25)
EXTRACTED = ROOT / "build/extracted"
BENCH_RUN = ROOT / "build/skew/exlatch_array_d2/typ_1p20V_25C/skew.txt"


def waveform(folder: Path, w_n_after_ps: float, word_pairs=((0, 0.5e-9, 1.5e-9), (7, 2.5e-9, 3.5e-9))) -> Path:
    """A wrdata file with W and W_N of two words, W_N a fixed time after W at each edge."""
    shift = w_n_after_ps * 1e-12
    times = sorted({0.0, 4e-9} | {time for _, rise, fall in word_pairs
                                  for edge in (rise, fall) for time in (edge, edge + 40e-12, edge + shift,
                                                                       edge + shift + 40e-12)})
    columns = {}
    for word, rise, fall in word_pairs:
        def line(time, start, end, inverted):
            level = min(1.0, max(0.0, (time - start) / 40e-12)) - min(1.0, max(0.0, (time - end) / 40e-12))
            return 1.2 * (1 - level if inverted else level)
        columns[f"v(xarray.w{word})"] = [line(time, rise, fall, False) for time in times]
        columns[f"v(xarray.w_n{word})"] = [line(time, rise + shift, fall + shift, True) for time in times]
    path = folder / "skew.txt"
    lines = [" ".join(["time", *columns])]
    lines += [" ".join(f"{value:.6e}" for value in [time, *(column[index] for column in columns.values())])
              for index, time in enumerate(times)]
    path.write_text("\n".join(lines) + "\n")
    return path


@pytest.mark.parametrize("after, late", [(9.9, False), (10.1, True), (-9.9, False), (-10.1, True)])
def test_limit_just_past_in_both_senses(tmp_path, after, late):
    wave = measure.read_wrdata(waveform(tmp_path, after), "made-up")
    found = skew.skews(wave, "made-up", TYPICAL, [0, 7])
    print(", ".join(f"word {item.word} {item.edge} {item.after_ps:+.2f} ps" for item in found))
    assert len(found) == 4
    assert all(item.after_ps == pytest.approx(after, abs=0.01) for item in found)
    assert all(item.late == late for item in found)


def test_each_word_read_at_its_own_pulse(tmp_path):
    # word 7 pulses later than word 0, and each is measured at its own edges
    wave = measure.read_wrdata(waveform(tmp_path, 3.0), "made-up")
    found = skew.skews(wave, "made-up", TYPICAL, [0, 7])
    print([(item.word, item.edge, round(item.w_ns, 4)) for item in found])
    assert [round(item.w_ns, 3) for item in found] == [0.52, 1.52, 2.52, 3.52]


def test_a_word_line_that_never_rises_fails(tmp_path):
    path = waveform(tmp_path, 2.0)
    lines = path.read_text().splitlines()
    header = lines[0].split()
    column = header.index("v(xarray.w7)")
    flat = [lines[0]] + [" ".join(value if index != column else "0" for index, value in enumerate(line.split()))
                         for line in lines[1:]]
    path.write_text("\n".join(flat) + "\n")
    wave = measure.read_wrdata(path, "made-up")
    with pytest.raises(skew.SkewError, match="word 7 opening") as error:
        skew.skews(wave, "made-up", TYPICAL, [0, 7])
    print(error.value)


def test_garbled_or_missing_waveform_fails(tmp_path):
    path = waveform(tmp_path, 2.0)
    path.write_text(path.read_text().replace("e-", "x-", 1))
    with pytest.raises(measure.MeasureError, match="is not numbers") as error:
        measure.read_wrdata(path, "made-up")
    print(error.value)
    with pytest.raises(measure.MeasureError, match="wrote no"):
        measure.read_wrdata(tmp_path / "none.txt", "made-up")


def test_missing_netlist_fails(tmp_path, capsys):
    status = skew.main(["exlatch_array_d2", "--extracted", str(tmp_path), "--work", str(tmp_path / "work")])
    printed = capsys.readouterr().err
    print(printed)
    assert status == 1
    assert "no extracted netlist" in printed


def wire_capacitance(netlist: Path, nets: list[str]) -> tuple[dict, float]:
    """Capacitance to ground of each net, and between the first two, from the extraction's C lines."""
    grounded, between = defaultdict(float), 0.0
    for line in netlist.read_text().splitlines():
        words = line.split()
        if len(words) < 4 or not words[0].lower().startswith("c"):
            continue
        first, second, value = words[1], words[2], float(words[3])
        if {first, second} == set(nets[:2]):
            between += value
        for net in (first, second):
            if net in nets and {first, second} != set(nets[:2]):
                grounded[net] += value
    return grounded, between


def test_second_simulation_of_one_word_row(tmp_path):
    """The clock gate, the driver and eight bits with the routed row's wire capacitance, lumped."""
    array = EXTRACTED / "exlatch_array_d2.spice"
    assert array.is_file() and BENCH_RUN.is_file(), "make array-skew builds the bench run that this compares"
    grounded, between = wire_capacitance(array, ["w0", "w_n0"])
    print(f"w0 {grounded['w0'] * 1e15:.1f} fF, w_n0 {grounded['w_n0'] * 1e15:.1f} fF, "
          f"between {between * 1e15:.2f} fF")

    # same clock edge as the bench, EN held high
    root = kit_root()
    rise, fall = skew.PULSES_NS[0]
    ramp_ns = skew.CLOCK_RAMP_NS
    lines = ["* one word row, lumped", *model_lines(TYPICAL, root),
             *(f".include {EXTRACTED / name}.spice" for name in ("exl_wcgate_1", "exl_wldrv_1", "exl_gglatch_d2_1")),
             ".option klu method=gear reltol=1e-3", "vdd_supply VDD 0 1.2", "vss_supply VSS 0 0",
             f"v_clk clk 0 pwl(0 0 {rise}n 0 {rise + ramp_ns}n 1.2 {fall}n 1.2 {fall + ramp_ns}n 0)",
             "v_en en 0 1.2", "v_d d 0 0",
             "xgate clk en gclk VDD VSS exl_wcgate_1", "xdriver gclk w w_n VDD VSS exl_wldrv_1",
             *(f"xbit{index} d w w_n q{index} VDD VSS exl_gglatch_d2_1" for index in range(8)),
             f"cw w 0 {grounded['w0']:.4e}", f"cwn w_n 0 {grounded['w_n0']:.4e}", f"cc w w_n {between:.4e}",
             ".control", *osdi_lines(root), "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
             "option numdgt=9", f"tran 1p 2n 0 {skew.MAX_STEP_PS}p", "wrdata lumped.txt v(w) v(w_n)",
             "quit", ".endc", ".end"]
    (tmp_path / "lumped.sp").write_text("\n".join(lines) + "\n")
    print("ngspice -b lumped.sp")
    result = subprocess.run(["ngspice", "-b", "lumped.sp"], cwd=tmp_path, capture_output=True, text=True,
                            env=dict(os.environ, OMP_NUM_THREADS="1"))
    assert result.returncode == 0, result.stdout[-2000:]
    lumped = measure.read_wrdata(tmp_path / "lumped.txt", "lumped")
    level = 0.6
    w = measure.crossing(lumped.time, lumped["v(w)"], level, True, rise * 1e-9) * 1e9
    w_n = measure.crossing(lumped.time, lumped["v(w_n)"], level, False, rise * 1e-9) * 1e9

    # the bench's own run at the same edge
    bench = skew.skews(measure.read_wrdata(BENCH_RUN, "bench"), "exlatch_array_d2", TYPICAL, [0, 7])[0]
    clock = rise + ramp_ns / 2
    print(f"CLK to W: bench {(bench.w_ns - clock) * 1e3:.1f} ps, lumped {(w - clock) * 1e3:.1f} ps; "
          f"CLK to W_N: bench {(bench.w_n_ns - clock) * 1e3:.1f} ps, lumped {(w_n - clock) * 1e3:.1f} ps; "
          f"skew: bench {bench.after_ps:+.1f} ps, lumped {(w_n - w) * 1e3:+.1f} ps")
    assert bench.edge == "opening" and bench.word == 0
    assert (bench.w_ns - clock) == pytest.approx(w - clock, rel=0.15)
    assert (bench.w_n_ns - clock) == pytest.approx(w_n - clock, rel=0.15)
    assert bench.after_ps == pytest.approx((w_n - w) * 1e3, abs=4.0)


def made_up(after_ps: float, word: int = 0, edge: str = "opening") -> skew.Skew:
    return skew.Skew("exlatch_array_d2", "typ_1p20V_25C", word, edge, 0.5, 0.5 + after_ps / 1e3)


def test_verdicts_for_listed_and_unlisted_edges():
    results = [made_up(4.0), made_up(-12.0, 7), made_up(11.0, 7, "closing"), made_up(3.0, 0, "closing")]
    listed = {"skew:exlatch_array_d2/typ_1p20V_25C/word7/opening",
              "skew:exlatch_array_d2/typ_1p20V_25C/word0/closing",
              "skew:exlatch_array_d2/slow_1p08V_125C/word0/opening"}
    lines, failed = skew.verdicts(results, listed)
    print("\n".join(lines))
    assert [line.split()[1] for line in lines] == ["pass", "miss", "FAIL", "FAIL", "FAIL"]
    assert "within 10 ps but listed" in lines[3]
    assert "was not measured" in lines[4]
    assert failed == 3


def test_pending_row_without_a_reason_fails(tmp_path, capsys):
    pending = tmp_path / "pending"
    pending.write_text("skew:exlatch_array_d2/typ_1p20V_25C/word7/opening\n")
    status = skew.main(["exlatch_array_d2", "--pending", str(pending), "--extracted", str(tmp_path)])
    printed = capsys.readouterr().err
    print(printed)
    assert status == 1 and "gives no reason" in printed
    status = skew.main(["exlatch_array_d2", "--pending", str(tmp_path / "none"), "--extracted", str(tmp_path)])
    printed = capsys.readouterr().err
    print(printed)
    assert status == 1 and "no pending list" in printed


def test_deck_holds_every_bit_through_the_operating_point(tmp_path):
    netlist = tmp_path / "tiny.spice"
    netlist.write_text(".subckt tiny_array CLK WE WA[0] VDD VSS\n"
                       "X1 VSS xword0_bit0_x stored_n0_0 VSS sg13_lv_nmos w=0.74u l=0.13u\n"
                       "X2 VSS xword1_bit0_x stored_n1_0 VSS sg13_lv_nmos w=0.74u l=0.13u\n"
                       ".ends tiny_array\n")
    text = skew.deck(netlist, "tiny_array", TYPICAL, [0, 1], kit_root())
    held = [line for line in text.splitlines() if line.startswith((".ic", ".nodeset"))]
    print("\n".join(held))
    assert held == [".ic v(xarray.xword0_bit0_x)=0", ".ic v(xarray.xword1_bit0_x)=0"]
    assert "rshunt=1e12" in text


def seconds(word: str) -> float:
    return float(word[:-1]) * {"n": 1e-9, "p": 1e-12}[word[-1]] if word[-1] in "np" else float(word)


def pwl_points(line: str) -> list[tuple[float, float]]:
    words = line.split("pwl(")[1].rstrip(")").split()
    return [(seconds(time), float(level)) for time, level in zip(words[::2], words[1::2])]


@pytest.mark.parametrize("corner", [TYPICAL, Corner("slow_1p08V_125C", "ss", 1.08, 125)])
def test_deck_writes_the_first_word_then_the_last(tmp_path, corner):
    netlist = tmp_path / "tiny.spice"
    netlist.write_text(".subckt tiny_array CLK WE WA[0] WA[1] RA[0] D[0] VDD VSS\n.ends tiny_array\n")
    text = skew.deck(netlist, "tiny_array", corner, [0, 3], kit_root())
    sources = {line.split()[0]: line for line in text.splitlines() if line.startswith("v_")}
    print("\n".join(sources.values()))
    vdd = corner.vdd

    # two clock pulses, each rising and falling in 50 ps
    clock = pwl_points(sources["v_clk"])
    expected = [(0.0, 0.0)]
    for rise, fall in ((0.3e-9, 1.3e-9), (2.3e-9, 3.3e-9)):
        expected += [(rise, 0.0), (rise + 50e-12, vdd), (fall, vdd), (fall + 50e-12, 0.0)]
    assert clock == [pytest.approx(point, abs=1e-15) for point in expected]

    # the address moves from word 0 to word 3 while CLK is low between the pulses
    for port in ("v_wa_0", "v_wa_1"):
        address = pwl_points(sources[port])
        assert [level for _, level in address] == [0.0, 0.0, vdd]
        assert 1.35e-9 < address[1][0] < address[2][0] < 2.3e-9
    assert sources["v_we"].split()[-1] == f"{vdd:g}"
    assert sources["v_ra_0"].split()[-1] == "0" and sources["v_d_0"].split()[-1] == "0"

    # a time step of at most half the 10 ps limit
    tran = next(line.split() for line in text.splitlines() if line.startswith("tran "))
    assert seconds(tran[2]) == pytest.approx(4e-9, abs=1e-15) and seconds(tran[4]) <= 5e-12
