"""Pin landings in lclayout's router."""

from __future__ import annotations

import logging
from bisect import bisect_left, bisect_right
from collections import defaultdict
from dataclasses import dataclass

import networkx as nx
from lclayout.graphrouter.graphrouter import GraphRouter

LANDING = "landing"
PIN = "virtual_pin"
METAL1 = "metal1"
METAL2 = "metal2"
VIA1 = "via1"
UP = "up"
DOWN = "down"
VARIANTS = (UP, DOWN)
ZONE_OWNER = "landing zones"
FAR = 1 << 40

logger = logging.getLogger(__name__)


class RouteLimitError(RuntimeError):
    """lclayout's router used up its iteration count."""


class LandingError(RuntimeError):
    """A signal pin whose landing stays covered after the second routing."""


@dataclass(frozen=True)
class Geometry:
    """Sizes and spacings in nm that decide whether a landing is clear.

    A landing is a Via1 from above on the pin's Metal1. Its Metal2 pad must keep
    the Metal2 space to the cell's own Metal2 together with the minimum-area
    patch that the block router adds along Metal2's vertical direction, up or
    down from the via.
    """

    metal1_pad: tuple[int, int]
    metal2_pad: tuple[int, int]
    metal2_reach: int
    metal1_space: int
    metal2_space: int
    metal1_half: int
    metal2_half: int
    via1_metal2_half: int
    via1_clearance: int

    @classmethod
    def from_tech(cls, tech) -> "Geometry":
        via = tech.via_size[VIA1] // 2
        return cls(metal1_pad=tuple(tech.landing_metal1_pad),
                   metal2_pad=tuple(tech.landing_metal2_pad),
                   metal2_reach=tech.landing_metal2_reach,
                   metal1_space=tech.METAL1_SPACE,
                   metal2_space=tech.METAL2_SPACE,
                   metal1_half=tech.wire_width[METAL1] // 2,
                   metal2_half=tech.wire_width[METAL2] // 2,
                   via1_metal2_half=via + tech.minimum_enclosure[(METAL2, VIA1)],
                   via1_clearance=tech.via1_clearance)

    def metal2_box(self, variant: str) -> tuple[int, int, int, int]:
        """Metal2 of a via and its patch, as x and y bounds about the via."""
        half_x, half_y = self.metal2_pad
        if variant == UP:
            return -half_x, half_x, -half_y, self.metal2_reach
        return -half_x, half_x, -self.metal2_reach, half_y

    def metal1_box(self, turned: bool) -> tuple[int, int, int, int]:
        """Metal1 pad of a via, lying along or across."""
        half_x, half_y = self.metal1_pad[::-1] if turned else self.metal1_pad
        return -half_x, half_x, -half_y, half_y

    def reach(self, layer: str, shape) -> tuple[int, int, int, int] | None:
        """Bounds, open, of the centres of the layer's nodes that crowd the shape about a landing."""
        if layer == METAL2:
            half, space = self.metal2_half, self.metal2_space
        elif layer == VIA1:
            half, space = self.via1_metal2_half, self.metal2_space
        elif layer == METAL1:
            half, space = self.metal1_half, self.metal1_space
        else:
            return None
        margin = half + space
        return shape[0] - margin, shape[1] + margin, shape[2] - margin, shape[3] + margin

    def shapes(self, layer: str) -> list:
        """Every way the via's shape of this layer may lie."""
        if layer == METAL1:
            return [self.metal1_box(False), self.metal1_box(True)]
        return [self.metal2_box(variant) for variant in VARIANTS]

    def conflict_reach(self, layer: str, variant: str) -> tuple[int, int, int, int] | None:
        """The reach of a landing node: its own Metal2 patch, and a Metal1 pad lying the freer way."""
        if layer == METAL1:
            along, across = (self.reach(METAL1, shape) for shape in self.shapes(METAL1))
            return (max(along[0], across[0]), min(along[1], across[1]),
                    max(along[2], across[2]), min(along[3], across[3]))
        return self.reach(layer, self.metal2_box(variant))


def is_landing(node) -> bool:
    return isinstance(node, tuple) and len(node) == 4 and node[0] == LANDING


def is_pin(node) -> bool:
    return isinstance(node, tuple) and len(node) == 3 and node[0] == PIN


def located(node) -> tuple[str, tuple[int, int]] | None:
    """Layer and point of a physical routing node, None for any other node."""
    if (isinstance(node, tuple) and len(node) == 2 and isinstance(node[0], str)
            and isinstance(node[1], tuple) and len(node[1]) == 2):
        return node
    return None


def within(centre, other, reach) -> bool:
    dx, dy = other[0] - centre[0], other[1] - centre[1]
    return reach[0] < dx < reach[1] and reach[2] < dy < reach[3]


class NodeGrid:
    """Physical nodes of a routing graph, by layer, for look-ups around a point."""

    def __init__(self, nodes):
        self.by_layer: dict[str, list[tuple[int, int]]] = defaultdict(list)
        for node in nodes:
            place = located(node)
            if place is not None:
                self.by_layer[place[0]].append(place[1])
        for points in self.by_layer.values():
            points.sort()

    def around(self, layer: str, point, reach) -> set:
        points = self.by_layer.get(layer, [])
        first = bisect_left(points, (point[0] + reach[0] + 1, -FAR))
        last = bisect_right(points, (point[0] + reach[1] - 1, FAR))
        return {(layer, other) for other in points[first:last] if within(point, other, reach)}


def via_conflicts(graph: nx.Graph, clearance: int) -> dict:
    """Via1 nodes closer than the clearance, since lclayout spaces no via layer against itself."""
    grid = NodeGrid(graph.nodes)
    reach = (-clearance, clearance, -clearance, clearance)
    return {(VIA1, point): grid.around(VIA1, point, reach) for point in grid.by_layer.get(VIA1, ())}


def symmetric(conflicts: dict) -> dict:
    """Every conflict in both directions, each node in conflict with itself.

    lclayout records a via's conflicts with nearby wire nodes only on the via,
    because via layers are not routing layers. A net rerouted alone after
    negotiation would then land a via pad closer than M1.b to another net.
    """
    result = {node: set(others) | {node} for node, others in conflicts.items()}
    for node, others in conflicts.items():
        for other in others:
            result.setdefault(other, {other}).add(node)
    return result


def merged(*tables) -> dict:
    result: dict = {}
    for table in tables:
        for node, others in table.items():
            result.setdefault(node, set()).update(others)
    return result


def metal2_zone(grid: NodeGrid, point, geometry: Geometry, variant: str) -> set:
    """Metal2 and Via1 nodes that crowd a via at the point and its patch."""
    nodes = set()
    for layer in (METAL2, VIA1):
        nodes |= grid.around(layer, point, geometry.conflict_reach(layer, variant))
    return nodes


def landing_zone(grid: NodeGrid, landing, geometry: Geometry) -> set:
    _, _, point, variant = landing
    return (metal2_zone(grid, point, geometry, variant)
            | grid.around(METAL1, point, geometry.conflict_reach(METAL1, variant)) | {landing})


def pin_nodes(signals: dict) -> dict:
    """The pin node of each signal that has one."""
    pins = {}
    for net, terminals in signals.items():
        for terminal in terminals:
            if is_pin(terminal):
                pins[net] = terminal
    return pins


def add_landings(graph: nx.Graph, pins: dict, fixed: dict | None = None) -> tuple[nx.Graph, list]:
    """Put landing nodes, one for each way the via's patch may run, between each pin and its Metal1.

    With fixed, a pin joins only the landing at its given point and way. The
    landing edge gets the mean weight of the physical edges, so the scaling that
    lclayout's router applies to every edge stays as it was.
    """
    physical = [data["weight"] for a, b, data in graph.edges(data=True)
                if located(a) is not None and located(b) is not None]
    weight = sum(physical) / len(physical) if physical else 1.0
    result = graph.copy()
    landings = []
    for net, pin in sorted(pins.items()):
        joins = sorted((other, result[pin][other]["weight"]) for other in result.neighbors(pin))
        result.remove_edges_from([(pin, other) for other, _ in joins])
        added = 0
        for other, pin_weight in joins:
            place = located(other)
            if place is None or place[0] != METAL1:
                continue
            for variant in VARIANTS:
                if fixed is not None and (place[1], variant) != fixed[net]:
                    continue
                landing = (LANDING, net, place[1], variant)
                result.add_edge(pin, landing, weight=pin_weight)
                result.add_edge(landing, other, weight=weight)
                landings.append(landing)
                added += 1
        if not added:
            raise LandingError(f"pin {net} has no Metal1 node to land on")
    return result, landings


def strip(tree: nx.Graph) -> nx.Graph:
    """The tree with each landing node replaced by a direct join of pin and Metal1."""
    result = tree.copy()
    for node in [node for node in tree.nodes if is_landing(node)]:
        neighbours = list(result.neighbors(node))
        result.remove_node(node)
        pins = [other for other in neighbours if is_pin(other)]
        metals = [other for other in neighbours if not is_pin(other)]
        for pin in pins:
            for metal in metals:
                result.add_edge(pin, metal)
    return result


def pin_point(tree: nx.Graph, pin) -> tuple[int, int] | None:
    if pin not in tree:
        return None
    points = sorted(located(other)[1] for other in tree.neighbors(pin) if located(other) is not None)
    return points[0] if points else None


def blockers(trees: dict, net: str, point, geometry: Geometry) -> tuple[list, list, str]:
    """Route nodes that crowd a via at the point, with its patch and pad each the freer way.

    Returned as the Metal2 and Via1 nodes of any net, the Metal1 nodes of other
    nets, and the way of the patch.
    """
    nodes = {METAL1: [], METAL2: [], VIA1: []}
    for owner, tree in sorted(trees.items()):
        for node in tree.nodes:
            place = located(node)
            if place is None or place[0] not in nodes or (place[0] == METAL1 and owner == net):
                continue
            nodes[place[0]].append((owner, node))

    def crowding(layers, shape):
        return sorted((owner, node) for layer in layers for owner, node in nodes[layer]
                      if within(point, node[1], geometry.reach(layer, shape)))

    metal1 = min((crowding((METAL1,), shape) for shape in geometry.shapes(METAL1)), key=len)
    ways = [(crowding((METAL2, VIA1), geometry.metal2_box(variant)), variant) for variant in VARIANTS]
    metal2, variant = min(ways, key=lambda way: len(way[0]))
    return metal2, metal1, variant


def crowded(trees: dict, net: str, point, geometry: Geometry) -> bool:
    metal2, metal1, _ = blockers(trees, net, point, geometry)
    return bool(metal2 or metal1)


def move_pin(trees: dict, net: str, pin, point) -> None:
    tree = trees[net]
    for other in list(tree.neighbors(pin)):
        tree.remove_edge(pin, other)
    tree.add_edge(pin, (METAL1, point))


def ranked_points(trees: dict, net: str, pin, allowed: set, geometry: Geometry) -> list:
    """Metal1 nodes of the net's own route, the least crowded first, then the nearest.

    Metal1 of other nets counts first, because only the Metal2 and Via1 around a
    fixed landing are taken out of the second routing.
    """
    here = pin_point(trees[net], pin)
    ranked = []
    for place in map(located, trees[net].nodes):
        if place is None or place[0] != METAL1 or place[1] not in allowed:
            continue
        point = place[1]
        metal2, metal1, variant = blockers(trees, net, point, geometry)
        distance = abs(point[0] - here[0]) + abs(point[1] - here[1])
        ranked.append(((len(metal1), len(metal2), distance, point), (point, variant)))
    return [landing for _, landing in sorted(ranked)]


class LandingRouter(GraphRouter):
    """Graph router that keeps a Via1 landing free at every signal pin.

    Each pin joins its Metal1 through landing nodes that conflict with every
    Metal2 and Via1 node near enough to crowd a via from above and its Metal2
    patch, and with other nets' Metal1 near its pad. lclayout's router weighs
    conflicts between nets only, so a pin that its own Metal2 covers is moved
    along its own route, and if that fails the whole cell is routed again with
    each landing fixed and the Metal2 and Via1 around it taken out.
    """

    def __init__(self, make_router, geometry: Geometry, iterations: int):
        self.make_router = make_router
        self.geometry = geometry
        self.iterations = iterations
        self.routings = 0
        self.moved: list[str] = []
        self.landings: dict[str, tuple] = {}

    def _route_once(self, graph, signals, reserved_nodes, conflicts, is_virtual_node_fn):
        self.routings += 1
        trees = self.make_router(self.iterations).route(
            graph, signals, reserved_nodes=reserved_nodes, node_conflict=symmetric(conflicts),
            is_virtual_node_fn=is_virtual_node_fn)
        if trees is None:
            raise RouteLimitError(f"routing {self.routings} did not finish in {self.iterations} iterations")
        return {net: strip(tree) for net, tree in trees.items()}

    def route(self, graph, signals, reserved_nodes=None, node_conflict=None,
              equivalent_nodes=None, is_virtual_node_fn=None):
        grid = NodeGrid(graph.nodes)
        base = merged(node_conflict or {}, via_conflicts(graph, self.geometry.via1_clearance))
        pins = pin_nodes(signals)
        metal1 = set(grid.by_layer.get(METAL1, ()))

        def conflicts_with(landings):
            return merged(base, {landing: landing_zone(grid, landing, self.geometry) for landing in landings})

        # first routing, landings free
        first, landings = add_landings(graph, pins)
        trees = self._route_once(first, signals, reserved_nodes, conflicts_with(landings),
                                 is_virtual_node_fn)

        # move crowded pins along their own route
        chosen, covered = {}, []
        for net, pin in sorted(pins.items()):
            point = pin_point(trees[net], pin)
            if point is None:
                raise LandingError(f"pin {net} was not routed")
            metal2, metal1_nodes, variant = blockers(trees, net, point, self.geometry)
            if not metal2 and not metal1_nodes:
                chosen[net] = (point, variant)
                continue
            logger.info("pin %s at %s is crowded by %s", net, point, metal2 + metal1_nodes)
            ranked = ranked_points(trees, net, pin, metal1, self.geometry)
            best = ranked[0] if ranked else (point, variant)
            if ranked and not crowded(trees, net, best[0], self.geometry):
                logger.info("pin %s moved from %s to %s", net, point, best[0])
                move_pin(trees, net, pin, best[0])
                self.moved.append(net)
            else:
                covered.append(net)
            chosen[net] = best
        if not covered:
            self.landings = chosen
            return trees

        # route again with every landing fixed and its Metal2 and Via1 taken out
        logger.info("pins %s stay crowded, so the cell is routed again with the landings fixed at %s",
                    ", ".join(covered), chosen)
        second, landings = add_landings(graph, pins, fixed=chosen)
        keep_free = set()
        for point, variant in chosen.values():
            keep_free |= metal2_zone(grid, point, self.geometry, variant)
        reserved = {net: set(nodes) for net, nodes in (reserved_nodes or {}).items()}
        keep_free -= set().union(*reserved.values())
        reserved[ZONE_OWNER] = keep_free
        try:
            trees = self._route_once(second, signals, reserved, conflicts_with(landings),
                                     is_virtual_node_fn)
        except RouteLimitError:
            raise
        except Exception as error:
            raise LandingError(f"the routing with fixed landings failed: {error}") from None
        still = []
        for net, pin in sorted(pins.items()):
            point = pin_point(trees[net], pin)
            metal2, metal1_nodes, variant = blockers(trees, net, point, self.geometry)
            if metal2 or metal1_nodes:
                still.append(net)
            chosen[net] = (point, variant)
        if still:
            raise LandingError(f"pin {', '.join(still)} stays crowded after the routing with fixed landings")
        self.landings = chosen
        return trees
