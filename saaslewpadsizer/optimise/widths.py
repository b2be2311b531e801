# ==========================================================================
# widths.py  least fingers from the DC table and edge runs
# ==========================================================================

import math

from ..kits import widest_fingers
from .candidate import Candidate
from .rows import _finite, shortfall
from .settings import (DC_CORNER, DC_ROUNDS, DC_WINDOW, EDGE_RUNS, FINGER_ROOM, FINGER_UM, REFERENCE_UM,
                       ROOM_SHARE, SCREEN_CORNER)


class WidthSteps:
    """Steps of the search that set each N's least fingers and the room above them."""

    # ----------------------------------------------------------------------
    # DC rows by one batch at ss
    # ----------------------------------------------------------------------

    def dc_start(self, segments):
        """First finger counts from the model's on-resistance at ss, eq. 2 and 3, with the band."""
        corner = self.spec.corner(DC_CORNER)
        params = corner.params
        counts = {}
        for kind, figure, series in (("p", "voh_drop_v", params["rvdd"] + params["rsig"]),
                                     ("n", "vol_v", params["rvss"] + params["rsig"])):
            row = next((row for row in self.rows if row.figure == figure and row.high is not None), None)
            if row is None:
                counts[kind] = 1
                continue
            rp = self.tools.on_resistance(corner, kind, REFERENCE_UM, self.template["length_um"])
            room = row.high / row.band / params["iload"] - series
            most = self.widest(kind, segments)
            if room <= 0:
                counts[kind] = most
                continue
            counts[kind] = max(1, min(most, math.ceil(rp * REFERENCE_UM / room / (FINGER_UM * segments))))
        return counts

    def dc_least(self, table, side):
        """Least count of the table from which every larger count meets its side's DC rows."""
        figure = "voh_drop_v" if side == "p" else "vol_v"
        rows = [row for row in self.rows if row.figure == figure]
        counts = sorted(table)
        least = None
        for count in reversed(counts):
            if any(shortfall(row, table[count].get(figure) if isinstance(table[count], dict) else None) > 0
                   for row in rows):
                break
            least = count
        return least

    def dc_fingers(self, segments):
        """Least finger counts on each side that meet the DC rows at ss."""
        start = self.dc_start(segments)
        tables = {"p": {}, "n": {}}
        low = {side: max(1, start[side] - DC_WINDOW[0]) for side in "pn"}
        high = {side: start[side] + DC_WINDOW[1] for side in "pn"}
        for _ in range(DC_ROUNDS):
            self.dc_fill(segments, tables, low, high, "DC table")

            settled = True
            for side in "pn":
                least = self.dc_least(tables[side], side)
                counts = sorted(tables[side])
                if least is None:
                    low[side], high[side] = counts[-1] + 1, counts[-1] + DC_WINDOW[0] + DC_WINDOW[1]
                    settled = False
                elif least == counts[0] and least > 1:
                    low[side], high[side] = max(1, least - DC_WINDOW[0] - DC_WINDOW[1]), least - 1
                    settled = False
            if settled:
                self.dc_table[segments] = tables
                return {side: self.dc_least(tables[side], side) for side in "pn"}
        self.dropped[segments] = f"the DC rows did not settle in {DC_ROUNDS} DC batches"
        return None

    def dc_batch(self, segments, pairs, tables, note):
        """One DC batch at ss of the (p, n) finger pairs, entered in each side's table."""
        probes = [Candidate(segments, p, n, self.template["p_ladder"]["resistor_um"],
                            self.template["n_ladder"]["resistor_um"], 1) for p, n in pairs]
        self.simulate([("dc", DC_CORNER, probes, f"N {segments}, {note}")], keep=self.reserve())
        self.probes += probes
        for probe in probes:
            found = probe.runs[(DC_CORNER, "dc")]
            tables["p"].setdefault(probe.p_fingers, found)
            tables["n"].setdefault(probe.n_fingers, found)

    def dc_cover(self, segments, low, high):
        """DC figures of every count from low to high of each side, in one more batch where
        the table lacks some."""
        self.dc_fill(segments, self.dc_table[segments], low, high, "DC room")

    def dc_fill(self, segments, tables, low, high, note):
        """One DC batch of the counts from low to high of each side that the tables lack,
        none where they lack none."""
        wanted = {side: [count for count in range(low[side], high[side] + 1) if count not in tables[side]]
                  for side in "pn"}
        size = max(len(wanted["p"]), len(wanted["n"]))
        if size:
            pairs = [(wanted["p"][min(index, len(wanted["p"]) - 1)] if wanted["p"] else low["p"],
                      wanted["n"][min(index, len(wanted["n"]) - 1)] if wanted["n"] else low["n"])
                     for index in range(size)]
            self.dc_batch(segments, pairs, tables, note)

    # ----------------------------------------------------------------------
    # Widths: the larger of the DC least and the edge least
    # ----------------------------------------------------------------------

    def widest(self, side, segments):
        """Most fingers a segment that the sizing check accepts at N."""
        return widest_fingers(self.spec.kit, side, FINGER_UM, segments)

    def edge_rows(self, side):
        figures = ("rise_ns", "tplh_ns") if side == "p" else ("fall_ns", "tphl_ns")
        return [row for row in self.rows if row.bench == "edge" and row.figure in figures and row.high is not None]

    def edge_excess(self, figures, side, scale=None):
        """Summed excess of the model's figures over a side's edge rows with their band and
        no margin, each scaled by scale (figure -> simulated over model) where given; 0 when
        they hold."""
        scale = scale or {}
        excess = 0.0
        for row in self.edge_rows(side):
            value = (figures or {}).get(row.figure)
            if not _finite(value):
                return math.inf
            excess += max(0.0, value * scale.get(row.figure, 1.0) * row.band / row.high - 1)
        return excess

    def edge_passes(self, figures, side, scale=None):
        return self.edge_excess(figures, side, scale) == 0

    def edge_model_least(self, segments, floor, scale=None):
        """Least fingers of each side, from floor up to the widest, at which the model's edge
        rows hold with the shortest ladders, the other side at its floor, and the sides
        that hold nowhere. The delays grow again on wide drivers, where the ladder's RC
        takes over, so the count grows by about a tenth until the rows hold and is then
        bisected back. A side that holds nowhere gets the count of its least excess."""
        scale = scale or {}
        found, nowhere = {}, set()
        for side in "pn":
            most = self.widest(side, segments)

            def excess(count):
                fingers = dict(floor, **{side: count})
                probe = Candidate(segments, fingers["p"], fingers["n"], self.grid[0], self.grid[0], 1)
                return self.edge_excess(self.predict(probe), side, scale.get(side))

            tried = {}
            missed, count, least = floor[side] - 1, floor[side], None
            while least is None:
                tried[count] = excess(count)
                if tried[count] == 0:
                    least = count
                elif count >= most:
                    break
                else:
                    missed, count = count, min(most, max(count + 1, math.ceil(count * 1.1)))
            if least is None:
                found[side] = min(tried, key=lambda count: (tried[count], count))
                nowhere.add(side)
                continue
            while least - missed > 1:
                middle = (least + missed) // 2
                if excess(middle) == 0:
                    least = middle
                else:
                    missed = middle
            found[side] = least
        return found, nowhere

    def edge_least(self, segments, start, nowhere=()):
        """The model's edge least, confirmed by a simulated edge run at ss with the shortest
        ladders. Where the run misses a side's rows, the model is scaled by the run's figures
        over its own and that side's least found again, at most EDGE_RUNS runs. A side that
        the model holds nowhere is run once at its least excess. Returns the fingers, or
        None with the N's drop reason set."""
        most = {side: self.widest(side, segments) for side in "pn"}
        fingers = dict(start)
        corner = next((self.binding[row.name] for row in self.rows if row.bench == "edge"), SCREEN_CORNER)
        tried = []
        for _ in range(EDGE_RUNS):
            probe = Candidate(segments, fingers["p"], fingers["n"], self.grid[0], self.grid[0], 1)
            self.simulate([("edge", corner, [probe], f"N {segments}, edge least")], keep=self.reserve())
            self.probes.append(probe)
            found = probe.runs[(corner, "edge")]
            if not isinstance(found, dict):
                self.dropped[segments] = (f"the edge run at {corner} with {fingers['p']}/{fingers['n']} fingers "
                                          f"failed: {found}")
                return None
            missed = {side: [row for row in self.edge_rows(side) if shortfall(row, found[row.figure]) > 0]
                      for side in "pn"}
            tried.append(f"{fingers['p']}/{fingers['n']} fingers: " + ", ".join(
                f"{row.name} {found[row.figure]:.3g}" for side in "pn" for row in self.edge_rows(side)))
            self.widths.setdefault(segments, {})["edge_runs"] = tried
            if not missed["p"] and not missed["n"]:
                return fingers
            if any(missed[side] and side in nowhere for side in "pn"):
                self.dropped[segments] = (f"the model meets the edge rows at {corner} at no accepted width, and "
                                          f"the run at its least excess misses, tried {'; '.join(tried)}")
                return None
            if any(missed[side] and fingers[side] >= most[side] for side in "pn"):
                self.dropped[segments] = (f"the edge rows miss at {corner} with the widest accepted driver, "
                                          f"tried {'; '.join(tried)}")
                return None

            # the model scaled to this run, each missed side from one finger more
            figures = self.predict(probe) or {}
            scale, floor = {}, dict(fingers)
            for side in "pn":
                if missed[side]:
                    scale[side] = {row.figure: found[row.figure] / figures[row.figure]
                                   if _finite(figures.get(row.figure)) and figures[row.figure] > 0 else math.inf
                                   for row in self.edge_rows(side)}
                    floor[side] = fingers[side] + 1
            stepped, nowhere = self.edge_model_least(segments, floor, scale)
            nowhere = {side for side in nowhere if missed[side]}
            if nowhere:
                self.dropped[segments] = (f"the model scaled to the edge run at {corner} meets the "
                                          f"{'/'.join(sorted(nowhere))} side's edge rows at no accepted width, "
                                          f"tried {'; '.join(tried)}")
                return None
            fingers = {side: stepped[side] if missed[side] else fingers[side] for side in "pn"}
        self.dropped[segments] = (f"the edge rows still miss at {corner} after {EDGE_RUNS} edge runs, "
                                  f"tried {'; '.join(tried)}")
        return None

    @staticmethod
    def room(least, dc_least):
        """Fingers above a side's least in its search. Where the DC rows set the least, the
        edges have slack for longer ladders at that width. Where the edge rows set it, each
        step of stagger costs width, so the room grows with the least."""
        if least <= dc_least:
            return FINGER_ROOM
        return max(FINGER_ROOM, math.ceil(ROOM_SHARE * least))

    def least_fingers(self, segments):
        """Least fingers of each side, the larger of the DC least and the edge least, and the
        top of the search's room above it; None when the N is dropped."""
        dc = self.dc_fingers(segments)
        if dc is None:
            return None
        most = {side: self.widest(side, segments) for side in "pn"}
        self.widths[segments] = {"dc_least": dict(dc), "widest": most}
        for side in "pn":
            if dc[side] > most[side]:
                self.dropped[segments] = (f"the DC rows need {dc[side]} {side}fet fingers a segment, past the "
                                          f"widest accepted {most[side]}")
                return None
        model_least, nowhere = self.edge_model_least(segments, dc)
        self.widths[segments]["edge_model_least"] = dict(model_least)
        least = self.edge_least(segments, model_least, nowhere)
        if least is None:
            return None
        top = {side: min(most[side], least[side] + self.room(least[side], dc[side])) for side in "pn"}
        self.dc_cover(segments, least, top)
        self.widths[segments].update({"least": dict(least), "top": top})
        return least, top
