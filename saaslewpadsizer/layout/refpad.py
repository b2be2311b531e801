# ==========================================================================
# refpad.py  placement of the unsegmented reference driver
# ==========================================================================
#
# Slewpad's floorplan with one output slice and no ladders. Slice 0 holds the
# input stage, the break-before-make gates, both tapered chains and the
# feedback inverters; the output slice holds the pfet split over rows A and
# B and the nfet, drawn flush right in row N so that the longer nfet row of
# slice 0 runs on under the pfet.

from ..kits import kit
from ..netlist import FEEDBACK, refpad_chains
from .slewpad import ISLAND_GAP, Canvas, Floor, Parts, draw, sizes, width_of


def _length(devices, names):
    return sum(width_of(devices[name]) for name in names) + ISLAND_GAP * max(0, len(names) - 1)


def _devices(sizing):
    found = sizes(sizing, ("in1", "in2", "nand", "nor"))
    chains = refpad_chains(sizing, kit(sizing["kit"]).least_width_um)
    parts = Parts(found, {})
    parts.logic(found["pre"], "nfeed", "pfeed")

    # tapered chains and feedback, as netlist.py writes them
    gates, stages = {}, {}
    for side, node in (("p", "x"), ("n", "y")):
        stages[side] = []
        for index, size in enumerate(chains[side], start=1):
            out = f"{side}gate" if index == len(chains[side]) else f"{side}chain{index}"
            parts.inverter(f"{side}chain{index}", node, out, size)
            stages[side].append(f"{side}chain{index}")
            node = out
        gates[side] = node
    parts.inverter("pfeed", gates["p"], "pfeed", FEEDBACK)
    parts.inverter("nfeed", gates["n"], "nfeed", FEEDBACK)

    # output pair; the pfet is split over rows A and B
    segments = found["segments"]
    pcount = found["pcount"] * segments
    upper = (pcount + 1) // 2
    parts.add("mpa", "p", "A", "PAD", gates["p"], "VDD", found["pfinger"] / 1000, upper)
    if pcount > upper:
        parts.add("mpb", "p", "B", "PAD", gates["p"], "VDD", found["pfinger"] / 1000, pcount - upper)
    parts.add("mn", "n", "N", "PAD", gates["n"], "VSS", found["nfinger"] / 1000, found["ncount"] * segments)
    return parts.devices, stages


def _rows(devices, stages):
    """Slice 0 rows: the pfets cut into A and B where the longer row is least."""
    nand_side = ["in1p", "in2p", "nandpa", "nandpb"] + [name + "p" for name in stages["p"]] + ["pfeedp"]
    nor_side = ["norpa", "norpb"] + [name + "p" for name in stages["n"]] + ["nfeedp"]

    # row B reads the sequence backwards, so both rows start with the input side
    sequence = nand_side + nor_side[::-1]
    cut = min(range(len(sequence) + 1),
              key=lambda index: max(_length(devices, sequence[:index]), _length(devices, sequence[index:])))
    rows = {"A": sequence[:cut], "B": sequence[cut:][::-1]}

    # each nfet goes where its pfet is, so that their nets stay short
    middle = {}
    for names in rows.values():
        x = 0
        for name in names:
            middle[name] = x + width_of(devices[name]) / 2
            x += width_of(devices[name]) + ISLAND_GAP
    partner = {"nandna": "nandpa", "nandnb": "nandpb", "norna": "norpa", "nornb": "norpb"}
    nfets = [name for name, device in devices.items() if device.kind == "n" and name != "mn"]
    rows["N"] = sorted(nfets, key=lambda name: middle[partner.get(name, name[:-1] + "p")])
    for row, names in rows.items():
        for name in names:
            devices[name].row = row
    return rows


def design(sizing):
    devices, stages = _devices(sizing)
    rows = _rows(devices, stages)

    # every net of slice 0 but PAD may take a trunk, in the order that the devices meet them
    nets = []
    for device in devices.values():
        for net in (device.gate, device.drain, device.source):
            if net not in nets and net != "PAD":
                nets.append(net)

    floor = Floor(
        rows=rows,
        trunks=nets,
        external=("IN", "VDD", "VSS"),
        slices=[{"main": [name for name in ("mpa", "mpb", "mn") if name in devices], "right": ["mn"]}])
    canvas = Canvas("refpad")
    draw(canvas, devices, floor)
    return canvas.design
