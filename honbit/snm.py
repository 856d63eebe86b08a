import os
import sys

from honbit.curves import MeasureError, interpolate, read_columns


def largest_square(forward, backward):
    """Static noise margin of a butterfly, as the sides of the largest squares in its two lobes.

    forward is QB as a function of Q, backward is Q as a function of QB; both are
    lists of (input, output) points.  Returns the sides for the lobe with Q low and the lobe with Q high, in volts.
    """
    for name, curve in (("forward", forward), ("backward", backward)):
        if len(curve) < 3:
            raise MeasureError(f"{name} curve has fewer than 3 points")
        inputs = [point[0] for point in curve]
        if any(b <= a for a, b in zip(inputs, inputs[1:])):
            raise MeasureError(f"{name} curve input is not rising")

    f_in = [p[0] for p in forward]
    f_out = [p[1] for p in forward]
    b_in = [p[0] for p in backward]
    b_out = [p[1] for p in backward]

    def f(q):
        return interpolate(f_in, f_out, q)

    def g(qb):
        return interpolate(b_in, b_out, qb)

    # lobe with Q high: a square standing on the forward curve at (x, f(x)) fits
    # while its far corner stays left of the backward curve
    # lobe with Q low: a square standing on the backward curve at (g(y), y) fits
    # while its far corner stays below the forward curve
    low = min(f_in[0], b_in[0])
    high = max(f_in[-1], b_in[-1])
    span = high - low
    steps = 400
    q_high = 0.0
    q_low = 0.0
    for i in range(steps + 1):
        x = low + span * i / steps
        y = f(x)
        q_high = max(q_high, _fit(lambda s: x + s <= g(y + s), span))
        y = low + span * i / steps
        x = g(y)
        q_low = max(q_low, _fit(lambda s: y + s <= f(x + s), span))
    return q_low, q_high


def _fit(fits, limit):
    if not fits(0.0):
        return 0.0
    low, high = 0.0, limit
    while high - low > 1e-4:
        middle = (low + high) / 2
        if fits(middle):
            low = middle
        else:
            high = middle
    return low


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    forward = [(r[1], r[3]) for r in read_columns(os.path.join(folder, "vtc_qb_of_q.txt"), 2)]
    backward = [(r[1], r[3]) for r in read_columns(os.path.join(folder, "vtc_q_of_qb.txt"), 2)]
    q_low, q_high = largest_square(forward, backward)
    print(f"hsnm_q0_mv = {q_low * 1e3:.2f}")
    print(f"hsnm_q1_mv = {q_high * 1e3:.2f}")
    print(f"hsnm_mv = {min(q_low, q_high) * 1e3:.2f}")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        print(f"hold: {error}", file=sys.stderr)
        sys.exit(1)
