# ==========================================================================
# tools.py  every ngspice run through one counted runner
# ==========================================================================

from pathlib import Path

from .. import droop, faultpredict, model, netlist, paramnet
from .rows import OptimiseError
from .screen import ModelScreen
from .settings import BENCHES, SCREEN_CORNER, WORKERS


class Tools:
    """Benches, model runs and area for the search, every ngspice process through one Runner."""

    def __init__(self, spec, root, max_runs, workers=WORKERS, log=print):
        self.spec = spec
        self.root = Path(root)
        self.runner = paramnet.Runner(self.root / "runs", workers, max_runs, spec.kit, log)
        self.fit = model.load_fit()
        self.screen_model = None

    @property
    def runs(self):
        return self.runner.runs

    @property
    def failed(self):
        return self.runner.failed

    @property
    def failed_candidates(self):
        return self.runner.failed_candidates

    @property
    def max_runs(self):
        return self.runner.max_runs

    # model and fault runs, (key, deck, figures) in and (key, figures or error) out
    def run(self, jobs):
        return self.runner.run_decks(jobs)

    def plan(self, requests, units_most):
        """Jobs of each request (bench, corner, sizings, plain, note), as paramnet or single decks."""
        planned = []
        for bench, corner, sizings, plain, note in requests:
            if plain:
                jobs = [paramnet.Job([index], paramnet.plain_deck(self.spec, corner, bench, sizing), BENCHES[bench])
                        for index, sizing in enumerate(sizings)]
            else:
                jobs = paramnet.bench_jobs(self.spec, corner, bench, sizings, units_most, note)
            planned.append(jobs)
        return planned

    def count(self, requests, units_most):
        return sum(len(jobs) for jobs in self.plan(requests, units_most))

    def batch(self, requests, units_most):
        """Results of each request, one list a request with one entry a sizing; all
        requests run at once on the workers."""
        planned = self.plan(requests, units_most)
        jobs, notes = [], []
        for (bench, corner, sizings, plain, note), group in zip(requests, planned):
            for job in group:
                count = job.count or 1
                notes.append(f"{bench} at {corner}, {note}: {count} candidate{'s' if count > 1 else ''}")
                jobs.append(job)
        results = self.runner.run(jobs, notes)

        found = [[None] * len(request[2]) for request in requests]
        place = 0
        for number, group in enumerate(planned):
            for job in group:
                _, result = results[place]
                place += 1
                if job.count is None:
                    result = [result]
                for index, value in zip(job.key, result):
                    found[number][index] = value
        return found

    def on_resistance(self, corner, kind, width_um, length_um):
        return model.on_resistance(self.spec, corner, kind, width_um, length_um, self)

    def prepare_screen(self, template, grid):
        self.screen_model = ModelScreen(self.spec, SCREEN_CORNER, self, template, grid, self.fit)

    def screen(self, sizing):
        return self.screen_model.predict(sizing)

    def area(self, sizing):
        from ..layout import area_um2
        return area_um2(sizing, "clkout")

    def currents(self, sizing, corners):
        """slewpad's port currents on the package at each corner, one capture run a corner."""
        folder = self.root / "tile"
        folder.mkdir(parents=True, exist_ok=True)
        path = folder / "slewpad.spice"
        path.write_text("\n".join(netlist.cell_lines(sizing, "slewpad")))
        jobs = []
        for corner in corners:
            written = (folder / f"currents_{corner}.txt").resolve()
            if written.exists():
                written.unlink()
            jobs.append((corner, faultpredict.capture_deck(self.spec, corner, [path], written), ("droop_pct",)))
        found = {}
        for corner, result in self.run(jobs):
            if isinstance(result, Exception):
                raise OptimiseError(f"current capture at {corner}: {result}")
            found[corner] = droop.read_currents(folder / f"currents_{corner}.txt", result["droop_pct"])
        return found

    def estimates(self, currents, capacitances):
        """Estimated droop_pct of each corner's currents with each of its capacitances,
        one batch run a corner; a failed estimate is its RunError."""
        jobs = [paramnet.Job(corner, droop.estimate_batch_deck(self.spec, corner, currents[corner], values),
                             ("droop_pct",), len(values)) for corner, values in capacitances.items()]
        return {corner: [found.get("droop_pct") if isinstance(found, dict) else found for found in result]
                for corner, result in self.runner.run(jobs)}

    def unit_pf(self, sizing, corner):
        """Capacitance of the sizing's decap tile at the corner, pF."""
        folder = self.root / "cells"
        folder.mkdir(parents=True, exist_ok=True)
        path = folder / "decaptile.spice"
        path.write_text("\n".join(netlist.cell_lines(sizing, "decaptile")))
        from ..droop import unit_deck
        ((_, found),) = self.run([("unit", unit_deck(self.spec, corner, [path], "decaptile"), ("unit_pf",))])
        if isinstance(found, Exception):
            raise OptimiseError(f"decaptile capacitance at {corner}: {found}")
        return found["unit_pf"]
