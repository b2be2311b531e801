# ==========================================================================
# cf.py  whether each ladder's Cf enters the search
# ==========================================================================

from .candidate import Candidate
from .rows import _finite


class CfDecision:
    """Steps of the search that decide and index each ladder's Cf."""

    def cf_decision(self, segments, fingers, ladders):
        """For each ladder, whether its Cf enters the search at N and why. It enters only
        where the screen still passes the longest drawn Rg, so that Rg alone cannot reach
        the longest stagger that the edge rows allow."""
        top = len(self.grid) - 1
        longest = Candidate(segments, fingers["p"], fingers["n"], self.grid[top], self.grid[top], 1)
        bound = Candidate(segments, fingers["p"], fingers["n"], self.grid[ladders["p"]], self.grid[ladders["n"]], 1)
        most, need = self.predict(longest) or {}, self.predict(bound) or {}
        found = {}
        for side in "pn":
            most_ns, need_ns = most.get(f"stagger_{side}_ns"), need.get(f"stagger_{side}_ns")
            stagger = (f"{most_ns:.2f} ns" if _finite(most_ns) else "no model figure")
            if ladders[side] >= top:
                found[side] = (len(self.cf_steps) > 1,
                               f"the longest drawn Rg of {self.grid[top]:g} um gives {stagger} of stagger at ss and "
                               "the edge rows allow more, so Cf enters the search"
                               + ("" if len(self.cf_steps) > 1 else ", but the kit draws no Cf"))
            elif _finite(most_ns) and _finite(need_ns) and need_ns > 0:
                found[side] = (False,
                               f"Rg of {self.grid[ladders[side]]:g} um reaches the longest stagger that the edge rows "
                               f"allow at ss ({need_ns:.2f} ns), and the longest drawn {self.grid[top]:g} um gives "
                               f"{most_ns:.2f} ns, {most_ns / need_ns:.1f} times that, so Cf stays zero")
            else:
                found[side] = (False, f"Rg of {self.grid[ladders[side]]:g} um reaches the longest stagger that the "
                                      f"edge rows allow at ss, short of the longest drawn {self.grid[top]:g} um, "
                                      "so Cf stays zero")
        return found

    def cf_columns(self, candidate):
        """The Cf indices of a candidate in the order of its N's scipy columns."""
        return [self.cf_steps.index(getattr(candidate, f"{side}_cf_ff")) for side in "pn"
                if self.cf.get(candidate.segments, {}).get(side, (False, ""))[0]]
