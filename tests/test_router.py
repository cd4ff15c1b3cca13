"""Grid router tests"""

import klayout.db as db
import pytest

from snalt.blocks import router
from snalt.blocks.router import HORIZONTAL, VERTICAL, Grid, RouteError, Terminal
from snalt.kits import sky130 as kit
from snalt.route import new_cell

RULES = kit.RULES
PITCH_X = 700
PITCH_Y = 350


def small_grid(columns=6, rows=8):
    return Grid((-columns, columns), (0, rows), PITCH_X, PITCH_Y)


def terminal(net, *nodes, layer=VERTICAL):
    return Terminal(net, list(nodes), layer)


def owned(grid, net):
    """Every state a net owns, as (i, j, layer)."""
    return {(node[0], node[1], layer) for layer, owners in grid.owner.items()
            for node, owner in owners.items() if owner == net}


def wired(grid, net):
    """The states on a net's committed wires and vias."""
    states = {state for edge, owner in grid.edges.items() if owner == net for state in edge}
    for node, owner in grid.vias.items():
        if owner == net:
            states |= {(node[0], node[1], VERTICAL), (node[0], node[1], HORIZONTAL)}
    return states


def reached(grid, net, start):
    """States joined to a start state through a net's committed wires and vias."""
    links = {}
    for (first, second), owner in grid.edges.items():
        if owner == net:
            links.setdefault(first, set()).add(second)
            links.setdefault(second, set()).add(first)
    for node, owner in grid.vias.items():
        if owner == net:
            lower, upper = (node[0], node[1], VERTICAL), (node[0], node[1], HORIZONTAL)
            links.setdefault(lower, set()).add(upper)
            links.setdefault(upper, set()).add(lower)
    found, stack = {start}, [start]
    while stack:
        for following in links.get(stack.pop(), ()):
            if following not in found:
                found.add(following)
                stack.append(following)
    return found


def edges(grid, net):
    """A net's committed wires, each as the set of its two states."""
    return {frozenset(edge) for edge, owner in grid.edges.items() if owner == net}


def mirrored(states):
    return {router.mirror(state) for state in states}


def reserve_column(grid, net, column):
    """Give a net one whole column on both metals."""
    for row in grid.rows:
        grid.owner[VERTICAL][(column, row)] = net
        if row % 2 == 0:
            grid.owner[HORIZONTAL][(column, row)] = net


# Routing a net

def test_two_terminal_net_joins_its_terminals():
    grid = small_grid()
    start, end = (-2, 1, VERTICAL), (3, 5, VERTICAL)
    chosen = router.route(grid, "A", [terminal("A", start[:2]), terminal("A", end[:2])])
    joined = reached(grid, "A", start)
    print(f"A: {len(wired(grid, 'A'))} states, {len(grid.vias)} vias, joined to {end}: {end in joined}")
    assert chosen == set()
    assert end in joined
    assert wired(grid, "A") <= owned(grid, "A")

    # check the route is a cheapest one: the manhattan length and two vias
    length = sum(PITCH_Y if first[2] == VERTICAL else PITCH_X for first, _ in grid.edges)
    print(f"A: {length} nm of wire")
    assert length == 5 * PITCH_X + 4 * PITCH_Y
    assert len(grid.vias) == 2


def test_walled_off_net_fails():
    grid = small_grid()
    reserve_column(grid, "B", 0)
    with pytest.raises(RouteError) as caught:
        router.route(grid, "A", [terminal("A", (-2, 1)), terminal("A", (2, 1))])
    print(f"walled off: {caught.value}")
    assert "net A" in str(caught.value)
    assert owned(grid, "A") == set()
    assert wired(grid, "A") == set()


@pytest.mark.parametrize("step", [-1, 1])
def test_lower_metal_keeps_its_neighbours(step):
    grid = small_grid()
    grid.claim("B", (0, 4), VERTICAL)
    beside, apart = (0, 4 + step), (0, 4 + 2 * step)
    print(f"B at (0, 4): A free at {beside} {grid.free('A', beside, VERTICAL)}, at {apart} {grid.free('A', apart, VERTICAL)}")
    assert not grid.free("A", beside, VERTICAL)
    assert grid.free("A", apart, VERTICAL)
    assert grid.free("B", beside, VERTICAL)
    assert grid.free("A", (1, 4 + step), VERTICAL)
    with pytest.raises(RouteError):
        grid.claim("A", beside, VERTICAL)
    grid.claim("A", apart, VERTICAL)


def test_commit_refuses_an_owned_node():
    grid = small_grid()
    grid.claim("B", (0, 2), HORIZONTAL)
    grid.claim("B", (3, 4), VERTICAL)
    paths = {"upper": [(-2, 2, HORIZONTAL), (-1, 2, HORIZONTAL), (0, 2, HORIZONTAL)],
             "lower": [(3, 1, VERTICAL), (3, 2, VERTICAL), (3, 3, VERTICAL), (3, 4, VERTICAL)]}
    for name, path in paths.items():
        with pytest.raises(RouteError) as caught:
            grid.commit("A", path)
        print(f"{name}: {caught.value}")

        # check nothing of the refused path was kept
        assert owned(grid, "A") == set()
        assert grid.edges == {} and grid.vias == {}


def test_upper_metal_on_even_rows_only():
    grid = small_grid()
    for row in grid.rows:
        assert grid.free("A", (0, row), HORIZONTAL) == (row % 2 == 0)
    with pytest.raises(RouteError):
        grid.claim("A", (0, 3), HORIZONTAL)

    # route between odd rows, so that every track it takes is one it had to find
    router.route(grid, "A", [terminal("A", (-3, 3)), terminal("A", (3, 5))])
    upper = {state for state in owned(grid, "A") if state[2] == HORIZONTAL}
    print(f"A on the upper metal at rows {sorted({state[1] for state in upper})}")
    assert upper
    assert all(state[1] % 2 == 0 for state in upper)


# Mirrored routing

@pytest.mark.parametrize("order", ["left first", "right first"])
def test_axis_route_is_its_own_image(order):
    grid = small_grid()
    grid.claim("B", (-2, 4), VERTICAL)
    grid.claim("B", (2, 4), VERTICAL)
    left = [terminal("C", (-3, 1)), terminal("C", (-1, 7))]
    right = [terminal("C", (3, 1)), terminal("C", (1, 7))]
    terminals = left + right if order == "left first" else right + left
    router.route(grid, "C", terminals, mode="axis")
    states = owned(grid, "C")
    print(f"C ({order}): {len(states)} states, columns {sorted({state[0] for state in states})}")
    assert states == mirrored(states)
    assert edges(grid, "C") == {frozenset(mirrored(edge)) for edge in edges(grid, "C")}
    assert set(grid.vias) == {(-node[0], node[1]) for node in grid.vias}
    assert any(state[0] == 0 for state in wired(grid, "C"))

    # check every terminal is joined to every other
    joined = reached(grid, "C", (-3, 1, VERTICAL))
    for item in terminals:
        assert (*item.nodes[0], VERTICAL) in joined


@pytest.mark.parametrize("order", ["lower first", "upper first"])
def test_twin_is_the_image_and_keeps_off_the_axis(order):
    lower, upper = (-1, 1), (-1, 7)

    def blocked_grid():
        grid = small_grid()
        for column in (-1, -2):
            grid.claim("B", (column, 4), VERTICAL)
        for node in (lower, upper):
            grid.reserve(terminal("X", node))
            grid.reserve(terminal("Y", (-node[0], node[1])))
        return grid

    terminals = [terminal("X", lower), terminal("X", upper)]
    if order == "upper first":
        terminals.reverse()

    # check the cheapest way round the block is on the axis, so that keeping off it means something
    alone = blocked_grid()
    router.route(alone, "X", terminals)
    print(f"X alone takes columns {sorted({state[0] for state in wired(alone, 'X')})}")
    assert any(state[0] == 0 for state in wired(alone, "X"))

    grid = blocked_grid()
    router.route_twins(grid, "X", "Y", terminals)
    net, twin = owned(grid, "X"), owned(grid, "Y")
    print(f"X with its twin takes columns {sorted({state[0] for state in net})}, Y {sorted({state[0] for state in twin})}")
    assert twin == mirrored(net)
    assert {state[0] for state in net | twin}.isdisjoint({0})
    assert {frozenset(mirrored(edge)) for edge in edges(grid, "X")} == edges(grid, "Y")
    assert {(-node[0], node[1]) for node, owner in grid.vias.items() if owner == "X"} \
        == {node for node, owner in grid.vias.items() if owner == "Y"}
    assert (*upper, VERTICAL) in reached(grid, "X", (*lower, VERTICAL))
    assert (-upper[0], upper[1], VERTICAL) in reached(grid, "Y", (-lower[0], lower[1], VERTICAL))


# Terminals of several candidate nodes

NEAR, FAR = (-1, 4), (5, 4)


@pytest.mark.parametrize("order", ["near first", "far first"])
def test_candidates_joined_at_the_nearest(order):
    grid = small_grid()
    nodes = [NEAR, FAR] if order == "near first" else [FAR, NEAR]
    chosen = router.route(grid, "A", [terminal("A", (-4, 4)), terminal("A", *nodes)])
    print(f"{order}: joined at {chosen}")
    assert chosen == {(*NEAR, VERTICAL)}
    assert (*NEAR, VERTICAL) in reached(grid, "A", (-4, 4, VERTICAL))
    assert (*FAR, VERTICAL) not in owned(grid, "A")

    # check the landing's neighbours are held on its column
    assert grid.owner[VERTICAL].get((NEAR[0], NEAR[1] - 1)) == "A"
    assert grid.owner[VERTICAL].get((NEAR[0], NEAR[1] + 1)) == "A"


@pytest.mark.parametrize("order", ["near first", "far first"])
def test_twin_candidates_joined_at_the_nearest(order):
    grid = small_grid()
    near, far = (-2, 4), (-5, 4)
    nodes = [near, far] if order == "near first" else [far, near]
    chosen = router.route_twins(grid, "X", "Y", [terminal("X", (-1, 1)), terminal("X", *nodes)])
    print(f"{order}: joined at {chosen}")
    assert chosen == {(*near, VERTICAL)}
    assert (*far, VERTICAL) not in owned(grid, "X")
    assert grid.owner[VERTICAL].get((-near[0], near[1] + 1)) == "Y"
    assert grid.owner[VERTICAL].get((-near[0], near[1] - 1)) == "Y"


@pytest.mark.parametrize("place", ["last", "first"])
def test_candidates_joined_at_one_node_only(place):
    grid = small_grid()
    band = terminal("A", (-4, 4), (4, 4))
    ends = [terminal("A", (-5, 1)), terminal("A", (5, 1))]
    terminals = ends + [band] if place == "last" else [band] + ends
    chosen = router.route(grid, "A", terminals)
    print(f"candidates listed {place}: joined at {sorted(chosen)}")
    assert len(chosen) == 1
    joined = reached(grid, "A", (-5, 1, VERTICAL))
    assert (5, 1, VERTICAL) in joined
    assert chosen <= joined


# Drawing

def test_draw_layers_widths_and_vias():
    layout, cell, canvas = new_cell(kit, "routed")
    grid = small_grid()
    path = [(-2, 1, VERTICAL), (-2, 2, VERTICAL), (-2, 2, HORIZONTAL), (-1, 2, HORIZONTAL), (0, 2, HORIZONTAL),
            (0, 2, VERTICAL), (0, 3, VERTICAL), (0, 4, VERTICAL), (0, 4, HORIZONTAL), (1, 4, HORIZONTAL)]
    grid.commit("A", path)

    # end two nets in a via, so that one landing has no wire of its own metal to lean on
    grid.commit("C", [(-5, 2, HORIZONTAL), (-4, 2, HORIZONTAL), (-4, 2, VERTICAL)])
    grid.commit("D", [(4, 5, VERTICAL), (4, 6, VERTICAL), (4, 6, HORIZONTAL)])
    router.route(grid, "B", [terminal("B", (3, 1)), terminal("B", (-3, 7))])
    shapes = router.draw(canvas, grid)

    def boxes(name):
        return [shape.box for shape in cell.shapes(canvas.layer(name)).each()]

    def region(name):
        return db.Region(cell.shapes(canvas.layer(name))).merged()

    met3, met4, via3 = boxes("met3"), boxes("met4"), boxes("via3")
    print(f"{len(met3)} met3, {len(met4)} met4 and {len(via3)} via3 boxes for {sorted(shapes)}")

    # check the lower metal runs on columns and the upper on tracks, one width each
    for box in met3:
        assert box.width() == router.WIRE
        assert box.center().x % PITCH_X == 0
    for box in met4:
        assert box.height() == router.WIRE
        assert box.center().y % (2 * PITCH_Y) == 0

    # check one via for each layer change, each with its landings on both metals
    assert {(box.center().x // PITCH_X, box.center().y // PITCH_Y) for box in via3} == set(grid.vias)
    assert {(-2, 2), (0, 2), (0, 4), (-4, 2), (4, 6)} <= set(grid.vias)
    lower, upper = region("met3"), region("met4")
    for box in via3:
        assert box.width() == box.height() == RULES["via3"]
        side = box.enlarged(RULES["met3_via3_enc"], RULES["met3_via3_enc_end"])
        assert (db.Region(side) - lower).is_empty(), f"via3 at {box.center()} lacks its met3 landing"
        assert (db.Region(box.enlarged(RULES["met4_via3_enc"], RULES["met4_via3_enc"])) - upper).is_empty(), \
            f"via3 at {box.center()} lacks its met4 landing"

    # check the returned shapes are the drawn ones, net by net
    assert shapes["A"]["via3"].count() == 3
    for name in ("met3", "met4", "via3"):
        drawn = db.Region()
        for layers in shapes.values():
            drawn += layers.get(name, db.Region())
        assert (drawn ^ region(name)).is_empty()


# crossing twins

def crossing_terminals():
    """A net with a terminal on each side of the axis, at different heights, and its twin's mirror image."""
    net = [terminal("A", (-4, 1)), terminal("A", (-2, 5)), terminal("A", (3, 3))]
    twin = [terminal("B", (-node[0], node[1])) for term in net for node in term.nodes]
    return net, twin


def test_crossing_twin_mirrors_each_half_and_joins_both():
    grid = small_grid(columns=8, rows=12)
    net, twin = crossing_terminals()
    for term in net + twin:
        grid.reserve(term)
    router.route_crossing(grid, "A", "B", net, twin)

    # check each net joins all its terminals
    for name, terms in (("A", net), ("B", twin)):
        start = (*terms[0].nodes[0], VERTICAL)
        found = reached(grid, name, start)
        print(f"{name}: {len(found)} states joined")
        assert all((*term.nodes[0], VERTICAL) in found for term in terms)

    # check the twin's wiring holds the image of the net's, all but the crossing
    image = {(-state[0], state[1], state[2]) for state in wired(grid, "A")}
    shared = image & wired(grid, "B")
    print(f"{len(shared)} of {len(image)} states of A's image are B's")
    assert len(shared) >= len(image) // 2
    assert not any(state[0] == 0 for state in shared)


# pruning

def test_prune_drops_a_via_that_leads_nowhere():
    grid = small_grid()
    grid.commit("A", [(-3, 2, VERTICAL), (-3, 3, VERTICAL), (-3, 4, VERTICAL), (-3, 4, HORIZONTAL)])
    print(f"vias before: {grid.vias}")
    router.prune(grid, {((-3, 2), VERTICAL)})
    assert (-3, 4) not in grid.vias


def test_prune_keeps_a_via_on_an_anchor_or_a_wire():
    grid = small_grid()
    grid.commit("A", [(-3, 2, VERTICAL), (-3, 3, VERTICAL), (-3, 4, VERTICAL), (-3, 4, HORIZONTAL)])
    grid.commit("B", [(2, 2, VERTICAL), (2, 2, HORIZONTAL), (3, 2, HORIZONTAL)])
    router.prune(grid, {((-3, 2), VERTICAL), ((-3, 4), HORIZONTAL), ((2, 2), VERTICAL)})
    print(f"vias after: {grid.vias}")
    assert grid.vias == {(-3, 4): "A", (2, 2): "B"}
