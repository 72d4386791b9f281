"""Offset trim search."""
import re

CODES = range(64)
ZERO_CODE = 32

_TRIAL = re.compile(r"^trial\s+(\S+)\s+(\S+)\s+(\S+)\s*$")


def bisect(decide, low, high, steps):
    """Flip point of decide(level), which is True above it, within [low, high]."""
    if not low < high:
        raise ValueError(f"empty interval {low} .. {high}")
    if steps < 1:
        raise ValueError("at least one step is needed")
    trials = []
    for _ in range(steps):
        middle = (low + high) / 2
        above = bool(decide(middle))
        trials.append((middle, above))
        if above:
            high = middle
        else:
            low = middle
    return flip_point(trials)


def flip_point(trials):
    """Midpoint between the highest level that stayed low and the lowest that went high."""
    lows = [level for level, above in trials if not above]
    highs = [level for level, above in trials if above]
    if not lows or not highs:
        raise ValueError("the flip is outside the searched interval")
    below, over = max(lows), min(highs)
    if below >= over:
        raise ValueError(f"decisions are not monotonic ({below} low, {over} high)")
    return (below + over) / 2


def parse_trials(text, threshold):
    """Trials printed by the deck as 'trial CODE LEVEL OUT', grouped by code."""
    groups = {}
    for line in text.splitlines():
        line = line.strip()
        if not line.startswith("trial"):
            continue
        match = _TRIAL.match(line)
        if not match:
            raise ValueError(f"garbled trial line: {line!r}")
        try:
            code = int(float(match.group(1)))
            level = float(match.group(2))
            out = float(match.group(3))
        except ValueError:
            raise ValueError(f"garbled trial line: {line!r}") from None
        if code not in CODES or float(match.group(1)) != code:
            raise ValueError(f"trim code out of range: {line!r}")
        groups.setdefault(code, []).append((level, out > threshold))
    if not groups:
        raise ValueError("no trials in the simulator output")
    return groups


def best_code(residuals):
    """Code whose residual is smallest in magnitude; a tie goes to the code nearer 32."""
    if not residuals:
        raise ValueError("no residuals to choose from")
    return min(residuals, key=lambda code: (abs(residuals[code]), abs(code - ZERO_CODE), code))


def predict_code(code, flip, step):
    """Code expected to null a flip point seen at code, for a step that lowers it."""
    if not step > 0:
        raise ValueError(f"trim step must be positive, got {step}")
    return min(max(code + round(flip / step), CODES[0]), CODES[-1])


def check_bracketed(residuals, best):
    """The code after best, towards zero residual, must be tested and past zero, or off the range."""
    residual = residuals[best]
    if residual == 0:
        return
    neighbour = best + (1 if residual > 0 else -1)
    if neighbour not in CODES:
        return
    if neighbour not in residuals:
        raise ValueError(f"code {neighbour} next to the best code {best} was not tested")
    if (residuals[neighbour] > 0) == (residual > 0):
        raise ValueError(f"residual does not change sign between codes {best} and {neighbour}")
