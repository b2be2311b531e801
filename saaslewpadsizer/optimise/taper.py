# ==========================================================================
# taper.py  predriver stages scaled to the output gates
# ==========================================================================

from ..kits import bounds
from .rows import OptimiseInputError

# Stages of the hand sizing, which the SKY130 block keeps; each is a floor. The
# SG13G2 block starts from the same form.
PREDRIVER_FORM = {
    "sky130": {"pen": {"p_um": 8.0, "n_um": 4.0}, "pdrv": {"p_um": 20.0, "n_um": 10.0},
               "yb": {"p_um": 8.0, "n_um": 4.0}, "ndrv": {"p_um": 12.0, "n_um": 6.0},
               "pull_up_um": 2.0, "pull_down_um": 1.0},
    "sg13g2": {"pen": {"p_um": 8.0, "n_um": 4.0}, "pdrv": {"p_um": 20.0, "n_um": 10.0},
               "yb": {"p_um": 8.0, "n_um": 4.0}, "ndrv": {"p_um": 12.0, "n_um": 6.0},
               "pull_up_um": 2.0, "pull_down_um": 1.0},
}

# Gate width driven over gate width of the stage. The last stage and the pull devices
# keep the fan-outs of the form at Wp = 270 um (pdrv 30 um, pull-up 2 um on a 135 um
# segment); the stage before them keeps refpad's stage ratio.
FANOUT_LAST   = 9.0
FANOUT_BEFORE = 4.0
FANOUT_PULL   = 68.0


def stage_most_um(kit_name):
    """Widest stage device that the sizing check accepts."""
    return min(bounds(kit_name, f"predriver.{stage}.{side}_um")[1]
               for stage in ("pen", "pdrv", "yb", "ndrv") for side in "pn")


def _scaled_stage(form, load_um, fanout, most_um):
    """A stage of the form, widened so that its gate width is at least load / fan-out;
    neither device passes most_um."""
    total = form["p_um"] + form["n_um"]
    scale = max(1.0, load_um / fanout / total)
    scale = min(scale, max(1.0, most_um / max(form["p_um"], form["n_um"])))
    return {side: round(form[side] * scale, 2) for side in ("p_um", "n_um")}


def tapered(sizing):
    """The sizing with pen, pdrv, yb, ndrv and the pull devices scaled to the output
    gates that they drive, each at least its form's width."""
    form = PREDRIVER_FORM.get(sizing.get("kit"))
    if form is None:
        raise OptimiseInputError(f"no predriver form for kit {sizing.get('kit')!r}")
    segments = int(sizing["segments"])
    width = {side: float(sizing[f"{kind}_segment"]["finger_um"]) * int(sizing[f"{kind}_segment"]["fingers"])
             for side, kind in (("p", "pfet"), ("n", "nfet"))}
    most = stage_most_um(sizing["kit"])

    # pull devices, each on one segment's gate
    pull = {"p": max(form["pull_up_um"], round(min(width["p"] / FANOUT_PULL, most), 2)),
            "n": max(form["pull_down_um"], round(min(width["n"] / FANOUT_PULL, most), 2))}

    # last stages on the ladders, then the stages that drive them and the pulls
    stages = dict(sizing["predriver"])
    for side, last, before in (("p", "pdrv", "pen"), ("n", "ndrv", "yb")):
        stages[last] = _scaled_stage(form[last], width[side] * segments, FANOUT_LAST, most)
        load = stages[last]["p_um"] + stages[last]["n_um"] + segments * pull[side]
        stages[before] = _scaled_stage(form[before], load, FANOUT_BEFORE, most)
    return dict(sizing, predriver=stages, pull_up_um=pull["p"], pull_down_um=pull["n"])
