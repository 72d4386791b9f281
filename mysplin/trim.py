"""Offset trim search."""
import re

CODES = range(64)
ZERO_CODE = 32



def search(decide, center, gap, resolution, max_gap):
    """Flip point of decide(level), which is True above it.

    Steps away from center, doubling each time, until the decision changes,
    then bisects down to resolution. The offset deck runs the same search.
    """
    if not 0 < resolution <= gap <= max_gap:
        raise ValueError(f"need 0 < resolution <= gap <= max_gap, got {resolution}, {gap}, {max_gap}")
    trials = [(center, bool(decide(center)))]
    direction = -1 if trials[0][1] else 1
    while True:
        if gap > max_gap:
            raise ValueError("the flip is outside the searched range")
        level = center + direction * gap
        above = bool(decide(level))
        trials.append((level, above))
        if above != trials[0][1]:
            break
        gap *= 2
    low = max(level for level, above in trials if not above)
    high = min(level for level, above in trials if above)
    while high - low > resolution * 1.001:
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


def parse_trials(text, threshold, label="trial"):
    """Trials printed by the deck as 'LABEL CODE LEVEL OUT', grouped by code."""
    pattern = re.compile(rf"^{re.escape(label)}\s+(\S+)\s+(\S+)\s+(\S+)\s*$")
    groups = {}
    for line in text.splitlines():
        line = line.strip()
        if line.split(maxsplit=1)[:1] != [label]:
            continue
        match = pattern.match(line)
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
        raise ValueError(f"no {label} trials in the simulator output")
    return groups


def check_residual(text, label, x, threshold):
    """Residual at input x of the one code run under label.

    The deck's level is minus the input at which the comparator trips, so a
    run at x flips at -x plus the residual, the residual keeping the sign of
    the flip points at x = 0.
    """
    groups = parse_trials(text, threshold, label)
    if len(groups) != 1:
        raise ValueError(f"{label} trials at {len(groups)} codes, one expected")
    return flip_point(next(iter(groups.values()))) + x


def best_code(residuals):
    """Code whose residual is smallest in magnitude; a tie goes to the code nearer 32."""
    if not residuals:
        raise ValueError("no residuals to choose from")
    return min(residuals, key=lambda code: (abs(residuals[code]), abs(code - ZERO_CODE), code))


def trim_step(residuals):
    """Least-squares step of the flip point per code, positive when a larger code lowers it."""
    if len(residuals) < 2:
        raise ValueError("a step needs at least two codes")
    codes = list(residuals)
    mean_code = sum(codes) / len(codes)
    mean_flip = sum(residuals.values()) / len(codes)
    spread = sum((code - mean_code) ** 2 for code in codes)
    slope = sum((code - mean_code) * (residuals[code] - mean_flip) for code in codes) / spread
    return -slope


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


def driven_x(text, label, reference="trial"):
    """Input of a run under label as the arrays see it: the change of the inverting driver's output from the x = 0 run.

    The deck prints 'drive LABEL VOP-VON' for each run, and a driver of gain -1
    turns input x into VOP - VON = drive(x = 0) - x.
    """
    values = {}
    for line in text.splitlines():
        fields = line.split()
        if not fields or fields[0] != "drive":
            continue
        if len(fields) != 3:
            raise ValueError(f"garbled drive line: {line.strip()!r}")
        try:
            value = float(fields[2])
        except ValueError:
            raise ValueError(f"garbled drive line: {line.strip()!r}") from None
        if not abs(value) < 2:
            raise ValueError(f"drive out of range (a failed measurement): {line.strip()!r}")
        values.setdefault(fields[1], []).append(value)
    for name in (reference, label):
        if len(values.get(name, [])) != 1:
            raise ValueError(f"{len(values.get(name, []))} drive lines for {name}, one expected")
    return values[reference][0] - values[label][0]
