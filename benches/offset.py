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

# Each run is one conversion on the real circuit with the trim code static from
# the operating point on: track x = 0, open the tops, put the P array on the
# VREFL bus, then strobe once a trial while the bus level is bisected. The
# trial level is x = 2 (VREFL - VCM), the converter's own DAC, so the driver,
# the array's charge injection and the comparator count as in a conversion,
# and one sampled hold serves a whole bisection. Code 32 gives the raw offset.
# Later runs try the code predicted from the step measured so far, until the
# best code and its neighbour on the other side of zero have both been run.
# The residual of the chosen code is the flip point of its own run.
TIMING = dict(topen=0.3e-6, tfirst=0.5e-6, tperiod=0.5e-6)
TSTEP = "10n"
STEP_X = 1.6e-3      # nominal trim step at x, for the first prediction
MIN_STEP = 0.2e-3
RAW_GAP = 4e-3       # first step away from the centre, raw run
CODE_GAP = 1e-3      # same, code runs
MAX_GAP = 256e-3
RESOLUTION = 0.25e-3
CODE_RUNS = 5        # code runs after the raw one


def trial():
    """ngspice lines: one strobe at level mid, x referred."""
    return """
    let bus = vcmv - mid/2
    alter vlevel dc = $&bus
    delete all
    if first > 0.5
      let first = 0
      let tnext = tfirst + tperiod
      reset
      stop when time > $&tnext
      tran {step} $&tstop
    else
      let tnext = tnext + tperiod
      stop when time > $&tnext
      resume
    end
    let o = v(out)[length(v(out)) - 1]
    echo "trial $&c $&mid $&o"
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
{bits}
echo "run code $&c"
"""


def control(vdd, vcm, tstop):
    names = ("c r cnext step lo hi mid bus o first tnext dir gap bracket center "
             "rprev cprev runs moved done").split() + [f"b{k}" for k in range(6)] + [f"l{k}" for k in range(6)]
    zeros = "\n".join(f"let {name} = 0" for name in names)
    return f""".control
set num_threads=1
option reltol=1e-4
save v(out)

* create every loop vector up front, so it stays in the const plot
{zeros}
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
let rprev = r
let cprev = 32

* codes predicted from the step seen so far, until zero is bracketed by neighbours
let cnext = max(min(32 + floor(r/step + 0.5), 63), 0)
while runs < {CODE_RUNS}
  let c = cnext
{set_code()}
  let center = rprev - step*(c - cprev)
{search(CODE_GAP, RESOLUTION)}
  let runs = runs + 1

  * step measured between this code and the previous one
  if abs(c - cprev) > 0.5
    let step = (rprev - r)/(c - cprev)
  end
  if step < {MIN_STEP}
    let step = {STEP_X}
  end
  let moved = floor(r/step + 0.5)
  if abs(moved) < 0.5
    let moved = 1
    if r < 0
      let moved = -1
    end
  end
  let done = 0
  if abs(c - cprev) < 1.5
    if r*rprev <= 0
      let done = 1
    end
  end
  if done > 0.5
    break
  end
  let cnext = max(min(c + moved, 63), 0)
  if abs(cnext - c) < 0.5
    break
  end
  let rprev = r
  let cprev = c
end
echo "search done"
quit 0
.endc
.end
"""


def netlist_cells(path):
    defined = set(re.findall(r"^\.subckt\s+(\S+)", path.read_text(), re.MULTILINE | re.IGNORECASE))
    return [cell for cell in CELLS if cell not in defined]


def main():
    env = os.environ
    work = Path(env["SIGNOFF_DIR"])
    vdd = float(env["SIGNOFF_VDD"])
    vcm = float(env.get("SIGNOFF_VCM", 0.9))
    netlist = Path(env["SIGNOFF_NETLIST"])
    template = (ROOT / "benches" / "offset_cell.sp").read_text()
    print(f"offset: {env.get('SIGNOFF_CORNER', '?')} seed {env.get('SIGNOFF_SEED', '?')}", file=sys.stderr)

    # cells that the bench's cell list left out come from the schematic netlists
    extra = ""
    for cell in netlist_cells(netlist):
        source = ROOT / "build" / "xschem" / f"{cell}.spice"
        if not source.exists():
            raise SystemExit(f"offset: no netlist of {cell}")
        print(f"offset: {cell} is not in the signoff netlist, using {source}", file=sys.stderr)
        extra += f".include {source}\n"

    # write the deck
    tstop = TIMING["tfirst"] + 40 * TIMING["tperiod"]
    params = " ".join(f"{name}={value:g}" for name, value in TIMING.items())
    deck = template.replace("{header}", env["SIGNOFF_HEADER"]).replace("{netlist}", str(netlist))
    deck = deck.replace("{root}", str(ROOT))
    deck = deck.replace(f".include {netlist}\n", f".include {netlist}\n{extra}.param {params}\n")
    deck = re.sub(r"^\.end\s*$", "", deck, flags=re.MULTILINE) + control(vdd, vcm, tstop)
    work.mkdir(parents=True, exist_ok=True)
    (work / "offset.sp").write_text(deck)

    # run the search, echoing runs and trials as they come
    log = []
    with subprocess.Popen(["stdbuf", "-oL", "ngspice", "-b", "offset.sp"], cwd=work, stdout=subprocess.PIPE,
                          stderr=subprocess.STDOUT, text=True) as process:
        for line in process.stdout:
            log.append(line)
            if line.startswith(("run code", "trial", "search done")) or "outside" in line:
                print(f"offset: {line.strip()}", file=sys.stderr, flush=True)
    log = "".join(log)
    (work / "offset.log").write_text(log)
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"offset: ngspice took {usage.ru_utime + usage.ru_stime:.1f} CPU seconds", file=sys.stderr)
    if process.returncode != 0:
        raise SystemExit(f"offset: ngspice exited with {process.returncode}, see {work / 'offset.log'}")
    if re.search(r"^\s*(Error|Fatal)", log, re.MULTILINE) or "search done" not in log:
        raise SystemExit(f"offset: the search did not finish, see {work / 'offset.log'}")

    # evaluate
    groups = trim.parse_trials(log, vdd / 2)
    if trim.ZERO_CODE not in groups:
        raise SystemExit("offset: no trials at code 32")
    residuals = {code: trim.flip_point(trials) for code, trials in groups.items()}
    best = trim.best_code(residuals)
    trim.check_bracketed(residuals, best)
    for code in sorted(residuals):
        print(f"offset: code {code:2d} flips at x = {residuals[code] * 1e3:+.3f} mV", file=sys.stderr)
    print(f"raw_mv = {residuals[trim.ZERO_CODE] * 1e3:.4f}")
    print(f"trimmed_mv = {residuals[best] * 1e3:.4f}")
    print(f"trim_code = {best}")


if __name__ == "__main__":
    try:
        main()
    except (ValueError, KeyError) as error:
        raise SystemExit(f"offset: {error}")
