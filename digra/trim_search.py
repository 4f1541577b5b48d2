import math
from dataclasses import dataclass

BITS = 6
MIDSCALE = (2**BITS - 1) / 2  # 31.5, the code at which the DAC output is zero


@dataclass(frozen=True)
class TrimResult:
    code: int
    residual: float  # held-output offset after CAL falls, same unit as the offset
    decisions: tuple  # DEC of each comparison, bit 5 first


def _number(name, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ValueError(f"{name} must be a finite number, got {value!r}")
    return float(value)


def dac_output(code, step, bit_errors, centering=0.0):
    """Held-output shift from the DAC at one code, in the unit of step."""
    level = code - MIDSCALE - centering + sum(error for bit, error in enumerate(bit_errors) if code >> bit & 1)
    return level * step


def search(offset, step, comparator_offset=0.0, bit_errors=(0.0,) * BITS, centering=0.5):
    """Run the search on a held-output offset and return the code and the residual.

    bit_errors are the errors of the binary-weighted sources in steps, T0 first. While CAL is high the
    centering unit subtracts centering steps, so each comparison falls midway between two codes. The
    comparator reads DEC = 1 when the held value plus its input-referred offset is above zero.
    """
    offset = _number("offset", offset)
    step = _number("step", step)
    comparator_offset = _number("comparator_offset", comparator_offset)
    centering = _number("centering", centering)
    if step <= 0:
        raise ValueError(f"step must be positive, got {step}")
    bit_errors = tuple(_number("bit error", error) for error in bit_errors)
    if len(bit_errors) != BITS:
        raise ValueError(f"need {BITS} bit errors, got {len(bit_errors)}")

    code = 1 << (BITS - 1)
    decisions = []
    for bit in reversed(range(BITS)):
        held = offset + dac_output(code, step, bit_errors, centering)
        decision = int(held + comparator_offset > 0)
        decisions.append(decision)
        if decision:
            code &= ~(1 << bit)
        if bit:
            code |= 1 << (bit - 1)

    residual = offset + dac_output(code, step, bit_errors)
    return TrimResult(code, residual, tuple(decisions))


def differential_nonlinearity(bit_errors):
    """Largest magnitude of the DNL over all codes, in steps."""
    if len(bit_errors) != BITS:
        raise ValueError(f"need {BITS} bit errors, got {len(bit_errors)}")
    levels = [dac_output(code, 1.0, bit_errors) for code in range(2**BITS)]
    return max(abs(upper - lower - 1.0) for lower, upper in zip(levels, levels[1:]))
