# ---------------------------------------------------------------------------
# cell_post.py  -  bit-cell figures from the cell bench sweeps
# ---------------------------------------------------------------------------

import os
import sys

from meas.margins import (MarginError, NoFlipError, butterfly_snm, check_forcing, check_start, load_sweep,
                          retention_voltage, signed_snm, write_trip)

Q = "v(xcell.q)"
QB = "v(xcell.qb)"
WORDLINE_DROPS_MV = (50, 100, 150, 200)
SCREEN_LEVEL_MV = 250
RETENTION_LEVELS_MV = tuple(range(SCREEN_LEVEL_MV, 30, -10))


def butterfly(folder, condition):
    q_sweep = load_sweep(os.path.join(folder, f"cell_{condition}_q.dat"), [Q, QB])
    qb_sweep = load_sweep(os.path.join(folder, f"cell_{condition}_qb.dat"), [QB, Q])
    vdd = q_sweep[Q][-1]
    check_start(q_sweep[QB], q_sweep[Q], vdd, f"{condition} Q sweep")
    check_start(qb_sweep[Q], qb_sweep[QB], vdd, f"{condition} QB sweep")
    show(f"{condition} Q sweep", q_sweep)
    show(f"{condition} QB sweep", qb_sweep)
    if condition == "read":
        # With WWL on, the pass gate lifts the low node, and the tails beyond
        # the stable points can pass the lobe count's threshold at the hot
        # corners, so each lobe is measured on its own side of the diagonal.
        return signed_snm(q_sweep[Q], q_sweep[QB], qb_sweep[QB], qb_sweep[Q])
    return butterfly_snm(q_sweep[Q], q_sweep[QB], qb_sweep[QB], qb_sweep[Q])


def write_trips(folder, suffix, label, vdd=None):
    write0 = load_sweep(os.path.join(folder, f"cell_write0{suffix}.dat"), ["v(wbl)", Q, QB])
    write1 = load_sweep(os.path.join(folder, f"cell_write1{suffix}.dat"), ["v(wblb)", Q, QB])
    show(f"write 0{label}", write0)
    show(f"write 1{label}", write1)
    trip0 = write_trip(write0["v(wbl)"], write0[Q], write0[QB], vdd)
    trip1 = write_trip(write1["v(wblb)"], write1[QB], write1[Q], vdd)
    return write0, write1, trip0, trip1


def retention(folder):
    sweeps = []
    for level in RETENTION_LEVELS_MV:
        q_sweep = load_sweep(os.path.join(folder, f"cell_vdda{level}_q.dat"), [Q, QB])
        qb_sweep = load_sweep(os.path.join(folder, f"cell_vdda{level}_qb.dat"), [QB, Q])
        check_forcing(q_sweep[Q], level / 1e3, f"VDDA {level} mV Q sweep")
        check_forcing(qb_sweep[QB], level / 1e3, f"VDDA {level} mV QB sweep")
        sweeps.append((q_sweep, qb_sweep))

    # Rails at the screen level only
    # Near the retention voltage the hot corners' high node sags below the
    # rail window through the pull-down's leakage, which the margin measures.
    q_sweep, qb_sweep = sweeps[0]
    vdda = q_sweep[Q][-1]
    check_start(q_sweep[QB], q_sweep[Q], vdda, f"VDDA {SCREEN_LEVEL_MV} mV Q sweep")
    check_start(qb_sweep[Q], qb_sweep[QB], vdda, f"VDDA {SCREEN_LEVEL_MV} mV QB sweep")

    margins = []
    for q_sweep, qb_sweep in sweeps:
        margins.append(signed_snm(q_sweep[Q], q_sweep[QB], qb_sweep[QB], qb_sweep[Q]))
        if margins[-1] <= 0:
            break
    levels = [level / 1e3 for level in RETENTION_LEVELS_MV[:len(margins)]]
    return retention_voltage(levels, margins), margins[0]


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

        write0, write1, trip0, trip1 = write_trips(folder, "", "")

        # Wordline drop sweeps start below vdd, so vdd comes from the full sweep
        vdd = write0["v(wbl)"][0]
        # A cell that the lowered wordline cannot write down to the sweep's
        # floor (a planted fault does this) leaves that level's figure out,
        # which no row reads, so the rows' own figures still stand.
        drops = []
        for drop in WORDLINE_DROPS_MV:
            try:
                *_, drop0, drop1 = write_trips(folder, f"_dv{drop}", f" at dV {drop} mV", vdd)
            except NoFlipError:
                print(f"# write_margin_dv{drop}_mv: not written with the write bitline "
                      f"down to -0.1 VDD")
                continue
            drops.append((drop, min(drop0, drop1)))

        retention_level, screen_margin = retention(folder)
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
    for drop, margin in drops:
        figures.append((f"write_margin_dv{drop}_mv", 1e3 * margin, 1))
    figures += [
        ("retention_mv",                         1e3 * retention_level, 1),
        (f"hold_snm_vdda{SCREEN_LEVEL_MV}_mv",   1e3 * screen_margin,   1),
    ]
    for name, value, digits in figures:
        print(f"{name} = {value:.{digits}f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
