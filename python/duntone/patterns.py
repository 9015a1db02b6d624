import collections
import functools
from pathlib import Path

import numpy as np

from duntone import ladder, resonator

MEMORY_BITS = 1024
PHASE_BITS = 2                # STROBE phase, shifted in ahead of the pattern
FRAME_BITS = PHASE_BITS + MEMORY_BITS
PHASES = 1 << PHASE_BITS
RESET_PHASE = 0

# LEVELS WITH A FIXED EDGE COUNT
FIRST_LEVEL = 256
LAST_LEVEL = 768
MIDDLE_LEVEL = MEMORY_BITS // 2
RUNS = 256                    # runs of ones a period, 512 edges of SW
ONES = (1, 2, 3)              # lengths a run may take
ZEROS = (1, 2, 3, 4, 5, 6)    # lengths a gap may take
TABLE = Path(__file__).with_name("dcgen_patterns.txt")

# Search settings, all tried: partial patterns kept, the largest drift of the runs from one each
# 4 bits, the largest count error in ones, the weight of VDC's peak to peak against its rms, and
# whether VDC is read at every bit boundary or only at the ends of the runs and gaps
SEARCHES = (
    (128, 5, 1.5, 1.0, True),
    (128, 6, 1.5, 0.5, True),
    (128, 4, 1.5, 0.2, True),
    (192, 5, 1.5, 0.5, True),
    (128, 4, 1.5, 0.5, True),
    (128, 4, 1.5, 50.0, False),
    (128, 5, 1.5, 0.3, True),
    (128, 3, 1.0, 50.0, False),
    (128, 5, 1.75, 0.5, True),
    (96, 5, 1.5, 0.5, True),
    (128, 3, 1.5, 0.2, False),
    (128, 5, 1.5, 0.5, True),
    (96, 6, 1.0, 2.0, True),
    (256, 6, 1.75, 0.5, True),
    (64, 7, 1.0, 2.0, True),
    (96, 4, 1.75, 1.0, True),
    (128, 7, 1.75, 50.0, True),
)


def _whole(value, lowest, highest, name):
    if isinstance(value, bool) or not isinstance(value, int) or not lowest <= value <= highest:
        raise ValueError(f"{name} must be a whole number from {lowest} to {highest}, not {value!r}")


def first_order(level):
    """Bits 0 to 1023 of level k spread as evenly as the count allows: bit n is one where
    floor((n+1)k/1024) passes floor(nk/1024)."""
    _whole(level, 0, MEMORY_BITS, "the level")
    return [int((n + 1) * level // MEMORY_BITS > n * level // MEMORY_BITS)
            for n in range(MEMORY_BITS)]


RESET_PATTERN = first_order(MIDDLE_LEVEL)  # 01 repeated, the RTL's preset


def pattern(level):
    """Bits 0 to 1023 that memory B holds for level k.

    From k = 256 to 768 every pattern holds exactly 256 runs of ones, so that SW has the same
    512 edges a period at every level and their charge errors shift every level alike. Up to
    k = 512 the pattern is search(k), stored in dcgen_patterns.txt. Above 512 it is the
    complement of pattern(1024 - k), which has the same runs and the same ripple. Outside
    256 to 768 the count of ones cannot make 256 runs, and the pattern is first_order(k).
    """
    _whole(level, 0, MEMORY_BITS, "the level")
    if not FIRST_LEVEL <= level <= LAST_LEVEL:
        return first_order(level)
    if level > MIDDLE_LEVEL:
        return [1 - bit for bit in pattern(MEMORY_BITS - level)]
    return list(_table()[level])


@functools.lru_cache(maxsize=1)
def _table():
    table = {}
    for number, line in enumerate(TABLE.read_text().splitlines(), 1):
        if not line.strip() or line.startswith("#"):
            continue
        fields = line.split()
        if len(fields) != 2 or not fields[0].isdigit() or len(fields[1]) != MEMORY_BITS // 4:
            raise ValueError(f"{TABLE.name} line {number} is not a level and 256 hex digits")
        level = int(fields[0])
        bits = tuple(int(bit) for digit in fields[1] for bit in f"{int(digit, 16):04b}")
        if sum(bits) != level or runs(bits) != RUNS:
            raise ValueError(f"{TABLE.name} line {number} does not hold {level} ones in {RUNS} runs")
        table[level] = bits
    missing = [level for level in range(FIRST_LEVEL, MIDDLE_LEVEL + 1) if level not in table]
    if missing:
        raise ValueError(f"{TABLE.name} has no pattern for levels {missing[0]} to {missing[-1]}")
    return table


def table_line(level, bits):
    digits = "".join(f"{int(''.join(map(str, bits[index:index + 4])), 2):x}"
                     for index in range(0, MEMORY_BITS, 4))
    return f"{level} {digits}"


def runs(bits):
    """Runs of ones around the ring, half the edges."""
    bits = list(bits)
    return sum(1 for index, bit in enumerate(bits) if bit and not bits[index - 1])


# RUN SEARCH

def _orbit(level, rc):
    """Ladder state at the start of a run of the ideal pattern: runs of k/256 bits every 4."""
    length = level / RUNS
    mean = level / MEMORY_BITS
    high, high_input = ladder.segment(rc, length)
    low, low_input = ladder.segment(rc, MEMORY_BITS / RUNS - length)
    step = low @ high
    drive = low @ high_input * (1 - mean) - low_input * mean
    return np.linalg.solve(np.eye(2) - step, drive)


def _search(level, kept, drift, count_error, peak_weight, every_bit, rc):
    mean = level / MEMORY_BITS
    longest = max(max(ONES), max(ZEROS))
    transitions = {count: ladder.segment(rc, count) for count in range(1, longest + 1)}
    ones = np.repeat(np.array(ONES), len(ZEROS))
    zeros = np.tile(np.array(ZEROS), len(ONES))
    choices = ones.size
    high = np.array([transitions[count][0] for count in ones])
    high_input = np.array([transitions[count][1] for count in ones])
    low = np.array([transitions[count][0] for count in zeros])
    low_input = np.array([transitions[count][1] for count in zeros])

    start = _orbit(level, rc)
    state = start[None].copy()
    used = np.zeros(1, int)
    placed = np.zeros(1, int)
    squares = np.zeros(1)
    top = np.full(1, start[1])
    bottom = np.full(1, start[1])
    history = []
    for run in range(RUNS):
        left = RUNS - run - 1

        # state after the run of ones and after the gap
        after_high = np.einsum("cij,pj->pci", high, state) + high_input[None] * (1 - mean)
        after_low = np.einsum("cij,pcj->pci", low, after_high) - low_input[None] * mean
        readings = [after_high[..., 1], after_low[..., 1]]
        if every_bit:
            for count in range(1, max(ONES)):
                step, drive = transitions[count]
                inside = np.einsum("j,pj->p", step[1], state)[:, None] + drive[1] * (1 - mean)
                readings.append(np.where(ones > count, inside, readings[0]))
            for count in range(1, max(ZEROS)):
                step, drive = transitions[count]
                inside = np.einsum("j,pcj->pc", step[1], after_high) - drive[1] * mean
                readings.append(np.where(zeros > count, inside, readings[1]))
        readings = np.stack(readings)
        new_top = np.maximum(top[:, None], readings.max(0))
        new_bottom = np.minimum(bottom[:, None], readings.min(0))
        new_squares = squares[:, None] + readings[0] ** 2 + readings[1] ** 2

        # closing rules
        new_used = used[:, None] + ones + zeros
        new_placed = placed[:, None] + ones
        phase = new_used - 4 * (run + 1)
        error = new_placed - mean * new_used
        allowed = ((np.abs(error) <= count_error) & (np.abs(phase) <= min(drift, 4 * left))
                   & (level - new_placed >= left) & (level - new_placed <= max(ONES) * left)
                   & (MEMORY_BITS - level - (new_used - new_placed) >= left)
                   & (MEMORY_BITS - level - (new_used - new_placed) <= max(ZEROS) * left))
        cost = peak_weight * (new_top - new_bottom) + np.sqrt(new_squares / (run + 1))
        if left == 0:
            allowed &= (new_used == MEMORY_BITS) & (new_placed == level)
            cost = cost + np.abs(after_low - start).sum(-1)

        # Costs are rounded so that the order does not hang on the last bits of the arithmetic
        cost = np.round(np.where(allowed, cost, np.inf).ravel(), 12)
        order = np.argsort(cost, kind="stable")
        order = order[np.isfinite(cost[order])][:kept]
        if order.size == 0:
            return None
        parents, picks = np.divmod(order, choices)
        history.append((parents, picks))
        state = after_low.reshape(-1, 2)[order]
        used = new_used.ravel()[order]
        placed = new_placed.ravel()[order]
        squares = new_squares.ravel()[order]
        top = new_top.ravel()[order]
        bottom = new_bottom.ravel()[order]

    path = 0
    picks = []
    for parents, chosen in reversed(history):
        picks.append(chosen[path])
        path = parents[path]
    bits = []
    for pick in reversed(picks):
        bits += [1] * int(ones[pick]) + [0] * int(zeros[pick])
    return bits


def search(level, rc=ladder.FASTEST_RC):
    """The pattern of level k, 256 to 512, as the run search builds it.

    Runs are placed one after another, each of 1 to 3 ones and a gap of 1 to 6 zeros. The
    search keeps the partial patterns whose VDC through the ideal ladder (stages of RC
    rc, started on the orbit of the ideal pattern) has the least peak to peak plus rms, and
    it keeps the count of ones and the phase of the runs within the bounds of each setting, so
    that the period closes on 256 runs and k ones. Every setting of SEARCHES is tried, and the
    pattern with the least ripple by ladder.ripple is kept (the first of equals).
    """
    _whole(level, FIRST_LEVEL, MIDDLE_LEVEL, "the searched level")
    best = None
    for setting in SEARCHES:
        bits = _search(level, *setting, rc)
        if bits is None:
            continue
        size = ladder.ripple(bits, rc)
        if best is None or size < best[0]:
            best = (size, bits)
    if best is None:
        raise ValueError(f"no setting closes a pattern of level {level}")
    return best[1]


def frame(bits, strobe_phase=RESET_PHASE):
    """The bits to shift into memory B, first to last: the STROBE phase, most significant bit
    first, then pattern bit 0 to bit 1023. Bit 0 leaves on DCBIT at the edge that loads."""
    bits = list(bits)
    if len(bits) != MEMORY_BITS or any(bit not in (0, 1) or isinstance(bit, bool) for bit in bits):
        raise ValueError(f"a pattern is {MEMORY_BITS} bits of 0 or 1")
    _whole(strobe_phase, 0, PHASES - 1, "the STROBE phase")
    phase = [(strobe_phase >> index) & 1 for index in reversed(range(PHASE_BITS))]
    return phase + bits


def level_frame(level, strobe_phase=RESET_PHASE):
    return frame(pattern(level), strobe_phase)


def longest_run(bits):
    """The longest run of equal bits, counted around the ring."""
    bits = list(bits)
    if not bits:
        raise ValueError("an empty pattern has no run")
    if len(set(bits)) == 1:
        return len(bits)
    start = next(index for index in range(len(bits)) if bits[index] != bits[index - 1])
    turned = bits[start:] + bits[:start]
    longest = run = 1
    for previous, bit in zip(turned, turned[1:]):
        run = run + 1 if bit == previous else 1
        longest = max(longest, run)
    return longest


# LOGIC MODEL
RECORD_MARK = 4               # a STROBE that rises on record clocks 0 to 3 takes the first sample


class Memory:
    """Register-transfer model of memory B, STROBE and the CMP capture, one call of clock() per
    rising CKL edge. The ring is kept in read order, so bits[0] leaves on DCBIT next."""

    def __init__(self):
        self.reset()

    def reset(self):
        self.bits = collections.deque(RESET_PATTERN)
        self.phase_frame = 0
        self.strobe_phase = RESET_PHASE
        self.memory_enable = 0
        self.loop_enable = 0
        self.dc_bit = 0
        self.divider = 0
        self.strobe = 0
        self.record = 0
        self.cmp_out = 0
        self.cmp_first = 0
        self.reset_edges = resonator.RESET_STAGES

    def clock(self, rst=0, data=0, enable=0, target=0, cmp=0):
        if rst:
            self.reset()
            return
        if self.reset_edges:
            self.reset_edges -= 1
            return

        loop_enable = 1 if enable or target else 0
        memory_enable = 1 if enable or not target else 0

        # Memory B
        leaving = self.bits.popleft()
        self.bits.append(leaving if memory_enable else data & 1)
        if not memory_enable:
            self.phase_frame = ((self.phase_frame << 1) | leaving) & (PHASES - 1)
        strobe_phase = self.strobe_phase
        if memory_enable and not self.memory_enable:
            self.strobe_phase = self.phase_frame
        self.memory_enable = memory_enable
        self.dc_bit = leaving

        # STROBE, record and capture
        if self.strobe:
            self.cmp_out = cmp & 1
            self.cmp_first = 1 if self.record < RECORD_MARK else 0
        self.divider = (self.divider + 1) % PHASES
        self.strobe = 1 if self.divider == strobe_phase else 0
        loading = loop_enable and not self.loop_enable
        self.record = 0 if loading else (self.record + 1) % resonator.RECORD
        self.loop_enable = loop_enable

    def state(self):
        return (self.dc_bit, self.strobe, self.cmp_out, self.cmp_first)
