#----------------------------------------------------------------------
# router.py: grid router on met3 and met4
#----------------------------------------------------------------------

import heapq
from dataclasses import dataclass, field

from embrik.layout.canvas import Box, snap

VERTICAL   = "met3"
HORIZONTAL = "met4"
VIA_COST   = 4
PAD_LENGTH = 0.70


class RoutingError(Exception):
    def __init__(self, message, net=None):
        super().__init__(message)
        self.net = net


@dataclass
class Pin:
    """A met2 landing that the router reaches with a via2."""
    net: str
    box: Box
    name: str = ""


@dataclass
class Access:
    pin: Pin
    column: int
    row: int
    x: float
    y: float


@dataclass
class Net:
    name: str
    pins: list
    nodes: set = field(default_factory=set)
    edges: set = field(default_factory=set)
    access: list = field(default_factory=list)


class Router:
    """Routes nets between met2 pins on a fixed track grid.

    Met3 tracks run vertically and met4 tracks horizontally, one track
    every pitch um. A pin is reached by a via2 on a met3 column that
    crosses its landing, and a short met3 stub to the nearest row."""

    def __init__(self, kit, area, pitch=0.8, width=0.4):
        self.kit = kit
        self.pitch = pitch
        self.width = width
        self.x0 = snap(area.x0)
        self.y0 = snap(area.y0)
        self.columns = int(area.width // pitch) + 1
        self.rows = int(area.height // pitch) + 1
        self.owner = {}
        self.nets = {}

    #------------------------------------------------------------------
    # Grid
    #------------------------------------------------------------------

    def x(self, column):
        return self.x0 + column * self.pitch

    def y(self, row):
        return self.y0 + row * self.pitch

    def inside(self, column, row):
        return 0 <= column < self.columns and 0 <= row < self.rows

    def free(self, node, net):
        return self.owner.get(node, net) == net

    def block(self, layer, box):
        """Keeps tracks of a layer clear of an existing shape."""
        spacing = self.kit.rule("m3.2" if layer == VERTICAL else "m4.2")
        keep = box.grown(spacing + self.width / 2)
        for column in range(self.columns):
            for row in range(self.rows):
                x, y = self.x(column), self.y(row)
                reach = Box(x, y - self.pitch, x, y + self.pitch) if layer == VERTICAL else \
                    Box(x - self.pitch, y, x + self.pitch, y)
                if reach.x0 <= keep.x1 and reach.x1 >= keep.x0 and reach.y0 <= keep.y1 and reach.y1 >= keep.y0:
                    self.owner[(layer, column, row)] = "(blocked)"

    #------------------------------------------------------------------
    # Nets and pins
    #------------------------------------------------------------------

    def add_net(self, name, pins):
        if name in self.nets:
            raise RoutingError(f"net {name} is added twice")
        if len(pins) < 2:
            raise RoutingError(f"net {name} has {len(pins)} pin, a net needs two or more")
        self.nets[name] = Net(name=name, pins=list(pins))

    def candidates(self, pin):
        """Access points of a pin: every column that crosses its landing."""
        margin = self.kit.rule("via2.1a") / 2 + self.kit.rule("via2.5")
        first = int((pin.box.x0 + margin - self.x0) // self.pitch)
        found = []
        for column in range(max(first, 0), self.columns):
            x = self.x(column)
            if x > pin.box.x1 - margin + 1e-9:
                break
            if x < pin.box.x0 + margin - 1e-9:
                continue
            row = int(round((pin.box.yc - self.y0) / self.pitch))
            if self.inside(column, row):
                found.append(Access(pin=pin, column=column, row=row, x=x, y=pin.box.yc))
        return found

    def step_of(self, access):
        """Side of the access row that the stub grows into."""
        step = -1 if access.y < self.y(access.row) - 1e-6 else 1
        return step if self.inside(access.column, access.row + step) else -step

    def stub_nodes(self, access):
        """Met3 nodes that the stub of an access point covers or crowds.

        The stub takes its own row and the next row on the pin's side,
        because a via2 pad off the grid row would crowd a wire ending
        there, and met3 needs some length for its minimum area."""
        step = self.step_of(access)
        return [(VERTICAL, access.column, access.row), (VERTICAL, access.column, access.row + step)]

    def reserve_pins(self):
        """Takes the access nodes of every pin before any net is routed.

        Pins with the fewest tracks over them choose first, so a wide
        landing does not take the only track of a narrow one."""
        pins = [(net, pin, self.candidates(pin)) for net in self.nets.values() for pin in net.pins]
        pins.sort(key=lambda entry: len(entry[2]))
        for net, pin, candidates in pins:
            options = [access for access in candidates
                       if all(self.free(node, net.name) for node in self.stub_nodes(access))]
            if not options:
                raise RoutingError(f"net {net.name}: pin {pin.name or pin.box} has no free track over it")
            for node in self.stub_nodes(options[0]):
                self.owner[node] = net.name
            net.access.append(options[0])

    #------------------------------------------------------------------
    # Search
    #------------------------------------------------------------------

    def neighbours(self, node):
        layer, column, row = node
        if layer == VERTICAL:
            steps = [((VERTICAL, column, row + 1), 1), ((VERTICAL, column, row - 1), 1)]
            other = HORIZONTAL
        else:
            steps = [((HORIZONTAL, column + 1, row), 1), ((HORIZONTAL, column - 1, row), 1)]
            other = VERTICAL
        steps.append(((other, column, row), VIA_COST))
        return [(step, cost) for step, cost in steps if self.inside(step[1], step[2])]

    def search(self, net, sources, targets):
        goal_columns = [node[1] for node in targets]
        goal_rows = [node[2] for node in targets]

        def estimate(node):
            _, column, row = node
            dx = 0 if min(goal_columns) <= column <= max(goal_columns) else \
                min(abs(column - value) for value in goal_columns)
            dy = 0 if min(goal_rows) <= row <= max(goal_rows) else min(abs(row - value) for value in goal_rows)
            return dx + dy

        frontier = [(estimate(node), 0, node) for node in sources]
        heapq.heapify(frontier)
        came = {node: None for node in sources}
        cost = {node: 0 for node in sources}
        while frontier:
            _, spent, node = heapq.heappop(frontier)
            if node in targets:
                path = [node]
                while came[path[-1]] is not None:
                    path.append(came[path[-1]])
                return path
            if spent > cost.get(node, spent):
                continue
            for step, price in self.neighbours(node):
                if not self.free(step, net.name):
                    continue
                total = spent + price
                if total < cost.get(step, float("inf")):
                    cost[step] = total
                    came[step] = node
                    heapq.heappush(frontier, (total + estimate(step), total, step))
        return None

    def route_net(self, net):
        access = sorted(net.access, key=lambda point: (point.column, point.row))
        first = access[0]
        net.nodes.add((VERTICAL, first.column, first.row))
        pending = access[1:]
        while pending:
            centre = [(node[1], node[2]) for node in net.nodes]
            pending.sort(key=lambda point: min(abs(point.column - c) + abs(point.row - r) for c, r in centre))
            point = pending.pop(0)
            source = (VERTICAL, point.column, point.row)
            if source in net.nodes:
                continue
            path = self.search(net, [source], net.nodes)
            if path is None:
                raise RoutingError(f"net {net.name} cannot be routed: pin {point.pin.name or point.pin.box} "
                                   f"has no free path to the rest of the net", net=net.name)
            for node in path:
                self.owner[node] = net.name
                net.nodes.add(node)
            for start, end in zip(path, path[1:]):
                net.edges.add((start, end))

    def route(self, attempts=None):
        """Routes every net, moving a net that fails to the front and starting again."""
        self.reserve_pins()
        fixed = dict(self.owner)
        order = sorted(self.nets.values(), key=lambda net: (self.span(net), len(net.pins)))
        attempts = attempts or len(order)
        for attempt in range(attempts):
            self.owner = dict(fixed)
            for net in order:
                net.nodes, net.edges = set(), set()
            try:
                for net in order:
                    self.route_net(net)
                return attempt + 1
            except RoutingError as error:
                failed = next(net for net in order if net.name == error.net)
                if order[0] is failed:
                    raise
                order.remove(failed)
                order.insert(0, failed)
        raise RoutingError(f"net {order[0].name} cannot be routed in {attempts} attempts", net=order[0].name)

    def span(self, net):
        columns = [point.column for point in net.access]
        rows = [point.row for point in net.access]
        return (max(columns) - min(columns)) + (max(rows) - min(rows))

    #------------------------------------------------------------------
    # Drawing
    #------------------------------------------------------------------

    def draw(self, canvas):
        half = self.width / 2
        for net in self.nets.values():
            for start, end in net.edges:
                if start[0] != end[0]:
                    canvas.via("via3", self.x(start[1]), self.y(start[2]))
                    continue
                x0, y0 = self.x(start[1]), self.y(start[2])
                x1, y1 = self.x(end[1]), self.y(end[2])
                canvas.box(start[0], Box(min(x0, x1) - half, min(y0, y1) - half,
                                         max(x0, x1) + half, max(y0, y1) + half))
            for point in net.access:
                row_y = self.y(point.row)
                low, high = min(point.y, row_y) - half, max(point.y, row_y) + half
                if high - low < PAD_LENGTH:
                    if self.step_of(point) > 0:
                        high = low + PAD_LENGTH
                    else:
                        low = high - PAD_LENGTH
                canvas.box(VERTICAL, Box(point.x - half, snap(low), point.x + half, snap(high)))
                canvas.via("via2", point.x, point.y)

    def used_length(self):
        length = 0.0
        for net in self.nets.values():
            length += sum(self.pitch for start, end in net.edges if start[0] == end[0])
        return length
