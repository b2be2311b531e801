# ==========================================================================
# screen.py  model screen without a run a candidate
# ==========================================================================

from .. import model, netlist
from ..ngspice import RunError
from .rows import OptimiseError
from .settings import REFERENCE_UM


class ModelScreen:
    """model.predict at one corner. Its device runs are made once at REFERENCE_UM and
    scaled to each width by eq. 2 (within 0.6 % from 20 to 300 um), and its ladder
    resistors come from one run over the whole length grid, so a candidate costs no run."""

    def __init__(self, spec, corner, tools, template, grid, fit):
        self.spec = spec
        self.corner = spec.corner(corner)
        self.fit = fit
        self.length = float(netlist.lookup(template, "length_um"))
        self.width = float(netlist.lookup(template, "p_ladder", "width_um"))
        self.known = {}

        chain = model.chain_deck(spec, self.corner, self.length)
        chain_figures = tuple(f"{edge}{fanout}_s" for edge in ("rise", "fall") for fanout in model.FANOUTS)
        ladder = model.resistor_deck(spec, self.corner, grid, self.width)
        jobs = [("chain", chain, chain_figures), ("ladder", ladder, [f"rg{index}_ohm" for index in range(len(grid))])]
        found = dict(tools.run(jobs))
        for key, result in found.items():
            if isinstance(result, Exception):
                raise OptimiseError(f"model screen, {key} run at {self.corner.name}: {result}")

        # through the model's cache, so the DC start reads the same runs
        try:
            self.reference = {kind: model.device(spec, self.corner, kind, REFERENCE_UM, self.length, tools)
                              for kind in ("p", "n")}
        except (model.ModelError, RunError) as error:
            raise OptimiseError(f"model screen, device runs at {self.corner.name}: {error}") from None
        self.known[chain] = found["chain"]
        self.ladder = {round(length, 2): found["ladder"][f"rg{index}_ohm"] for index, length in enumerate(grid)}

    # the model's runner, answering only the decks prepared for the sizing
    def run(self, jobs):
        found = []
        for key, deck, figures in jobs:
            if deck not in self.known:
                raise model.ModelError(f"model screen has no run for the {key} deck")
            found.append((key, self.known[deck]))
        return found

    def _scaled(self, kind, width_um):
        share = width_um / REFERENCE_UM
        return {name: value / share if name == "rp_ohm" else value if name == "cg_f_per_um" else value * share
                for name, value in self.reference[kind].items()}

    def predict(self, sizing):
        segments = int(sizing["segments"])
        for kind, side in (("p", "pfet_segment"), ("n", "nfet_segment")):
            width = float(sizing[side]["finger_um"]) * float(sizing[side]["fingers"]) * segments
            deck = model.device_deck(self.spec, self.corner, kind, width, self.length)
            self.known.setdefault(deck, self._scaled(kind, width))
        lengths = [float(sizing["p_ladder"]["resistor_um"]), float(sizing["n_ladder"]["resistor_um"])]
        if any(round(length, 2) not in self.ladder for length in lengths):
            raise model.ModelError(f"ladder lengths {lengths} are not on the screen's grid")
        deck = model.resistor_deck(self.spec, self.corner, lengths, self.width)
        self.known.setdefault(deck, {"rg0_ohm": self.ladder[round(lengths[0], 2)],
                                     "rg1_ohm": self.ladder[round(lengths[1], 2)]})
        return model.predict(sizing, self.spec, self.corner, self, self.fit)
