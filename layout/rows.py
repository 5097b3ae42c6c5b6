# Transistor rows and Metal3 tracks of the small leaves

import pya

from drawing import snap


def row_helpers(drawing):
    """Return the transistor class and the oxide helper of a row-style leaf on drawing."""
    rect, square = drawing.rect, drawing.square
    place, boxes = drawing.place_at, drawing.boxes_at

    class Mos:
        """One single-finger PCell transistor with its lower-left active corner at x, y.

        A flipped device faces its gate head and pins downwards, a mirrored one is
        drawn as the mirror image about its own vertical axis.
        """

        def __init__(self, kind, w, l, x, y, flip=False, mirror=False):
            params = {"w": "%gu" % w, "l": "%gu" % l, "ng": "1"}
            width = 0.68 + l
            code = {(False, False): pya.DTrans.R0, (True, False): pya.DTrans.M0,
                    (False, True): pya.DTrans.M90, (True, True): pya.DTrans.R180}[(flip, mirror)]
            trans = pya.DTrans(code, snap(x + (width if mirror else 0)), snap(y + (w if flip else 0)))
            cell = place(kind, params, trans)
            self.strips = boxes(cell, "Metal1", trans)
            self.poly = boxes(cell, "GatPoly", trans)[0]
            self.activ = boxes(cell, "Activ", trans)[0]
            self.sign = -1 if flip else 1
            self.inner = self.activ.bottom if flip else self.activ.top
            if len(self.strips) != 2 or abs(self.activ.width() - width) > 0.001:
                raise RuntimeError("unexpected %s geometry" % kind)

        def gate(self, side="right"):
            """Draw the gate head on the inner side; return the Via1 point beside the device."""
            s, e = self.sign, self.inner
            rect("GatPoly", self.poly.left, e + s * 0.1, self.poly.right, e + s * 0.6)
            square("Cont", self.poly.center().x, e + s * 0.4, 0.16)
            if side == "right":
                rect("Metal1", self.poly.left, e + s * 0.27, self.activ.right + 0.65, e + s * 0.53)
                return (self.activ.right + 0.4, e + s * 0.4)
            rect("Metal1", self.activ.left - 0.65, e + s * 0.27, self.poly.right, e + s * 0.53)
            return (self.activ.left - 0.4, e + s * 0.4)

        def pin(self, index):
            """Return the Via1 point on a strip, padded outwards for Metal1 area."""
            strip = self.strips[index]
            x = strip.center().x
            if self.activ.height() < 0.6:
                far = self.activ.top + 0.35 if self.sign < 0 else self.activ.bottom - 0.35
                rect("Metal1", x - 0.11, far, x + 0.11, self.inner)
            return (x, self.inner - self.sign * 0.15)

        def to_rail(self, index, rail_edge):
            strip = self.strips[index]
            edge = rail_edge - self.sign * 0.05
            rect("Metal1", strip.left, edge, strip.right, self.inner - self.sign * self.activ.height())

    def row_oxide(devices, margin_x, below, above):
        left = min(d.activ.left for d in devices) - margin_x
        right = max(d.activ.right for d in devices) + margin_x
        rect("ThickGateOx", left, min(d.activ.bottom for d in devices) - below,
             right, max(d.activ.top for d in devices) + above)

    return Mos, row_oxide


class Tracks(dict):
    """Metal3 tracks in the channel between the rows, each gathering its net's Metal2 stubs."""

    def __init__(self, drawing, heights):
        super().__init__()
        self.drawing, self.heights = drawing, heights

    def up(self, net, x, y):
        """Run Metal2 from a Metal1 point at x, y to the net's track."""
        rect, square = self.drawing.rect, self.drawing.square
        track_y = self.heights[net]
        square("Via1", x, y, 0.19)
        rect("Metal1", x - 0.11, y - 0.145, x + 0.11, y + 0.145)
        rect("Metal2", x - 0.12, min(y, track_y) - 0.145, x + 0.12, max(y, track_y) + 0.145)
        # Pins of one net that lie closer than a via pitch share one Via2
        if all(abs(x - other) > 0.4 for other in self.get(net, [])):
            square("Via2", x, track_y, 0.19)
        self.setdefault(net, []).append(x)

    def draw(self):
        for net, xs in self.items():
            y = self.heights[net]
            self.drawing.rect("Metal3", min(xs) - 0.2, y - 0.12, max(xs) + 0.2, y + 0.12)
            if len(xs) < 2:
                raise RuntimeError("track %s has one end only" % net)
