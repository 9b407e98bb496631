"""Read access bench tests."""

import importlib
import re
from pathlib import Path

import pytest

from exlatch.array import read_edge
from exlatch.array.read_edge import Read, ReadEdgeError
from exlatch.characterise import measure
from exlatch.characterise.corners import Corner, kit_root

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests/cases/array/read_edge"
TYPICAL = Corner("typ_1p20V_25C", "tt", 1.2, 25)
ARRAY = "exlatch_array_d2"
BENCH_RUN = ROOT / "build/read_edge" / ARRAY / "typ_1p20V_25C/read.txt"

# delays of the canned run: Q[b] crosses 600 + 10 b ps after RA, except Q[5], which
# crosses once at 508 ps, dips back and crosses for good at 700 ps
CANNED_PS = {0: 600.0, 1: 610.0, 2: 620.0, 3: 630.0, 4: 640.0, 5: 700.0, 6: 660.0, 7: 670.0}

# The STA takes each cell from its Liberty and the routing from OpenRCX, while ngspice runs the
# flat extraction with signoff's wiring capacitance. The STA came out between 3.8% early and 2.3%
# late on the edges, so a factor of 2 fails the 10% tolerance. The other edge of each Q bit lies
# 9.9% to 10.8% from ngspice's, so a swap of every Q edge moves all but one past the tolerance,
# and the split, whose sign a swap turns over, is compared too.
STA_TOLERANCE = 0.10
SPLIT_TOLERANCE_PS = 30.0


def canned(tmp_path: Path, change=None) -> measure.Waveforms:
    """The canned run, with one column rewritten by change(time_ns, value) if given."""
    text = (CASES / "read.txt").read_text()
    if change is not None:
        name, rewrite = change
        lines = text.splitlines()
        column = lines[0].split().index(name)
        rows = []
        for line in lines[1:]:
            words = line.split()
            words[column] = f"{rewrite(float(words[0]) * 1e9, float(words[column])):.6e}"
            rows.append(" ".join(words))
        text = "\n".join([lines[0], *rows]) + "\n"
    path = tmp_path / "read.txt"
    path.write_text(text)
    return measure.read_wrdata(path, "canned")


def test_deck_writes_both_words_then_moves_one_address_bit():
    text = read_edge.deck(CASES / f"{ARRAY}.spice", ARRAY, TYPICAL, kit_root(), Read(), load_ff=7.5, slew_ps=30)
    lines = text.splitlines()
    print("\n".join(line for line in lines if line.startswith(("v_", "cload", ".ic"))))

    # check that RA[0] ramps rail to rail in 50 ps for a 30 ps slew, and the other address bits stay low
    assert "v_ra_0 ra_0 0 pwl(0 0 2.2n 0 2.25n 1.2)" in lines
    assert "v_ra_1 ra_1 0 0" in lines and "v_ra_2 ra_2 0 0" in lines

    # check that word 0 takes 0x5a and word 1 0xa5
    assert "v_wa_0 wa_0 0 pwl(0 0 0.8n 0 0.85n 1.2)" in lines
    assert "v_wa_1 wa_1 0 0" in lines
    assert "v_d_0 d_0 0 pwl(0 0 0.8n 0 0.85n 1.2)" in lines
    assert "v_d_1 d_1 0 pwl(0 1.2 0.8n 1.2 0.85n 0)" in lines
    assert [line for line in lines if line.startswith("cload")] == [f"cload_q_{bit} q_{bit} 0 7.5f" for bit in range(8)]
    assert [line for line in lines if line.startswith((".ic", ".nodeset"))] == [
        ".ic v(xarray.xword0_bit0_x)=0", ".ic v(xarray.xword1_bit0_x)=0"]
    assert "set num_threads=1" in lines and ".option klu method=gear reltol=1e-3 noopiter" in lines
    assert lines[-4].split()[2:] == ["v(ra_0)", *(f"v(q_{bit})" for bit in range(8)), "v(xarray.oe0)",
                                     "v(xarray.oe1)"]


def test_falling_address_bit_reads_its_own_word_first():
    read = Read(address_bit=2, rising=False)
    text = read_edge.deck(CASES / f"{ARRAY}.spice", ARRAY, TYPICAL, kit_root(), read)
    print(read.words, re.findall(r"v_(?:wa|ra)_2 .*", text))
    assert read.words == (4, 0)
    assert "v_wa_2 wa_2 0 pwl(0 1.2 0.8n 1.2 0.85n 0)" in text
    assert "v_ra_2 ra_2 0 pwl(0 1.2 2.2n 1.2 2.28333n 0)" in text
    assert "v(xarray.oe4) v(xarray.oe0)" in text


@pytest.mark.parametrize("read, message", [(Read(address_bit=3), "no RA\\[3\\]"),
                                           (Read(data=(0x5A, 0x5A)), "different data"),
                                           (Read(data=(0x5A, 0x1A5)), "different data")])
def test_deck_refuses_what_the_array_cannot_read(read, message):
    with pytest.raises(ReadEdgeError, match=message) as error:
        read_edge.deck(CASES / f"{ARRAY}.spice", ARRAY, TYPICAL, kit_root(), read)
    print(error.value)


def test_each_bit_measured_at_its_last_crossing_after_the_edge(tmp_path):
    found = read_edge.delays(canned(tmp_path), ARRAY, TYPICAL, Read(), 8)
    print("\n".join(read_edge.report(found)))
    assert [edge.bit for edge in found.edges] == list(range(8))
    assert [edge.edge for edge in found.edges] == ["rise", "fall", "rise", "fall", "fall", "rise", "fall", "rise"]
    for edge in found.edges:
        assert edge.delay_ps == pytest.approx(CANNED_PS[edge.bit], abs=0.01)
    assert found.disable_ps == pytest.approx(225.0, abs=0.01)
    assert found.enable_ps == pytest.approx(475.0, abs=0.01)


def test_unchanged_bits_are_not_reported(tmp_path):
    # word 1 holds 0xa7, so Q[1] stays high
    wave = canned(tmp_path, ("v(q_1)", lambda time, value: 1.2 if time > 0.55 else value))
    found = read_edge.delays(wave, ARRAY, TYPICAL, Read(data=(0x5A, 0xA7)), 8)
    print("\n".join(read_edge.report(found)))
    assert [edge.bit for edge in found.edges] == [0, 2, 3, 4, 5, 6, 7]


def test_a_bit_that_never_moves_fails(tmp_path):
    wave = canned(tmp_path, ("v(q_2)", lambda time, value: 0.0))
    with pytest.raises(ReadEdgeError, match=r"Q\[2\] never rises") as error:
        read_edge.delays(wave, ARRAY, TYPICAL, Read(), 8)
    print(error.value)


def test_a_bit_that_moves_only_part_way_fails(tmp_path):
    # Q[4] falls through 50% but stops at 0.3 V
    wave = canned(tmp_path, ("v(q_4)", lambda time, value: max(value, 0.3)))
    with pytest.raises(ReadEdgeError, match=r"Q\[4\] ends at 0.300 V, not low") as error:
        read_edge.delays(wave, ARRAY, TYPICAL, Read(), 8)
    print(error.value)


def test_a_word_that_was_not_written_fails(tmp_path):
    # Q[3] never took word 0's 1
    wave = canned(tmp_path, ("v(q_3)", lambda time, value: 0.0))
    with pytest.raises(ReadEdgeError, match=r"Q\[3\] is at 0.000 V at the edge, not high; word 0") as error:
        read_edge.delays(wave, ARRAY, TYPICAL, Read(), 8)
    print(error.value)


def test_an_address_bit_that_never_moves_fails(tmp_path):
    wave = canned(tmp_path, ("v(ra_0)", lambda time, value: 0.0))
    with pytest.raises(ReadEdgeError, match=r"RA\[0\] never rises") as error:
        read_edge.delays(wave, ARRAY, TYPICAL, Read(), 8)
    print(error.value)


def test_garbled_or_missing_waveform_fails(tmp_path):
    path = tmp_path / "read.txt"
    path.write_text((CASES / "read.txt").read_text().replace("e-10", "x-10", 1))
    with pytest.raises(measure.MeasureError, match="is not numbers") as error:
        measure.read_wrdata(path, "canned")
    print(error.value)

    # a column short
    lines = (CASES / "read.txt").read_text().splitlines()
    path.write_text("\n".join([lines[0], *(" ".join(line.split()[:-1]) for line in lines[1:])]) + "\n")
    with pytest.raises(measure.MeasureError, match="has 11 values for 12 vectors") as error:
        measure.read_wrdata(path, "canned")
    print(error.value)

    # a vector left out
    path.write_text("\n".join(" ".join(line.split()[:-1]) for line in lines) + "\n")
    wave = measure.read_wrdata(path, "canned")
    with pytest.raises(ReadEdgeError, match=r"no vector v\(xarray.oe1\)") as error:
        read_edge.delays(wave, ARRAY, TYPICAL, Read(), 8)
    print(error.value)

    with pytest.raises(measure.MeasureError, match="wrote no"):
        measure.read_wrdata(tmp_path / "none.txt", "canned")


def test_missing_netlist_fails(tmp_path, capsys):
    status = read_edge.main([ARRAY, "--extracted", str(tmp_path), "--work", str(tmp_path / "work")])
    printed = capsys.readouterr()
    print(printed.out, printed.err)
    assert status == 1
    assert "no extracted netlist" in printed.err
    assert not (tmp_path / "work" / ARRAY / TYPICAL.name / "read.sp").exists()


def test_unknown_corner_fails(tmp_path, capsys):
    status = read_edge.main([ARRAY, "--corner", "typ_1p80V_25C", "--extracted", str(CASES),
                             "--work", str(tmp_path)])
    printed = capsys.readouterr().err
    print(printed)
    assert status == 1 and "has no corner typ_1p80V_25C" in printed


@pytest.fixture(scope="module")
def against_static_timing(tmp_path_factory):
    """RA[0] rising in ngspice on the extracted array, against the STA of the routed array with OpenRCX parasitics."""
    assert BENCH_RUN.is_file(), f"no {BENCH_RUN}; make array-skew runs the read edge beside the skew bench"
    timing = importlib.import_module("exlatch.array.timing")
    setup = timing.Setup.from_environment(ROOT / "build/block", ROOT / "build/lib", tmp_path_factory.mktemp("sta"))

    # measure the run of make array-skew, made with the STA's Q load and RA slew
    print(f"ngspice run {BENCH_RUN}, RA[0] rise at {TYPICAL.name}", flush=True)
    wave = measure.read_wrdata(BENCH_RUN, f"{ARRAY} {TYPICAL.name}")
    found = read_edge.delays(wave, ARRAY, TYPICAL, Read(), 8)
    print("\n".join(read_edge.report(found)))
    assert len(found.edges) == 8 and {edge.edge for edge in found.edges} == {"rise", "fall"}

    # take the STA's delay of the same edge, and of the other Q edge for the record
    shares, splits = [], {"rise": [], "fall": []}
    for edge in found.edges:
        other = "fall" if edge.edge == "rise" else "rise"
        sta = timing.path_delay(ARRAY, TYPICAL.name, "RA[0]", "rise", edge.pin, edge.edge, setup) * 1e3
        swapped = timing.path_delay(ARRAY, TYPICAL.name, "RA[0]", "rise", edge.pin, other, setup) * 1e3
        shares.append(sta / edge.delay_ps - 1)
        splits[edge.edge].append((edge.delay_ps, sta))
        print(f"{edge.pin} {edge.edge}: ngspice {edge.delay_ps:.1f} ps, STA {sta:.1f} ps ({shares[-1]:+.1%}); "
              f"STA {other} {swapped:.1f} ps")

    # compare the lag of rising Q behind falling Q
    mean = {sense: [sum(pair[index] for pair in pairs) / len(pairs) for index in (0, 1)]
            for sense, pairs in splits.items()}
    spice_split, sta_split = (mean["rise"][index] - mean["fall"][index] for index in (0, 1))
    print(f"rising Q later than falling Q by {spice_split:.1f} ps in ngspice, {sta_split:.1f} ps in the STA")
    return shares, spice_split, sta_split


def test_second_simulation_against_static_timing(against_static_timing):
    shares, _, _ = against_static_timing
    print(f"STA against ngspice: {', '.join(f'{share:+.1%}' for share in shares)}")
    assert max(abs(share) for share in shares) <= STA_TOLERANCE, \
        f"an edge differs from the STA by more than {STA_TOLERANCE:.0%}"


def test_static_timing_splits_rise_from_fall_as_ngspice(against_static_timing):
    _, spice_split, sta_split = against_static_timing
    print(f"split {spice_split:.1f} ps in ngspice, {sta_split:.1f} ps in the STA")
    assert abs(sta_split - spice_split) <= SPLIT_TOLERANCE_PS
