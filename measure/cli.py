# ==========================================================================
# measure/cli.py
# Command-line measurements for benches
# ==========================================================================

import argparse
import math
import re
import sys

import numpy as np

from .lowpass import pole_from_ac, upper_pole
from .noise import (contributions, noise_totals, poly_body_noise, poly_body_ohm,
                    poly_head_ohm, poly_lengths, read_raw, silent_poly,
                    zero_bias_bodies)
from .selftest import code_error_pct, pole_from_code
from .settle import (high_intervals, max_excursion, settle_outside_gaps,
                     settle_time, window_mean)
from .step import step_gain
from .thd import thd_pct
from .waves import read_wrdata
from .worst import PICKS, read_figure, worst

SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3,
            "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)"
                    r"(meg|[fpnumkgt])?([a-z]*)$")


def spice_number(text):
    """A number with an optional SPICE scale suffix (10m, 2.5u, 1meg)."""
    match = NUMBER.match(text.strip().lower())
    if not match:
        raise argparse.ArgumentTypeError(f"not a number: {text!r}")
    value, suffix, _ = match.groups()
    return float(value) * SUFFIXES.get(suffix, 1.0)


def _signal(path, index, complex_values=False):
    waves = read_wrdata(path, complex_values)
    if not 0 <= index < len(waves.values):
        raise ValueError(f"{path}: no signal {index}, the file holds "
                         f"{len(waves.values)}")
    return waves.scale, waves.values[index]


def _reference(args, t, v):
    if args.ref is not None:
        return args.ref
    return float(np.interp(args.ref_at, t, v))


def _print(name, value):
    print(f"{name} = {value:.6g}")


# ---------------------------------------------------------------- commands

def settle(args):
    t, v = _signal(args.file, args.signal)
    if args.ref_at is not None and not t[0] <= args.ref_at <= t[-1]:
        raise ValueError(f"reference time {args.ref_at:g} lies outside the data")
    ref = _reference(args, t, v)
    _print(args.name,
           1e6 * settle_time(t, v, args.start, ref, args.band, args.end))
    _print(args.excursion_name,
           1e3 * max_excursion(t, v, args.start, args.end, ref))


def excursion(args):
    t, v = _signal(args.file, args.signal)
    if args.ref_at is not None and not t[0] <= args.ref_at <= t[-1]:
        raise ValueError(f"reference time {args.ref_at:g} lies outside the data")
    ref = _reference(args, t, v)
    _print(args.name, 1e3 * max_excursion(t, v, args.start, args.end, ref))


def follow(args):
    freq, response = _signal(args.ac_file, 0, True)
    if (response == 0).any():
        raise ValueError(f"{args.ac_file}: zero response")
    _, pole = upper_pole(freq, 20 * np.log10(np.abs(response)),
                         args.passband_hz)

    waves = read_wrdata(args.file)
    if len(waves.values) != 3:
        raise ValueError(f"{args.file}: expected OUT, IN and the sample gate, "
                         f"found {len(waves.values)} signals")
    t = waves.scale
    out, inp, gate = waves.values
    before, after = args.before, args.after
    step = window_mean(t, inp, *after) - window_mean(t, inp, *before)
    target = window_mean(t, out, *before) + step
    if not abs(step) > args.band:
        raise ValueError(f"input moved {1e3 * step:.3g} mV, not past the band")

    gaps = high_intervals(t, gate, args.gate_level, args.recovery)
    follow_time = settle_outside_gaps(t, out, args.wake, target, args.band,
                                      args.end, gaps)
    ideal = math.log(abs(step) / args.band) / (2 * math.pi * pole)
    _print("pole_hz", pole)
    _print("in_step_mv", 1e3 * step)
    _print("final_error_mv", 1e3 * (float(np.interp(args.end, t, out)) - target))
    _print("wake_ideal_us", 1e6 * ideal)
    if math.isinf(follow_time):
        print("OUT is still outside the band at the end of the run")
        follow_time = args.end - args.wake
    _print("wake_follow_us", 1e6 * follow_time)
    _print("wake_excess_us", 1e6 * (follow_time - ideal))


def ac(args):
    freq, response = _signal(args.file, args.signal, args.complex)
    if args.complex:
        if (response == 0).any():
            raise ValueError(f"{args.file}: zero response")
        mag_db = 20 * np.log10(np.abs(response))
    else:
        mag_db = response
    result = pole_from_ac(freq, mag_db, args.passband_hz)
    for name, value in result._asdict().items():
        _print(name, value)


def step(args):
    t, v = _signal(args.file, args.signal)
    _print(args.name, step_gain(t, v, args.step, args.after, args.amplitude))


def thd(args):
    t, v = _signal(args.file, args.signal)
    _print(args.name, thd_pct(t, v, args.f0, args.periods))


def selftest(args):
    pole_code = pole_from_code(args.code, args.latency, args.period)
    _print("pole_code_hz", pole_code)
    _print("code_error_pct", code_error_pct(pole_code, args.pole_ac))


def noise(args):
    if args.top < 1:
        raise ValueError("--top must be 1 or more")
    total, devices = noise_totals(read_raw(args.file), args.kind)
    largest = contributions(total, devices, args.top)
    side = "input" if args.kind == "inoise" else "output"
    prefix = "in" if args.kind == "inoise" else "out"
    print(f"largest {side}-referred contributions of {total / 1e-6:.4g} uVrms")
    for rank, item in enumerate(largest, 1):
        print(f"  {rank}  {item.device:<48} {item.vrms / 1e-6:10.4g} uVrms"
              f"  {item.share_pct:5.1f} %")
    silent = silent_poly(devices)
    if args.op is None:
        for instance in silent:
            print(f"warning: poly resistor {instance} makes no body noise")
        _print("poly_silent", len(silent))
        return

    # silent poly bodies, added from their heads
    if args.head is None or args.head_node is None:
        raise ValueError("--op needs --head and --head-node")
    op = read_raw(args.op)
    head_ohm = poly_head_ohm(op, args.head, args.head_node)
    zero_bias = None
    if args.netlist:
        idle = [instance for instance in silent
                if instance != f"r.{args.head}"
                and poly_body_ohm(op, instance[len("r."):]) is None]
        zero_bias = zero_bias_bodies(op, idle, f"r.{args.head}",
                                     poly_lengths(args.netlist))
        for instance in idle:
            print(f"poly {instance} carries no current, body scaled by "
                  f"length from {args.head}")
    bodies = poly_body_noise(devices, op, head_ohm, skip=(f"r.{args.head}",),
                             zero_bias=zero_bias)
    poly = float(np.sqrt(sum(value ** 2 for value in bodies.values())))
    whole = float(np.hypot(total, poly))
    print(f"poly bodies, from their heads ({head_ohm:.4g} ohm each)")
    for instance, value in sorted(bodies.items(), key=lambda item: -item[1]):
        print(f"  {instance:<48} {value / 1e-6:10.4g} uVrms")
    _print(f"{prefix}_noise_devices_uvrms", total / 1e-6)
    _print(f"{prefix}_noise_poly_uvrms", poly / 1e-6)
    _print("poly_share_pct", 100.0 * (poly / whole) ** 2)
    _print("poly_counted", len(bodies))
    _print(f"{prefix}_noise_uvrms", whole / 1e-6)


def pick_worst(args):
    values = [read_figure(path, args.figure) for path in args.logs]
    _print(args.name or args.figure, worst(values, args.pick))


# ---------------------------------------------------------------- arguments

def _parser():
    parser = argparse.ArgumentParser(prog="python3 -m measure.cli")
    commands = parser.add_subparsers(dest="command", required=True)

    def command(name, function, help_text):
        options = commands.add_parser(name, help=help_text)
        options.set_defaults(function=function)
        return options

    def wave_file(options):
        options.add_argument("file", help="wrdata file")
        options.add_argument("--signal", type=int, default=0,
                         help="vector index in the file (default 0)")

    def reference(options):
        group = options.add_mutually_exclusive_group(required=True)
        group.add_argument("--ref", type=spice_number, help="reference value")
        group.add_argument("--ref-at", type=spice_number,
                           help="take the reference from the waveform here")

    options = command("settle", settle, "settling time into a band")
    wave_file(options)
    reference(options)
    options.add_argument("--start", type=spice_number, required=True)
    options.add_argument("--end", type=spice_number, required=True)
    options.add_argument("--band", type=spice_number, required=True)
    options.add_argument("--name", default="settle_us")
    options.add_argument("--excursion-name", default="excursion_mv")

    options = command("excursion", excursion, "largest deviation in a window")
    wave_file(options)
    reference(options)
    options.add_argument("--start", type=spice_number, required=True)
    options.add_argument("--end", type=spice_number, required=True)
    options.add_argument("--name", default="excursion_mv")

    def interval(text):
        parts = text.split(":")
        if len(parts) != 2:
            raise argparse.ArgumentTypeError(f"not FROM:TO: {text!r}")
        begin, end = (spice_number(part) for part in parts)
        if not end > begin:
            raise argparse.ArgumentTypeError(f"empty interval: {text!r}")
        return begin, end

    options = command("follow", follow,
                      "excess over the first-order time to follow a new input")
    options.add_argument("file", help="wrdata of OUT, IN and the sample gate")
    options.add_argument("ac_file", help="wrdata of the complex OUT/IN sweep")
    options.add_argument("--before", type=interval, required=True,
                         help="window FROM:TO of the levels before the move")
    options.add_argument("--after", type=interval, required=True,
                         help="window FROM:TO of IN after the move")
    options.add_argument("--wake", type=spice_number, required=True)
    options.add_argument("--end", type=spice_number, required=True)
    options.add_argument("--band", type=spice_number, required=True)
    options.add_argument("--gate-level", type=spice_number, default=0.05,
                         help="gate level from which a sample is under way")
    options.add_argument("--recovery", type=spice_number, required=True,
                         help="time after each sample that is not judged")
    options.add_argument("--passband-hz", type=spice_number, default=20.0)

    options = command("ac", ac, "pole, corner and peaking of a sweep")
    wave_file(options)
    options.add_argument("--complex", action="store_true",
                     help="the vector is complex (v(out)), not in dB")
    options.add_argument("--passband-hz", type=spice_number, default=20.0)

    options = command("step", step, "step gain in percent")
    wave_file(options)
    options.add_argument("--step", type=spice_number, required=True)
    options.add_argument("--after", type=spice_number, required=True)
    options.add_argument("--amplitude", type=spice_number, required=True)
    options.add_argument("--name", default="step_gain_pct")

    options = command("thd", thd, "THD over the last whole periods")
    wave_file(options)
    options.add_argument("--f0", type=spice_number, required=True)
    options.add_argument("--periods", type=int, required=True)
    options.add_argument("--name", default="thd_pct")

    options = command("selftest", selftest, "pole from the counter code")
    options.add_argument("--code", type=spice_number, required=True)
    options.add_argument("--latency", type=spice_number, required=True)
    options.add_argument("--pole-ac", type=spice_number, required=True)
    options.add_argument("--period", type=spice_number, default=10e-6)

    options = command("noise", noise, "largest devices of a noise2 raw file")
    options.add_argument("file", help="ASCII raw file of the noise2 plot")
    options.add_argument("--top", type=int, default=5)
    options.add_argument("--kind", choices=("inoise", "onoise"),
                         default="inoise")
    options.add_argument("--op", help="ASCII raw file of the operating point, "
                         "with currents, to add the silent poly bodies")
    options.add_argument("--head", help="reference poly instance, as x1.x0")
    options.add_argument("--head-node", help="node on the reference's first end")
    options.add_argument("--netlist", action="append",
                         help="netlist with the poly cells' lengths, for a "
                         "body without current (repeatable)")

    options = command("worst", pick_worst, "worst of a figure over logs")
    options.add_argument("logs", nargs="+", help="logs with 'name = value'")
    options.add_argument("--figure", required=True)
    options.add_argument("--pick", choices=PICKS, required=True)
    options.add_argument("--name", help="printed name (default: the figure)")
    return parser


def main(argv=None):
    args = _parser().parse_args(argv)
    try:
        args.function(args)
    except (OSError, ValueError) as error:
        print(f"measure: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
