from dataclasses import dataclass


@dataclass(frozen=True)
class Rect:
    x1: float
    y1: float
    x2: float
    y2: float

    def __post_init__(self):
        if self.x2 < self.x1 or self.y2 < self.y1:
            raise ValueError(f"inverted rectangle {self}")

    @property
    def width(self):
        return self.x2 - self.x1

    @property
    def height(self):
        return self.y2 - self.y1

    @property
    def cx(self):
        return (self.x1 + self.x2) / 2

    @property
    def cy(self):
        return (self.y1 + self.y2) / 2

    def moved(self, dx, dy):
        return Rect(self.x1 + dx, self.y1 + dy, self.x2 + dx, self.y2 + dy)

    def grown(self, margin):
        return Rect(self.x1 - margin, self.y1 - margin, self.x2 + margin, self.y2 + margin)

    def union(self, other):
        return Rect(min(self.x1, other.x1), min(self.y1, other.y1),
                    max(self.x2, other.x2), max(self.y2, other.y2))

    def touches(self, other):
        return (self.x1 <= other.x2 and other.x1 <= self.x2
                and self.y1 <= other.y2 and other.y1 <= self.y2)

    def overlaps(self, other):
        return (self.x1 < other.x2 and other.x1 < self.x2
                and self.y1 < other.y2 and other.y1 < self.y2)


def bounding(rects):
    rects = list(rects)
    if not rects:
        raise ValueError("no rectangles to bound")
    box = rects[0]
    for rect in rects[1:]:
        box = box.union(rect)
    return box


def merge_touching(rects):
    """Bounding boxes of the groups of rectangles that touch one another."""
    parent = list(range(len(rects)))

    def find(i):
        while parent[i] != i:
            parent[i] = parent[parent[i]]
            i = parent[i]
        return i

    for i, a in enumerate(rects):
        for j in range(i + 1, len(rects)):
            if a.touches(rects[j]):
                parent[find(i)] = find(j)
    groups = {}
    for i, rect in enumerate(rects):
        groups.setdefault(find(i), []).append(rect)
    return [bounding(group) for group in groups.values()]


def annulus(inner, width):
    """Four rectangles of the given width framing the inner rectangle."""
    outer = inner.grown(width)
    return [
        Rect(outer.x1, outer.y1, outer.x2, inner.y1),
        Rect(outer.x1, inner.y2, outer.x2, outer.y2),
        Rect(outer.x1, inner.y1, inner.x1, inner.y2),
        Rect(inner.x2, inner.y1, outer.x2, inner.y2),
    ]
