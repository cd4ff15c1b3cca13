"""Grid router on the third and fourth metals"""

import dataclasses
import heapq

import klayout.db as db

# Layers of the grid: vertical wires on the lower, horizontal on the upper
VERTICAL, HORIZONTAL = 3, 4

# Cost of a via between the two metals, in nm of wire
VIA_COST = 1500

# Width of every wire and landing on both metals, in nm: one width for all keeps their edges straight
WIRE = 340


class RouteError(RuntimeError):
    pass


@dataclasses.dataclass
class Terminal:
    """A place where a net reaches the grid: one node, or any one of several (a ring's band)."""

    net: str
    nodes: list
    layer: int = VERTICAL
    reserved: bool = True


class Grid:
    """Columns at x = i pitch_x and nodes along them at y = j pitch_y, symmetric about x = 0.

    Tracks of the upper metal run on even j only. A node of the lower metal owned by one net keeps the nodes
    next to it on its column from every other net, so landings and wire ends keep their spacing.
    """

    def __init__(self, columns, rows, pitch_x, pitch_y):
        self.columns = range(columns[0], columns[1] + 1)
        self.rows = range(rows[0], rows[1] + 1)
        self.pitch_x = pitch_x
        self.pitch_y = pitch_y
        self.owner = {VERTICAL: {}, HORIZONTAL: {}}
        self.blocked = {VERTICAL: set(), HORIZONTAL: set()}
        self.edges = {}
        self.vias = {}
        self.landings = {}

    def xy(self, node):
        return node[0] * self.pitch_x, node[1] * self.pitch_y

    def column(self, x):
        if x % self.pitch_x:
            raise RouteError(f"x {x} nm is off the column grid")
        return x // self.pitch_x

    def row(self, y):
        """The node row nearest to y."""
        return round(y / self.pitch_y)

    def inside(self, node):
        return node[0] in self.columns and node[1] in self.rows

    def free(self, net, node, layer):
        """Whether a net may use a node on a layer."""
        if not self.inside(node) or node in self.blocked[layer]:
            return False
        if layer == HORIZONTAL and node[1] % 2:
            return False
        owners = self.owner[layer]
        if owners.get(node, net) != net:
            return False
        if layer == VERTICAL:
            for step in (-1, 1):
                if owners.get((node[0], node[1] + step), net) != net:
                    return False
        return True

    def claim(self, net, node, layer):
        if not self.free(net, node, layer):
            raise RouteError(f"net {net}: node {node} on metal {layer} is taken by {self.owner[layer].get(node)}")
        self.owner[layer][node] = net

    def reserve(self, terminal):
        """Hold a terminal's landing and the nodes beside it on its column, where its least-area patch lies."""
        node = terminal.nodes[0]
        for step in (-1, 0, 1):
            self.claim(terminal.net, (node[0], node[1] + step), VERTICAL)
        self.landings[node] = terminal.net

    def neighbours(self, net, state):
        i, j, layer = state
        if layer == VERTICAL:
            for step in (-1, 1):
                if self.free(net, (i, j + step), VERTICAL):
                    yield (i, j + step, VERTICAL), self.pitch_y
            if j % 2 == 0 and self.free(net, (i, j), HORIZONTAL):
                yield (i, j, HORIZONTAL), VIA_COST
        else:
            for step in (-1, 1):
                if self.free(net, (i + step, j), HORIZONTAL):
                    yield (i + step, j, HORIZONTAL), self.pitch_x
            if self.free(net, (i, j), VERTICAL):
                yield (i, j, VERTICAL), VIA_COST

    def search(self, net, tree, targets, allowed):
        """Cheapest path from any state of the tree to any target state; returns the states in order."""
        best = {state: 0 for state in tree}
        before = {}
        queue = [(0, state) for state in tree]
        heapq.heapify(queue)
        while queue:
            cost, state = heapq.heappop(queue)
            if cost > best.get(state, float("inf")):
                continue
            if state in targets:
                path = [state]
                while path[-1] in before:
                    path.append(before[path[-1]])
                return path[::-1]
            for following, step in self.neighbours(net, state):
                if not allowed(following):
                    continue
                total = cost + step
                if total < best.get(following, float("inf")):
                    best[following] = total
                    before[following] = state
                    heapq.heappush(queue, (total, following))
        return None

    def commit(self, net, path):
        for state in path:
            if not self.free(net, state[:2], state[2]):
                raise RouteError(f"net {net}: node {state[:2]} on metal {state[2]} is taken by "
                                 f"{self.owner[state[2]].get(state[:2])} or its neighbour")
        for state in path:
            self.owner[state[2]][state[:2]] = net
        for first, second in zip(path, path[1:]):
            if first[2] != second[2]:
                self.vias[first[:2]] = net
            else:
                self.edges[(first, second)] = net


def mirror(state):
    return (-state[0],) + tuple(state[1:])


def route(grid, net, terminals, mode="single"):
    """Join a net's terminals on the grid; returns the nodes where it used a terminal of several nodes.

    mode "single" routes the net as it stands. "axis" routes the half at x <= 0 and mirrors it, for a net whose
    terminals are symmetric about x = 0.
    """
    groups = []
    for terminal in terminals:
        states = [(node[0], node[1], terminal.layer) for node in terminal.nodes
                  if mode != "axis" or node[0] <= 0]
        if len(states) > 1:
            states = [state for state in states if usable(grid, net, state)
                      and (mode != "axis" or usable(grid, net, mirror(state)))]
        if states:
            groups.append(states)
    if mode == "axis" and any(node[0] > 0 for terminal in terminals for node in terminal.nodes) \
            and not any(state[0] == 0 for group in groups for state in group):
        groups.append([(0, j, layer) for j in grid.rows for layer in (VERTICAL, HORIZONTAL) if grid.free(net, (0, j), layer)])
    def beside_axis(state):
        image = mirror(state)
        return state[0] <= 0 and grid.free(net, image[:2], image[2])

    return join(grid, net, groups, beside_axis if mode == "axis" else (lambda state: True), mode == "axis")


def usable(grid, net, state):
    """Whether a candidate node of a terminal can take a landing: itself and, on the lower metal, its neighbours."""
    if state[2] == HORIZONTAL:
        return grid.free(net, state[:2], HORIZONTAL)
    return all(grid.free(net, (state[0], state[1] + step), VERTICAL) for step in (-1, 0, 1))


def join(grid, net, groups, allowed, mirrored=False, twin=None, landings=True):
    """Grow a tree from the first group to every other, cheapest first; commits it and returns the used candidates.

    A group of several nodes is a terminal's candidates, whose used node gets a landing, unless landings is false,
    where the groups are pieces already routed.
    """
    if not groups:
        raise RouteError(f"net {net}: no terminal to route")
    tree = set(groups[0])
    remaining = groups[1:]
    used = set()
    paths = []
    while remaining:
        targets = set().union(*remaining)
        path = grid.search(net, tree, targets, allowed)
        if path is None:
            raise RouteError(f"net {net}: no path from {sorted(tree)[:3]} to {sorted(targets)[:3]}")
        if not paths and landings and len(groups[0]) > 1:
            # a first terminal of several candidates keeps only the one its first path left from
            tree = {path[0]}
        paths.append(path)
        used |= {path[0], path[-1]}
        tree |= set(path)
        remaining = [group for group in remaining if path[-1] not in group]
    if not paths and len(groups[0]) == 1:
        used.add(groups[0][0])
    for path in paths:
        images = [[mirror(state) for state in path]] if mirrored or twin else []
        grid.commit(net, path)
        for image in images:
            grid.commit(twin or net, image)
    candidates = {state for group in groups if len(group) > 1 for state in group} if landings else set()
    chosen = used & candidates
    for state in chosen:
        if state[2] == VERTICAL:
            for image in ({state, mirror(state)} if mirrored else {state}):
                for step in (-1, 1):
                    grid.claim(net, (image[0], image[1] + step), VERTICAL)
    return chosen


def route_twins(grid, net, twin, terminals):
    """Route a net away from x = 0 so that its mirror image stays free, and give that image to its twin."""

    def allowed(state):
        image = mirror(state)
        return state[0] != 0 and grid.free(twin, image[:2], image[2])

    groups = []
    for terminal in terminals:
        states = [(node[0], node[1], terminal.layer) for node in terminal.nodes]
        if len(states) > 1:
            states = [state for state in states if usable(grid, net, state) and usable(grid, twin, mirror(state))]
        groups.append(states)
    chosen = join(grid, net, groups, allowed, twin=twin)
    for state in chosen:
        if state[2] == VERTICAL:
            for step in (-1, 1):
                grid.claim(twin, (-state[0], state[1] + step), VERTICAL)
    return chosen


def route_crossing(grid, net, twin, terminals, twin_terminals):
    """Route a net that crosses the axis and its twin, each half as the mirror image of the other net's half.

    The net's terminals left of the axis are joined as the mirror image of the twin's right of it, and the other way
    round; then each net's two halves are joined across the axis by a path of its own, so the two nets differ only
    in that one crossing.
    """
    for side in (-1, 1):
        half = [terminal for terminal in terminals if all(node[0] * side > 0 for node in terminal.nodes)]
        if len(half) > 1:
            route_twins(grid, net, twin, half)
    for name, own in ((net, terminals), (twin, twin_terminals)):
        pieces = pieces_of(grid, name)
        groups = [[(node[0], node[1], terminal.layer) for node in terminal.nodes] for terminal in own]
        groups = [group for group in groups if not any(state in piece for piece in pieces for state in group)]
        join(grid, name, pieces + groups, lambda state: True, landings=False)


def pieces_of(grid, net):
    """The connected pieces of a net's committed edges and vias, each as a set of states."""
    links = {}
    for (first, second), owner in grid.edges.items():
        if owner == net:
            links.setdefault(first, set()).add(second)
            links.setdefault(second, set()).add(first)
    for node, owner in grid.vias.items():
        if owner == net:
            lower, upper = (*node, VERTICAL), (*node, HORIZONTAL)
            links.setdefault(lower, set()).add(upper)
            links.setdefault(upper, set()).add(lower)
    pieces, seen = [], set()
    for start in links:
        if start in seen:
            continue
        piece, stack = set(), [start]
        while stack:
            state = stack.pop()
            if state in piece:
                continue
            piece.add(state)
            stack.extend(links[state] - piece)
        seen |= piece
        pieces.append(sorted(piece))
    return pieces


def prune(grid, anchors):
    """Drop vias that lead nowhere: one whose side on either metal has no wire and no anchor (a terminal's landing,
    a pin or a used candidate, given as (node, layer) pairs). The twin of a crossing net can keep such a via from its
    image, and its lone landing would be under the metal's least area."""
    while True:
        degree = {}
        for first, second in grid.edges:
            for state in (first, second):
                degree[state] = degree.get(state, 0) + 1
        dead = [node for node in grid.vias
                if any(degree.get((*node, layer), 0) == 0 and (node, layer) not in anchors
                       for layer in (VERTICAL, HORIZONTAL))]
        if not dead:
            return
        for node in dead:
            del grid.vias[node]


def draw(canvas, grid):
    """Draw every committed wire, via and landing; returns the shapes of each net on each metal."""
    wire3 = wire4 = WIRE // 2
    shapes = {}

    def add(net, layer, box):
        canvas.box(layer, box)
        shapes.setdefault(net, {}).setdefault(layer, db.Region()).insert(box)

    for (first, second), net in grid.edges.items():
        (x1, y1), (x2, y2) = grid.xy(first[:2]), grid.xy(second[:2])
        if first[2] == VERTICAL:
            add(net, "met3", db.Box(x1 - wire3, min(y1, y2) - wire3, x1 + wire3, max(y1, y2) + wire3))
        else:
            add(net, "met4", db.Box(min(x1, x2) - wire4, y1 - wire4, max(x1, x2) + wire4, y1 + wire4))
    for node, net in grid.vias.items():
        x, y = grid.xy(node)
        rules = canvas.kit.RULES
        half = rules["via3"] // 2
        add(net, "via3", db.Box(x - half, y - half, x + half, y + half))
        add(net, "met3", db.Box(x - wire3, y - half - rules["met3_via3_enc_end"], x + wire3, y + half + rules["met3_via3_enc_end"]))
        add(net, "met4", db.Box(x - wire4, y - wire4, x + wire4, y + wire4))
    return shapes
