import argparse
import sys

from . import readings, text_file

# centre-tap inductances, pH
TAPS = (500, 2000)
# envelope decay limit
DECAY = 1.0


class KickError(Exception):
    pass


def names(tap):
    return f"early_envelope_tap{tap}_v", f"late_envelope_tap{tap}_v"


def lines(text, source="bench log"):
    wanted = [name for tap in TAPS for name in names(tap)]
    values = readings(text, wanted, KickError, source)
    ratios = {}
    for tap in TAPS:
        early, late = (values[name] for name in names(tap))
        if not early > 0:
            raise KickError(f"{source}: the early envelope with {tap} pH at the tap is {early:g} V, so the kick "
                            f"reached no input")
        if late < 0:
            raise KickError(f"{source}: the late envelope with {tap} pH at the tap is {late:g} V, below zero")
        ratios[tap] = late / early
    tap = max(ratios, key=ratios.get)
    if ratios[tap] >= DECAY:
        raise KickError(f"{source}: with {tap} pH at the tap the late envelope is {ratios[tap]:.4g} times the early "
                        f"one, so the common mode does not decay")
    return [f"kick_ratio_tap{tap} = {ratio:.6g}" for tap, ratio in ratios.items()]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m altbeam.checks.kick",
                                     description="late over early common-mode envelope after the kick at the QAF inputs")
    parser.add_argument("log", help="the log of qaf_tb_kick")
    arguments = parser.parse_args(argv)
    try:
        report = lines(text_file(arguments.log, "bench log", KickError), arguments.log)
    except KickError as error:
        print(f"kick: {error}", file=sys.stderr)
        return 1
    print("\n".join(report))
    return 0


if __name__ == "__main__":
    sys.exit(main())
