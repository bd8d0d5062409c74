# ============================================================================
# shapes.py: backend-free drawing of one cell
# ============================================================================

import dataclasses

CUT_KINDS = ("licon", "mcon", "via", "via2")


class LayoutError(ValueError):
    pass


@dataclasses.dataclass(frozen=True)
class Rect:
    layer: str
    x0: float
    y0: float
    x1: float
    y1: float

    def __post_init__(self):
        if not (self.x1 > self.x0 and self.y1 > self.y0):
            raise LayoutError(f"empty {self.layer} rectangle {self.box}")

    @property
    def box(self):
        return (self.x0, self.y0, self.x1, self.y1)


@dataclasses.dataclass(frozen=True)
class Cut:
    kind: str
    x: float      # centre
    y: float

    def __post_init__(self):
        if self.kind not in CUT_KINDS:
            raise LayoutError(f"unknown cut kind {self.kind!r}")


@dataclasses.dataclass(frozen=True)
class Label:
    layer: str    # label layer key of rules/frame.toml [labels]
    text: str
    x: float
    y: float
    pin: tuple = ()   # (pin layer key, x0, y0, x1, y1) or empty


@dataclasses.dataclass
class Drawing:
    """One cell in frame coordinates: rectangles, cuts and net labels."""

    name: str
    width: float
    height: float
    rects: list = dataclasses.field(default_factory=list)
    cuts: list = dataclasses.field(default_factory=list)
    labels: list = dataclasses.field(default_factory=list)

    def rect(self, layer, x0, y0, x1, y1):
        self.rects.append(Rect(layer, *(round(v, 4) for v in (x0, y0, x1, y1))))

    def cut(self, kind, x, y):
        self.cuts.append(Cut(kind, round(x, 4), round(y, 4)))

    def label(self, layer, text, x, y, pin=()):
        self.labels.append(Label(layer, text, round(x, 4), round(y, 4), tuple(pin)))
