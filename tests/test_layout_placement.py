"""Device placement from roles."""

import json

import pytest

from exlatch import netlists
from exlatch.layout import placement


def _drain_edges(columns, node):
    """Diffusion edge index (0 is the left end) of every drain on the node."""
    edges = []
    for index, column in enumerate(columns):
        for placed in column:
            if placed is not None and placed.device.drain == node:
                edges.append(index if placed.left == node else index + 1)
    return edges


@pytest.mark.parametrize("depth", [2, 4, 6])
def test_bit_ends(depth):
    cell = netlists.gglatch(depth)
    columns = placement.place(cell)
    print(f"depth {depth}: {len(columns)} columns\n{placement.describe(columns)}")

    q_n = _drain_edges(columns, "Q_N")
    yd = _drain_edges(columns, "YD")
    print(f"Q_N drains at {q_n}, YD drains at {yd}, right end {len(columns)}")
    assert len(q_n) == 2 and len(yd) == 2
    assert q_n == [0, 0]
    assert yd == [len(columns), len(columns)]


@pytest.mark.parametrize("cell", [cell for cell in netlists.library_cells([2, 4, 6]) if cell.devices],
                         ids=lambda cell: cell.name)
def test_every_device_once_and_no_shared_diffusion_across_nets(cell):
    columns = placement.place(cell)
    names = [placed.device.name for column in columns for placed in column if placed is not None]
    print(f"{cell.name}: {len(columns)} columns, {len(names)} devices")
    assert sorted(names) == sorted(device.name for device in cell.devices)
    for left, right in zip(columns, columns[1:]):
        for before, after in zip(left, right):
            if before is not None and after is not None:
                assert before.right == after.left


def test_rows_hold_their_own_channel_type():
    columns = placement.place(netlists.gglatch(4))
    for nmos, pmos in columns:
        assert nmos is None or nmos.device.kind == "n"
        assert pmos is None or pmos.device.kind == "p"


def test_placement_file_matches_netlist(tmp_path):
    cell = netlists.gglatch(4)
    path = tmp_path / "placement.json"
    placement.write_placement(cell, path)
    data = json.loads(path.read_text())
    print(f"placement file names {len(data['transistor_locations'])} devices")
    assert data["cell_name"] == cell.name
    assert set(data["transistor_locations"]) == {device.name for device in cell.devices}
    for device in cell.devices:
        source, gate, drain = data["transistor_nets"][device.name]
        assert gate == device.gate
        assert {source, drain} == {device.source, device.drain}


def test_dropped_stage_is_placed_afresh():
    cell = netlists.gglatch(4)
    cell.devices = [device for device in cell.devices if device.role != "chain4"]
    columns = placement.place(cell)
    names = {placed.device.name for column in columns for placed in column if placed is not None}
    print(f"without chain4: {len(names)} devices placed")
    assert "MND4" not in names and len(names) == 16


def test_unknown_role_is_refused():
    cell = netlists.celem2()
    cell.devices[0] = netlists.Device("MX", "p", "Y", "A", "VDD", 0.3, "spare")
    with pytest.raises(placement.PlacementError, match="MX"):
        placement.place(cell)
