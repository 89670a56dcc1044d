#!/usr/bin/env python3
"""DC input recovered from a modulator record.

Over a window of N decisions the integrator obeys x(n+1) = x(n) + k [u - (v(n-1) + v(n)) / 2],
where v is the tap-weighted bitstream, so

    u = (1/N) sum (v(n-1) + v(n)) / 2 + (x(N) - x(0)) / (k N)

which is the mean tap-weighted bitstream plus tau times the integrator's change over the window.
x is the differential integrator output (outn - outp) over full scale, k = T / tau.
"""

import argparse
import math
import sys

KEYS = ("window", "period", "tau", "full_scale", "x_start", "x_end")


class RecordError(ValueError):
    """A record that can't give an answer."""


def tap_weighted(bits, weights):
    """v(n) = sum h(i) y(n - i) for every n that has a whole history in bits."""
    taps = len(weights)
    return [sum(weight * bits[n - i] for i, weight in enumerate(weights)) for n in range(taps - 1, len(bits))]


def recover(bits, delta_x, weights, gain):
    """u from the decisions y(n0 - taps) .. y(n0 + N - 1) as +-1, and x(n0 + N) - x(n0) in full-scale units."""
    if not weights or gain <= 0 or not all(map(math.isfinite, [delta_x, gain, *weights])):
        raise RecordError("weights, gain and the integrator change must be finite, with a positive gain")
    if any(bit not in (-1, 1) for bit in bits):
        raise RecordError("decisions must be +1 or -1")
    window = len(bits) - len(weights)
    if window < 1:
        raise RecordError(f"{len(bits)} decisions hold no window after a history of {len(weights)}")
    values = tap_weighted(bits, weights)
    mean = sum((values[n - 1] + values[n]) / 2 for n in range(1, len(values))) / window
    return mean + delta_x / (gain * window)


def read_record(text):
    """The fields of a record: 'name value' lines for KEYS and one 'bits' line of 0 and 1."""
    fields, bits = {}, None
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words or words[0].startswith("#"):
            continue
        if words[0] == "bits":
            if bits is not None or any(word not in ("0", "1") for word in words[1:]):
                raise RecordError(f"line {number}: bits must appear once, as 0 and 1")
            bits = [1 if word == "1" else -1 for word in words[1:]]
        elif words[0] in KEYS and len(words) == 2:
            try:
                fields[words[0]] = float(words[1])
            except ValueError:
                raise RecordError(f"line {number}: {words[1]!r} is not a number") from None
        else:
            raise RecordError(f"line {number}: can't read {line.strip()!r}")
    missing = [key for key in KEYS if key not in fields] + ["bits"] * (bits is None)
    if missing:
        raise RecordError(f"the record lacks {', '.join(missing)}")
    if not all(math.isfinite(value) for value in fields.values()) or min(fields["period"], fields["tau"], fields["full_scale"]) <= 0:
        raise RecordError("period, tau and full_scale must be positive and every field finite")
    if fields["window"] != int(fields["window"]):
        raise RecordError("window must be a whole number of cycles")
    fields["bits"] = bits
    return fields


def recover_record(fields, weights):
    window = int(fields["window"])
    if len(fields["bits"]) != window + len(weights):
        raise RecordError(f"a window of {window} needs {window + len(weights)} decisions, not {len(fields['bits'])}")
    delta_x = (fields["x_end"] - fields["x_start"]) / fields["full_scale"]
    return recover(fields["bits"], delta_x, weights, fields["period"] / fields["tau"])


def main(argv=None):
    sys.path.insert(0, __file__.rpartition("/")[0] or ".")
    import taps

    parser = argparse.ArgumentParser(description="recover the DC input of a modulator record")
    parser.add_argument("record")
    args = parser.parse_args(argv)
    try:
        with open(args.record) as stream:
            value = recover_record(read_record(stream.read()), taps.design()["realized"])
    except (OSError, RecordError) as error:
        print(f"estimator: {error}", file=sys.stderr)
        return 1
    print(f"recovered_fs = {value:.6f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
