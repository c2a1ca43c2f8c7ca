import argparse
import sys

from .errors import MeasurementError
from .testmode import TEST_RATIO, estimate, gate_time


def parser():
    command = argparse.ArgumentParser(
        prog="python3 -m aafmeas",
        description="Cut-off of the filter from the tester's count of tout in test mode. "
        "The count is of rising edges of tout over the gate time, one edge a period, so "
        f"f_osc = count / gate and fc = f_osc x {TEST_RATIO}. The resolution is one edge, "
        f"{TEST_RATIO} kHz for a 1 ms gate.",
    )
    command.add_argument("--count", required=True, help="rising edges of tout counted over the gate")
    command.add_argument("--gate-ms", required=True, help="gate time in ms")
    band = command.add_mutually_exclusive_group()
    band.add_argument("--bw", help="bw[1:0] code the part was set to: 0 is 7.5 MHz, 1 is 8.0, 2 and 3 are 8.5")
    band.add_argument("--nominal-mhz", help="nominal cut-off the part was set to: 7.5, 8.0 or 8.5")
    return command


def main(argv=None):
    args = parser().parse_args(argv)
    try:
        nominal = None
        if args.nominal_mhz is not None:
            try:
                nominal = float(args.nominal_mhz) * 1e6
            except ValueError:
                raise MeasurementError(f"the nominal {args.nominal_mhz!r} is not a number") from None
        found = estimate(args.count, gate_time(args.gate_ms) / 1e3, code=args.bw, nominal=nominal)
    except MeasurementError as error:
        print(f"python3 -m aafmeas: {error}", file=sys.stderr)
        return 2

    if found.assumed:
        band = f"{found.nominal / 1e6:.1f} MHz assumed, the nominal nearest to fc (no band given)"
    elif found.code is not None:
        band = f"{found.nominal / 1e6:.1f} MHz, bw {found.code} as given"
    else:
        band = f"{found.nominal / 1e6:.1f} MHz as given"
    print(f"count = {found.count} rising edges of tout in {found.gate * 1e3:g} ms")
    print(f"f_osc = {found.f_osc / 1e6:.4f} MHz")
    print(f"fc = {found.fc / 1e6:.4f} MHz (f_osc x {TEST_RATIO}, one edge is {found.resolution / 1e3:.3g} kHz)")
    print(f"band = {band}")
    print(f"deviation = {found.deviation_pct:+.2f}% from {found.nominal / 1e6:.1f} MHz")
    return 0


if __name__ == "__main__":
    sys.exit(main())
