import math
import re

import numpy as np

SIGMA_ONE_FIN = 0.015  # V, threshold offset of a one-fin device
SEEDS = [1, 2, 3, 4, 5, 6, 7, 8]  # the fixed seeds of every mismatch run

_DEVICE = re.compile(r"(?i)^(N\S*)\s(.*)$")
_NUMBER = r"([0-9.]+(?:[eE][-+]?\d+)?)"


class MismatchError(Exception):
    pass


def _count(line, key):
    match = re.search(rf"(?i)\b{key}\s*=\s*{_NUMBER}\b", line)
    return float(match[1]) if match else 1.0


def with_mismatch(text, seed, sigma=SIGMA_ONE_FIN):
    """The netlist text with a threshold offset drawn for every transistor, in line order.

    Each device gets delvtrand with sigma/sqrt(nfin*m), since its m copies average their offsets.
    On the kit's nmos_lvt a positive delvtrand raised the drain current (checked at one bias point),
    so its sign is not that of a threshold shift; the draws are symmetric, so only the seed's
    pattern depends on it."""
    rng = np.random.default_rng(seed)
    out, drawn = [], 0
    for line in text.replace("\n+", " ").split("\n"):
        match = _DEVICE.match(line)
        if not match or line.lstrip().startswith("*"):
            out.append(line)
            continue
        if re.search(r"(?i)\bdelvtrand\s*=", line):
            raise MismatchError(f"{match[1]} already carries delvtrand")
        fins = _count(line, "nfin") * _count(line, "m")
        if fins <= 0:
            raise MismatchError(f"{match[1]} has no fins")
        body, dollar, comment = line.partition("$")
        offset = rng.normal(0.0, sigma / math.sqrt(fins))
        out.append(f"{body.rstrip()} delvtrand={offset:.6g}" + (f" {dollar}{comment}" if dollar else ""))
        drawn += 1
    if not drawn:
        raise MismatchError("the netlist holds no transistor")
    return "\n".join(out)
