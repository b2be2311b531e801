# ==========================================================================
# bound.py  run bound of the search, a segment count
# ==========================================================================

from .settings import BENCHES, EDGE_RUNS, GENERATIONS, MAX_RUNS, POPSIZE, SEGMENTS

# edge runs and the DC batch that covers the room, a segment count
LEAST_RUNS = EDGE_RUNS + 1


def generations(variables, corners):
    """maxiter of a segment count's search: GENERATIONS, fewer where a Cf variable would
    take the count past its share of the kit's runs, and at least one."""
    share = (MAX_RUNS - corners * len(BENCHES)) // len(SEGMENTS) - LEAST_RUNS
    return max(1, min(GENERATIONS, share // (POPSIZE * variables) - 1))


def stated_bound(variables, corners):
    """(maxiter + 1) x popsize x variables for each segment count and the runs of its
    least widths, plus one finalist group's runs at every corner; variables maps N to
    its search's variable count."""
    maxiter = {segments: generations(count, corners) for segments, count in variables.items()}
    per_count = {segments: (maxiter[segments] + 1) * POPSIZE * count + LEAST_RUNS
                 for segments, count in variables.items()}
    finalists = corners * len(BENCHES)
    return {"formula": "(maxiter + 1) x popsize x variables a segment count, plus its edge runs and DC batch "
                       "of the least widths, plus the finalists' runs at every corner",
            "popsize": POPSIZE,
            "least_runs": LEAST_RUNS,
            "maxiter": {str(segments): value for segments, value in maxiter.items()},
            "variables": {str(segments): count for segments, count in variables.items()},
            "per_segment_count": {str(segments): runs for segments, runs in per_count.items()},
            "finalist_runs": finalists, "total": sum(per_count.values()) + finalists, "max_runs": MAX_RUNS}
