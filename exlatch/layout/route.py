"""Gridded Metal1 and Metal2 router for drawn cells."""

from __future__ import annotations

import heapq
from dataclasses import dataclass, field
from typing import Callable

METAL1 = 1
METAL2 = 2

# sizes in nm
METAL1_WIDTH = 160
METAL1_SPACE = 180
METAL1_WIDE_SPACE = 220
METAL2_WIDTH = 200
METAL2_SPACE = 210
VIA1_SIZE = 190
VIA1_SPACE = 220
METAL1_VIA_PAD = (210, 290)
METAL2_VIA_PAD = (290, 200)
GATE_PAD = (160, 260)
POLY_PAD = 300
POLY_SPACE = 180

# costs in nm of wire
METAL2_WEIGHT = 1.5
VIA_COST = 20000
BEND_COST = 150
CONFLICT_COST = 2000
PRESSURE_GROWTH = 1.6

BIN = 400
LANDING = "landing:"
VIA_LAYER = 3
POLY_LAYER = 4


def box(x: int, y: int, width: int, height: int) -> tuple[int, int, int, int]:
    return (x - width // 2, y - height // 2, x + width // 2, y + height // 2)


def gate_pad(x: int, y: int):
    """Metal1 over a gate contact, with its end caps above and below."""
    return box(x, y, *GATE_PAD)


def inside(inner, outer) -> bool:
    return outer[0] <= inner[0] and outer[1] <= inner[1] and inner[2] <= outer[2] and inner[3] <= outer[3]


def distance_squared(a, b) -> int:
    dx = max(0, a[0] - b[2], b[0] - a[2])
    dy = max(0, a[1] - b[3], b[1] - a[3])
    return dx * dx + dy * dy


def spacing(layer: int, wide: bool) -> int:
    if layer == METAL1:
        return METAL1_WIDE_SPACE if wide else METAL1_SPACE
    if layer == METAL2:
        return METAL2_SPACE
    if layer == POLY_LAYER:
        return POLY_SPACE
    return VIA1_SPACE


class BinnedShapes:
    """Rectangles binned for spacing look-ups, with removal."""

    def __init__(self):
        self.shapes: dict[int, tuple] = {}
        self.bins: dict[tuple[int, int], set[int]] = {}
        self.next_id = 0

    def add(self, rect, net: str, wide: bool = False, fixed: bool = True) -> int:
        key = self.next_id
        self.next_id += 1
        self.shapes[key] = (rect, net, wide, fixed)
        for cell in self.cells(rect, 0):
            self.bins.setdefault(cell, set()).add(key)
        return key

    def remove(self, key: int):
        rect = self.shapes.pop(key)[0]
        for cell in self.cells(rect, 0):
            self.bins[cell].discard(key)

    def cells(self, rect, margin):
        for bx in range((rect[0] - margin) // BIN, (rect[2] + margin) // BIN + 1):
            for by in range((rect[1] - margin) // BIN, (rect[3] + margin) // BIN + 1):
                yield (bx, by)

    def near(self, rect, margin):
        seen = set()
        for cell in self.cells(rect, margin):
            for key in self.bins.get(cell, ()):
                if key not in seen:
                    seen.add(key)
                    yield self.shapes[key]

    def items(self):
        return list(self.shapes.values())


class ShapeIndex:
    """Fixed and routed rectangles of one layer, kept apart so that each look-up scans less."""

    def __init__(self):
        self.fixed = BinnedShapes()
        self.routed = BinnedShapes()

    def add(self, rect, net: str, wide: bool = False, fixed: bool = True):
        if fixed:
            return ("fixed", self.fixed.add(rect, net, wide, True))
        return ("routed", self.routed.add(rect, net, wide, False))

    def remove(self, key):
        (self.fixed if key[0] == "fixed" else self.routed).remove(key[1])

    def rect(self, key):
        return (self.fixed if key[0] == "fixed" else self.routed).shapes[key[1]][0]

    def owner(self, key):
        return (self.fixed if key[0] == "fixed" else self.routed).shapes[key[1]][1]

    def items(self):
        return self.fixed.items() + self.routed.items()


@dataclass
class GateTerminal:
    """A gate whose contact may sit on any of its candidate points."""
    candidates: Callable[[], list[tuple[int, int]]]
    commit: Callable[[int, int], None]


@dataclass
class FixedTerminal:
    """Metal1 already drawn on the net, such as a diffusion strip."""
    rects: list[tuple]


@dataclass
class RouteResult:
    vias: int = 0
    metal2_length: int = 0
    metal1_length: int = 0
    iterations: int = 0


@dataclass
class NetRoute:
    shapes: list = field(default_factory=list)
    moves: list = field(default_factory=list)
    gates: list = field(default_factory=list)
    landing: tuple | None = None


class Router:
    """Negotiated-congestion router: nets share the grid, and overlaps grow dearer each pass."""

    def __init__(self, xs: list[int], ys: list[int]):
        self.xs = xs
        self.ys = ys
        self.layers = {METAL1: ShapeIndex(), METAL2: ShapeIndex(), VIA_LAYER: ShapeIndex(),
                       POLY_LAYER: ShapeIndex()}
        self.history: dict = {}
        self.routes: dict[str, NetRoute] = {}
        self.pressure = 1.0
        self.landing_nets: set = set()
        self.result = RouteResult()
        self.fixed_cache: dict = {}

    @property
    def metal1(self) -> ShapeIndex:
        return self.layers[METAL1]

    @property
    def metal2(self) -> ShapeIndex:
        return self.layers[METAL2]

    @property
    def via1(self) -> ShapeIndex:
        return self.layers[VIA_LAYER]

    def add_fixed(self, layer: int, rect, net: str, wide: bool = False):
        self.layers[layer].add(rect, net, wide, True)

    # spacing against other nets
    def fixed_clear(self, layer: int, rect, net: str) -> bool:
        for other, owner, wide, _ in self.layers[layer].fixed.near(rect, METAL1_WIDE_SPACE):
            if owner == net and layer != VIA_LAYER:
                continue
            space = spacing(layer, wide)
            if distance_squared(rect, other) < space * space:
                return False
        return True

    def conflicts(self, layer: int, rect, net: str) -> set:
        found = set()
        # poly pads and vias keep their spacing within one net too
        strict = layer in (POLY_LAYER, VIA_LAYER)
        space = spacing(layer, False)
        limit = space * space
        routed = self.layers[layer].routed
        x1, y1, x2, y2 = rect
        seen = set()
        for cell in routed.cells(rect, space):
            for key in routed.bins.get(cell, ()):
                if key in seen:
                    continue
                seen.add(key)
                other, owner, _, _ = routed.shapes[key]
                if owner == net and (not strict or other == rect):
                    continue
                dx = max(0, x1 - other[2], other[0] - x2)
                dy = max(0, y1 - other[3], other[1] - y2)
                if dx * dx + dy * dy < limit:
                    found.add(owner)
        return found

    def legal(self, layer: int, rect, net: str) -> bool:
        return self.fixed_clear(layer, rect, net) and not self.conflicts(layer, rect, net)

    # move shapes
    def segment(self, layer: int, a, b):
        half = (METAL1_WIDTH if layer == METAL1 else METAL2_WIDTH) // 2
        (x1, y1), (x2, y2) = a, b
        return (min(x1, x2) - half, min(y1, y2) - half, max(x1, x2) + half, max(y1, y2) + half)

    def move_shapes(self, move) -> list:
        """Shapes of a wire step (layer, a, b) or of a via ("via", point)."""
        if move[0] == "via":
            x, y = move[1]
            return [(VIA_LAYER, box(x, y, VIA1_SIZE, VIA1_SIZE)),
                    (METAL1, box(x, y, *METAL1_VIA_PAD)),
                    (METAL2, box(x, y, *METAL2_VIA_PAD))]
        layer, a, b = move
        return [(layer, self.segment(layer, a, b))]

    def move_ok(self, net: str, move) -> bool:
        key = (net, move)
        if key not in self.fixed_cache:
            self.fixed_cache[key] = all(self.fixed_clear(layer, rect, net)
                                        for layer, rect in self.move_shapes(move))
        return self.fixed_cache[key]

    def move_penalty(self, net: str, move) -> float:
        count = 0
        for layer, rect in self.move_shapes(move):
            count += len(self.conflicts(layer, rect, net))
        return count

    # terminal nodes
    def fixed_nodes(self, terminal: FixedTerminal) -> set:
        half = METAL1_WIDTH // 2
        nodes = set()
        for rect in terminal.rects:
            for i, x in enumerate(self.xs):
                if not rect[0] - half < x < rect[2] + half:
                    continue
                for j, y in enumerate(self.ys):
                    if rect[1] - half < y < rect[3] + half:
                        nodes.add((METAL1, i, j))
        return nodes

    def gate_nodes(self, terminal: GateTerminal, net: str, hard: bool = False) -> dict:
        nodes = {}
        for x, y in terminal.candidates():
            if x in self.xs and y in self.ys and self.fixed_clear(METAL1, gate_pad(x, y), net):
                if hard and self.pad_cost(net, (x, y)):
                    continue
                nodes[(METAL1, self.xs.index(x), self.ys.index(y))] = (x, y)
        return nodes

    def pad_cost(self, net: str, point) -> float:
        x, y = point
        count = len(self.conflicts(METAL1, gate_pad(x, y), net))
        count += len(self.conflicts(POLY_LAYER, box(x, y, POLY_PAD, POLY_PAD), net))
        return CONFLICT_COST * self.pressure * count

    # whole cell
    def route_all(self, nets: dict, order: list, iterations: int) -> bool:
        """Route every net, then reroute the ones that overlap, for a fixed number of passes."""
        for _ in range(iterations):
            self.result.iterations += 1
            for net in order:
                if net in self.routes and not self.needs_work(net):
                    continue
                self.rip_up(net)
                if not self.route_net(net, nets[net]):
                    return False
            overlapping = [net for net in order if self.needs_work(net)]
            if not overlapping:
                return True
            for net in overlapping:
                for move in self.routes[net].moves:
                    self.history[move] = self.history.get(move, 0) + 1
            self.pressure *= PRESSURE_GROWTH
        return False

    def needs_work(self, net: str) -> bool:
        if net in self.landing_nets and self.routes[net].landing is None:
            return True
        return self.net_conflicts(net)

    def free_landings(self, net: str) -> int:
        """Spots on the net's Metal1 where a via could land without touching anything else."""
        route = self.routes.get(net)
        if route and route.landing:
            return 1
        count = 0
        own = [rect for rect, owner, _, _ in self.metal1.items() if owner == net]
        for point in self.landing_nodes(net).values():
            square = box(*point, METAL1_WIDTH, METAL1_WIDTH)
            if any(inside(square, rect) for rect in own) and not self.landing_cost(net, point):
                count += 1
        return count

    def net_conflicts(self, net: str) -> bool:
        route = self.routes.get(net)
        if not route:
            return False
        return any(self.conflicts(layer, self.layers[layer].rect(key), self.layers[layer].owner(key))
                   for layer, key in route.shapes)

    def rip_up(self, net: str):
        route = self.routes.pop(net, None)
        if route:
            for layer, key in route.shapes:
                self.layers[layer].remove(key)

    def tally(self):
        result = self.result
        for route in self.routes.values():
            for move in route.moves:
                if move[0] == "via":
                    result.vias += 1
                    continue
                layer, a, b = move
                length = abs(a[0] - b[0]) + abs(a[1] - b[1])
                if layer == METAL1:
                    result.metal1_length += length
                else:
                    result.metal2_length += length

    def tidy(self, nets: dict, order: list, passes: int = 3):
        """Reroute nets that use Metal2 on Metal1 alone where the others leave room."""
        for _ in range(passes):
            improved = False
            for net in order:
                old = self.routes.get(net)
                if not old or not any(move[0] == "via" for move in old.moves):
                    continue
                self.rip_up(net)
                if self.route_net(net, nets[net], metal2=False):
                    improved = True
                    continue
                self.rip_up(net)
                self.restore(net, old)
            if not improved:
                break
        self.result = RouteResult(iterations=self.result.iterations)
        self.tally()

    def restore(self, net: str, old: NetRoute):
        self.routes[net] = NetRoute()
        for terminal, point in old.gates:
            self.place_gate(net, terminal, point)
        route = self.routes[net]
        for move in old.moves:
            route.moves.append(move)
            for layer, rect in self.move_shapes(move):
                route.shapes.append((layer, self.layers[layer].add(rect, net, False, False)))
        if old.landing:
            self.place_landing(net, old.landing)

    # one net
    def route_net(self, net: str, terminals: list, metal2: bool = True) -> bool:
        """Connect the terminals, then reach a spot where the cell's user can drop a via."""
        hard = not metal2
        route = NetRoute()
        self.routes[net] = route
        pending = list(terminals)
        if not pending:
            return True
        first = pending.pop(0)
        start_gate = None
        if isinstance(first, FixedTerminal):
            tree = self.fixed_nodes(first)
        else:
            options = self.gate_nodes(first, net, hard)
            if not options:
                return False
            start_gate = (first, options)
            tree = set(options)

        while pending:
            targets = {}
            for terminal in pending:
                if isinstance(terminal, FixedTerminal):
                    for node in self.fixed_nodes(terminal):
                        targets.setdefault(node, (terminal, None, 0.0))
                else:
                    for node, point in self.gate_nodes(terminal, net, hard).items():
                        targets.setdefault(node, (terminal, point, self.pad_cost(net, point)))
            path = self.search(net, self.start_costs(net, tree, start_gate), targets, metal2, hard)
            if path is None:
                return False
            if start_gate is not None:
                self.place_gate(net, start_gate[0], start_gate[1][path[0]])
                tree = {path[0]}
                start_gate = None
            self.place_path(net, path)
            tree.update(path)
            terminal, point, _ = targets[path[-1]]
            if point is not None:
                self.place_gate(net, terminal, point)
            else:
                tree.update(self.fixed_nodes(terminal))
            pending.remove(terminal)

        if net not in self.landing_nets:
            if start_gate is not None:
                middle = self.ys[len(self.ys) // 2]
                options = start_gate[1]
                node = min(options, key=lambda n: (self.pad_cost(net, options[n]),
                                                   abs(options[n][1] - middle), options[n]))
                self.place_gate(net, start_gate[0], start_gate[1][node])
            return True
        targets = {}
        for node, point in self.landing_nodes(net).items():
            cost = self.landing_cost(net, point)
            if not (hard and cost):
                targets[node] = (None, point, cost)
        path = self.search(net, self.start_costs(net, tree, start_gate), targets, False, hard)
        if path is None:
            return False
        if start_gate is not None:
            self.place_gate(net, start_gate[0], start_gate[1][path[0]])
        self.place_path(net, path)
        self.place_landing(net, targets[path[-1]][1])
        return True

    def start_costs(self, net: str, tree: set, start_gate) -> dict:
        if start_gate is None:
            return {node: 0.0 for node in tree}
        return {node: self.pad_cost(net, start_gate[1][node]) for node in tree}

    # pin landing
    def landing_shapes(self, point) -> list:
        x, y = point
        return [(METAL1, box(x, y, *METAL1_VIA_PAD)), (METAL2, box(x, y, *METAL2_VIA_PAD)),
                (VIA_LAYER, box(x, y, VIA1_SIZE, VIA1_SIZE))]

    def landing_nodes(self, net: str) -> dict:
        nodes = {}
        for i, x in enumerate(self.xs):
            for j, y in enumerate(self.ys):
                if all(self.fixed_clear(layer, rect, net) for layer, rect in self.landing_shapes((x, y))):
                    nodes[(METAL1, i, j)] = (x, y)
        return nodes

    def landing_cost(self, net: str, point) -> float:
        # the Metal2 of the landing is kept clear of the net's own Metal2 too
        count = 0
        for layer, rect in self.landing_shapes(point):
            owner = LANDING + net if layer == METAL2 else net
            count += len(self.conflicts(layer, rect, owner))
        return CONFLICT_COST * self.pressure * count

    def place_landing(self, net: str, point):
        route = self.routes[net]
        route.landing = point
        for layer, rect in self.landing_shapes(point):
            if layer == METAL1:
                route.shapes.append((layer, self.metal1.add(rect, net, False, False)))
            else:
                # reserved for the via of the cell's user, and never drawn
                route.shapes.append((layer, self.layers[layer].add(rect, LANDING + net, False, False)))

    def place_gate(self, net: str, terminal: GateTerminal, point):
        x, y = point
        route = self.routes[net]
        route.shapes.append((METAL1, self.metal1.add(gate_pad(x, y), net, False, False)))
        route.shapes.append((POLY_LAYER, self.layers[POLY_LAYER].add(box(x, y, POLY_PAD, POLY_PAD),
                                                                     net, False, False)))
        route.gates.append((terminal, point))

    def place_path(self, net: str, path: list):
        route = self.routes[net]
        moves = []
        for (layer_a, ia, ja), (layer_b, ib, jb) in zip(path, path[1:]):
            a = (self.xs[ia], self.ys[ja])
            b = (self.xs[ib], self.ys[jb])
            moves.append(("via", a) if layer_a != layer_b else (layer_a, a, b))
        if len(path) == 1:
            layer, i, j = path[0]
            point = (self.xs[i], self.ys[j])
            moves.append((layer, point, point))
        for move in moves:
            route.moves.append(move)
            for layer, rect in self.move_shapes(move):
                route.shapes.append((layer, self.layers[layer].add(rect, net, False, False)))

    def commit_gates(self):
        for route in self.routes.values():
            for terminal, (x, y) in route.gates:
                terminal.commit(x, y)

    # cheapest path from the tree to any target, by A* towards the targets' bounding box
    def search(self, net: str, starts: dict, targets: dict, vias: bool, hard: bool):
        cost_cache: dict = {}

        def step_cost(move, length):
            if move not in cost_cache:
                if not self.move_ok(net, move):
                    cost_cache[move] = None
                else:
                    cost_cache[move] = (CONFLICT_COST * self.pressure * self.move_penalty(net, move),
                                        self.history.get(move, 0))
            cached = cost_cache[move]
            if cached is None:
                return None
            penalty, history = cached
            if hard and penalty:
                return None
            return length * (1 + history) + penalty

        if not targets:
            return None
        target_xs = [self.xs[i] for _, i, _ in targets]
        target_ys = [self.ys[j] for _, _, j in targets]
        left, right = min(target_xs), max(target_xs)
        bottom, top = min(target_ys), max(target_ys)

        def estimate(node):
            x, y = self.xs[node[1]], self.ys[node[2]]
            return max(0, left - x, x - right) + max(0, bottom - y, y - top)

        finish = ((0, -1, -1), -1)
        best: dict = {}
        parent: dict = {}
        queue = []

        def relax(state, next_state, total, guess):
            if total < best.get(next_state, float("inf")):
                best[next_state] = total
                parent[next_state] = state
                heapq.heappush(queue, (total + guess, total, next_state))

        for node in sorted(starts):
            state = (node, 0)
            best[state] = starts[node]
            heapq.heappush(queue, (starts[node] + estimate(node), starts[node], state))

        while queue:
            _, cost, state = heapq.heappop(queue)
            if best.get(state) != cost:
                continue
            if state == finish:
                state = parent[state]
                path = [state[0]]
                while state in parent:
                    state = parent[state]
                    path.append(state[0])
                path.reverse()
                return path
            node, direction = state
            if node in targets:
                relax(state, finish, cost + targets[node][2], 0)
            layer, i, j = node
            weight = 1.0 if layer == METAL1 else METAL2_WEIGHT
            here = (self.xs[i], self.ys[j])
            for di, dj, heading in ((1, 0, 1), (-1, 0, 1), (0, 1, 2), (0, -1, 2)):
                ni, nj = i + di, j + dj
                if not (0 <= ni < len(self.xs) and 0 <= nj < len(self.ys)):
                    continue
                there = (self.xs[ni], self.ys[nj])
                move = (layer, min(here, there), max(here, there))
                length = abs(there[0] - here[0]) + abs(there[1] - here[1])
                price = step_cost(move, length * weight)
                if price is None:
                    continue
                if direction and direction != heading:
                    price += BEND_COST
                following = (layer, ni, nj)
                relax(state, (following, heading), cost + price, estimate(following))
            price = step_cost(("via", here), VIA_COST) if vias else None
            if price is not None:
                following = (METAL2 if layer == METAL1 else METAL1, i, j)
                relax(state, (following, 0), cost + price, estimate(following))
        return None
