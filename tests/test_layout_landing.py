"""Pin landings in lclayout's router."""

import networkx as nx
import pytest

from exlatch.layout import landing
from exlatch.layout.landing import DOWN, LANDING, METAL1, METAL2, UP, VIA1
from exlatch.layout.tech import load_tech

GEOMETRY = landing.Geometry.from_tech(load_tech())
PIN = ("virtual_pin", "A", 0)


def test_reach_by_hand():
    # Metal2 node: 100 half width and 210 space around the 200 by 290 pad and its 570 patch
    assert GEOMETRY.reach(METAL2, GEOMETRY.metal2_box(UP)) == (-410, 410, -455, 880)
    assert GEOMETRY.reach(METAL2, GEOMETRY.metal2_box(DOWN)) == (-410, 410, -880, 455)
    # Via1 node: its own Metal2 pad is 145 each way
    assert GEOMETRY.reach(VIA1, GEOMETRY.metal2_box(UP)) == (-455, 455, -500, 925)
    # Metal1 of another net: 80 half width and 180 space around the 290 by 210 pad, either way
    assert GEOMETRY.conflict_reach(METAL1, UP) == (-365, 365, -365, 365)


def test_via_pair_at_the_clearance_and_just_inside():
    graph = nx.Graph()
    graph.add_nodes_from([(VIA1, (0, 0)), (VIA1, (500, 0)), (VIA1, (0, 490))])
    conflicts = landing.via_conflicts(graph, GEOMETRY.via1_clearance)
    print(f"conflicts of (0, 0): {sorted(conflicts[(VIA1, (0, 0))])}")
    assert (VIA1, (0, 490)) in conflicts[(VIA1, (0, 0))]
    assert (VIA1, (500, 0)) not in conflicts[(VIA1, (0, 0))]
    assert (VIA1, (0, 0)) in conflicts[(VIA1, (0, 490))]


def _trees(own=(), others=()):
    """Net A lands at (0, 0) on Metal1; net B holds the other nodes."""
    tree = nx.Graph()
    tree.add_edge(PIN, (METAL1, (0, 0)))
    for node in own:
        tree.add_edge((METAL1, (0, 0)), node)
    other = nx.Graph()
    other.add_nodes_from(others)
    return {"A": tree, "B": other}


@pytest.mark.parametrize("y, way", [(700, DOWN), (-700, UP)])
def test_patch_runs_the_free_way_in_both_orders(y, way):
    metal2, metal1, variant = landing.blockers(_trees(others=[(METAL2, (0, y))]), "A", (0, 0), GEOMETRY)
    print(f"Metal2 of B at y {y}: patch {variant}, blockers {metal2}")
    assert (metal2, metal1, variant) == ([], [], way)


def test_metal2_both_ways_crowds_the_pin():
    trees = _trees(own=[(METAL2, (0, -700))], others=[(METAL2, (0, 700))])
    metal2, _, _ = landing.blockers(trees, "A", (0, 0), GEOMETRY)
    print(f"blockers {metal2}")
    assert len(metal2) == 1 and landing.crowded(trees, "A", (0, 0), GEOMETRY)


@pytest.mark.parametrize("y, crowded", [(880, False), (875, True)])
def test_patch_limit(y, crowded):
    trees = _trees(others=[(METAL2, (0, y)), (METAL2, (0, -y))])
    assert landing.crowded(trees, "A", (0, 0), GEOMETRY) == crowded


@pytest.mark.parametrize("point, crowded", [((380, 0), False), ((0, 380), False), ((300, 0), True),
                                            ((365, 365), False), ((360, 360), True)])
def test_metal1_pad_lies_the_free_way(point, crowded):
    trees = _trees(others=[(METAL1, point)])
    print(f"Metal1 of B at {point}: {landing.blockers(trees, 'A', (0, 0), GEOMETRY)}")
    assert landing.crowded(trees, "A", (0, 0), GEOMETRY) == crowded


def test_own_metal1_never_crowds():
    assert not landing.crowded(_trees(own=[(METAL1, (100, 0))]), "A", (0, 0), GEOMETRY)


def _graph():
    """Metal1 along y = 0 and y = 2000, Metal2 above and below (0, 0), and the pin of A."""
    graph = nx.Graph()
    points = [(x, y) for x in (0, 1000, 2000) for y in (0, 2000)]
    for x, y in points:
        graph.add_edge((METAL1, (x, y)), (METAL2, (x, y)), weight=10)
        graph.add_edge((METAL1, (x, y)), PIN, weight=1e7)
    for a, b in ((0, 1000), (1000, 2000)):
        for y in (0, 2000):
            graph.add_edge((METAL1, (a, y)), (METAL1, (b, y)), weight=2)
    graph.add_edge((METAL2, (0, 0)), (METAL2, (0, 300)), weight=4)
    graph.add_edge((METAL2, (0, 0)), (METAL2, (0, -300)), weight=4)
    return graph


def test_landings_sit_between_pin_and_metal1_and_strip_away():
    graph, landings = landing.add_landings(_graph(), {"A": PIN})
    print(f"{len(landings)} landings")
    assert len(landings) == 12
    assert not any(landing.located(node) for node in graph.neighbors(PIN))
    node = (LANDING, "A", (0, 0), UP)
    tree = nx.Graph([(PIN, node), (node, (METAL1, (0, 0)))])
    assert sorted(landing.strip(tree).edges) == sorted(nx.Graph([(PIN, (METAL1, (0, 0)))]).edges)


def test_fixed_landing_is_the_only_one():
    _, landings = landing.add_landings(_graph(), {"A": PIN}, fixed={"A": ((2000, 0), DOWN)})
    assert landings == [(LANDING, "A", (2000, 0), DOWN)]


def test_fixed_landing_off_the_metal1_fails():
    with pytest.raises(landing.LandingError, match="pin A"):
        landing.add_landings(_graph(), {"A": PIN}, fixed={"A": ((500, 0), UP)})


class _Scripted:
    """Inner router that returns prepared routes and records what it was given."""

    def __init__(self, answers):
        self.answers = list(answers)
        self.calls = []

    def route(self, graph, signals, reserved_nodes=None, node_conflict=None, is_virtual_node_fn=None):
        self.calls.append({"graph": graph, "reserved": reserved_nodes, "conflicts": node_conflict})
        return self.answers.pop(0)


def _route(point, variant, extra):
    """A route of A from its pin through a landing at the point, with extra nodes on it."""
    node = (LANDING, "A", point, variant)
    tree = nx.Graph([(PIN, node), (node, (METAL1, point))])
    for other in extra:
        tree.add_edge((METAL1, point), other)
    return {"A": tree}


def _router(answers):
    inner = _Scripted(answers)
    return landing.LandingRouter(lambda count: inner, GEOMETRY, 7), inner


def test_crowded_pin_moves_along_its_route():
    covered = _route((0, 0), UP, [(METAL2, (0, 300)), (METAL2, (0, -300)), (METAL1, (2000, 0))])
    router, inner = _router([covered])
    trees = router.route(_graph(), {"A": [PIN]})
    print(f"pin of A now on {list(trees['A'].neighbors(PIN))}, moved {router.moved}")
    assert list(trees["A"].neighbors(PIN)) == [(METAL1, (2000, 0))]
    assert router.moved == ["A"] and router.routings == 1
    assert router.landings["A"][0] == (2000, 0)


def test_covered_pin_is_routed_again_with_its_landing_fixed():
    covered = _route((0, 0), UP, [(METAL2, (0, 300)), (METAL2, (0, -300))])
    clear = _route((0, 0), UP, [(METAL1, (1000, 0))])
    router, inner = _router([covered, clear])
    trees = router.route(_graph(), {"A": [PIN]})
    kept_free = inner.calls[1]["reserved"][landing.ZONE_OWNER]
    landings = [node for node in inner.calls[1]["graph"] if landing.is_landing(node)]
    print(f"second routing kept {sorted(kept_free)} free; landings {landings}")
    assert router.routings == 2 and router.moved == []
    assert (METAL2, (0, 300)) in kept_free and (METAL2, (0, 0)) in kept_free
    assert landings == [(LANDING, "A", (0, 0), UP)]
    assert list(trees["A"].neighbors(PIN)) == [(METAL1, (0, 0))]


def test_pin_still_covered_after_the_second_routing_fails():
    covered = _route((0, 0), UP, [(METAL2, (0, 300)), (METAL2, (0, -300))])
    router, _ = _router([covered, covered])
    with pytest.raises(landing.LandingError, match="pin A stays crowded"):
        router.route(_graph(), {"A": [PIN]})


def test_unfinished_routing_names_its_count():
    router, _ = _router([None])
    with pytest.raises(landing.RouteLimitError, match="did not finish in 7 iterations"):
        router.route(_graph(), {"A": [PIN]})


def test_landing_conflicts_reach_the_inner_router_both_ways():
    clear = _route((0, 0), UP, [])
    router, inner = _router([clear])
    router.route(_graph(), {"A": [PIN]})
    conflicts = inner.calls[0]["conflicts"]
    node = (LANDING, "A", (0, 0), UP)
    print(f"landing conflicts: {sorted(conflicts[node], key=str)}")
    assert (METAL2, (0, 300)) in conflicts[node] and node in conflicts[(METAL2, (0, 300))]
    assert (METAL2, (0, -300)) in conflicts[node]
    assert (METAL2, (0, -300)) not in conflicts[(LANDING, "A", (0, 2000), UP)]
