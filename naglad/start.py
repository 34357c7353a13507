"""Figures of the start-up benches"""
import sys

from naglad.measure import MeasureError
from naglad.post import _print, check_run, printed_figures, read_log, run_step

# the least share of its settled value that a filter which came up shows at
# the end of a start-up run, for I_in0 and the output current
UP_RATIO = 0.5

# the slow-ramp row's starts must also bring I_in0 within this of its settled value
IN0_SETTLED = 0.1


def _one(log, name, count=1):
    values = printed_figures(log, name)
    if len(values) != count:
        raise MeasureError(f"the deck printed {name} {len(values)} times, not {count}")
    return values


def startup():
    log = read_log()
    check_run(log)
    reference = _one(log, "iref_ua")[0]
    in0 = _one(log, "in0_ua")[0]
    output = _one(log, "iout_settled_ua")[0]
    ptat_settled = _one(log, "ptat_settled")[0]
    ptat_end = _one(log, "ptat_ramp_end")[0]
    reference_end = _one(log, "iref_ramp_end_ua")[0]
    in0_final = _one(log, "in0_final_ua")[0]
    output_final = _one(log, "iout_final_ua")[0]

    # check that the filter came up after the power-on released it
    for label, final, settled in (("I_in0", in0_final, in0), ("the output", output_final, output)):
        ratio = final / settled
        if not UP_RATIO <= ratio <= 1 / UP_RATIO:
            raise MeasureError(f"{label} is at {ratio:.3g} of its settled value 100 us after the ramp")

    _print("ptat_settled", ptat_settled)
    _print("ptat_ratio", ptat_end)
    _print("io_ratio", reference_end / reference)
    _print("output_ratio", output_final / output)


def startup_slow():
    log = read_log()
    check_run(log)
    errors = []
    for start in ("ramp", "zero"):
        io_ratio = _one(log, f"{start}_io_ratio")[0]
        in0_ratio = _one(log, f"{start}_in0_ratio")[0]
        _print(f"{start}_io_ratio", io_ratio)
        _print(f"{start}_in0_ratio", in0_ratio)
        if abs(in0_ratio - 1) > IN0_SETTLED:
            raise MeasureError(f"I_in0 is at {in0_ratio:.4g} of its settled value at the end of the {start} start")
        errors.append(100 * abs(io_ratio - 1))
    _print("io_error_pct", max(errors))


def main(argv):
    run_step("naglad.start", {"startup": startup, "startup_slow": startup_slow}, argv)


if __name__ == "__main__":
    main(sys.argv)
