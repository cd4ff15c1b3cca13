"""Straps, vias and pins"""

import klayout.db as db


def new_cell(kit, name):
    """A layout of the kit's database unit with one cell of the given name; returns the layout, cell and canvas."""
    layout = db.Layout()
    layout.dbu = kit.DBU
    cell = layout.create_cell(name)
    return layout, cell, Canvas(layout, cell, kit)


class Canvas:
    """One cell being drawn, with the kit's layers and rules; coordinates in nm."""

    def __init__(self, layout, cell, kit):
        self.layout = layout
        self.cell = cell
        self.kit = kit
        self.rules = kit.RULES

    def layer(self, name):
        number, datatype = self.kit.LAYERS[name]
        return self.layout.layer(number, datatype)

    def rect(self, name, left, bottom, right, top):
        box = db.Box(int(left), int(bottom), int(right), int(top))
        for value in (box.left, box.bottom, box.right, box.top):
            if value % self.kit.GRID:
                raise ValueError(f"{name} edge at {value} nm is off the {self.kit.GRID} nm grid")
        self.cell.shapes(self.layer(name)).insert(box)
        return box

    def box(self, name, box):
        return self.rect(name, box.left, box.bottom, box.right, box.top)

    def stretch(self, name, box, vertical=True, towards=None):
        """Draw a box, lengthened to the kit's least area for its layer where the kit has one.

        It grows at both ends along its length, or in y only towards "up" or "down".
        """
        least = self.rules.get(f"{name}_area", 0)
        if towards and box.width() * box.height() < least:
            height = snap_up(-(-least // box.width()), self.kit.GRID)
            if towards == "up":
                box = db.Box(box.left, box.bottom, box.right, box.bottom + height)
            else:
                box = db.Box(box.left, box.top - height, box.right, box.top)
            return self.box(name, box)
        across, along = (box.width(), box.height()) if vertical else (box.height(), box.width())
        if across * along < least:
            grow = snap_up((-(-least // across) - along + 1) // 2, self.kit.GRID)
            box = box.enlarged(0, grow) if vertical else box.enlarged(grow, 0)
        return self.box(name, box)

    def region(self, name):
        return db.Region(self.cell.begin_shapes_rec(self.layer(name)))

    def cut_count(self, span, size, space, enclosure):
        """Number of cuts of one size that fit in a span with an enclosure at both ends."""
        return max(0, (span - 2 * enclosure + space) // (size + space))

    def cut_row(self, name, center, low, high, size, space, vertical, limit=None):
        """Draw as many cuts as fit between low and high, or at most limit, centred, along x or y; returns their extent.

        mcons keep the kit's li end enclosure, if it has one, inside the range.
        """
        if name == "mcon":
            low, high = low + self.rules.get("li_mcon_enc_end", 0), high - self.rules.get("li_mcon_enc_end", 0)
        count = self.cut_count(high - low, size, space, 0)
        if limit is not None:
            count = min(count, limit)
        if count < 1:
            raise ValueError(f"no {name} fits between {low} and {high} nm")
        length = count * size + (count - 1) * space
        start = snap((low + high - length) // 2, self.kit.GRID)
        for index in range(count):
            near = start + index * (size + space)
            if vertical:
                self.rect(name, center - size // 2, near, center + size // 2, near + size)
            else:
                self.rect(name, near, center - size // 2, near + size, center + size // 2)
        if name == "mcon":
            self.cover(center, start + size // 2, start + length - size // 2, vertical)
        return start, start + length

    def mcon(self, x, y, vertical=True):
        """One mcon with its li cover and first-metal landing; returns the metal box."""
        rules = self.rules
        half = rules["mcon"] // 2
        side = half + rules["met1_mcon_enc"]
        end = half + rules["met1_mcon_enc_end"]
        self.rect("mcon", x - half, y - half, x + half, y + half)
        if vertical:
            self.cover(x, y, y, vertical)
        else:
            self.cover(y, x, x, vertical)
        if vertical:
            return self.rect("met1", x - side, y - end, x + side, y + end)
        return self.rect("met1", x - end, y - side, x + end, y + side)

    def cover(self, center, low, high, vertical, draw=True):
        """li under a run of mcons from low to high at center, with the kit's enclosure at the sides and ends.

        Returns the box, drawn unless draw is false.
        """
        rules = self.rules
        half = rules["mcon"] // 2
        side, end = half + rules.get("li_mcon_enc", 0), half + rules.get("li_mcon_enc_end", 0)
        if vertical:
            box = db.Box(center - side, low - end, center + side, high + end)
        else:
            box = db.Box(low - end, center - side, high + end, center + side)
        return self.box("li", box) if draw else box

    def via1(self, x, y, met1_vertical=True, met2_vertical=False):
        """One via1 with landings on both metals, each extended along its wire."""
        rules = self.rules
        half = rules["via1"] // 2
        self.rect("via1", x - half, y - half, x + half, y + half)
        for metal, vertical, side, end in (
            ("met1", met1_vertical, rules["met1_via1_enc"], rules["met1_via1_enc_end"]),
            ("met2", met2_vertical, rules["met2_via1_enc"], rules["met2_via1_enc_end"]),
        ):
            if vertical:
                self.rect(metal, x - half - side, y - half - end, x + half + side, y + half + end)
            else:
                self.rect(metal, x - half - end, y - half - side, x + half + end, y + half + side)

    def pin(self, metal, net, box):
        """Label a net on a metal, with a pin shape over the given box."""
        self.box(f"{metal}_pin", box)
        label = self.layer(f"{metal}_label")
        self.cell.shapes(label).insert(db.Text(net, box.center().x, box.center().y))

    def close_gaps(self, name, space):
        """Merge shapes of one layer closer than the layer's spacing rule."""
        index = self.layer(name)
        half = space // 2
        merged = self.region(name).merged().sized(half).sized(-half)
        self.cell.shapes(index).clear()
        self.cell.shapes(index).insert(merged)


def track_pitch(rules):
    """Pitch in nm of parallel met2 tracks, each as wide as a via1 landing, one met2 spacing apart."""
    return 2 * (rules["via1"] // 2 + rules["met2_via1_enc"]) + rules["met2_space"]


def snap(value, grid):
    return (int(value) // grid) * grid


def snap_up(value, grid):
    return -snap(-value, grid)


def box_um(box):
    return [box.left / 1000, box.bottom / 1000, box.right / 1000, box.top / 1000]
