import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "build" / "crossings.toml"
OUT = ROOT / "build" / "crossings"
DOC = ROOT / "doc" / "crossings.md"
BENCHES = ["response", "psrr", "hd3", "wakeup", "codestep", "loops", "pd", "noise", "model"]
SAMPLED = ("psrr", "wakeup")
SAMPLES = 20

# CROSSINGS
# name, process, vdd, temperature, passives
CROSSINGS = [
    ("ss_cold_high_supply", "ss", 1.98, -20, "high"),
    ("ff_hot_low_supply", "ff", 1.62, 85, "low"),
    ("ff_cold_low_supply", "ff", 1.62, -20, "low"),
    ("ss_cold_passives_low", "ss", 1.62, -20, "low"),
    ("ss_hot_passives_low", "ss", 1.62, 85, "low"),
    ("ff_cold_passives_high", "ff", 1.98, -20, "high"),
    ("ff_hot_passives_high", "ff", 1.98, 85, "high"),
]
# hd3 at the bottom of the trim range, where the tails carry least
EXTRA = [("hd3", "ff_cold", ["--at", "code=0"])]


def write_config():
    corners = [n for n, *_ in CROSSINGS]
    existing = set(re.findall(r'^name = "(\w+)"', (ROOT / "signoff" / "biquad.toml").read_text(), re.M))
    lines = ['include = "signoff/biquad.toml"', ""]
    for name, process, vdd, temp, passives in CROSSINGS:
        if name in existing:
            continue
        lines += ["[[corner]]", f'name = "{name}"', f'process = "{process}"', f"vdd = {vdd}", f"temp = {temp}",
                  f'res = "{passives}"', f'cap = "{passives}"', "params = {vcm = 0.9}", ""]
    CONFIG.parent.mkdir(parents=True, exist_ok=True)
    CONFIG.write_text("\n".join(lines))
    return corners


def simulate(bench, corner, extra):
    command = ["signoff", "sim", str(CONFIG.relative_to(ROOT)), bench, "--corner", corner, *extra,
               "--out", str((OUT / f"{bench}.{corner}{''.join(extra[1:])}").relative_to(ROOT))]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    text = (result.stdout + result.stderr).strip().splitlines()
    figures = text[0].split(": ", 1)[1] if text and ": " in text[0] else "no output"
    # the spread over the mismatch samples follows on its own line
    spread = next((line.split(": ", 1)[1] for line in text[1:] if line.startswith(f"{bench} {corner} mismatch: ")), "")
    if spread:
        figures += f"; {SAMPLES} samples: {spread}"
    missed = [line for line in text if line.startswith("row ") and not re.match(r"row \w+, met\b", line)]
    return " ".join(command), figures, missed


def main():
    corners = write_config()
    runs = [(bench, corner, ["--samples", str(SAMPLES)] if bench in SAMPLED else []) for corner in corners for bench in BENCHES]
    runs += EXTRA
    table = ["| Crossing | Bench | Figures | Rows not met |", "|---|---|---|---|"]
    commands = []
    for bench, corner, extra in runs:
        command, figures, missed = simulate(bench, corner, extra)
        commands.append(command)
        label = corner + (" " + " ".join(extra) if extra else "")
        table.append(f"| {label} | {bench} | {figures.replace('|', '/')} | {'<br>'.join(missed) or 'none'} |")
        print(f"{label} {bench}: {figures}", flush=True)

    crossing_rows = "\n".join(f"| {n} | {p} | {v} V | {t} C | {r} |" for n, p, v, t, r in CROSSINGS)
    DOC.write_text(f"""# Crossings of the specification's ranges

This file is written by scripts/crossings.py (`make crossings`) and is not edited by hand. Each bench ran once, with
the core, bias and tune extracted from their layouts, at each crossing of process, supply, temperature and passives
that the specification's ranges allow and that the five sign-off corners leave out. psrr and wakeup ran with their 20
mismatch samples, so that wake_cm_mismatch is judged at every crossing. The last column copies what `signoff sim` said of each row of signoff/biquad.toml that was not met there.
`signoff sim` prints every row at every crossing, so rows that the specification holds at one corner only (idd at tt,
the node losses at tt) are printed there too, for information.

| Crossing | Process | Supply | Temperature | Passives |
|---|---|---|---|---|
{crossing_rows}

{chr(10).join(table)}

The runs were made one at a time by these commands, from the project's root:

```
{chr(10).join(commands)}
```
""")


if __name__ == "__main__":
    sys.exit(main())
