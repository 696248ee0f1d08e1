import math
import os
import re
import sys
from pathlib import Path

import numpy as np

from nunatak import measure
from nunatak.spice import Session, SimulationError, signoff_files

TARGET_MHZ = 1.0
OUTPUT_WINDOW = 0.15
REFERENCE_MARGIN = 0.2
CODES = range(32)
# The core comes from the netlist that signoff hands over, extracted from the layout, so only the top level is added.
LEVELS_ABOVE = [Path(__file__).resolve().parents[1] / "spice" / "nbq_top.spice"]


# FIXTURE

# The SoC reference is a pfet mirror output from its own supply, so its compliance is a real device's.
REFERENCE = """
* REFERENCE CURRENT
ireference referencediode 0 10u
xreferencediode referencediode referencediode vddref vddref sky130_fd_pr__pfet_01v8 w=8 l=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xreferenceout irefsource referencediode vddref vddref sky130_fd_pr__pfet_01v8 w=8 l=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
riref vddref irefsource 10meg
viref irefsource iref 0
"""
DUT = "xdut inp inn outp outn vcm iref code0 code1 code2 code3 code4 pd vdd 0 nbq_top"


def fixture(signal="dc {vcm}", pd="dc 0", dut=DUT, code=None):
    """The bench around the filter: source and load impedances, code and pd drive, reference current.

    code gives each code pin's source, bit 0 first; by default each is a DC level from the parameter code."""
    code = code or [f"{{b{bit}*vdd}}" for bit in range(5)]
    return f"""
.param code=16 signal_ac=1 supply_ac=0
.param b0={{code-2*floor(code/2)}} b1={{floor(code/2)-2*floor(code/4)}} b2={{floor(code/4)-2*floor(code/8)}}
.param b3={{floor(code/8)-2*floor(code/16)}} b4={{floor(code/16)}}

* SUPPLIES
vsup vdd 0 dc {{vdd}} ac {{supply_ac}}
vsupref vddref 0 {{vdd}}
vcmsource vcmsource 0 {{vcm}}
rcm vcmsource vcm 1k

{REFERENCE}
* INPUT
vinp sourcep 0 {signal.replace('SIGN', '')} ac {{0.5*signal_ac}}
vinn sourcen 0 {signal.replace('SIGN', '-')} ac {{-0.5*signal_ac}}
rinp sourcep inp 5k
rinn sourcen inn 5k

* CODE AND POWER-DOWN
vcode0 drive0 0 {code[0]}
vcode1 drive1 0 {code[1]}
vcode2 drive2 0 {code[2]}
vcode3 drive3 0 {code[3]}
vcode4 drive4 0 {code[4]}
rcode0 drive0 code0 1k
rcode1 drive1 code1 1k
rcode2 drive2 code2 1k
rcode3 drive3 code3 1k
rcode4 drive4 code4 1k
vpd drivepd 0 {pd}
rpd drivepd pd 1k

* LOADS
cloadp outp 0 1p
cloadn outn 0 1p

{dut}
"""


def core_subcircuit():
    """Text of the simulated nbq_core, and whether it is flat, as it is when it comes from the layout's extraction."""
    _, netlist, _ = signoff_files()
    text = netlist.read_text()
    found = re.search(r"^\.subckt\s+nbq_core\b.*?^\.ends\b.*?$", text, re.M | re.S | re.I)
    if not found:
        raise SimulationError("the netlist that signoff hands over has no nbq_core subcircuit")
    return found[0], not re.search(r"^\.subckt\s+nbq_clamp\b", text, re.M | re.I)


def core_node(path):
    """ngspice name of a net inside the core."""
    _, flat = core_subcircuit()
    return "xdut.xcore." + (path.replace(".", "_") if flat else path)


def tail_current_vectors():
    """Drain-current vectors of Gm1's first tail, whose fingers a flat extraction numbers anew."""
    text, flat = core_subcircuit()
    if not flat:
        return ["@m.xdut.xcore.xgm1.xmt1.msky130_fd_pr__nfet_01v8[id]"]
    return [f"@m.xdut.xcore.{name}.msky130_fd_pr__nfet_01v8[id]" for name in tail_fingers(text)]


def tail_fingers(text):
    """Instances of a flat core netlist that are nfet_01v8 on vbn with a terminal on Gm1's source xgm1_sp."""
    names = []
    for line in text.lower().splitlines():
        fields = line.split()
        if len(fields) > 5 and fields[5] == "sky130_fd_pr__nfet_01v8" and fields[2] == "vbn" and "xgm1_sp" in fields[1:4:2]:
            names.append(fields[0])
    if not names:
        raise SimulationError("the extracted core has no tail on vbn at xgm1_sp")
    return names


def write_deck(name, body, netlist=None):
    header, simulated, folder = signoff_files()
    netlist = netlist or simulated
    deck = folder / f"{name}.sp"
    includes = "\n".join(f".include {path}" for path in [header, netlist, *LEVELS_ABOVE])
    deck.write_text(f"* {name}\n{includes}\n{body}\n.end\n")
    return deck, folder


# RESPONSE

def ac_response(session, folder, name="response", start=5e3, stop=4e6, points=50):
    session.command(f"ac dec {points} {start:g} {stop:g}", f"wrdata {name}.txt v(outp)-v(outn)")
    freq, (h,) = measure.read_table(folder / f"{name}.txt", 1, complex_values=True)
    return freq, h


def set_code(session, code):
    session.command(f"alterparam code={code}", "reset")


def latest(plots):
    """The newest of the plots that setplot lists, which is not always first or last in its listing."""
    return max(plots, key=lambda name: int(re.search(r"\d*$", name)[0] or 0))


def noise_spectrum(session, folder, output, source, sweep, name="noise"):
    """Output noise density in V/sqrt(Hz) of one .noise analysis."""
    session.command(f"noise {output} {source} {sweep}")
    plots = re.findall(r"^\s*(?:Current\s+)?(\w+)\s+.*Noise Spectral Density", session.command("setplot"), re.M)
    if not plots:
        raise SimulationError("the noise analysis left no spectral density plot")
    session.command(f"setplot {latest(plots)}", f"wrdata {name}.txt onoise_spectrum")
    freq, (density,) = measure.read_table(folder / f"{name}.txt", 1)
    return freq, np.abs(density)


# OPERATING POINT

def operating_point(session, *vectors):
    """Values of vectors such as v(node) or i(source) at the operating point."""
    output = session.command("op", "print " + " ".join(vectors))
    values = {}
    for vector in vectors:
        found = re.search(rf"^{re.escape(vector)}\s*=\s*(\S+)", output, re.M | re.I)
        if not found:
            raise SimulationError(f"the operating point gave no {vector}")
        values[vector] = float(found[1])
    return values


def node_voltages(session, *nodes):
    values = operating_point(session, *(f"v({node})" for node in nodes))
    return {node: values[f"v({node})"] for node in nodes}


def check_operating_point(session, powered=True):
    """Refuse an operating point that is not the filter's, before any figure is taken from it."""
    supply = float(os.environ["SIGNOFF_VDD"])
    target = float(os.environ["SIGNOFF_VCM"])
    voltages = node_voltages(session, "iref", "outp", "outn")
    for node in ("outp", "outn"):
        if abs(voltages[node] - target) > OUTPUT_WINDOW:
            raise measure.MeasurementError(
                f"operating point: v({node}) = {voltages[node]:.3f} V, more than {OUTPUT_WINDOW} V from vcm")
    if powered and not REFERENCE_MARGIN < voltages["iref"] < supply - REFERENCE_MARGIN:
        raise measure.MeasurementError(
            f"operating point: the iref pin sits at {voltages['iref']:.3f} V, so the macro does not take the reference")
    return voltages


# TRIM

def trim(session, folder):
    """Bisection for the code whose cutoff lies nearest 1 MHz; the cutoff rises with the code."""
    cutoffs = {}
    if "SIGNOFF_CODE" in os.environ:
        fixed = int(float(os.environ["SIGNOFF_CODE"]))
        if fixed not in CODES:
            raise measure.MeasurementError(f"code {fixed} is outside 0 to 31")
        set_code(session, fixed)
        check_operating_point(session)
        return fixed, cutoffs

    def cutoff(code):
        if code not in cutoffs:
            set_code(session, code)
            cutoffs[code] = measure.response(*ac_response(session, folder, "trim"))["f3db_mhz"]
        return cutoffs[code]

    low, high = CODES[0], CODES[-1]
    if cutoff(low) >= TARGET_MHZ:
        check_operating_point(session)
        return low, cutoffs
    if cutoff(high) <= TARGET_MHZ:
        check_operating_point(session)
        return high, cutoffs
    while high - low > 1:
        middle = (low + high) // 2
        if cutoff(middle) < TARGET_MHZ:
            low = middle
        else:
            high = middle
    best = min((low, high), key=lambda code: abs(math.log(cutoff(code) / TARGET_MHZ)))
    set_code(session, best)
    check_operating_point(session)
    return best, cutoffs


# REPORT

def report(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def main(run):
    """Run a bench body; any failure exits non-zero with its reason on stderr."""
    try:
        figures = run()
    except (SimulationError, measure.MeasurementError) as error:
        print(f"bench failed: {error}", file=sys.stderr)
        sys.exit(1)
    report(figures)
