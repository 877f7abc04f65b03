import numpy as np


class WaveError(Exception):
    pass


class Waves:
    def __init__(self, names, time, values):
        self.names = list(names)
        self.time = time
        self.values = values  # one row per vector

    def __len__(self):
        return len(self.time)

    def __getitem__(self, key):
        if isinstance(key, int):
            return self.values[key]
        return self.values[self.names.index(key)]


def _parse_number(token, path, line_number):
    try:
        value = float(token)
    except ValueError:
        raise WaveError(f"{path}:{line_number}: not a number: {token!r}") from None
    if not np.isfinite(value):
        raise WaveError(f"{path}:{line_number}: not a finite number: {token!r}")
    return value


def read_wrdata(path, min_rows=2):
    """Read an ngspice wrdata file into a Waves object.

    Every vector is written as its own pair of columns (time, value), with a
    header line of names only when wr_vecnames was set.  Anything else fails:
    a ragged line, a token that is not a finite number, too few rows, time
    columns that disagree or time that goes backwards.  Files written with
    wr_singlescale (one time column) are accepted when they carry the header,
    because without it the two layouts cannot be told apart.
    """
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise WaveError(f"cannot read {path}: {error.strerror}") from None

    rows = [(number, line.split()) for number, line in enumerate(lines, 1) if line.strip()]
    if not rows:
        raise WaveError(f"{path}: empty file")

    # HEADER
    names = None
    single_scale = False
    first_tokens = rows[0][1]
    try:
        float(first_tokens[0])
    except ValueError:
        if first_tokens[0].lower() != "time":
            raise WaveError(f"{path}:1: header does not start with 'time': {first_tokens[0]!r}")
        if len(first_tokens) >= 4 and len(first_tokens) % 2 == 0 and \
                all(token.lower() == "time" for token in first_tokens[0::2]):
            names = first_tokens[1::2]
        elif len(first_tokens) >= 2 and all(token.lower() != "time" for token in first_tokens[1:]):
            names = first_tokens[1:]
            single_scale = True
        else:
            names = first_tokens[1::2]
            if len(first_tokens) % 2 or any(token.lower() != "time" for token in first_tokens[0::2]):
                raise WaveError(f"{path}:1: header is neither time/value pairs nor one time column")
        rows = rows[1:]

    # NUMBERS
    if len(rows) < min_rows:
        raise WaveError(f"{path}: {len(rows)} data rows, at least {min_rows} needed")
    width = len(rows[0][1])
    expected = (len(names) + 1 if single_scale else 2 * len(names)) if names is not None else None
    if expected is not None and width != expected:
        raise WaveError(f"{path}:{rows[0][0]}: {width} columns, header names {expected}")
    if not single_scale and width % 2:
        raise WaveError(f"{path}:{rows[0][0]}: odd column count {width}, expected time/value pairs")
    if width < 2:
        raise WaveError(f"{path}:{rows[0][0]}: one column, no value")
    for number, tokens in rows:
        if len(tokens) != width:
            raise WaveError(f"{path}:{number}: ragged line, {len(tokens)} columns instead of {width}")
    try:
        table = np.array([tokens for _, tokens in rows], dtype=float)
    except ValueError:
        table = None
    if table is None or not np.all(np.isfinite(table)):
        for number, tokens in rows:
            for token in tokens:
                _parse_number(token, path, number)
        raise WaveError(f"{path}: numbers cannot be read")

    # TIME AXIS
    if single_scale:
        time = table[:, 0]
        values = table[:, 1:].T.copy()
    else:
        time = table[:, 0]
        for column in range(2, width, 2):
            if not np.array_equal(table[:, column], time):
                raise WaveError(f"{path}: time column {column + 1} differs from column 1 "
                                "(a wr_singlescale file needs its wr_vecnames header)")
        values = table[:, 1::2].T.copy()
    steps = np.diff(time)
    if np.any(steps < 0):
        bad = int(np.argmax(steps < 0))
        raise WaveError(f"{path}:{rows[bad + 1][0]}: time goes backwards "
                        f"({time[bad]:.8e} then {time[bad + 1]:.8e})")

    # ngspice repeats points at breakpoints, and its 8-digit print can make
    # two close points equal, so a run of equal times keeps its last row.
    keep = np.append(steps > 0, True)
    time = time[keep]
    values = values[:, keep]
    if len(time) < min_rows:
        raise WaveError(f"{path}: {len(time)} distinct time points, at least {min_rows} needed")

    if names is None:
        names = [f"v{index}" for index in range(values.shape[0])]
    return Waves(names, time.copy(), values)


def crossings(time, signal, threshold=0.0, edge="rise", hysteresis=0.0):
    """Times at which signal crosses threshold, by linear interpolation.

    With hysteresis h, a rising crossing counts only once the signal has been
    below threshold - h and then goes above threshold + h.  Its time is the
    last crossing of the threshold itself inside that excursion.
    """
    if edge not in ("rise", "fall"):
        raise ValueError(f"edge must be 'rise' or 'fall', not {edge!r}")
    time = np.asarray(time, dtype=float)
    level = np.asarray(signal, dtype=float) - threshold
    if edge == "fall":
        level = -level
    if len(time) != len(level):
        raise ValueError("time and signal differ in length")
    if len(time) < 2:
        return np.empty(0)

    # STATE WITH HYSTERESIS
    state = np.zeros(len(level), dtype=int)
    state[level > hysteresis] = 1
    state[level < -hysteresis] = -1
    if hysteresis == 0.0:
        state[level == 0.0] = 0
    known = np.nonzero(state)[0]
    if len(known) == 0:
        return np.empty(0)
    filled = state[known][np.searchsorted(known, np.arange(len(state)), side="right") - 1]
    filled[:known[0]] = 0
    arrivals = np.nonzero((filled[1:] == 1) & (filled[:-1] == -1))[0] + 1

    # INTERPOLATION
    below = level[:-1] < 0.0
    upward = np.nonzero(below & (level[1:] >= 0.0))[0]
    times = np.empty(len(arrivals))
    for index, arrival in enumerate(arrivals):
        position = np.searchsorted(upward, arrival, side="left") - 1
        if position < 0:
            raise WaveError("crossing bookkeeping failed")
        i = upward[position]
        fraction = -level[i] / (level[i + 1] - level[i])
        times[index] = time[i] + fraction * (time[i + 1] - time[i])
    return times


def differential_crossings(time, positive, negative, edge="rise", hysteresis=0.0):
    return crossings(time, np.asarray(positive) - np.asarray(negative), 0.0, edge, hysteresis)


def high_intervals(time, signal, threshold, hysteresis=0.0):
    """(start, end) pairs of the spans above threshold.

    A span already high at the first sample starts at NaN, and one still high
    at the last sample ends at NaN, so that a caller can refuse open spans.
    """
    rises = crossings(time, signal, threshold, "rise", hysteresis)
    falls = crossings(time, signal, threshold, "fall", hysteresis)
    starts = list(rises)
    ends = list(falls)
    if ends and (not starts or ends[0] < starts[0]):
        starts.insert(0, np.nan)
    elif not starts and not ends and np.asarray(signal)[0] > threshold:
        return np.array([[np.nan, np.nan]])
    if len(ends) < len(starts):
        ends.append(np.nan)
    return np.column_stack([starts, ends]) if starts else np.empty((0, 2))
