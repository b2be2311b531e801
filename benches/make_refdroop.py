# ==========================================================================
# make_refdroop.py  writes the equal-droop decks and their decap bank
# ==========================================================================
#
# The clkdroop deck measures clkout's droop on single edges from settled
# rails. The refdroop deck finds the least count of joined bank units for
# which refpad droops no more than that, on the same edges. The bank's size
# is the refdroop_bank record of the kit's sizing, so each kit has its own
# pair: benches/refdroop.sp and clkdroop.sp for SKY130, and
# refdroop_sg13g2.sp and clkdroop_sg13g2.sp for SG13G2.

import argparse
import json
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent))

from saaslewpadsizer import kitfiles  # noqa: E402

GENERATOR = "benches/make_refdroop.py"

# --------------------------------------------------------------------------
# Shared single-edge stimulus
# --------------------------------------------------------------------------

EDGE = """
* one edge a transient from rails settled at the operating point, rising
* for rising=1 and falling for rising=0
* The worst droop of either cell comes about 5 ns after its input edge, and
* the ring that follows decays in about 40 ns, so 30 ns after the edge hold it.
.param rising=1
.param tedge={{tin/0.8}} tdelay=5n tstop=35n
.csparam supply={{vdd}} tstop={{tstop}}

vboard_{tag} bvdd_{tag} 0 {{vdd}}
xpkg_{tag} bvdd_{tag} vdd_{tag} vss_{tag} pad_{tag} board_{tag} package
cload_{tag} board_{tag} 0 {{cload}}
vin_{tag} in_{tag} vss_{tag} pulse({{vdd*(1-rising)}} {{vdd*rising}} {{tdelay}} {{tedge}} {{tedge}} 1 2)
x{tag} in_{tag} pad_{tag} vdd_{tag} vss_{tag} {cell}
"""

# The 100 ps largest step reads the droop up to 0.7 % low against 10 ps, on
# both cells alike. With the default reltol, refpad's falling edge of an
# N = 2 sizing at ff ended on 'Timestep too small' just before tstop.
STEP = """
.option abstol=1e-10 reltol=1e-4
.save v(vdd_{tag}) v(vss_{tag})
.tran 20p {{tstop}} 0 100p
"""

# --------------------------------------------------------------------------
# clkout's droop
# --------------------------------------------------------------------------

CLK_HEAD = """\
* {name}  clkout's droop on settled single edges
* ==========================================================================
* {name}  clkout's droop on a rising and a falling edge
* ==========================================================================
{generated}
.include package.spice
"""

CLK_CONTROL = """
.control
set num_threads=1
let edge = 0
let rise_droop = -1
let fall_droop = -1
let reached = 0
while edge lt 2
  destroy all
  let level = 1 - edge
  alterparam rising = $&level
  reset
  run
  let reached = time[length(time) - 1]
  if reached lt 0.999*tstop
    echo clkdroop: edge $&edge stopped before the end of the transient so no droop is given
    let edge = 3
  else
    let droop = supply - vecmin(v(vdd_clk) - v(vss_clk))
    if edge eq 0
      let rise_droop = droop
    else
      let fall_droop = droop
    end
    let edge = edge + 1
  end
end
if edge eq 2
  let clkout_rise_mv = 1000*rise_droop
  let clkout_fall_mv = 1000*fall_droop
  let clkout_droop_mv = clkout_rise_mv*(clkout_rise_mv ge clkout_fall_mv) + clkout_fall_mv*(clkout_fall_mv gt clkout_rise_mv)
  print clkout_rise_mv clkout_fall_mv clkout_droop_mv
end
.endc

.end
"""

# --------------------------------------------------------------------------
# refpad's search
# --------------------------------------------------------------------------

REF_HEAD = """\
* {name}  decap units that refpad needs for clkout's droop
* ==========================================================================
* {name}  least bank of decap units for refpad's equal droop
* ==========================================================================
{generated}
.include package.spice

* bank size and where it comes from: {source}.
* The groups below hold bank_units - 1 units, so M = bank_units - 1 is the whole bank.
* The deck's runner gives clkout_droop_mv, the droop to match, from clkdroop.sp, and
* recorded, the count M of the recorded pair (M - 1, M), or 0 where there is none.
.param bank_units={units}
.param M=0
.csparam bank={{bank_units}} target={{clkout_droop_mv}} recorded={{recorded}}

* 1 A between refpad's die rails, in the ac run only
iprobe_ref vdd_ref vss_ref dc 0 ac 1
"""

GROUP = """
* group {group}, {count} unit{plural}, joined when bit {group} of M is set
rbank{group} vdd_ref bank{group} {{(floor(M/{count}) % 2) ? 1m : 1T}}
"""

REF_CONTROL = """
.control
set num_threads=1

* bank bits, and the bound of two counts for the bracket, one a bank bit
* and two for a recorded pair
let bits = 0
let size = 1
while size lt bank
  let size = 2*size
  let bits = bits + 1
end
let limit = bits + 2
let top = bank - 1
let low = -1
let high = -1
let low_droop = 0
let high_droop = 0
let runs = 0
let searched = 0
let transients = 0
let next = 0
let pair = 0
let from_record = 0
let edge = 0
let level = 1
let rise_droop = 0
let fall_droop = 0
let droop = 0
let holds = 0
let reached = 0
let first = 0
if size ne bank or bank lt 2
  echo refdroop: bank_units $&bank is not a power of two from 2 so no count is given
  let next = -1
end
if target le 0
  echo refdroop: clkout_droop_mv $&target is not above zero so no count is given
  let next = -1
end
if next ge 0 and recorded ge 1 and recorded le top
  let pair = 1
  let limit = limit + 2
  let first = recorded - 1
  let next = first
end
if next ge 0 and recorded ne 0 and pair eq 0
  echo refdroop: the recorded count $&recorded is outside the bank of $&top units so the full search runs
end

* the recorded pair M - 1 and M first where there is one, else M = 0, then
* the whole bank, then one bisection step a bank bit; each count is
* simulated on a rising and a falling edge
while next ge 0 and runs lt limit
  let runs = runs + 1
  let edge = 0
  while edge lt 2
    destroy all
    let level = 1 - edge
    alterparam M = $&next
    alterparam rising = $&level
    reset
    run
    let transients = transients + 1
    let reached = time[length(time) - 1]
    if reached lt 0.999*tstop
      echo refdroop: run $&runs M $&next edge $&edge stopped before the end of the transient so no count is given
      let next = -1
      let low = -1
      let high = -1
      let edge = 3
    else
      if edge eq 0
        let rise_droop = supply - vecmin(v(vdd_ref) - v(vss_ref))
      else
        let fall_droop = supply - vecmin(v(vdd_ref) - v(vss_ref))
      end
      let edge = edge + 1
    end
  end

  * worst edge against clkout's worst edge
  if next ge 0
    let droop = rise_droop*(rise_droop ge fall_droop) + fall_droop*(fall_droop gt rise_droop)
    let rise_mv = 1000*rise_droop
    let fall_mv = 1000*fall_droop
    let holds = 1000*droop le target
    if holds
      echo refdroop: run $&runs M $&next refpad droops $&rise_mv mV rising $&fall_mv mV falling and holds
    else
      echo refdroop: run $&runs M $&next refpad droops $&rise_mv mV rising $&fall_mv mV falling and fails
    end
  end

  * recorded pair: M - 1 must fail and M hold, else the full search
  if next ge 0 and pair eq 1
    if next eq first and not holds
      let low = next
      let low_droop = droop
      let next = recorded
    else
      if next eq recorded and holds
        let high = next
        let high_droop = droop
        let from_record = 1
        let next = -1
      else
        echo refdroop: the recorded pair M $&first and $&recorded does not straddle clkout's droop so the record is stale and the full search runs
        let pair = 2
        let low = -1
        let high = -1
        let next = 0
      end
    end
  else
    if next ge 0
      let searched = searched + 1
      if searched eq 1 and holds
        echo refdroop: refpad with no bank unit droops no more than clkout so no count is given
        let next = -1
      end
      if searched eq 2 and not holds
        echo refdroop: refpad with the whole bank of $&top units droops more than clkout so no count is given
        let next = -1
        let high = -1
      end
    end

    * bracket, then bisection
    if next ge 0
      if holds
        let high = next
        let high_droop = droop
      else
        let low = next
        let low_droop = droop
      end
      if searched eq 1
        let next = top
      else
        let next = floor((low + high)/2)
      end
      if searched ge 2 and high - low le 1
        let next = -1
      end
    end
  end
end

* figures, only for a simulated pair of M - 1 failing and M holding
let bank_units = bank
let refdroop_runs = runs
let refdroop_transients = transients
let refdroop_recorded = from_record
print bank_units refdroop_runs refdroop_transients refdroop_recorded
if low ge 0 and high - low eq 1 and 1000*low_droop gt target and 1000*high_droop le target
  let ref_decap_units = high
  let refpad_droop_mv = 1000*high_droop
  let refpad_below_mv = 1000*low_droop
  print ref_decap_units refpad_droop_mv refpad_below_mv

  * supply impedance of refpad with its units, 1 MHz to 3 GHz
  destroy all
  alterparam M = $&high
  reset
  ac dec 200 1meg 3g
  let impedance = mag(v(vdd_ref) - v(vss_ref))
  let peak = vecmax(impedance)
  let ref_resonance_mhz = 1e-6*vecmax(real(frequency)*(impedance ge peak))
  print ref_resonance_mhz
else
  if low ge 0 and high gt low
    echo refdroop: the search ended after $&runs runs between M $&low and $&high so no count is given
  end
end
.endc

.end
"""


# ==========================================================================
# Decks
# ==========================================================================

def generated(kit, sizing=None):
    """The deck's line that names its generator, and the sizing where one was read."""
    origin = f" from {sizing}" if sizing else ""
    return f"* Generated by {GENERATOR} --kit {kit}{origin}, do not edit.\n"


def clk_deck(kit):
    name = kitfiles.deck_name(kit, "clkdroop") + ".sp"
    return (CLK_HEAD.format(name=name, generated=generated(kit)) + EDGE.format(tag="clk", cell="clkout")
            + STEP.format(tag="clk") + CLK_CONTROL)


def deck(kit, units, source, sizing):
    if not isinstance(units, int) or isinstance(units, bool) or units < 2 or units & (units - 1):
        raise ValueError(f"bank of {units!r} units: must be a power of two from 2")

    name = kitfiles.deck_name(kit, "refdroop") + ".sp"
    text = REF_HEAD.format(name=name, generated=generated(kit, sizing), units=units, source=source)
    text += EDGE.format(tag="ref", cell="refpad")
    count = 1
    group = 0
    while count < units:
        text += GROUP.format(group=group, count=count, plural="s" * (count > 1))
        text += "".join(f"xbank{group}_{index} bank{group} vss_ref decapunit\n" for index in range(1, count + 1))
        count *= 2
        group += 1
    return text + STEP.format(tag="ref") + REF_CONTROL


def bank_of(sizing):
    """Bank size and its source line from a sizing's refdroop_bank record."""
    record = sizing.get("refdroop_bank") if isinstance(sizing, dict) else None
    if not isinstance(record, dict):
        raise ValueError("the sizing has no refdroop_bank record")
    units, source = record.get("units"), record.get("source")
    if not isinstance(source, str) or not source.strip():
        raise ValueError("refdroop_bank has no source")
    return units, source.strip().rstrip(".")


def shown(path):
    """A sizing's path as the deck names it, from the project's root where it lies inside."""
    path = Path(path).resolve()
    try:
        return str(path.relative_to(kitfiles.ROOT))
    except ValueError:
        return str(path)


def read_sizing(path):
    try:
        return json.loads(Path(path).read_text())
    except OSError as error:
        raise ValueError(f"cannot read {path}: {error.strerror}") from None
    except (json.JSONDecodeError, UnicodeDecodeError):
        raise ValueError(f"{path} is not JSON") from None


def refdroop_of(path, kit=None):
    """The refdroop deck of a sizing file, for its own kit, which must be kit where one is given."""
    sizing = read_sizing(path)
    found = kitfiles.of_sizing(sizing)
    if kit is not None and found != kit:
        raise ValueError(f"{path} is a sizing of kit {found}, not {kit}")
    try:
        units, source = bank_of(sizing)
    except ValueError as error:
        raise ValueError(f"{shown(path)}: {error}") from None
    return found, deck(found, units, source, shown(path))


def committed(kit):
    """The kit's refdroop and clkdroop decks as its committed sizing gives them."""
    return refdroop_of(kitfiles.sizing(kit), kit)[1], clk_deck(kit)


# ==========================================================================
# Command line
# ==========================================================================

def main(argv=None):
    parser = argparse.ArgumentParser(description="write a kit's refdroop and clkdroop decks; the refdroop deck "
                                                 "from the bank record of the kit's sizing")
    parser.add_argument("--kit", choices=sorted(kitfiles.DECKS), help="kit of the decks, default the sizing's")
    parser.add_argument("--sizing", type=Path, help="sizing with the bank record, default designs/KIT/sizing.json")
    parser.add_argument("--only", choices=kitfiles.BENCHES,
                        help="one deck; clkdroop needs no sizing, so it can be written before the first")
    parser.add_argument("--out", type=Path, default=HERE, help="folder of the decks")
    arguments = parser.parse_args(argv)
    if arguments.kit is None and arguments.sizing is None:
        parser.error("give --kit, --sizing or both")

    texts = {}
    try:
        kit = arguments.kit
        if arguments.only != "clkdroop":
            path = arguments.sizing or kitfiles.sizing(kit)
            kit, texts["refdroop"] = refdroop_of(path, kit)
        elif kit is None:
            kit = kitfiles.of_sizing(read_sizing(arguments.sizing))
        if arguments.only != "refdroop":
            texts["clkdroop"] = clk_deck(kit)
    except ValueError as error:
        parser.exit(2, f"make_refdroop: {error}\n")

    for bench, text in texts.items():
        path = arguments.out / f"{kitfiles.deck_name(kit, bench)}.sp"
        path.write_text(text)
        print(f"wrote {path}")


if __name__ == "__main__":
    main()
