"""Leeson estimate of the noise bench from its saved results."""

import math
import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
from ophlo import leeson, measure, wave  # noqa: E402

T_STOP = 100e-9
WINDOW = 50e-9  # amplitude and frequency over the last 50 ns (60 cycles at 1.2 GHz)
MIN_CYCLES = 50
OFFSET = 1e6
SLOPE_POINTS = 5  # susceptance slope fitted over 5 points each side of its zero
BLOCKS = ("core", "coil", "bank", "buf", "tail", "fvf")
TOP = 8  # contributors listed in the run's log


class NoiseError(ValueError):
    """A noise result that is missing, garbled or fails a check."""


def read_raw(path):
    """Frequencies, vector names and values (points x vectors) of an ngspice ASCII rawfile
    holding one noise1 plot written with sqrnoise, so in (V^2 or A^2)/Hz."""
    try:
        with open(path, encoding="ascii") as handle:
            lines = handle.read().splitlines()
    except (OSError, UnicodeDecodeError) as err:
        raise NoiseError(f"cannot read {path}: {err}") from err
    header = {}
    for number, line in enumerate(lines):
        if line == "Variables:":
            start = number + 1
            break
        key, _, value = line.partition(":")
        header[key.strip()] = value.strip()
    else:
        raise NoiseError(f"{path}: no variable list")
    if not header.get("Plotname", "").startswith("Noise Spectral Density Curves"):
        raise NoiseError(f"{path}: not a noise1 plot ({header.get('Plotname')!r})")
    try:
        count = int(header["No. Variables"])
        points = int(header["No. Points"])
    except (KeyError, ValueError) as err:
        raise NoiseError(f"{path}: bad header: {err}") from err
    names, kinds = [], []
    for number in range(start, start + count):
        fields = lines[number].split("\t") if number < len(lines) else []
        if len(fields) != 4 or fields[1] != str(number - start):
            raise NoiseError(f"{path}:{number + 1}: bad variable line")
        names.append(fields[2])
        kinds.append(fields[3])
    if names[0] != "frequency" or "onoise_spectrum" not in names or "inoise_spectrum" not in names:
        raise NoiseError(f"{path}: no frequency, onoise_spectrum or inoise_spectrum")
    # sqrnoise: powers, so that a negative generator is seen as such
    if kinds[names.index("inoise_spectrum")] != "current^2-density":
        raise NoiseError(f"{path}: densities not in A^2/Hz (run without sqrnoise)")
    if start + count >= len(lines) or lines[start + count] != "Values:":
        raise NoiseError(f"{path}: no values")
    tokens = " ".join(lines[start + count + 1:]).split()
    if len(tokens) != points * (count + 1) or points < 2:
        raise NoiseError(f"{path}: {len(tokens)} values for {points} points of {count} vectors")
    try:
        table = np.asarray(tokens, dtype=float).reshape(points, count + 1)
    except ValueError as err:
        raise NoiseError(f"{path}: {err}") from err
    if not np.array_equal(table[:, 0], np.arange(points)):
        raise NoiseError(f"{path}: points out of order")
    values = table[:, 1:]
    if not np.all(np.isfinite(values)):
        bad = sorted({names[k] for k in np.nonzero(~np.isfinite(values))[1]})
        raise NoiseError(f"non-finite noise in {', '.join(bad[:5])}")
    return values[:, 0], names[1:], values[:, 1:]


def device_totals(names, values):
    """Each device's own total (its vector without a generator suffix) and the spectrum: a
    dict of device name to its column, and the onoise_spectrum column. The totals must add up
    to the spectrum, or the split into devices is wrong."""
    columns = {}
    for k, name in enumerate(names):
        columns.setdefault(name, k)
    devices = {n for n in columns if n.startswith("onoise_") and n != "onoise_spectrum"}
    totals = {}
    for name in columns:
        if name not in devices:
            continue
        # a generator is its device's name, an underscore and its own name
        cuts = [i for i, c in enumerate(name) if c == "_" and i > len("onoise_")]
        if not any(name[:i] in devices for i in cuts):
            totals[name[len("onoise_"):]] = values[:, columns[name]]
    spectrum = values[:, columns["onoise_spectrum"]]
    summed = np.sum(list(totals.values()), axis=0) if totals else np.zeros_like(spectrum)
    if not np.allclose(summed, spectrum, rtol=1e-6, atol=0):
        raise NoiseError("the devices' noise does not add up to onoise_spectrum")
    return totals, spectrum, values[:, columns["inoise_spectrum"]]


# the core's nets in the macro: a device on these alone belongs to the pair
CORE_NETS = {"tp", "tn", "tail", "vss"}


def macro_blocks(path):
    """The block of each instance of the extracted macro in a netlist (instance name, case
    folded, to block), from the nets that it touches: a net of block B is named xB_... after
    the block's instance; a device on the core's nets alone is the core's; any other is the
    macro's own. Empty where the netlist has no macro: the decks then take the macro's
    schematic, whose instances are named after their blocks."""
    try:
        with open(path, encoding="ascii", errors="replace") as handle:
            text = handle.read()
    except OSError as err:
        raise NoiseError(f"cannot read {path}: {err}") from err
    body = None
    for chunk in text.lower().split(".subckt ")[1:]:
        if chunk.split(None, 1)[0] == "ophlo_macro":
            body = chunk.split("\n.ends", 1)[0]
    blocks = {}
    if body is None:
        return blocks
    for line in body.splitlines()[1:]:
        words = line.split()
        if not words or words[0].startswith(("*", "+", "c")):
            continue
        nets = [w for w in words[1:] if "=" not in w][:-1]
        found = [n.split("_", 1)[0][1:] for n in nets
                 if n.startswith("x") and n.split("_", 1)[0][1:] in BLOCKS]
        if found:
            blocks[words[0]] = found[0]
        elif nets and set(nets) <= CORE_NETS:
            blocks[words[0]] = "core"
        else:
            blocks[words[0]] = "macro"
    return blocks


def block(device, macro=None):
    """The OPHLO block that a device sits in ('bench' outside X1). The blocks but the coil sit
    one level down, in the macro: by name in its schematic, by `macro_blocks` in its
    extraction."""
    parts = device.split(".")
    if len(parts) >= 4 and parts[1] == "x1" and parts[2] == "xmacro":
        if parts[3][1:] in BLOCKS:
            return parts[3][1:]
        if macro and parts[3] in macro:
            return macro[parts[3]]
        return "macro"
    if len(parts) >= 3 and parts[1] == "x1" and parts[2].startswith("x"):
        return parts[2][1:]
    return "bench"


def is_resistor(device):
    """A resistor: a plain SPICE R, or the kit's rhigh and rppd, whose device is NR1."""
    parts = device.split(".")
    return parts[0] == "r" or (len(parts) > 1 and parts[-1] == "nr1")


def check_generators(names, values):
    """No noise generator may be negative (the kit's trap of a fully-on nfet_g5v0d10v5)."""
    negative = sorted({names[k] for k in np.nonzero(values < 0)[1]})
    if negative:
        raise NoiseError(f"negative noise from {', '.join(negative[:5])}")


def check_resistors(totals, macro=None):
    """Every resistor in X1 must make noise, and the coil's, the bank's and the buffer's must
    be there to be checked. Returns the number of resistors checked."""
    resistors = {d: v for d, v in totals.items()
                 if block(d, macro) != "bench" and is_resistor(d)}
    silent = sorted(d for d, v in resistors.items() if not np.all(v > 0))
    if silent:
        raise NoiseError(f"resistors without noise: {', '.join(silent[:5])}")
    coil = [d for d in resistors if block(d, macro) == "coil"]
    if len(coil) != 2:
        raise NoiseError(f"{len(coil)} coil resistors in the noise list, not 2")
    for name, words in (("bank", "bank"), ("buf", "buffer")):
        if not any(block(d, macro) == name and d.endswith(".nr1") for d in resistors):
            raise NoiseError(f"no kit resistor of the {words} in the noise list")
    return len(resistors)


def tank(path):
    """Resonance (Hz), Rp (ohm) and Q of the bank and coil from their admittance: Rp where the
    susceptance rises through zero, Q = (f0 / 2) Rp dB/df from the susceptance's slope there."""
    data = wave.read_wrdata(path, ["yre", "yim"])
    f = np.asarray(data["scale"])
    g = np.asarray(data["yre"])
    b = np.asarray(data["yim"])
    rising = np.nonzero((b[:-1] < 0) & (b[1:] >= 0))[0]
    if rising.size != 1:
        raise NoiseError(f"the tank's susceptance rises through zero {rising.size} times, not once")
    k = rising[0]
    if k < SLOPE_POINTS or k + 1 + SLOPE_POINTS > f.size:
        raise NoiseError("the tank's resonance lies at the edge of the sweep")
    f0 = f[k] - b[k] * (f[k + 1] - f[k]) / (b[k + 1] - b[k])
    g0 = np.interp(f0, f[k:k + 2], g[k:k + 2])
    if not g0 > 0:
        raise NoiseError(f"the tank's conductance at resonance is {g0:g} S")
    window = slice(k + 1 - SLOPE_POINTS, k + 1 + SLOPE_POINTS)
    slope = np.polyfit(f[window], b[window], 1)[0]
    rp = 1 / g0
    q = f0 / 2 * rp * slope
    if not q > 0:
        raise NoiseError(f"the tank's Q is {q:g}")
    return f0, rp, q


def carrier(path):
    """Frequency (Hz) and differential peak amplitude (V) over the transient's last window."""
    data = wave.read_wrdata(path, ["vd"])
    t = np.asarray(data["scale"])
    if t[-1] < 0.99 * T_STOP:
        raise NoiseError(f"transient ended at {t[-1]:.3g} s, before {T_STOP} s")
    vd = np.asarray(data["vd"])
    amp = measure.final_amplitude(t, vd, WINDOW)
    freq = measure.frequency(t, vd, 0.0, t_from=t[-1] - WINDOW, min_cycles=MIN_CYCLES)
    return freq, amp


def main():
    run_dir = os.environ.get("SIGNOFF_DIR", ".")
    temp_c = float(os.environ["SIGNOFF_TEMP"])

    # carrier and tank
    fout, amp = carrier(os.path.join(run_dir, "noise_wave.txt"))
    f_tank, rp, q = tank(os.path.join(run_dir, "noise_tank.txt"))

    # noise across the tank at the carrier
    freqs, names, values = read_raw(os.path.join(run_dir, "noise.raw"))
    check_generators(names, values)
    totals, spectrum, inoise = device_totals(names, values)
    macro = macro_blocks(os.path.join(run_dir, "cells.spice"))
    checked = check_resistors(totals, macro)
    if not freqs[0] <= fout <= freqs[-1]:
        raise NoiseError(f"carrier {fout:g} Hz outside the noise sweep {freqs[0]:g}-{freqs[-1]:g}")
    if not np.all(inoise > 0):
        raise NoiseError("input-referred noise not positive")
    noise_current = float(np.interp(fout, freqs, inoise))

    # Leeson estimate
    pn = leeson.phase_noise_dbc(noise_current, amp, rp, q, fout, OFFSET)
    factor = leeson.noise_factor(noise_current, rp, temp_c)

    # shares of the output noise at the sweep point nearest the carrier
    near = int(np.argmin(np.abs(freqs - fout)))
    shares = {d: 100 * v[near] / spectrum[near] for d, v in totals.items()}
    ranked = sorted(shares, key=lambda d: (-shares[d], d))
    with open(os.path.join(run_dir, "noise_devices.txt"), "w", encoding="ascii") as handle:
        handle.write(f"# share of the tank's noise at {freqs[near] * 1e-6:.1f} MHz "
                     "(.noise at the DC point, for the Leeson estimate)\n")
        for device in ranked:
            handle.write(f"{shares[device]:10.5f} %  {block(device, macro):6s} {device}\n")

    print("noise: Leeson estimate from .noise at the DC point, the tank's Q and the amplitude")
    print(f"noise: {checked} resistors in X1 make noise; no generator is negative")
    for device in ranked[:TOP]:
        print(f"noise: {shares[device]:7.3f} % from {device}")
    print(f"pn_1mhz_dbc = {pn:.3f}")
    print(f"in_pa_rthz = {math.sqrt(noise_current) * 1e12:.4f}")
    print(f"noise_factor = {factor:.4f}")
    print(f"q_tank = {q:.4f}")
    print(f"rp_ohm = {rp:.3f}")
    print(f"amp_mv = {amp * 1e3:.3f}")
    print(f"fout_mhz = {fout * 1e-6:.4f}")
    print(f"f_tank_mhz = {f_tank * 1e-6:.4f}")
    for name in BLOCKS + ("macro",):
        share = sum(s for d, s in shares.items() if block(d, macro) == name)
        print(f"share_{name}_pct = {share:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (NoiseError, leeson.LeesonError, measure.MeasureError, wave.WaveError, KeyError,
            ValueError) as err:
        print(f"noise_post: {err}", file=sys.stderr)
        sys.exit(1)
