"""Coil command line."""

import argparse
import os
import sys

from coil import spiral, tank


def arguments(argv):
    parser = argparse.ArgumentParser(
        prog="python3 -m coil",
        description="Inner diameter, fill ratio and inductance of a planar spiral.")
    parser.add_argument("shape", nargs="?", help="spiral shape (square)")
    parser.add_argument("--dout", help="outer diameter in um")
    parser.add_argument("--turns", help="number of turns, n")
    parser.add_argument("--width", help="trace width in um")
    parser.add_argument("--spacing", help="trace spacing in um")
    parser.add_argument("--spice", metavar="FILE",
                        help="also write the tank's lumped coil subcircuit to FILE")
    parser.add_argument("--made-by", default="python3 -m coil",
                        help="make target named in the subcircuit's header")
    return parser.parse_args(argv)


def main(argv=None):
    args = arguments(sys.argv[1:] if argv is None else argv)

    # read and check the spiral
    try:
        shape = spiral.check_shape(args.shape)
        d_out = spiral.parse_value("d_out", args.dout, "um")
        n = spiral.parse_value("n", args.turns, "turns")
        w = spiral.parse_value("w", args.width, "um")
        s = spiral.parse_value("s", args.spacing, "um")
        warnings = spiral.check_geometry(d_out, n, w, s)
    except spiral.CoilError as err:
        print(f"coil: error: {err}", file=sys.stderr)
        return 1
    for text in warnings:
        print(f"coil: warning: {text}; the expressions may be less accurate", file=sys.stderr)

    # print the figures
    d_in = float(spiral.inner_diameter(d_out, n, w, s))
    rho = float(spiral.fill_ratio(d_out, n, w, s))
    wheeler = float(spiral.wheeler_nh(d_out, n, w, s))
    sheet = float(spiral.current_sheet_nh(d_out, n, w, s))
    agreement = spiral.agreement_pct(wheeler, sheet)
    agree = agreement <= spiral.AGREEMENT_PCT
    print(f"{shape} spiral: d_out {d_out:g} um, n {n:g}, w {w:g} um, s {s:g} um")
    print(f"d_in                   {d_in:.1f} um ({spiral.half_turns(n):.0f} half-turns of w + s)")
    print(f"d_avg                  {0.5 * (d_out + d_in):.1f} um")
    print(f"fill ratio             {rho:.3f}")
    print(f"L (modified Wheeler)   {wheeler:.2f} nH")
    print(f"L (current sheet)      {sheet:.2f} nH")
    verdict = "agree" if agree else "do not agree"
    print(f"the two {verdict} within {spiral.AGREEMENT_PCT:g} % (they differ by {agreement:.2f} %)")

    # write the subcircuit
    if args.spice:
        if not agree:
            print(f"coil: error: the expressions differ by {agreement:.2f} %, so no "
                  f"subcircuit is written", file=sys.stderr)
            return 1
        command = (f"python3 -m coil {shape} --dout {d_out:g} --turns {n:g} --width {w:g} "
                   f"--spacing {s:g}")
        text = tank.subcircuit(d_out, n, w, s, args.made_by, command)
        folder = os.path.dirname(args.spice)
        if folder:
            os.makedirs(folder, exist_ok=True)
        with open(args.spice, "w", encoding="utf-8") as handle:
            handle.write(text)
        print(f"wrote {args.spice}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
