# ---------------------------------------------------------------------------
# cell_post.py  -  bit-cell figures from the cell bench sweeps
# ---------------------------------------------------------------------------

import os
import sys

from meas.margins import MarginError, butterfly_snm, check_start, load_sweep, write_trip

Q = "v(xcell.q)"
QB = "v(xcell.qb)"


def butterfly(folder, condition):
    q_sweep = load_sweep(os.path.join(folder, f"cell_{condition}_q.dat"), [Q, QB])
    qb_sweep = load_sweep(os.path.join(folder, f"cell_{condition}_qb.dat"), [QB, Q])
    vdd = q_sweep[Q][-1]
    check_start(q_sweep[QB], q_sweep[Q], vdd, f"{condition} Q sweep")
    check_start(qb_sweep[Q], qb_sweep[QB], vdd, f"{condition} QB sweep")
    show(f"{condition} Q sweep", q_sweep)
    show(f"{condition} QB sweep", qb_sweep)
    return butterfly_snm(q_sweep[Q], q_sweep[QB], qb_sweep[QB], qb_sweep[Q])


def show(label, sweep):
    # First points go to the log without an equals sign, so they are not figures
    points = "  ".join(f"{name} {values[0]:.4f}" for name, values in sweep.items())
    print(f"# {label} first point: {points}")


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("cell_post: SIGNOFF_DIR is not set", file=sys.stderr)
        return 2

    try:
        hold = butterfly(folder, "hold")
        read = butterfly(folder, "read")

        write0 = load_sweep(os.path.join(folder, "cell_write0.dat"), ["v(wbl)", Q, QB])
        write1 = load_sweep(os.path.join(folder, "cell_write1.dat"), ["v(wblb)", Q, QB])
        show("write 0", write0)
        show("write 1", write1)
        trip0 = write_trip(write0["v(wbl)"], write0[Q], write0[QB])
        trip1 = write_trip(write1["v(wblb)"], write1[QB], write1[Q])
    except MarginError as error:
        print(f"cell_post: {error}", file=sys.stderr)
        return 1

    figures = [
        ("hold_snm_mv",      1e3 * hold,             1),
        ("read_snm_mv",      1e3 * read,             1),
        ("write_margin_mv",  1e3 * min(trip0, trip1), 1),
        ("write0_trip_mv",   1e3 * trip0,            1),
        ("write1_trip_mv",   1e3 * trip1,            1),
        ("write0_q_start_v", write0[Q][0],           4),
        ("write1_q_start_v", write1[Q][0],           4),
    ]
    for name, value, digits in figures:
        print(f"{name} = {value:.{digits}f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
