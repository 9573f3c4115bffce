# Maze router for Metal1 and GatPoly inside a cell
import heapq
import math

import klayout.db as db
import numpy as np

from thresh import tech
from thresh.pcells import box

GRID = 0.05
METAL1, POLY, CONTACT = 0, 1, 2
LAYER_NAMES = {METAL1: "METAL1", POLY: "GATPOLY"}
HALF_WIDTH = {METAL1: 0.08, POLY: 0.065}
SPACE = {METAL1: tech.M1_B, POLY: tech.GAT_B}
WIDE_SPACE = tech.M1_E               # to the rails, which are wider than 0.3 um
PAD_HALF = 0.15                      # GatPoly and Metal1 square around a contact
CONTACT_TO_ACTIV = round(tech.CNT_E + tech.CNT_A / 2, 3)
SIDE_SPACE = 0.09                    # half the spacing, so that cells abut
CUT_MARGIN = round(tech.CNT_B + tech.CNT_A / 2, 3)

# Costs, in grid steps
STEP_COST = {METAL1: 1.0, POLY: 2.0}
CONTACT_COST = 8.0
TURN_COST = 0.5
SHARE_COST = 20.0                    # for each other net on a node, times the round's factor
ROUNDS = 25

# Raise the round's factor by this much each round, slowly, so that the history cost has some rounds
# to move contending nets apart before sharing a node gets too dear for a net to try.
SHARE_GROWTH = 1.15

# Measure a terminal's gap to every seventh node of the tree only, which is enough because the gap
# just orders the terminals and the path search that follows finds the real distance.
GAP_STRIDE = 7


class RoutingError(RuntimeError):
    pass


class Router:
    """Route nets on a grid over fixed shapes, negotiating the nodes that nets contend for.

    A wire centred on a node keeps its spacing when the node lies outside every other net's
    shapes grown by the spacing and the wire's half width. Nets may share nodes while they
    negotiate, at a cost that grows each round, until no node is shared.
    """

    def __init__(self, width, height):
        self.width, self.height = width, height
        self.columns = int(round(width / GRID)) + 1
        self.rows = int(round(height / GRID)) + 1
        self.shapes = {METAL1: [], POLY: []}
        self.activ = []
        self.cuts = []
        self.terminals = {}
        self.routed = {}

    # Fixed shapes

    def obstacle(self, layer, rect, net=None, space=None):
        self.shapes[layer].append((tuple(rect), net, space))

    def diffusion(self, rect):
        self.activ.append(tuple(rect))

    def cut(self, rect):
        self.cuts.append(tuple(rect))

    def terminal(self, net, layer, rect):
        self.obstacle(layer, rect, net)
        self.terminals.setdefault(net, []).append([(layer, tuple(rect))])

    # Grid maps

    def _empty(self):
        return np.zeros((3, self.rows, self.columns), dtype=np.int16)

    def _mark(self, grid, plane, rect, margin):
        x0, y0, x1, y1 = rect
        i0 = max(0, math.floor((x0 - margin) / GRID + 1e-9) + 1)
        i1 = min(self.columns - 1, math.ceil((x1 + margin) / GRID - 1e-9) - 1)
        j0 = max(0, math.floor((y0 - margin) / GRID + 1e-9) + 1)
        j1 = min(self.rows - 1, math.ceil((y1 + margin) / GRID - 1e-9) - 1)
        if i0 <= i1 and j0 <= j1:
            grid[plane, j0:j1 + 1, i0:i1 + 1] = 1

    def _footprint(self, shapes):
        """Nodes that other nets must leave free around these shapes."""
        grid = self._empty()
        for layer, rect, space in shapes:
            if layer == CONTACT:
                x, y = rect
                pad = (x - PAD_HALF, y - PAD_HALF, x + PAD_HALF, y + PAD_HALF)
                for plane in (METAL1, POLY):
                    self._mark(grid, plane, pad, SPACE[plane] + HALF_WIDTH[plane])
                    self._mark(grid, CONTACT, pad, SPACE[plane] + PAD_HALF)
                continue
            gap = space if space is not None else SPACE[layer]
            self._mark(grid, layer, rect, gap + HALF_WIDTH[layer])
            self._mark(grid, CONTACT, rect, gap + PAD_HALF)
        return grid

    def _fixed(self):
        """Footprints of the fixed shapes by owner, and the nodes no net may use."""
        owners = {}
        for layer in (METAL1, POLY):
            for rect, net, space in self.shapes[layer]:
                owners.setdefault(net, []).append((layer, rect, space))
        footprints = {net: self._footprint(shapes) for net, shapes in owners.items()}
        blocked = self._empty()
        for rect in self.activ:
            self._mark(blocked, POLY, rect, tech.GAT_D + HALF_WIDTH[POLY])
            self._mark(blocked, CONTACT, rect, max(CONTACT_TO_ACTIV, tech.GAT_D + PAD_HALF))
        for rect in self.cuts:
            self._mark(blocked, CONTACT, rect, CUT_MARGIN)
        for plane, half in ((METAL1, HALF_WIDTH[METAL1]), (POLY, HALF_WIDTH[POLY]), (CONTACT, PAD_HALF)):
            edge = SIDE_SPACE + half
            left = math.ceil(edge / GRID - 1e-9)
            right = math.floor((self.width - edge) / GRID + 1e-9)
            blocked[plane, :, :left] = 1
            blocked[plane, :, right + 1:] = 1
        return footprints, blocked

    # Search

    def _terminal_nodes(self, net, hard):
        # A group is one or more shapes that fixed wiring already joins
        groups = []
        for pieces in self.terminals.get(net, []):
            nodes = []
            for layer, rect in pieces:
                x0, y0, x1, y1 = rect
                i0, i1 = max(0, math.ceil(x0 / GRID - 1e-9)), min(self.columns - 1, math.floor(x1 / GRID + 1e-9))
                j0, j1 = max(0, math.ceil(y0 / GRID - 1e-9)), min(self.rows - 1, math.floor(y1 / GRID + 1e-9))
                nodes += [(layer, j * self.columns + i) for j in range(j0, j1 + 1) for i in range(i0, i1 + 1)
                          if not hard[layer][j * self.columns + i]]
            if not nodes:
                raise RoutingError(f"net {net}: no free grid node in its terminal {pieces[0][1]} "
                                   f"on {LAYER_NAMES[pieces[0][0]]}")
            groups.append(nodes)
        if len(groups) < 2:
            raise RoutingError(f"net {net} has {len(groups)} terminal(s); at least 2 are needed")
        return groups

    def _search(self, sources, targets, hard, cost):
        """Cheapest path from any source node to any target node."""
        target_set = set(targets)
        columns, rows = self.columns, self.rows
        xs = [index % columns for _, index in targets]
        ys = [index // columns for _, index in targets]
        box_x0, box_x1, box_y0, box_y1 = min(xs), max(xs), min(ys), max(ys)

        def estimate(index):
            i, j = index % columns, index // columns
            dx = box_x0 - i if i < box_x0 else (i - box_x1 if i > box_x1 else 0)
            dy = box_y0 - j if j < box_y0 else (j - box_y1 if j > box_y1 else 0)
            return dx + dy

        best, came, heap, pushed = {}, {}, [], 0
        for node in sources:
            state = (node, "")
            best[state], came[state] = 0.0, None
            heap.append((estimate(node[1]), 0.0, pushed, node, ""))
            pushed += 1
        heapq.heapify(heap)
        while heap:
            _, spent, _, node, direction = heapq.heappop(heap)
            if spent > best.get((node, direction), math.inf):
                continue
            if node in target_set:
                path, state = [], (node, direction)
                while state is not None:
                    path.append(state[0])
                    state = came[state]
                return path[::-1]
            layer, index = node
            i, j = index % columns, index // columns
            steps = []
            if i > 0:
                steps.append((index - 1, "x"))
            if i < columns - 1:
                steps.append((index + 1, "x"))
            if j > 0:
                steps.append((index - columns, "y"))
            if j < rows - 1:
                steps.append((index + columns, "y"))
            moves = [((layer, nxt), axis, cost[layer][nxt] + (TURN_COST if direction not in ("", axis) else 0.0))
                     for nxt, axis in steps if not hard[layer][nxt]]
            other = POLY if layer == METAL1 else METAL1
            if not hard[CONTACT][index] and not hard[other][index]:
                moves.append(((other, index), "", cost[CONTACT][index] + cost[other][index]))
            for target, axis, step in moves:
                key = (target, axis)
                total = spent + step
                if total < best.get(key, math.inf):
                    best[key] = total
                    came[key] = (node, direction)
                    pushed += 1
                    heapq.heappush(heap, (total + estimate(target[1]), total, pushed, target, axis))
        return None

    # Routing

    def _route_net(self, net, hard, cost):
        groups = self._terminal_nodes(net, hard)
        tree = list(groups[0])
        remaining = groups[1:]
        nodes, contacts = [], []
        shapes = []
        while remaining:
            remaining.sort(key=lambda group: self._gap(group, tree))

            # Take the nearest terminal that the tree can reach now. A GatPoly line through a
            # diffusion is one terminal whose two ends no path joins, so a terminal beyond it is
            # reached only after the line has joined the tree.
            for index, sources in enumerate(remaining):
                path = self._search(sources, tree, hard, cost)
                if path is not None:
                    break
            else:
                raise RoutingError(f"net {net}: no path to its terminal near {self._where(remaining[0][0])}")
            remaining.pop(index)
            shapes.extend(self._shapes(path))

            # A terminal is one piece of metal or GatPoly, so all of it joins the tree
            tree.extend(path)
            tree.extend(sources)
            nodes.extend(path)
            contacts.extend(b[1] for a, b in zip(path, path[1:]) if a[0] != b[0])
        return shapes, nodes, contacts

    def route(self, order):
        """Route the nets, and return a message for each that could not be routed cleanly."""
        footprints, blocked = self._fixed()
        fixed_total = sum(footprints.values(), self._empty())
        history = np.zeros((3, self.rows, self.columns))
        routes = {}
        current = {net: self._empty() for net in order}
        pending = list(order)
        for round_number in range(ROUNDS):
            factor = SHARE_GROWTH ** round_number
            for net in order:
                own_fixed = footprints.get(net, self._empty())
                hard = ((fixed_total - own_fixed) > 0) | (blocked > 0)
                others = sum((grid for other, grid in current.items() if other != net), self._empty())
                cost = np.stack([
                    STEP_COST[METAL1] * (1 + history[METAL1]) + SHARE_COST * factor * others[METAL1],
                    STEP_COST[POLY] * (1 + history[POLY]) + SHARE_COST * factor * others[POLY],
                    CONTACT_COST * (1 + history[CONTACT]) + SHARE_COST * factor * others[CONTACT],
                ]).reshape(3, -1).tolist()
                flat_hard = hard.reshape(3, -1).tolist()
                try:
                    shapes, nodes, contacts = self._route_net(net, flat_hard, cost)
                except RoutingError as error:
                    return [str(error)]
                routes[net] = (shapes, nodes, contacts)
                current[net] = self._footprint([(layer, rect, None) for layer, rect in shapes])

            # Find the nodes that two nets still share
            pending = []
            for net in order:
                others = sum((grid for other, grid in current.items() if other != net), self._empty())
                shapes, nodes, contacts = routes[net]
                shared = [(layer, index) for layer, index in nodes if others[layer].flat[index]]
                shared += [(CONTACT, index) for index in contacts if others[CONTACT].flat[index]]
                if shared:
                    pending.append(net)
                    for plane, index in shared:
                        history[plane].flat[index] += 1
            print(f"router: round {round_number + 1}, {len(pending)} nets share nodes", flush=True)
            self.routed = {net: routes[net][0] for net in order}
            if not pending:
                return []

        # Say where each net still meets another, so that the floorplan can be mended
        messages = []
        for net in pending:
            shapes, nodes, contacts = routes[net]
            for other, grid in current.items():
                hits = [node for node in nodes if other != net and grid[node[0]].flat[node[1]]]
                if hits:
                    messages.append(f"net {net} shares {len(hits)} nodes with {other}, first at {self._where(hits[0])}")
        return messages or [f"nets {', '.join(pending)} still share nodes after {ROUNDS} rounds"]

    def _gap(self, group, tree):
        columns = self.columns
        a = group[0][1]
        sample = tree[::GAP_STRIDE] or tree
        return min(abs(a % columns - b % columns) + abs(a // columns - b // columns) for _, b in sample)

    def _where(self, node):
        layer, index = node
        return f"({index % self.columns * GRID:.2f}, {index // self.columns * GRID:.2f}) on {LAYER_NAMES[layer]}"

    def _shapes(self, path):
        """Rectangles and contacts along a path."""
        shapes = []
        segment = [path[0]]
        for previous, node in zip(path, path[1:]):
            if node[0] != previous[0]:
                shapes.append(self._rect(segment))
                shapes.append((CONTACT, self._xy(node)))
                segment = [node]
                continue

            # Start a new run at the corner, so that the two overlap there
            if len(segment) >= 2 and not self._straight(segment + [node]):
                shapes.append(self._rect(segment))
                segment = [previous]
            segment.append(node)
        shapes.append(self._rect(segment))
        return shapes

    def _xy(self, node):
        index = node[1]
        return round(index % self.columns * GRID, 3), round(index // self.columns * GRID, 3)

    def _rect(self, segment):
        layer = segment[0][0]
        points = [self._xy(node) for node in segment]
        half = HALF_WIDTH[layer]
        xs, ys = [x for x, _ in points], [y for _, y in points]
        return layer, (round(min(xs) - half, 3), round(min(ys) - half, 3),
                       round(max(xs) + half, 3), round(max(ys) + half, 3))

    def _straight(self, run):
        columns = self.columns
        xs = {index % columns for _, index in run}
        ys = {index // columns for _, index in run}
        return len(xs) == 1 or len(ys) == 1

    def _wiring(self, net, layer):
        """A net's routed shapes on one layer, with their joints to fixed shapes and their notches filled."""
        wires = [rect for shape_layer, rect in self.routed[net] if shape_layer == layer]
        pads = [(x - PAD_HALF, y - PAD_HALF, x + PAD_HALF, y + PAD_HALF)
                for shape_layer, (x, y) in ((shape_layer, rect) for shape_layer, rect in self.routed[net]
                                            if shape_layer == CONTACT)]
        fixed = [rect for rect, owner, _ in self.shapes[layer] if owner == net]

        # Widen a fixed shape across a wire that joins it off centre, over their overlap and one wire
        # width on, so that the step between them leaves no neck under the minimum width. Contact pads
        # are centred on their node and need none.
        reach = 2 * HALF_WIDTH[layer]
        joints = []
        for wire in wires:
            vertical = wire[3] - wire[1] > wire[2] - wire[0] + 1e-6
            for shape in fixed:
                if not (wire[0] < shape[2] and shape[0] < wire[2] and wire[1] < shape[3] and shape[1] < wire[3]):
                    continue
                if vertical:
                    y0, y1 = max(shape[1], wire[1] - reach), min(shape[3], wire[3] + reach)
                    joints.append((min(shape[0], wire[0]), y0, max(shape[2], wire[2]), y1))
                else:
                    x0, x1 = max(shape[0], wire[0] - reach), min(shape[2], wire[2] + reach)
                    joints.append((x0, min(shape[1], wire[1]), x1, max(shape[3], wire[3])))
        routed = wires + pads

        def region(rects):
            result = db.Region()
            for rect in rects:
                result.insert(db.Box(*(tech.nm(round(v / tech.GRID) * tech.GRID) for v in rect)))
            return result.merged()

        # Keep the additions off the gates
        keep_out = region(self.activ).sized(tech.nm(tech.GAT_D)) if layer == POLY else db.Region()
        drawn = (region(routed) + (region(joints) - keep_out)).merged()

        # Fill the gaps under the spacing between this net's own shapes (notches)
        whole = (drawn + region(fixed)).merged()
        gaps = db.Region()
        for pair in whole.space_check(tech.nm(SPACE[layer]), False, db.Metrics.Projection).each():
            gaps.insert(pair.bbox())
        return (drawn + (gaps.interacting(drawn) - keep_out)).merged()

    def draw(self, cell):
        layers = {layer: cell.layout().layer(*getattr(tech, name)) for layer, name in LAYER_NAMES.items()}
        for net, shapes in self.routed.items():
            for layer, index in layers.items():
                cell.shapes(index).insert(self._wiring(net, layer))
            for layer, rect in shapes:
                if layer == CONTACT:
                    x, y = rect
                    box(cell, "CONT", x - tech.CNT_A / 2, y - tech.CNT_A / 2, x + tech.CNT_A / 2, y + tech.CNT_A / 2)
