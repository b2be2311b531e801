# ==========================================================================
# gdsread.py  a built GDS read back for the layout tests
# ==========================================================================

import klayout.db as kdb


class Gds:
    """One cell's GDS with its top cell, each layer merged once."""

    def __init__(self, path):
        self.path = path
        self.layout = kdb.Layout()
        self.layout.read(str(path))
        self.top = self.layout.top_cell()
        self.merged = {}

    def region(self, layer):
        """A copy of the merged layer, so that a test may change what it is given."""
        if layer not in self.merged:
            index = self.layout.find_layer(*layer)
            shapes = kdb.Region() if index is None else kdb.Region(self.top.begin_shapes_rec(index))
            self.merged[layer] = shapes.merged()
        return self.merged[layer].dup()
