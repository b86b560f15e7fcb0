"""Drawing surface."""

from __future__ import annotations

import klayout.db as kdb


class Drawer:
    """Boxes and labels in nm on one klayout.db cell, by layer name."""

    def __init__(self, layout: kdb.Layout, cell: kdb.Cell, tech):
        self.layout = layout
        self.cell = cell
        self.tech = tech
        self._idx: dict[str, int] = {}

    def layer(self, name: str) -> int:
        if name not in self._idx:
            ln, dt = self.tech.LAYERS[name]
            self._idx[name] = self.layout.layer(ln, dt)
        return self._idx[name]

    def rect(self, name: str, x0: int, y0: int, x1: int, y1: int) -> kdb.Box:
        g = self.tech.GRID
        for v in (x0, y0, x1, y1):
            if int(v) != v or int(v) % g:
                raise ValueError(f"{name} box ({x0}, {y0}, {x1}, {y1}) is off the {g} nm grid")
        if x1 <= x0 or y1 <= y0:
            raise ValueError(f"{name} box ({x0}, {y0}, {x1}, {y1}) is empty")
        box = kdb.Box(int(x0), int(y0), int(x1), int(y1))
        self.cell.shapes(self.layer(name)).insert(box)
        return box

    def rect_c(self, name: str, xc: int, yc: int, w: int, h: int) -> kdb.Box:
        """Draw a w by h box centred on (xc, yc).

        Give w and h as even multiples of the grid, so the half sizes stay on it.
        """
        return self.rect(name, xc - w // 2, yc - h // 2, xc + w // 2, yc + h // 2)

    def label(self, name: str, text: str, x: int, y: int) -> None:
        self.cell.shapes(self.layer(name)).insert(kdb.Text(text, kdb.Trans(int(x), int(y))))

    def region(self, name: str) -> kdb.Region:
        return kdb.Region(self.cell.begin_shapes_rec(self.layer(name)))

    def bbox(self) -> kdb.Box:
        return self.cell.bbox()


def new_layout(top: str, tech) -> tuple[kdb.Layout, Drawer]:
    ly = kdb.Layout()
    ly.dbu = tech.DBU_UM
    cell = ly.create_cell(top)
    return ly, Drawer(ly, cell, tech)


def copy_cell(ly: kdb.Layout, src_ly: kdb.Layout, name: str) -> kdb.Cell:
    """Copy the top cell of src_ly, with every cell below it, into ly under the given name."""
    cell = ly.create_cell(name)
    cell.copy_tree(src_ly.top_cell())
    return cell


def write_gds(layout: kdb.Layout, path: str) -> None:
    opt = kdb.SaveLayoutOptions()
    opt.format = "GDS2"
    # Turn the time stamps off, so the same parameters give the same bytes.
    opt.gds2_write_timestamps = False
    layout.write(path, opt)
