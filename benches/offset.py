#!/usr/bin/env python3
"""Offset trim search, one mismatch sample."""
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from mysplin import trim  # noqa: E402

CELLS = ("bias", "ota", "gainnet", "finedac", "comparator")

# Each run is one conversion on the real circuit, with its trim code static from
# the operating point on: track x = 0, open the tops, move the P array onto the
# VREFL bus, then strobe once a trial while the bus level is searched. The trial
# level is -2 (VREFL - VCM), minus the input x at which the comparator trips,
# and the flip point at x = 0 measures the offset. The bus is the converter's
# own DAC, so the driver, the array's charge injection and the comparator all
# count, and one held sample serves a whole search. Code 32 gives the raw
# offset, and a code 16 away gives the step. Each later run takes the code
# predicted from that step, until the best code's neighbour towards zero has run
# too. The trimmed residual is the best code's own run. The search runs at
# 1.8 V, and its best code then runs again near both ends of the input range
# and at both supply limits.
TIMING = dict(topen=0.3e-6, tfirst=0.5e-6, tperiod=0.5e-6)
TSTEP = "10n"
WINDOWS = 40         # trial windows a run can hold
GRID_STEP = 62.5e-12 # forced time points while the latch regenerates
GRID_SPAN = 10e-9
STEP_X = 0.95e-3     # nominal trim step at x, for the first prediction
FAR_CODES = 16
MIN_STEP = 0.2e-3
RAW_GAP = 4e-3       # first step away from the centre, raw run
CODE_GAP = 1e-3      # same, code runs
MAX_GAP = 256e-3
RESOLUTION = 0.25e-3
CODE_RUNS = 5        # code runs after the raw one
TRIM_VDD = 1.8       # supply of the trim search
END_X = 0.7          # inputs near both ends of the range, array tops near VCM + x/4
HELD_VDD = (1.62, 1.98)
LABELS = ("trial", "endlow", "endhigh", "heldlow", "heldhigh")
CHECK_GAP = 0.25e-3   # first step away from the prediction, checks


def trial():
    """ngspice lines: one strobe at level mid, x referred."""
    return """
    let bus = vcmv - mid/2
    alter vlevel dc = $&bus
    delete all
    if first > 0.5
      let first = 0
      let tnext = tfirst + tperiod
      stop when time > $&tnext
      tran {step} $&tstop
    else
      let tnext = tnext + tperiod
      stop when time > $&tnext
      resume
    end
    let o = v(out)[length(v(out)) - 1]
    echo "$label $&c $&mid $&o"
""".replace("{step}", TSTEP)


def search(gap, resolution):
    """ngspice lines: flip point r near center, found by doubling steps away from it, then by bisection."""
    return f"""
let first = 1
let mid = center
{trial()}
let dir = 1
let lo = mid
if o > thr
  let dir = -1
  let hi = mid
end
let gap = {gap}
let bracket = 0
while bracket < 0.5
  if gap > {MAX_GAP}
    echo "flip outside the search range at code $&c"
    quit 1
  end
  let mid = center + dir*gap
{trial()}
  if o > thr
    let hi = mid
    if dir > 0
      let bracket = 1
    end
  else
    let lo = mid
    if dir < 0
      let bracket = 1
    end
  end
  let gap = 2*gap
end
while hi - lo > {resolution * 1.001}
  let mid = (lo + hi)/2
{trial()}
  if o > thr
    let hi = mid
  else
    let lo = mid
  end
end
let r = (lo + hi)/2
"""


def set_code():
    bits = "\n".join(
        f"let b{k} = floor(c/{2 ** k}) - 2*floor(c/{2 ** (k + 1)})\nlet l{k} = b{k}*vddv\nalter vt{k} dc = $&l{k}"
        for k in range(6))
    return f"""
delete all
reset
{bits}
echo "run code $&c"
"""


def far_code():
    """ngspice lines: a code FAR_CODES away from 32 towards the correction, whose flip sets the step."""
    return f"""
* step over many codes, so that neither the search resolution nor one carry sets it
let c = 32 - {FAR_CODES}
if r > 0
  let c = 32 + {FAR_CODES}
end
{set_code()}
let center = flips[32] - step*(c - 32)
{search(CODE_GAP, RESOLUTION)}
let tested[c] = 1
let flips[c] = r
let step = (flips[32] - r)/(c - 32)
if step < {MIN_STEP}
  let step = {STEP_X}
end
if abs(r) < abs(flips[32])
  let bestc = c
end
"""


def drive():
    """ngspice lines: the driver's differential output while the arrays sample it, labelled like the trials."""
    return f"""
let drivep = 99
let driven = 0
meas tran drivep find v(vop) at={TIMING['topen'] + 15e-9:g}
meas tran driven find v(von) at={TIMING['topen'] + 15e-9:g}
let drive = drivep - driven
echo "drive $label $&drive"
"""


def check(label, x, vdd):
    """ngspice lines: the best code's flip point at input x and supply vdd, trials labelled label."""
    return f"""
set label = {label}
alterparam xin = {x}
alterparam vdd = {vdd}
let vddv = {vdd}
let thr = vddv/2
let c = bestc
{set_code()}
let center = flips[bestc] - ({x})
{search(CHECK_GAP, RESOLUTION)}
{drive()}
"""


def checks():
    lines = [check("endlow", -END_X, TRIM_VDD), check("endhigh", END_X, TRIM_VDD)]
    lines += [check(label, 0, vdd) for label, vdd in zip(("heldlow", "heldhigh"), HELD_VDD)]
    return "".join(lines)


def control(vdd, vcm, tstop, raw_only=False):
    names = ("c r cnext step lo hi mid bus o first tnext dir gap bracket center "
             "runs bestc bestabs k neighbour drive drivep driven").split() + [f"b{k}" for k in range(6)] + [f"l{k}" for k in range(6)]
    zeros = "\n".join(f"let {name} = 0" for name in names)
    code_runs = 0 if raw_only else CODE_RUNS
    return f""".control
set num_threads=1
option reltol=1e-4
save v(out) v(vop) v(von)

* create every loop vector up front, so it stays in the const plot
{zeros}
let tested = vector(64)*0
let flips = vector(64)*0
set label = trial
alterparam vdd = {vdd}
let vddv = {vdd}
let vcmv = {vcm}
let thr = vddv/2
let tfirst = {TIMING['tfirst']}
let tperiod = {TIMING['tperiod']}
let tstop = {tstop}
let step = {STEP_X}

* raw offset at code 32
let c = 32
{set_code()}
let center = 0
{search(RAW_GAP, RESOLUTION)}
{drive()}
let tested[32] = 1
let flips[32] = r
let bestc = 32
{"" if raw_only else far_code()}
* codes predicted from that step, until the best code's neighbour towards zero has run
let cnext = max(min(bestc + floor(flips[bestc]/step + 0.5), 63), 0)
if cnext = 32
  let cnext = 33
  if r < 0
    let cnext = 31
  end
end
while runs < {code_runs}
  let c = cnext
{set_code()}
  let center = flips[bestc] - step*(c - bestc)
{search(CODE_GAP, RESOLUTION)}
  let runs = runs + 1
  let tested[c] = 1
  let flips[c] = r

  * best code so far and its neighbour towards zero
  let bestabs = 1
  let k = 0
  while k < 64
    if tested[k] > 0.5
      if abs(flips[k]) < bestabs
        let bestabs = abs(flips[k])
        let bestc = k
      end
    end
    let k = k + 1
  end
  let neighbour = bestc + 1
  if flips[bestc] < 0
    let neighbour = bestc - 1
  end
  if neighbour < 0
    break
  end
  if neighbour > 63
    break
  end
  if tested[neighbour] > 0.5
    break
  end
  let cnext = max(min(bestc + floor(flips[bestc]/step + 0.5), 63), 0)
  if tested[cnext] > 0.5
    let cnext = neighbour
  end
end
echo "search done"
{"" if raw_only else checks()}
echo "checks done"
quit 0
.endc
.end
"""


def grid_source():
    """Breakpoints every GRID_STEP for GRID_SPAN after each falling strobe edge.

    At the default step the latch can flip the wrong way within one time step
    after the edge, so its decision disagrees with its inputs. At 0.25 ns a flip
    point at x still moved by 4 mV when the step was halved; from 0.125 ns down
    it moves by less than the search resolution.
    """
    fall = TIMING["tfirst"] + 0.6 * TIMING["tperiod"] + 1e-9
    points = ["0 0"]
    for window in range(WINDOWS):
        start = fall + window * TIMING["tperiod"]
        count = round(GRID_SPAN / GRID_STEP)
        points += [f"{start + index * GRID_STEP:.6e} {index % 2}m" for index in range(count + 1)]
    return "vgrid grid 0 pwl(" + " ".join(points) + ")\nrgrid grid 0 1meg\n"


def netlist_cells(path):
    defined = set(re.findall(r"^\.subckt\s+(\S+)", path.read_text(), re.MULTILINE | re.IGNORECASE))
    return [cell for cell in CELLS if cell not in defined]


def write_deck(work, header, netlist, extra, vdd, vcm, raw_only=False):
    template = (ROOT / "benches" / "offset_cell.sp").read_text()
    tstop = TIMING["tfirst"] + WINDOWS * TIMING["tperiod"]
    params = " ".join(f"{name}={value:g}" for name, value in TIMING.items())
    deck = template.replace("{header}", str(header)).replace("{netlist}", str(netlist))
    deck = deck.replace("{root}", str(ROOT))
    deck = deck.replace(f".include {netlist}\n", f".include {netlist}\n{extra}.param {params}\n{grid_source()}")
    deck = re.sub(r"^\.end\s*$", "", deck, flags=re.MULTILINE) + control(vdd, vcm, tstop, raw_only)
    work.mkdir(parents=True, exist_ok=True)
    (work / "offset.sp").write_text(deck)


def run_deck(work, echo=True):
    """Runs offset.sp in work and returns its log, echoing runs and trials as they come."""
    log = []
    start = resource.getrusage(resource.RUSAGE_CHILDREN)
    with subprocess.Popen(["stdbuf", "-oL", "ngspice", "-b", "offset.sp"], cwd=work, stdout=subprocess.PIPE,
                          stderr=subprocess.STDOUT, text=True) as process:
        for line in process.stdout:
            log.append(line)
            if echo and (line.startswith(("run code", "search done", "checks done") + LABELS) or "outside" in line):
                print(f"offset: {line.strip()}", file=sys.stderr, flush=True)
    log = "".join(log)
    (work / "offset.log").write_text(log)
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    seconds = usage.ru_utime + usage.ru_stime - start.ru_utime - start.ru_stime
    if echo:
        print(f"offset: ngspice took {seconds:.1f} CPU seconds", file=sys.stderr)
    if process.returncode != 0:
        raise SystemExit(f"offset: ngspice exited with {process.returncode}, see {work / 'offset.log'}")
    if re.search(r"^\s*(Error|Fatal)", log, re.MULTILINE) or "checks done" not in log:
        raise SystemExit(f"offset: the search did not finish, see {work / 'offset.log'}")
    return log


def extra_cells(netlist):
    """Includes for the cells that the bench's cell list left out, from the schematic netlists"""
    extra = ""
    for cell in netlist_cells(netlist):
        source = ROOT / "build" / "xschem" / f"{cell}.spice"
        if not source.exists():
            raise SystemExit(f"offset: no netlist of {cell}")
        print(f"offset: {cell} is not in the signoff netlist, using {source}", file=sys.stderr)
        extra += f".include {source}\n"
    return extra


def main():
    env = os.environ
    work = Path(env["SIGNOFF_DIR"])
    vcm = float(env["SIGNOFF_VCM"])
    netlist = Path(env["SIGNOFF_NETLIST"])
    print(f"offset: {env.get('SIGNOFF_CORNER', '?')} seed {env.get('SIGNOFF_SEED', '?')}", file=sys.stderr)

    write_deck(work, env["SIGNOFF_HEADER"], netlist, extra_cells(netlist), TRIM_VDD, vcm)
    log = run_deck(work)

    # trim search
    groups = trim.parse_trials(log, TRIM_VDD / 2)
    if trim.ZERO_CODE not in groups:
        raise SystemExit("offset: no trials at code 32")
    residuals = {code: trim.flip_point(trials) for code, trials in groups.items()}
    best = trim.best_code(residuals)
    trim.check_bracketed(residuals, best)
    for code in sorted(residuals):
        print(f"offset: code {code:2d} flips at x = {residuals[code] * 1e3:+.3f} mV", file=sys.stderr)

    # best code held at the ends of the range and at the supply limits
    # the ends are referred to the driver's own output, so that its gain error does not count as offset
    ends = [trim.check_residual(log, label, trim.driven_x(log, label), TRIM_VDD / 2)
            for label in ("endlow", "endhigh")]
    held = [trim.check_residual(log, label, 0, vdd / 2) for label, vdd in zip(("heldlow", "heldhigh"), HELD_VDD)]
    print(f"offset: code {best} at x = {-END_X:+.2f} V and {END_X:+.2f} V leaves "
          f"{ends[0] * 1e3:+.3f} mV and {ends[1] * 1e3:+.3f} mV", file=sys.stderr)
    print(f"offset: code {best} at {HELD_VDD[0]} V and {HELD_VDD[1]} V leaves "
          f"{held[0] * 1e3:+.3f} mV and {held[1] * 1e3:+.3f} mV", file=sys.stderr)

    print(f"raw_mv = {residuals[trim.ZERO_CODE] * 1e3:.4f}")
    print(f"trimmed_mv = {residuals[best] * 1e3:.4f}")
    print(f"trim_code = {best}")
    print(f"trim_step_mv = {trim.trim_step(residuals) * 1e3:.4f}")
    for value in ends:
        print(f"ends_mv = {value * 1e3:.4f}")
    for value in held:
        print(f"held_mv = {value * 1e3:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (ValueError, KeyError) as error:
        raise SystemExit(f"offset: {error}")
