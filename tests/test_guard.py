"""Guard-delay bench tests."""

import shutil
from pathlib import Path

import pytest

from exlatch import netlists
from exlatch.characterise.corners import Corner
from exlatch.characterise.measure import MeasureError
from exlatch.study import guard
from exlatch.study.__main__ import agree

VDD = 1.2
PS = 1e-12
CASES = Path(__file__).parent / "cases" / "study"
TYPICAL = Corner("typ_1p20V_25C", "tt", 1.2, 25)


def ramp(time, start, width, low, high):
    if time <= start:
        return low
    if time >= start + width:
        return high
    return low + (high - low) * (time - start) / width


def write_waveforms(y_delay_fall, y_delay_rise, even=True):
    """Y falls over 1.0 to 1.05 ns and rises over 3.0 to 3.05 ns; YD follows by the given delays, or inverts."""
    times = [index * 1 * PS for index in range(5001)]
    y = [ramp(t, 1000 * PS, 50 * PS, VDD, 0) if t < 2000 * PS else ramp(t, 3000 * PS, 50 * PS, 0, VDD) for t in times]
    if even:
        yd = [ramp(t, (1000 + y_delay_fall) * PS, 50 * PS, VDD, 0) if t < 2000 * PS
              else ramp(t, (3000 + y_delay_rise) * PS, 50 * PS, 0, VDD) for t in times]
    else:
        yd = [VDD - value for value in y]
    return times, y, yd


def test_delays_by_hand():
    # both ramps are 50 ps long, so 50% to 50% is the shift: 60 ps falling, 70 ps rising
    times, y, yd = write_waveforms(60, 70)
    edges = guard.guard_edges(times, y, yd, VDD)
    print(edges.lines())
    assert edges.fall_ps == pytest.approx(60, abs=1e-6)
    assert edges.rise_ps == pytest.approx(70, abs=1e-6)


def test_inverted_yd_prints_zero():
    times, y, yd = write_waveforms(0, 0, even=False)
    edges = guard.guard_edges(times, y, yd, VDD)
    print(edges.lines())
    assert edges == guard.Edges(0.0, 0.0)
    assert edges.fast_edge_ps == 0 and edges.slow_edge_ps == 0


@pytest.mark.parametrize("rise, fall", [(61.0, 63.0), (63.0, 61.0)])
def test_faster_and_slower_edge_in_either_order(rise, fall):
    edges = guard.Edges(rise, fall)
    print(edges.lines())
    assert edges.fast_edge_ps == 61.0 and edges.slow_edge_ps == 63.0


def test_three_stage_chain_prints_zero(tmp_path):
    # a chain of three inverters turns YD against Y, as the drop-inverter fault does
    assert shutil.which("ngspice"), "ngspice is needed for this test"
    edges = guard.measure_guard(guard.Simulator.from_corner(TYPICAL), CASES / "three_stage.spice",
                                "exl_gglatch_d4_1", tmp_path / "three")
    print("three stages:", edges.lines())
    assert edges == guard.Edges(0.0, 0.0)

    # the generator's four stages on the same schematic level give a delay on both edges
    four = netlists.write_spice(netlists.gglatch(4), tmp_path)
    edges = guard.measure_guard(guard.Simulator.from_corner(TYPICAL), four, "exl_gglatch_d4_1", tmp_path / "four")
    print("four stages:", edges.lines())
    assert edges.fast_edge_ps > 50


@pytest.mark.parametrize("text", [None, "", " time v(q_n) v(xdut.yd)\n 0 1.2 1.2\n garbled line\n"])
def test_missing_or_garbled_output_fails(tmp_path, monkeypatch, text):
    def fake_run(deck, folder, name):
        folder.mkdir(parents=True, exist_ok=True)
        if text is not None:
            (folder / "guard.txt").write_text(text)
        return folder

    monkeypatch.setattr(guard, "run_deck", fake_run)
    with pytest.raises(MeasureError) as raised:
        guard.measure_guard(guard.Simulator([], [], VDD), CASES / "three_stage.spice", "exl_gglatch_d4_1", tmp_path)
    print(raised.value)
    assert str(tmp_path) in str(raised.value)


@pytest.mark.parametrize("whole, parts, agrees", [
    (100.0, 110.0, True), (100.0, 110.01, False), (100.0, 90.0, True), (100.0, 89.99, False), (0.0, 0.0, False),
])
def test_stage_sum_rule_just_past_the_limit(whole, parts, agrees):
    assert agree(whole, parts) is agrees


def test_chain_nets_follow_the_depth():
    assert guard.chain_nets("exl_gglatch_d4_1") == ["Q_N", "C1", "C2", "C3", "YD"]
    assert guard.chain_nets("exl_gglatch_d2_1") == ["Q_N", "C1", "YD"]


def test_ports_copy_brings_out_inner_nets(tmp_path):
    copy = guard.with_ports(CASES / "three_stage.spice", "exl_gglatch_d4_1", ["C2", "C3"], tmp_path)
    assert ".subckt exl_gglatch_d4_1 D W W_N Q_N VDD VSS C2 C3" in copy.read_text()


@pytest.mark.parametrize("vdd", [1.2, 1.08])
def test_deck_writes_with_w_open_and_d_rail_to_rail(vdd):
    deck = guard.deck_text(guard.Simulator([], [], vdd), CASES / "three_stage.spice", "exl_gglatch_d4_1", ["v(Q_N)"])
    sources = {line.split()[0]: line for line in deck.splitlines() if line.startswith("v")}
    print("\n".join(sources.values()))
    assert sources["vwrite"].split()[1:] == ["W", "0", f"{vdd:g}"]
    assert sources["vwrite_n"].split()[1:] == ["W_N", "0", "0"]

    # D rises through 1 ns and falls through 3 ns, each in 20 ps, from 0 V to VDD
    pwl = sources["vdata"].split("pwl(")[1].rstrip(")").split()
    points = [(float(time), float(level)) for time, level in zip(pwl[::2], pwl[1::2])]
    assert points == [(0.0, 0.0), pytest.approx((0.99e-9, 0.0), abs=1e-15), pytest.approx((1.01e-9, vdd), abs=1e-15),
                      pytest.approx((2.99e-9, vdd), abs=1e-15), pytest.approx((3.01e-9, 0.0), abs=1e-15)]


def ramp_wave(times, first, second, rising_first):
    """A net that swings at two times with 40 ps ramps, starting low when it rises first."""
    start = 0.0 if rising_first else VDD
    return [ramp(t, first - 20 * PS, 40 * PS, start, VDD - start) if t < 2000 * PS
            else ramp(t, second - 20 * PS, 40 * PS, VDD - start, start) for t in times]


def test_stage_sum_by_hand(tmp_path, monkeypatch):
    # Y falls at 1 ns, C1 rises 30 ps later and YD falls 45 ps after C1; at the second edge 38 ps and 52 ps
    times = [index * 1 * PS for index in range(5001)]
    first = {"q_n": 1000.0, "c1": 1030.0, "yd": 1075.0}
    second = {"q_n": 3000.0, "c1": 3038.0, "yd": 3090.0}
    rising_first = {"q_n": False, "c1": True, "yd": False}
    waves = {net: ramp_wave(times, first[net] * PS, second[net] * PS, rising_first[net]) for net in first}

    def write(path, columns):
        lines = [" ".join(["time", *columns])]
        lines += [" ".join(f"{value:.6e}" for value in [time, *(column[index] for column in columns.values())])
                  for index, time in enumerate(times)]
        path.write_text("\n".join(lines) + "\n")

    def fake_run(deck, folder, name):
        folder.mkdir(parents=True, exist_ok=True)
        if name == "chain":
            write(folder / "chain.txt", {"v(q_n)": waves["q_n"], "v(xdut.c1)": waves["c1"], "v(xdut.yd)": waves["yd"]})
            return folder
        # each stage alone: the forced net replays its source, the output follows as in the chain
        driven = deck.splitlines()[0].split()[4].lower()
        target = {"q_n": "c1", "c1": "yd"}[driven]
        probe = "v(xdut.yd)" if target == "yd" else f"v({target})"
        write(folder / "stage.txt", {"v(forced)": waves[driven], probe: waves[target]})
        return folder

    monkeypatch.setattr(guard, "run_deck", fake_run)
    netlist = tmp_path / "bit.spice"
    netlist.write_text(".subckt exl_gglatch_d2_1 D W W_N Q_N VDD VSS\n.ends exl_gglatch_d2_1\n")
    whole, parts = guard.stage_sum(guard.Simulator([], [], VDD), netlist, "exl_gglatch_d2_1", tmp_path / "run")
    print("whole:", whole.lines(), "stages:", parts.lines())
    assert whole.fall_ps == pytest.approx(75.0, abs=0.01) and whole.rise_ps == pytest.approx(90.0, abs=0.01)
    assert parts.fall_ps == pytest.approx(30.0 + 45.0, abs=0.01)
    assert parts.rise_ps == pytest.approx(38.0 + 52.0, abs=0.01)
