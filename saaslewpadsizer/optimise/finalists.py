# ==========================================================================
# finalists.py  each N's best and the finalists at every corner
# ==========================================================================

import math

from .candidate import choose, tie_key
from .rows import OptimiseError, OutOfRuns
from .settings import (BENCHES, DC_CORNER, DIDT_CORNER, FAULT_RUNS, FINALISTS, SEGMENTS, TIE_MOST, TIE_SHARE,
                       TILE_RUNS)


class FinalistChoice:
    """Steps of the search from the feasible candidates to the chosen point."""

    def ties(self, candidates):
        if not candidates:
            return []
        least = min(candidate.area_um2 for candidate in candidates)
        return [candidate for candidate in candidates if candidate.area_um2 <= least * (1 + TIE_SHARE)]

    def best_of_each_n(self):
        """Peak dI/dt at ff of each N's ties, in one batch, and each N's best by tie_key."""
        requests = []
        for segments in SEGMENTS:
            tied = sorted(self.ties(self.feasible(segments)), key=lambda candidate: (
                candidate.p_cf_ff + candidate.n_cf_ff > 0, candidate.peak_didt(self.binding_didt()),
                candidate.area_um2))[:TIE_MOST]
            if tied:
                requests.append(("didt", DIDT_CORNER, tied, f"N {segments}, ties"))
        self.simulate(requests, keep=self.reserve() - len(SEGMENTS))
        for segments in SEGMENTS:
            tied = [candidate for candidate in self.ties(self.feasible(segments))
                    if math.isfinite(candidate.peak_didt())]
            if tied:
                self.best[segments] = min(tied, key=tie_key)
            elif self.feasible(segments):
                self.best[segments] = min(self.feasible(segments), key=lambda candidate: candidate.area_um2)

    def finalist_choice(self, everything):
        """Finalist groups of one N each, run at every corner until one holds a point that
        meets every row; the ties come first by tie_key, then the rest by area. Returns
        that point."""
        ordered = sorted(self.ties(everything), key=tie_key)
        ordered += sorted((candidate for candidate in everything if candidate not in ordered),
                          key=lambda candidate: candidate.area_um2)
        chosen = None
        final = len(self.corners) * len(BENCHES)
        while ordered and chosen is None:
            segments = ordered[0].segments
            group = [candidate for candidate in ordered if candidate.segments == segments][:FINALISTS]
            ordered = [candidate for candidate in ordered if candidate not in group]
            requests = [(bench, corner, group, f"N {segments}, finalists")
                        for corner in self.corners for bench in BENCHES
                        if (bench, corner) == ("dc", DC_CORNER)
                        or not all(isinstance(candidate.runs.get((corner, bench)), dict) for candidate in group)]
            try:
                self.simulate(requests, keep=final + FAULT_RUNS + TILE_RUNS + self.bank_runs())
            except OutOfRuns as error:
                self.log(f"finalists stopped, {error}")
                break
            self.finalists += group
            chosen = choose(self.finalists, self.rows, self.corners)
        if chosen is None:
            raise OptimiseError("no finalist meets every row at every corner: " + self._summary(self.finalists))
        return chosen
