#!/usr/bin/env python3
# ------------------------------------------------------------------
# line_nominal.py  Nominal line's own interval error at its lock
# ------------------------------------------------------------------
import resource
import sys

import line
import loop
import mismatch
import spicerun


def main():
    env = spicerun.corner()
    env["dir"].mkdir(parents=True, exist_ok=True)
    period = 1 / mismatch.F_REF
    before = resource.getrusage(resource.RUSAGE_CHILDREN)

    errors = mismatch.nominal_errors(env, loop.preset_at(env["process"], period), period)

    for index, error in enumerate(errors):
        print(f"interval{index}_ps = {error * 1e12:.3f}")
    print(f"rms_ps = {mismatch.error_rms(errors) * 1e12:.3f}")
    print(f"transistors = {line.transistors(env)}")
    print(f"cpu_s = {loop.spent(before):.1f}")


if __name__ == "__main__":
    try:
        main()
    except (spicerun.SimulationError, ValueError) as error:
        print(f"line_nominal: {error}", file=sys.stderr)
        sys.exit(1)
