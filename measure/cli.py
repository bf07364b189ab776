import argparse
import sys

from . import figures
from .wrdata import read_complex, read_signal


def _iavg(args):
    time, current = read_signal(args.file, args.column)
    # ngspice gives a supply's current as negative, so the magnitude is printed
    return abs(figures.iavg(time, current, args.t0, args.window)) * 1e6


def _droop(args):
    time, voltage = read_signal(args.file, args.column)
    return abs(figures.droop(time, voltage, args.start, args.end, args.span)) * 1e3


def _pedestal(args):
    time, voltage = read_signal(args.file, args.column)
    phi_time, phi_in = read_signal(args.phi_file or args.file, args.phi_column)
    s2_open = figures.falling_edge(phi_time, phi_in, args.after)
    if args.slope is not None:
        slope = args.slope
    elif args.fit_start is not None and args.fit_end is not None:
        slope = figures.droop_slope(time, voltage, args.fit_start, args.fit_end)
    else:
        raise ValueError("give --slope, or --fit-start and --fit-end")
    return abs(figures.pedestal(time, voltage, s2_open, slope, args.delay, args.before)) * 1e3


def _settle(args):
    time, values = read_signal(args.file, args.column)
    return figures.settle_time(time, values, args.t0, args.band, args.final, args.relative, args.end) * 1e6


def _wake(args):
    time, vref = read_signal(args.file, args.column)
    return figures.wake_time(time, vref, args.release, args.final_time, args.band) * 1e6


def _tc(args):
    temperature, voltage = read_signal(args.file, args.column, increasing=False)
    return figures.tc_box(temperature, voltage)


def _pm(args):
    frequency, loop_gain = read_complex(args.file, args.column)
    return figures.phase_margin(frequency, loop_gain)[0]


COMMANDS = {
    "iavg": (_iavg, "iavg_ua", "average supply current in uA over one frame"),
    "droop": (_droop, "droop_mv", "fitted droop in mV over one frame, magnitude"),
    "pedestal": (_pedestal, "pedestal_mv", "held minus live output across S2 opening in mV, magnitude"),
    "settle": (_settle, "settle_us", "time in us from an edge to entering and staying within a band"),
    "wake": (_wake, "wake_us", "time in us from PD release to within a band of the final value"),
    "tc": (_tc, "tc_ppm", "box-method temperature coefficient in ppm/C"),
    "pm": (_pm, "pm_deg", "smallest phase margin in degrees of a broken loop"),
}


def build_parser():
    parser = argparse.ArgumentParser(prog="python3 -m measure.cli",
                                     description="Print one bench figure as 'name = value'.")
    commands = parser.add_subparsers(dest="command", required=True)
    sub = {}
    for command, (_, name, text) in COMMANDS.items():
        sub[command] = commands.add_parser(command, help=text, description=text)
        sub[command].add_argument("--file", required=True, help="wrdata record")
        sub[command].add_argument("--column", default="1", help="vector number from 1, or its name")
        sub[command].add_argument("--name", default=name, help=f"figure name (default {name})")

    sub["iavg"].add_argument("--t0", type=float, required=True, help="window start in s")
    sub["iavg"].add_argument("--window", type=float, default=figures.FRAME, help="window in s")

    sub["droop"].add_argument("--start", type=float, required=True, help="fit start in s (S2 open plus 5 us)")
    sub["droop"].add_argument("--end", type=float, required=True, help="fit end in s (next refresh)")
    sub["droop"].add_argument("--span", type=float, default=figures.FRAME, help="hold time in s")

    sub["pedestal"].add_argument("--phi-file", help="record holding phi_in (default --file)")
    sub["pedestal"].add_argument("--phi-column", default="2", help="phi_in vector number or name")
    sub["pedestal"].add_argument("--after", type=float, help="first phi_in falling edge after this time in s")
    sub["pedestal"].add_argument("--slope", type=float, help="droop slope in V/s")
    sub["pedestal"].add_argument("--fit-start", type=float, help="droop fit start in s")
    sub["pedestal"].add_argument("--fit-end", type=float, help="droop fit end in s")
    sub["pedestal"].add_argument("--delay", type=float, default=5e-6, help="held value taken this long after S2 opens")
    sub["pedestal"].add_argument("--before", type=float, default=20e-9, help="live value taken this long before")

    sub["settle"].add_argument("--t0", type=float, required=True, help="edge time in s")
    sub["settle"].add_argument("--band", type=float, required=True, help="band in V, or a fraction with --relative")
    sub["settle"].add_argument("--relative", action="store_true", help="band is a fraction of the final value")
    sub["settle"].add_argument("--final", type=float, help="final value (default the last sample)")
    sub["settle"].add_argument("--end", type=float, help="end of the window in s (default the record's end)")

    sub["wake"].add_argument("--release", type=float, required=True, help="PD release time in s")
    sub["wake"].add_argument("--final-time", type=float, required=True, help="time of the final value in s")
    sub["wake"].add_argument("--band", type=float, default=1e-3, help="band in V")
    return parser


def main(argv=None):
    args = build_parser().parse_args(argv)
    function = COMMANDS[args.command][0]
    try:
        value = function(args)
    except ValueError as error:
        print(f"{args.command}: {error}", file=sys.stderr)
        return 1
    print(f"{args.name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
