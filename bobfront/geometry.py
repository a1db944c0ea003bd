"""Rectangles, labels and layouts in integer nanometres."""

from __future__ import annotations

from dataclasses import dataclass, field


class GeometryError(ValueError):
    pass


def _check_int(*values):
    for value in values:
        if not isinstance(value, int) or isinstance(value, bool):
            raise GeometryError(f"coordinate {value!r} is not an integer number of nanometres")


@dataclass(frozen=True)
class Rect:
    layer: str
    x0: int
    y0: int
    x1: int
    y1: int

    def __post_init__(self):
        _check_int(self.x0, self.y0, self.x1, self.y1)
        if self.x1 <= self.x0 or self.y1 <= self.y0:
            raise GeometryError(f"empty rectangle on {self.layer}: {self.x0} {self.y0} {self.x1} {self.y1}")

    @property
    def width(self) -> int:
        return self.x1 - self.x0

    @property
    def height(self) -> int:
        return self.y1 - self.y0

    @property
    def area(self) -> int:
        return self.width * self.height

    @property
    def cx(self) -> float:
        return (self.x0 + self.x1) / 2

    @property
    def cy(self) -> float:
        return (self.y0 + self.y1) / 2

    def moved(self, dx: int, dy: int) -> "Rect":
        return Rect(self.layer, self.x0 + dx, self.y0 + dy, self.x1 + dx, self.y1 + dy)

    def flipped_y(self) -> "Rect":
        return Rect(self.layer, self.x0, -self.y1, self.x1, -self.y0)

    def flipped_x(self) -> "Rect":
        return Rect(self.layer, -self.x1, self.y0, -self.x0, self.y1)

    def on(self, layer: str) -> "Rect":
        return Rect(layer, self.x0, self.y0, self.x1, self.y1)

    def grown(self, dx: int, dy: int | None = None) -> "Rect":
        dy = dx if dy is None else dy
        return Rect(self.layer, self.x0 - dx, self.y0 - dy, self.x1 + dx, self.y1 + dy)

    def overlaps(self, other: "Rect") -> bool:
        return self.x0 < other.x1 and other.x0 < self.x1 and self.y0 < other.y1 and other.y0 < self.y1

    def contains(self, other: "Rect") -> bool:
        return self.x0 <= other.x0 and self.y0 <= other.y0 and other.x1 <= self.x1 and other.y1 <= self.y1


def box(layer: str, cx: int, cy: int, width: int, height: int) -> Rect:
    """A rectangle of even size about a centre."""
    if width % 2 or height % 2:
        raise GeometryError(f"box on {layer} of odd size {width} x {height} would leave the grid")
    return Rect(layer, cx - width // 2, cy - height // 2, cx + width // 2, cy + height // 2)


@dataclass(frozen=True)
class Label:
    text: str
    rect: Rect
    port: bool = False

    def moved(self, dx: int, dy: int) -> "Label":
        return Label(self.text, self.rect.moved(dx, dy), self.port)

    def flipped_y(self) -> "Label":
        return Label(self.text, self.rect.flipped_y(), self.port)

    def flipped_x(self) -> "Label":
        return Label(self.text, self.rect.flipped_x(), self.port)


@dataclass
class Layout:
    """Shapes, labels, named connection points and a manifest of matched groups."""

    name: str
    rects: list[Rect] = field(default_factory=list)
    labels: list[Label] = field(default_factory=list)
    ports: dict[str, list[Rect]] = field(default_factory=dict)
    groups: list[dict] = field(default_factory=list)
    devices: list[dict] = field(default_factory=list)
    meta: dict = field(default_factory=dict)

    def add(self, *rects: Rect) -> None:
        self.rects.extend(rects)

    def port(self, net: str, rect: Rect) -> None:
        self.ports.setdefault(net, []).append(rect)

    def label(self, text: str, rect: Rect, port: bool = False) -> None:
        self.labels.append(Label(text, rect, port))

    def _map(self, fn) -> "Layout":
        out = Layout(self.name)
        out.rects = [fn(r) for r in self.rects]
        out.labels = [Label(lb.text, fn(lb.rect), lb.port) for lb in self.labels]
        out.ports = {net: [fn(r) for r in rs] for net, rs in self.ports.items()}
        out.groups = [self._map_group(g, fn) for g in self.groups]
        out.devices = [dict(d, gates=[fn(r) for r in d["gates"]]) for d in self.devices]
        out.meta = dict(self.meta)
        return out

    @staticmethod
    def _map_group(group: dict, fn) -> dict:
        """Moves the boxes and centroids that a manifest entry carries with its shapes."""
        out = dict(group)
        for key in ("outer", "inner"):
            if key in out:
                box = fn(Rect("box", *out[key]))
                out[key] = (box.x0, box.y0, box.x1, box.y1)
        if "centroids" in out:
            # every transform here is x -> a x + b with a = +1 or -1
            p0 = fn(Rect("box", 0, 0, 2, 2)).cx
            p1 = fn(Rect("box", 2, 0, 4, 2)).cx
            a = (p1 - p0) / 2
            b = p0 - a
            out["centroids"] = {name: a * x + b for name, x in out["centroids"].items()}
        return out

    def moved(self, dx: int, dy: int) -> "Layout":
        _check_int(dx, dy)
        return self._map(lambda r: r.moved(dx, dy))

    def flipped_y(self) -> "Layout":
        return self._map(lambda r: r.flipped_y())

    def flipped_x(self) -> "Layout":
        return self._map(lambda r: r.flipped_x())

    def merge(self, other: "Layout", prefix: str = "") -> None:
        """Adds another layout's shapes; its ports and groups keep their names under prefix."""
        self.rects.extend(other.rects)
        self.labels.extend(other.labels)
        for net, rs in other.ports.items():
            self.ports.setdefault(prefix + net, []).extend(rs)
        self.groups.extend(other.groups)
        self.devices.extend(other.devices)

    def bbox(self, layers: set[str] | None = None) -> Rect:
        chosen = [r for r in self.rects if layers is None or r.layer in layers]
        if not chosen:
            raise GeometryError(f"{self.name} has no shapes on {sorted(layers) if layers else 'any layer'}")
        return Rect("bbox", min(r.x0 for r in chosen), min(r.y0 for r in chosen),
                    max(r.x1 for r in chosen), max(r.y1 for r in chosen))

    def on_layer(self, layer: str) -> list[Rect]:
        return [r for r in self.rects if r.layer == layer]

    def one_port(self, net: str) -> Rect:
        rects = self.ports.get(net)
        if not rects:
            raise GeometryError(f"{self.name} has no port {net}")
        return rects[0]
