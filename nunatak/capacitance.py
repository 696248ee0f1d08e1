import re
from collections import defaultdict

MIM = "cap_mim_m3_1"
VALUE = re.compile(r"^([\d.]+(?:e[-+]?\d+)?)([fpnu]?)$", re.I)
SCALE = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6}


def farads(text):
    found = VALUE.match(text)
    if not found:
        raise ValueError(f"cannot read the capacitance {text!r}")
    return float(found[1]) * SCALE[found[2].lower()]


def read(text):
    """MIM plate sizes (w, l) and wiring capacitances in farads, each by the pair of nets it joins."""
    mims, wiring = defaultdict(list), defaultdict(float)
    for line in text.splitlines():
        fields = line.split()
        if not fields or fields[0].startswith(("*", ".")):
            continue
        if MIM in line:
            size = dict(re.findall(r"\b([wl])=([\d.]+)", line))
            if set(size) != {"w", "l"}:
                raise ValueError(f"a MIM without its width and length: {line.strip()!r}")
            mims[frozenset(fields[1:3])].append((float(size["w"]), float(size["l"])))
        elif fields[0][0] in "Cc" and len(fields) >= 4:
            wiring[frozenset(fields[1:3])] += farads(fields[3])
    return mims, wiring


def differential(values, positive, negative):
    """A capacitance across the pair counts whole. One from either node to any other net counts a quarter,
    because a grounded C on each side gives C/2 differentially and the quarter applies to both sides' sum."""
    total = values.get(frozenset((positive, negative)), 0.0)
    for pair, value in values.items():
        if len(pair) == 2 and len(pair & {positive, negative}) == 1:
            total += value / 4
    return total
