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

STEP_X = 1.6e-3      # nominal trim step at x
RAW_HALF = 64e-3     # raw search, +-64 mV at x in 10 steps
RAW_STEPS = 10
FINE_HALF = 8e-3     # residual search, +-8 mV at x in 8 steps
FINE_STEPS = 8
WALK = 6             # codes tried past the predicted one


def template_value(text, name):
    for line in text.splitlines():
        if line.lower().startswith(".param"):
            match = re.search(rf"\b{name}\s*=\s*(\S+)", line)
            if match:
                return match.group(1)
    raise SystemExit(f"deck template has no .param {name}")


def bisection(center, half, steps, tstep, tread):
    return f"""
let b0 = c - 2*floor(c/2)
let b1 = floor(c/2) - 2*floor(c/4)
let b2 = floor(c/4) - 2*floor(c/8)
let b3 = floor(c/8) - 2*floor(c/16)
let b4 = floor(c/16) - 2*floor(c/32)
let b5 = floor(c/32) - 2*floor(c/64)
let l0 = b0*vddv
let l1 = b1*vddv
let l2 = b2*vddv
let l3 = b3*vddv
let l4 = b4*vddv
let l5 = b5*vddv
alter vt0 dc = $&l0
alter vt1 dc = $&l1
alter vt2 dc = $&l2
alter vt3 dc = $&l3
alter vt4 dc = $&l4
alter vt5 dc = $&l5
let lo = {center} - {half}
let hi = {center} + {half}
let n = 0
while n < {steps}
  let mid = (lo + hi)/2
  alter vx dc = $&mid
  tran {tstep} {tread}
  let o = v(out)[length(v(out)) - 1]
  echo "trial $&c $&mid $&o"
  if o > thr
    let hi = mid
  else
    let lo = mid
  end
  let n = n + 1
end
let r = (lo + hi)/2
"""


def control(tstep, tread, vdd):
    search = lambda center, half, steps: bisection(center, half, steps, tstep, tread)
    return f""".control
set num_threads=1
option reltol=1e-4
save v(out)

* create every loop vector before the first tran, so it lives in the const plot and stays visible
let c = 32
let r = 0
let cnext = 0
let walkdir = 1
let walks = 0
let lo = 0
let hi = 0
let mid = 0
let n = 0
let o = 0
let b0 = 0
let b1 = 0
let b2 = 0
let b3 = 0
let b4 = 0
let b5 = 0
let l0 = 0
let l1 = 0
let l2 = 0
let l3 = 0
let l4 = 0
let l5 = 0
let vddv = {vdd}
let thr = vddv/2
let step = {STEP_X}

* raw offset at code 32
let c = 32
{search(0, RAW_HALF, RAW_STEPS)}
* predicted code and its residual
let c = 32 + floor(r/step + 0.5)
let c = max(min(c, 63), 0)
{search(0, FINE_HALF, FINE_STEPS)}
* corrected code, when it differs
let cnext = max(min(c + floor(r/step + 0.5), 63), 0)
if abs(cnext - c) > 0.5
  let c = cnext
{search(0, FINE_HALF, FINE_STEPS)}
end

* walk until the residual changes sign
let walkdir = 1
if r < 0
  let walkdir = -1
end
while walks < {WALK}
  let cnext = c + walkdir
  if cnext > 63
    break
  end
  if cnext < 0
    break
  end
  let c = cnext
{search(0, FINE_HALF, FINE_STEPS)}
  if r*walkdir <= 0
    break
  end
  let walks = walks + 1
end
echo "search done"
.endc
.end
"""


def main():
    env = os.environ
    work = Path(env["SIGNOFF_DIR"])
    vdd = float(env["SIGNOFF_VDD"])
    template_path = Path(env.get("OFFSET_DECK", ROOT / "benches" / "offset_cell.sp"))
    template = template_path.read_text()
    tstep = template_value(template, "tstep")
    tread = template_value(template, "tread")

    # write the deck
    deck = template.replace("{header}", env["SIGNOFF_HEADER"]).replace("{netlist}", env["SIGNOFF_NETLIST"])
    deck = deck.replace("{root}", str(ROOT))
    deck = re.sub(r"^\.end\s*$", "", deck, flags=re.MULTILINE) + control(tstep, tread, vdd)
    work.mkdir(parents=True, exist_ok=True)
    (work / "offset.sp").write_text(deck)
    print(f"offset: {env.get('SIGNOFF_CORNER', '?')} seed {env.get('SIGNOFF_SEED', '?')}, deck {template_path.name}",
          file=sys.stderr)

    # run the search
    result = subprocess.run(["ngspice", "-b", "offset.sp"], cwd=work, capture_output=True, text=True)
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"offset: ngspice took {usage.ru_utime + usage.ru_stime:.1f} CPU seconds", file=sys.stderr)
    log = result.stdout + result.stderr
    (work / "offset.log").write_text(log)
    if result.returncode != 0:
        raise SystemExit(f"ngspice exited with {result.returncode}, see {work / 'offset.log'}")
    if re.search(r"^\s*(Error|Fatal)", log, re.MULTILINE) or "search done" not in log:
        raise SystemExit(f"the search did not finish, see {work / 'offset.log'}")

    # evaluate
    groups = trim.parse_trials(log, vdd / 2)
    if trim.ZERO_CODE not in groups:
        raise SystemExit("no trials at code 32")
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
