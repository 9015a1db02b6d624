import collections

from duntone import resonator

MEMORY_BITS = 1024
PHASE_BITS = 2                # STROBE phase, shifted in ahead of the pattern
FRAME_BITS = PHASE_BITS + MEMORY_BITS
PHASES = 1 << PHASE_BITS
RESET_LEVEL = 512             # the pattern that reset leaves in memory B
RESET_PHASE = 0


def _whole(value, lowest, highest, name):
    if isinstance(value, bool) or not isinstance(value, int) or not lowest <= value <= highest:
        raise ValueError(f"{name} must be a whole number from {lowest} to {highest}, not {value!r}")


def pattern(level):
    """Bits 0 to 1023 of level k: bit n is one where floor((n+1)k/1024) passes floor(nk/1024)."""
    _whole(level, 0, MEMORY_BITS, "the level")
    return [int((n + 1) * level // MEMORY_BITS > n * level // MEMORY_BITS)
            for n in range(MEMORY_BITS)]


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
        self.bits = collections.deque(pattern(RESET_LEVEL))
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
