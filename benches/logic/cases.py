import argparse
import sys

from digra.trim_search import BITS, search

STEP = 1.6e-3  # held-output step at typical
BIT_ERRORS = (0.05, -0.04, 0.06, -0.05, 0.08, -0.1)  # steps, T0 first
NO_ERRORS = (0.0,) * BITS
RELEASE_PHASE = 8.125  # ns after chip 0, clear of every clock edge
NO_PULSE = -1
PULSE_WINDOWS = range(8)  # 0 to 5 during the search, 6 and 7 after DONE
PULSE_PAIRS = ((-20.6, 13.3), (10.2, -40.2), (0.2, -0.3))  # offsets before and after the pulse, in steps


def trial_codes(decisions):
    """Code standing in the window that each decision reads, bit 5 first."""
    codes = []
    code = 1 << (BITS - 1)
    for index, decision in enumerate(decisions):
        bit = BITS - 1 - index
        codes.append(code)
        if decision:
            code &= ~(1 << bit)
        if bit:
            code |= 1 << (bit - 1)
    return codes


def expected(offset, comparator_offset, bit_errors):
    result = search(offset, STEP, comparator_offset, bit_errors)
    trials = trial_codes(result.decisions)
    if len(trials) != BITS:
        raise ValueError(f"search gave {len(result.decisions)} decisions")
    bits = "".join(str(decision) for decision in result.decisions)
    return [str(result.code), bits, *map(str, trials), repr(result.residual)]


def case(name, offset, comparator_offset=0.0, bit_errors=NO_ERRORS, phase=RELEASE_PHASE, pulse=NO_PULSE, after=None):
    if not 0 < phase < 32:
        raise ValueError(f"release phase {phase} ns is not inside the window, clear of its DUMP edges")
    if after is None:
        after = offset
    fields = [name, repr(offset), repr(after), repr(STEP), repr(comparator_offset)]
    fields += [repr(error) for error in bit_errors]
    fields += [repr(phase), str(pulse)]
    fields += expected(offset, comparator_offset, bit_errors)
    fields += expected(after, comparator_offset, bit_errors)
    return " ".join(fields)


def half_steps(low, high, stride=1):
    return [m * STEP / 2 for m in range(low, high + 1, stride)]


def all_cases():
    cases = []

    # OFFSETS ON AND BETWEEN CODES
    for offset in half_steps(-62, 62):
        cases.append(case(f"offset_{offset * 1e3:+.2f}mV", offset))
    for k in range(-31, 32, 3):
        offset = (k + 0.37) * STEP
        cases.append(case(f"between_{offset * 1e3:+.3f}mV", offset))
    for offset in (-60e-3, -50.4e-3, 50.4e-3, 60e-3):
        cases.append(case(f"saturation_{offset * 1e3:+.1f}mV", offset))

    # COMPARATOR OFFSET AND DAC BIT ERRORS
    for comparator_offset in (0.7e-3, -0.45e-3):
        for offset in half_steps(-60, 60, 5):
            cases.append(case(f"comparator_{comparator_offset * 1e3:+.2f}mV_{offset * 1e3:+.2f}mV", offset,
                              comparator_offset))
    for sign in (1, -1):
        errors = tuple(sign * error for error in BIT_ERRORS)
        for offset in half_steps(-60, 60, 6):
            cases.append(case(f"bits{sign:+d}_{offset * 1e3:+.2f}mV", offset, bit_errors=errors))

    # RELEASE ACROSS A WINDOW
    for index in range(128):
        phase = 0.125 + 0.25 * index
        offset = ((index * 37) % 125 - 62) * STEP / 2
        comparator_offset = 0.0 if index % 2 == 0 else -0.3e-3
        errors = BIT_ERRORS if index % 3 == 0 else NO_ERRORS
        cases.append(case(f"release_{phase:.3f}ns", offset, comparator_offset, errors, phase=phase))

    # RESET PULSE AT CHIP 18
    for before, after in PULSE_PAIRS:
        for window in PULSE_WINDOWS:
            cases.append(case(f"pulse_w{window}_{before:+.1f}to{after:+.1f}steps", before * STEP,
                              pulse=window, after=after * STEP))
    return cases


def gate_cases():
    """Subset for the gate-level runs."""
    cases = [case(f"offset_{offset * 1e3:+.2f}mV", offset) for offset in half_steps(-62, 62, 6)]
    cases += [case(f"comparator_+0.70mV_{offset * 1e3:+.2f}mV", offset, 0.7e-3) for offset in half_steps(-60, 60, 20)]
    cases += [case(f"bits+1_{offset * 1e3:+.2f}mV", offset, bit_errors=BIT_ERRORS) for offset in half_steps(-60, 60, 20)]
    # A release within the recovery window of armed may be taken at either DUMP edge, so none is placed there.
    for phase in (1.125, 3.875, 4.375, 15.875, 16.375, 30.875):
        cases.append(case(f"release_{phase:.3f}ns", -20.6 * STEP, phase=phase))
    for window in (2, 7):
        cases.append(case(f"pulse_w{window}_-20.6to+13.3steps", -20.6 * STEP, pulse=window, after=13.3 * STEP))
    return cases


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", required=True)
    parser.add_argument("--set", choices=("rtl", "gate"), default="rtl")
    args = parser.parse_args(argv)
    cases = all_cases() if args.set == "rtl" else gate_cases()
    if len({line.split()[0] for line in cases}) != len(cases):
        raise ValueError("case names repeat")
    with open(args.out, "w") as stream:
        stream.write("\n".join(cases) + "\n")
    print(len(cases))


if __name__ == "__main__":
    sys.exit(main())
