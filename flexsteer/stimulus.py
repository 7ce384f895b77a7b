"""Code sequences and timing shared by the transient decks and their post scripts."""

PERIOD = 10e-9
RESET_END = 4e-9
FIRST_EDGE = 10e-9
EDGE_TIME = 100e-12
SAMPLE_LEAD = 0.5e-9
TOGGLES = [0, 1023, 0, 1023, 682, 341, 682, 341, 0, 512, 511, 512]


def lfsr_codes(count, seed=0x2A5):
    """Pseudo-random 10-bit codes from a maximal-length LFSR (taps 10, 7)."""
    state, codes = seed, []
    for _ in range(count):
        codes.append(state)
        for _ in range(10):
            bit = ((state >> 9) ^ (state >> 6)) & 1
            state = ((state << 1) | bit) & 0x3FF
    return codes


FUNCTION_CODES = TOGGLES + lfsr_codes(32)
# The settling bench reads each final value from the output at the end of its
# hold. The datasheet curves (doc/curves.py) take the step down at edge 2, so
# they must follow any change of the hold.
SETTLING_HOLD = 2
SETTLING_CODES = [1023] * SETTLING_HOLD + [0] * SETTLING_HOLD
# The midscale transitions are taken twice: first straight after reset, when
# bit 9 has not yet moved, and again once every bit has moved both ways, as
# in a running part.
GLITCH_CODES = [511, 512, 511, 512, 511]
GLITCH_EDGES = {"up": 1, "down": 2, "upagain": 3, "downagain": 4}


def edge(k):
    """Rising clock edge that loads code k."""
    return FIRST_EDGE + k * PERIOD


def sample_time(k):
    return edge(k) + PERIOD - SAMPLE_LEAD


def stop_time(codes):
    return edge(len(codes)) + 1e-9


def settling_steps():
    """Edge, end of hold and one period before it, for the step up and the step down."""
    steps = []
    for first in (0, SETTLING_HOLD):
        last = first + SETTLING_HOLD - 1
        steps.append((edge(first), sample_time(last), sample_time(last - 1)))
    return steps


def _level(value, level):
    return f"{{{level}}}" if value else "0"


def data_pwl(codes, bit, level="vddd"):
    """PWL points for one data pin; data moves half a period before its edge."""
    points = ["0 0"]
    state = 0
    for k, code in enumerate(codes):
        new = (code >> bit) & 1
        if new != state:
            t = edge(k) - PERIOD / 2
            points.append(f"{t:.4e} {_level(state, level)}")
            points.append(f"{t + EDGE_TIME:.4e} {_level(new, level)}")
            state = new
    return " ".join(points)


def clock_pulse(level="vddd"):
    return f"pulse(0 {{{level}}} {FIRST_EDGE - EDGE_TIME / 2:.4e} {EDGE_TIME:.4e} {EDGE_TIME:.4e} {PERIOD / 2 - EDGE_TIME:.4e} {PERIOD:.4e})"


def reset_pwl(level="vddd"):
    return f"pwl(0 0 {RESET_END:.4e} 0 {RESET_END + EDGE_TIME:.4e} {{{level}}})"
