"""Drift split: netlist edits that hold one path at 27 C, and each path's share of the drift."""

import math
import re


HOLD_TEMP = 27.0

# kit devices that take a temperature offset as trise
TRISE_DEVICES = ("sg13_lv_nmos", "sg13_lv_pmos", "rhigh", "rsil", "rppd")
HELD_MIM = "cap_cmim_held"


class SplitError(ValueError):
    """A netlist, waveform or frequency table that the drift split cannot use."""


def _positive(value, what):
    if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
        raise SplitError(f"{what}: {value!r} is not finite and positive")
    return float(value)


def subckt_span(text, name):
    """Start and end offsets of `.subckt name ... .ends` in a netlist; exactly one must be
    there."""
    start = list(re.finditer(rf"^\.subckt\s+{re.escape(name)}\s", text,
                             re.MULTILINE | re.IGNORECASE))
    if len(start) != 1:
        raise SplitError(f"the netlist has {len(start)} definitions of {name}, not one")
    end = re.compile(r"^\.ends\b.*$", re.MULTILINE | re.IGNORECASE).search(text, start[0].end())
    if end is None:
        raise SplitError(f"{name} has no .ends")
    return start[0].start(), end.end()


def hold_devices(text, cells, temp):
    """The netlist with every kit device inside `cells` held at 27 C while the circuit runs at
    `temp`: MOSFETs and resistors get trise = 27 - temp, MIMs become the held copy, whose
    capacitor takes the same offset (held_mim_model). Each cell must hold at least one device."""
    offset = HOLD_TEMP - float(temp)
    device = re.compile(rf"^(X\S+\s.*?\s({'|'.join(TRISE_DEVICES)})\s.*?)\s*$",
                        re.MULTILINE | re.IGNORECASE)
    mim = re.compile(r"^(X\S+\s.*?\s)cap_cmim(\s.*)$", re.MULTILINE | re.IGNORECASE)
    for cell in cells:
        a, b = subckt_span(text, cell)
        body = text[a:b]
        if re.search(r"\strise\s*=", body, re.IGNORECASE):
            raise SplitError(f"{cell} already sets trise")
        body, n_dev = device.subn(lambda m: f"{m.group(1)} trise={offset:g}", body)
        body, n_mim = mim.subn(lambda m: f"{m.group(1)}{HELD_MIM}{m.group(2)}", body)
        if n_dev + n_mim == 0:
            raise SplitError(f"{cell} holds no kit device to hold at {HOLD_TEMP:g} C")
        text = text[:a] + body + text[b:]
    return text


def held_mim_model(temp):
    """The kit's cap_cmim with its capacitor held at 27 C (dtemp) while the circuit runs at
    `temp`."""
    offset = HOLD_TEMP - float(temp)
    return "\n".join([
        f".subckt {HELD_MIM} PLUS MINUS",
        ".param l=7u w=7u sf=1e-6",
        "R1 PLUS 1 r=55m",
        f"C1 1 MINUS cmim_core l={{l/sf}} w={{w/sf}} scale=1 dtemp={offset:g}",
        f".ends {HELD_MIM}", ""])


def hold_coil(text):
    """The coil's subcircuit with its TopMetal2 resistance held at its 27 C value: the model's
    tc1 set to zero about tnom = 27. Exactly one tc1 must be there."""
    if not re.search(r"tnom\s*=\s*27\b", text, re.IGNORECASE):
        raise SplitError("the coil's model does not take tnom = 27")
    pattern = re.compile(r"\btc1\s*=\s*[-+0-9.eE]+", re.IGNORECASE)
    if len(pattern.findall(text)) != 1:
        raise SplitError("the coil's subcircuit must set tc1 exactly once")
    return pattern.sub("tc1=0", text)


def free_centre_tap(text, net="CTF"):
    """The macro with the regulator's output moved off CT onto `net`, so that a source can
    hold CT. Exactly one ophlo_fvf instance must be there, with CT as its sixth port."""
    pattern = re.compile(r"^(x\S+(?:\s+\S+){5})\s+CT(\s.*ophlo_fvf\s*)$",
                         re.MULTILINE | re.IGNORECASE)
    if len(pattern.findall(text)) != 1:
        raise SplitError("the macro must drive CT from exactly one ophlo_fvf")
    return pattern.sub(lambda m: f"{m.group(1)} {net}{m.group(2)}", text)


def at_amplitude(points, target):
    """Frequency at amplitude `target` by the straight line through two (amplitude, frequency)
    points of different amplitude."""
    if len(points) != 2:
        raise SplitError("two (amplitude, frequency) points are needed")
    (a1, f1), (a2, f2) = [(_positive(a, "amplitude"), _positive(f, "frequency"))
                          for a, f in points]
    target = _positive(target, "target amplitude")
    if abs(a2 - a1) < 1e-6 * max(a1, a2):
        raise SplitError("the two amplitudes are equal")
    return f1 + (f2 - f1) * (target - a1) / (a2 - a1)


def drift_ppm(freqs, temp, reference_temp=HOLD_TEMP):
    """Frequency at `temp` from that at the reference temperature, in ppm of the latter."""
    for key in (temp, reference_temp):
        if key not in freqs:
            raise SplitError(f"no frequency at {key} C")
    f = _positive(freqs[temp], f"frequency at {temp} C")
    f0 = _positive(freqs[reference_temp], f"frequency at {reference_temp} C")
    return 1e6 * (f - f0) / f0


def share_ppm(free, held, temp, reference_temp=HOLD_TEMP):
    """A path's share of the drift at `temp`: the free drift less the drift left with the path
    held, each from its own run at the reference temperature, in ppm of the free frequency
    there."""
    for name, table in (("free", free), ("held", held)):
        for key in (temp, reference_temp):
            if key not in table:
                raise SplitError(f"the {name} run has no frequency at {key} C")
    f0 = _positive(free[reference_temp], "free frequency at the reference")
    held_drift = _positive(held[temp], "held frequency") - _positive(held[reference_temp],
                                                                    "held reference")
    return 1e6 * ((_positive(free[temp], "free frequency") - f0) - held_drift) / f0


def widest_ppm(freqs, reference_temp=HOLD_TEMP):
    """The largest distance of any temperature's frequency from the reference's, in ppm."""
    if len(freqs) < 2:
        raise SplitError("at least two temperatures are needed")
    return max(abs(drift_ppm(freqs, temp, reference_temp)) for temp in freqs)
