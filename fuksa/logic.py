# ============================================================================
# logic.py                Logic testbench cases, run and figures
# ============================================================================
"""Cases for the Icarus testbench of fuksa_ctrl, with the readings that the
reference range rule expects, and the bench command that prints
failures and conversions."""

import os
import re
import subprocess
from dataclasses import dataclass, field

from fuksa import ranging
from fuksa.records import RecordError, run_post, tool

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CTRL = os.path.join(ROOT, "rtl", "fuksa_ctrl.sv")
BENCH = os.path.join(ROOT, "tests", "rtl", "fuksa_ctrl_tb.sv")

OFFSET_12MV = 12.288
REFERENCE = 35e3
PLUS_MINUS = [0.03 * (-1) ** index for index in range(9)]
MINUS_PLUS = [-0.03 * (-1) ** index for index in range(9)]
LEVEL_PATTERNS = (0.0, 0.03, -0.03, PLUS_MINUS, MINUS_PLUS)
OFFSETS = (0.0, OFFSET_12MV, -OFFSET_12MV)
PATTERNS = [(levels, offset) for levels in LEVEL_PATTERNS for offset in OFFSETS]

# Phases of a conversion in which the bench asserts rst_n
RESET_PHASES = {1: "settling", 2: "release", 3: "warmup", 4: "trials", 5: "done"}


# Settling floor of the conversion after one that read over range: an open
# or over-range pin lets the force bus rise and pull VC, whose loop needs
# this long to bring the DAC current back (README, switching transients).
RECOVERY_CYCLES = 128


def settle_cycles(range_index, settle, after_over=False):
    """Clock cycles from START to SAMPLE falling, max(16, 2^(9-k)) times the
    multiplier 2^settle, and at least RECOVERY_CYCLES times it after a
    conversion that read over range."""
    base = max(16, 2 ** (9 - range_index))
    if after_over:
        base = max(base, RECOVERY_CYCLES)
    return base * 2 ** settle


# ----------------------------------------------------------------------------
# Cases
# ----------------------------------------------------------------------------
# Phases of a conversion in which the bench changes its inputs
CHANGE_PHASES = {1: "settling", 2: "release", 3: "trials"}

# The sensor pin of most cases, which the channel benches read too
PIN = 5
REFRES = ranging.REFRES
INVALID_ADDRESSES = [address for address in range(64) if not ranging.is_address(address)]


@dataclass
class Step:
    """One START: the address, its resistance, the inputs before START and
    any change of them while the conversion runs.

    sensor is the resistance of the addressed pin, and reference that of
    REFRES. A START on a refused address converts nothing. reset names the
    phase in which rst_n cuts the conversion short, or is 0. change names the
    phase in which force_range, range_in, settle and the address take their
    after values, or is 0. release drops force_range while settling, so that
    the range rule acts on the code."""
    sensor: float
    force: int = 0
    range_in: int = 0
    release: int = 0
    address: int = PIN
    reference: float = REFERENCE
    settle: int = 0
    extra: int = 0
    reset: int = 0
    change: int = 0
    force_after: int = None
    range_after: int = None
    settle_after: int = None
    address_after: int = None

    def __post_init__(self):
        if self.release:
            if self.change not in (0, 1) or self.force_after:
                raise ValueError("release is a drop of force_range while settling")
            self.change, self.force_after = 1, 0
        if self.change not in (0,) + tuple(CHANGE_PHASES):
            raise ValueError("no change phase %r" % self.change)
        if self.change and self.reset:
            raise ValueError("a conversion cut short by reset changes no input")
        if not 0 <= self.address < 64:
            raise ValueError("address %r is not 6 bits" % self.address)
        if self.refused() and (self.change or self.reset or self.extra):
            raise ValueError("a refused START has no conversion to change or cut short")

    def refused(self):
        return not ranging.is_address(self.address)

    def resistance(self):
        return self.reference if self.address == REFRES else self.sensor

    def after(self):
        """force_range, range_in, settle and the address from the change on."""
        return tuple(before if later is None or not self.change else later
                     for before, later in ((self.force, self.force_after),
                                           (self.range_in, self.range_after),
                                           (self.settle, self.settle_after),
                                           (self.address, self.address_after)))


@dataclass
class Case:
    name: str
    steps: list = field(default_factory=list)
    offset: float = 0.0
    levels: object = 0.0

    def level_errors(self):
        if isinstance(self.levels, float):
            return [self.levels] * 9
        return list(self.levels)

    def expected(self):
        """Readings that the range rule gives for the bench's sequence, one
        for each step, the reading that a reset cuts short included, and
        None for a refused START.

        Each pin keeps its own range. A conversion runs on the inputs
        present at START, and force_range with range_in at done set the
        converted pin's next range."""
        errors = self.level_errors()
        ranges, found = [0] * ranging.PINS, []
        for step in self.steps:
            if step.refused():
                found.append(None)
                continue
            range_index = ranging.conversion_range(ranges, step.address, step.force,
                                                   step.range_in)
            code = ranging.reading(step.resistance(), range_index, errors, self.offset)
            found.append(ranging.Reading(range_index, code, code >= ranging.OVER_RANGE_CODE))

            force, range_in, _, _ = step.after()
            if step.reset:
                ranges = [0] * ranging.PINS
            else:
                ranges = ranging.stored_ranges(ranges, step.address, code, range_index, force,
                                               range_in)
        return found

    def windows(self):
        """Settling cycles of each step that converts, None for a refused
        START. The logic's over output, which reset clears and a refused
        START leaves, sets the floor of the next conversion's window."""
        after_over, found = False, []
        for step, reading in zip(self.steps, self.expected()):
            if reading is None:
                found.append(None)
                continue
            found.append(settle_cycles(reading.range, step.settle, after_over))
            after_over = reading.over and not step.reset
        return found

    def conversions(self):
        return sum(1 for step in self.steps if not step.reset and not step.refused())

    def refusals(self):
        return sum(1 for step in self.steps if step.refused())

    def cycles(self):
        """Clock cycles from START to done of the conversions, at least."""
        return sum(window + 15 for step, window in zip(self.steps, self.windows())
                   if not step.reset and window is not None)

    def lines(self, number):
        factors = " ".join(repr(1 + error) for error in self.level_errors())
        text = ""
        for step, reading, window in zip(self.steps, self.expected(), self.windows()):
            if reading is None:
                result = (0, 0, 0, 0, 1)
            else:
                result = (reading.range, reading.code, int(reading.over), window, 0)
            text += "%d %d %d %d %d %d %d %d %d %d %d %d %r %r %r %s %d %d %d %d %d\n" % (
                (number, step.force, step.range_in, step.settle, step.address, step.extra,
                 step.reset, step.change) + step.after() + (
                step.sensor, step.reference, self.offset, factors) + result)
        return text


def sequence(name, sensors, start, forced=1, free=0, release=1, offset=0.0, levels=0.0,
             **options):
    """free conversions from reset, then forced ones at start, the last released."""
    steps = []
    for number, sensor in enumerate(sensors, start=1):
        force = free < number <= free + forced
        release_now = force and release and number == free + forced
        steps.append(Step(sensor, int(force), start, int(release_now), **options))
    return Case(name, steps, offset, levels)


def at_code(code, range_index):
    """Resistance that reads code on range_index, away from ties on every range."""
    return (code + 0.3) / 1024 / (100e-9 * 2 ** range_index)


def every_code_on_every_range():
    """One run in which every code is read on every range, each followed by a
    free conversion that shows the next range.

    Where the present range has no code left, a code already read moves on to
    the range with most codes left, or else a forced conversion jumps there."""
    left = {range_index: set(range(1024)) for range_index in range(9)}
    steps, range_index, force = [], 0, 0
    while any(left.values()):
        if left[range_index]:
            code = min(left[range_index])
            left[range_index].discard(code)
            following = ranging.next_range(code, range_index)
        else:
            following = max(range(9), key=lambda index: (len(left[index]), -index))
            moves = [code for code in range(1024)
                     if ranging.next_range(code, range_index) == following]
            code = moves[0] if moves else 700
        steps.append(Step(at_code(code, range_index), force, range_index, force))
        force = int(ranging.next_range(code, range_index) != following)
        range_index = following
    steps.append(Step(at_code(700, range_index)))
    return Case("every_code_on_every_range", steps)


def changed(case, index, phase, **after):
    """The case with the inputs of conversion index changed in phase."""
    step = case.steps[index]
    step.change = phase
    for name, value in after.items():
        setattr(step, name + "_after", value)
    return case


def changes_while_converting():
    """Cases that change the address, range_in, settle or force_range while a
    conversion runs. The conversion must run on its inputs at START, and
    only force_range and range_in at done reach the next conversion."""
    cases = []
    for phase, label in CHANGE_PHASES.items():
        # to REFRES and back, with the two far apart
        rising = sequence("address_to_refres_in_%s" % label, [1e5] * 4, 0, reference=9e6)
        for step in rising.steps[2:]:
            step.address = REFRES
        cases.append(changed(rising, 1, phase, address=REFRES))
        falling = sequence("address_from_refres_in_%s" % label, [9e6] * 4, 0, reference=1e5,
                           address=REFRES)
        for step in falling.steps[2:]:
            step.address = PIN
        cases.append(changed(falling, 1, phase, address=PIN))

        # to another pin, whose own range the next conversion takes, and back
        other = scan("address_to_pin_%d_in_%s" % (OTHER_PIN, label), {PIN: 1e5, OTHER_PIN: 9e6},
                     [PIN, PIN, OTHER_PIN, OTHER_PIN, PIN, OTHER_PIN, PIN])
        cases.append(changed(other, 1, phase, address=OTHER_PIN))

        # to a refused address, which the next START meets
        refused = sequence("address_to_refused_in_%s" % label, [3e5] * 4, 0)
        refused.steps[2].address = INVALID_ADDRESSES[phase * 11 % len(INVALID_ADDRESSES)]
        cases.append(changed(refused, 1, phase, address=refused.steps[2].address))

        # range_in while forced, which sets the next range at done
        forced = sequence("range_in_moves_while_forced_in_%s" % label, [1e6] * 4, 3,
                          release=0)
        for step in forced.steps[1:]:
            step.force, step.range_in = 0, 7
        cases.append(changed(forced, 0, phase, range=7))

        # range_in while free, which nothing reads
        free = sequence("range_in_moves_while_free_in_%s" % label, [2e5] * 4, 8, forced=0)
        for step in free.steps:
            step.range_in = 8
        cases.append(changed(free, 1, phase, range=1))

        # range_in while REFRES is read, which the next REFRES takes
        reference = sequence("range_in_moves_on_refres_in_%s" % label, [1e5] * 4, 6, forced=0,
                             address=REFRES, reference=1e5)
        for step in reference.steps[1:]:
            step.range_in = 2
        cases.append(changed(reference, 0, phase, range=2))

        # settle both ways
        longer = sequence("settle_rises_in_%s_on_5" % label, [at_code(700, 5)] * 3, 5)
        longer.steps[2].settle = 3
        cases.append(changed(longer, 1, phase, settle=3))
        shorter = sequence("settle_falls_in_%s_on_8" % label, [1e4] * 3, 8, settle=3)
        shorter.steps[2].settle = 0
        cases.append(changed(shorter, 1, phase, settle=0))

        # force_range rises on a free conversion and holds range_in from done
        rises = sequence("force_rises_in_%s" % label, [1e5] * 4, 2, forced=0)
        cases.append(changed(rises, 1, phase, force=1))

        # force_range falls late, so the rule acts on the code
        falls = sequence("force_falls_in_%s" % label, [1e5] * 4, 8, release=0)
        cases.append(changed(falls, 0, phase, force=0))

        # every input at once, with the level errors and offset of a pattern
        levels, offset = PATTERNS[(5 * phase) % len(PATTERNS)]
        every = sequence("every_input_moves_in_%s" % label, [3e4] * 5, 6, release=0,
                         offset=offset, levels=levels)
        for step in every.steps[1:]:
            step.force, step.range_in, step.settle, step.address = 0, 1, 2, REFRES
        cases.append(changed(every, 0, phase, force=0, range=1, settle=2, address=REFRES))
    return cases


# ----------------------------------------------------------------------------
# Scans of the sensor pins
# ----------------------------------------------------------------------------
OTHER_PIN = 17

# 10 kOhm to 9 MOhm in even steps of the logarithm, dealt out over the pins
SCAN_RESISTANCES = {pin: 1e4 * 900 ** ((7 * pin % ranging.PINS) / (ranging.PINS - 1))
                    for pin in range(ranging.PINS)}


def scan(name, resistances, order, offset=0.0, levels=0.0, **options):
    """Conversions of the pins in order, each at its own resistance."""
    steps = [Step(resistances[pin], address=pin, **options) for pin in order]
    return Case(name, steps, offset, levels)


def pin_scan(name, rounds=6, order=None, offset=0.0, levels=0.0):
    """rounds of the 24 pins at their scan resistances, in order."""
    order = list(range(ranging.PINS)) if order is None else order
    return scan(name, SCAN_RESISTANCES, order * rounds, offset, levels)


def refres_step(range_in, force=0, reference=REFERENCE):
    return Step(SCAN_RESISTANCES[0], force, range_in, address=REFRES, reference=reference)


def scan_cases(patterns=PATTERNS):
    """Scans of the 24 pins, each at its own resistance and range, with
    REFRES reads, forced ranges, resets and refused addresses among them."""
    pins = list(range(ranging.PINS))
    middle = 2 * ranging.PINS + 9
    cases = [pin_scan("scan_24_pins"),
             pin_scan("scan_24_pins_reversed", order=pins[::-1])]
    for number, stride in enumerate((5, 11, 17, 23)):
        levels, offset = patterns[(4 * number + 1) % len(patterns)]
        order = [pin * stride % ranging.PINS for pin in pins]
        cases.append(pin_scan("scan_24_pins_pattern_%d" % number, order=order, offset=offset,
                              levels=levels))

    # REFRES on range_in between the pins, free and forced, range_in above 8 too
    refres = pin_scan("scan_with_refres", rounds=5)
    for number, range_in in enumerate((0, 3, 8, 5, 12, 1, 7, 15)):
        refres.steps.insert(ranging.PINS + 5 * number, refres_step(
            range_in, force=number % 2, reference=(35e3, 9e6, 1e4, 2.5e5)[number % 4]))
    cases.append(refres)

    # A forced range in the middle of a scan, held at done and released
    forced = pin_scan("scan_forced_in_middle")
    forced.steps[middle].force, forced.steps[middle].range_in = 1, 2
    released = forced.steps[middle + 4]
    released.force, released.range_in = 1, 8
    released.change, released.force_after = 1, 0
    forced.steps[middle + 8].force, forced.steps[middle + 8].range_in = 1, 11
    cases.append(forced)

    # Reset in each phase of a conversion in the middle of a scan
    for phase, label in RESET_PHASES.items():
        levels, offset = patterns[(3 * phase) % len(patterns)]
        reset = pin_scan("scan_reset_in_%s" % label, offset=offset, levels=levels)
        reset.steps[middle].reset = phase
        cases.append(reset)

    # The address moves to the next pin, REFRES or a refused one while converting
    for phase, label in CHANGE_PHASES.items():
        moved = pin_scan("scan_address_moves_in_%s" % label, rounds=5)
        following = moved.steps[middle + 1].address
        changed(moved, middle, phase, address=following)
        changed(moved, middle + 3, phase, address=REFRES)
        changed(moved, middle + 6, phase, address=INVALID_ADDRESSES[phase])
        cases.append(moved)
    return cases


def refusal_cases():
    """Every refused address between conversions, refusals in a row, one as
    the first START after reset and one while force_range is high."""
    every = Case("every_refused_address")
    for number, address in enumerate(INVALID_ADDRESSES):
        every.steps.append(Step(1e4, address=address, force=number % 2, range_in=8))
        every.steps.append(Step(1e4, address=number % ranging.PINS, force=1, range_in=8))
    in_a_row = sequence("refusals_in_a_row", [1e5] * 6, 0)
    for step, address in zip(in_a_row.steps[2:5], (32, 49, 40)):
        step.address = address
    first = sequence("refusal_first_after_reset", [1e4] * 3, 0)
    first.steps[0].address = 62
    forced = sequence("refusal_while_forced", [1e6] * 4, 2, forced=3)
    forced.steps[1].address = 24
    return [every, in_a_row, first, forced]


def bench_cases(patterns=PATTERNS, exhaustive=True):
    """Every case of the bench. patterns holds (level errors, offset) pairs,
    the level errors as one fraction or nine, the offset in LSB."""
    cases = [
        sequence("10k_from_0", [1e4] * 3, 0),
        sequence("10k_from_0_offset_high", [1e4] * 4, 0, offset=OFFSET_12MV),
        sequence("9meg_from_8", [9e6] * 3, 8),
        sequence("1meg_from_8", [1e6] * 5, 8),
        sequence("100k_from_0_offset_low", [1e5] * 4, 0, offset=-OFFSET_12MV),
        sequence("41k_from_8_offset_low", [4.1e4] * 4, 8, offset=-OFFSET_12MV),
        sequence("300k_levels_4_low_5_high", [3e5] * 4, 5,
                 levels=[0, 0, 0, 0, -0.03, 0.03, 0, 0, 0]),
        sequence("9.8meg_on_0", [9.8e6] * 2, 0),
        sequence("12meg_from_3", [1.2e7] * 3, 3),
        sequence("10k_on_8", [1e4] * 2, 8),
        sequence("1meg_forced_three", [1e6] * 4, 2, forced=3),
        sequence("1meg_after_reset", [1e6] * 3, 0, forced=0),
        sequence("9meg_held_on_8", [9e6] * 3, 8, release=0),
        sequence("100k_forced_after_step", [1e5] * 3, 8, free=1, offset=-OFFSET_12MV),
        sequence("1meg_reference_input", [1e4] * 2, 3, address=REFRES, reference=1e6),
        sequence("10k_then_9meg", [1e4] * 2 + [9e6] * 3, 0),
        sequence("100k_then_10k_offset_low", [1e5] * 4 + [1e4] * 3, 0, offset=-OFFSET_12MV),
    ]

    # Review findings R11 and R12
    for suffix, levels, offset in (("", 0.0, 0.0), ("_plus_minus_offset_high", PLUS_MINUS, OFFSET_12MV),
                                   ("_minus_plus_offset_low", MINUS_PLUS, -OFFSET_12MV)):
        r11 = sequence("r11_10k_on_8_reads_9meg_reference" + suffix, [1e4] * 8, 8,
                       offset=offset, levels=levels)
        r11.steps[3].address, r11.steps[3].reference = REFRES, 9e6
        r12 = sequence("r12_10k_on_0_then_9meg_reference" + suffix, [1e4] * 4, 0,
                       offset=offset, levels=levels)
        for step in r12.steps[1:]:
            step.address, step.reference = REFRES, 9e6
        cases += [r11, r12,
                  sequence("r11_lock_forced_7_9meg_then_10k" + suffix, [9e6] + [1e4] * 5, 7,
                           offset=offset, levels=levels),
                  sequence("r12_10k_on_0_then_9meg_sensor" + suffix, [1e4] + [9e6] * 3, 0,
                           offset=offset, levels=levels)]

    # range_in above 8
    for range_in in range(9, 16):
        cases.append(sequence("range_in_%d" % range_in, [1e4] * 2, range_in, forced=2))

    # Band edges
    for range_index in (0, 4, 8):
        for code in (449, 450, 1000, 1001, 1019, 1020):
            cases.append(sequence("code_%d_on_%d" % (code, range_index),
                                  [at_code(code, range_index)] * 2, range_index))

    # Settling time on every range and multiplier
    for range_index in range(9):
        cases.append(sequence("settle_on_%d" % range_index, [at_code(700, range_index)],
                              range_index))
    for settle in (1, 2, 3):
        cases.append(sequence("settle_x%d_on_8" % 2 ** settle, [1e4] * 2, 8, forced=2,
                              settle=settle))
        cases.append(sequence("settle_x%d_on_5" % 2 ** settle, [at_code(700, 5)], 5,
                              settle=settle))
    cases.append(sequence("settle_x8_on_0", [9e6], 0, settle=3))

    # The conversion after an over-range reading settles for 128 cycles at
    # least, on another pin, after a refused START, on REFRES and with a
    # multiplier, and the one after that for its own range's time again.
    over_then = [Step(9e6, 1, 8), Step(1e4, 1, 8, address=6), Step(1e4, 1, 8, address=6)]
    cases.append(Case("recovery_on_8_other_pin", over_then))
    cases.append(Case("recovery_after_refused_start",
                      [Step(9e6, 1, 8), Step(1e4, address=40), Step(1e4, 1, 8, address=6)]))
    cases.append(Case("recovery_on_refres", [Step(9e6, 1, 8), Step(1e4, 1, 8, address=REFRES)]))
    cases.append(Case("recovery_x4_on_5", [Step(9e6, 1, 5, settle=2),
                                           Step(at_code(700, 5), 1, 5, address=7, settle=2)]))

    # START while busy
    cases.append(sequence("start_busy_x2_on_0", [9e6] * 2, 0, settle=1, extra=1))
    cases.append(sequence("start_busy_on_8", [1e4] * 3, 8, extra=1))
    cases.append(sequence("start_busy_100k_from_0", [1e5] * 3, 0, extra=1, offset=-OFFSET_12MV))
    cases.append(sequence("start_in_last_trial_on_8", [1e4] * 3, 8, extra=3))
    cases.append(sequence("start_in_last_trial_x2_from_0", [1e5] * 3, 0, settle=1, extra=3))

    # START at 1 kHz on the ranges where a conversion can outlast 1 ms
    for settle in (1, 2, 3):
        for range_index in (0, 1, 2):
            cases.append(sequence("start_1khz_x%d_on_%d" % (2 ** settle, range_index),
                                  [at_code(700, range_index)] * 2, range_index, settle=settle,
                                  extra=2))

    # Reset in each phase of a conversion, after which the channel starts again at range 0
    for phase, label in RESET_PHASES.items():
        levels, offset = patterns[(4 * phase) % len(patterns)]
        reset = sequence("reset_in_%s_100k_from_6" % label, [1e5] * 6, 6, offset=offset,
                         levels=levels)
        reset.steps[1].reset = phase
        cases.append(reset)
    held = sequence("reset_in_settling_held_on_8", [1e4] * 4, 8, forced=2, release=0, settle=2)
    held.steps[1].reset = 1
    cases.append(held)

    # Level errors and offsets across the span
    for index, resistance in enumerate((1.3e4, 3.1e4, 7.7e4, 2.2e5, 6.3e5, 1.7e6, 4.6e6, 8.9e6)):
        for start in (0, 8):
            levels, offset = patterns[(2 * index + start) % len(patterns)]
            cases.append(sequence("%g_from_%d_pattern_%d" % (resistance, start, index), [resistance] * 6,
                                  start, offset=offset, levels=levels))

    # Changes of resistance and of the pin between conversions
    pairs = [(1e4, 9e6), (9e6, 1e4), (1e6, 2e4), (3e4, 3e6), (1.5e5, 7e5), (6e6, 1.2e5),
             (2.2e4, 4.4e4), (8e5, 9e6)]
    for index, (first, second) in enumerate(pairs):
        levels, offset = patterns[(3 * index + 1) % len(patterns)]
        change = 2 + index % 3
        start = (0, 4, 8)[index % 3]
        cases.append(sequence("%g_to_%g_at_%d" % (first, second, change),
                              [first] * (change - 1) + [second] * 6, start,
                              offset=offset, levels=levels))
        selected = sequence("%g_selects_pin_%d_at_%g_at_%d" % (first, OTHER_PIN, second, change),
                            [first] * (change + 6), start, offset=offset, levels=levels)
        for step in selected.steps[change - 1:change + 1]:
            step.address, step.sensor = OTHER_PIN, second
        cases.append(selected)

    cases += changes_while_converting()
    cases += scan_cases(patterns)
    cases += refusal_cases()
    if exhaustive:
        cases.append(every_code_on_every_range())
    return cases


def case_text(cases):
    return "".join(case.lines(number) for number, case in enumerate(cases, start=1))


# ----------------------------------------------------------------------------
# Bench output
# ----------------------------------------------------------------------------
LINE = re.compile(r"^(conversion|abort|refusal|error|result) (\S.*)$")
FIELD = re.compile(r"^([a-z_]+)=(-?\d+)$")
CONVERSION_FIELDS = {"case", "index", "range", "code", "over", "en", "selref", "pin", "settle",
                     "track", "latches"}
ABORT_FIELDS = {"case", "index", "phase"}
REFUSAL_FIELDS = {"case", "index", "error"}
RESULT_FIELDS = {"errors", "cases", "conversions", "resets", "refusals", "edges"}


@dataclass
class BenchOutput:
    conversions: list = field(default_factory=list)
    aborts: list = field(default_factory=list)
    refusals: list = field(default_factory=list)
    errors: list = field(default_factory=list)
    result: dict = None


def fields_of(text, names, line):
    words = text.split()
    values = {}
    for word in words:
        match = FIELD.match(word)
        if not match:
            raise RecordError("unreadable field %r in line %r" % (word, line))
        values[match.group(1)] = int(match.group(2))
    if set(values) != names:
        raise RecordError("line %r does not hold exactly %s" % (line, " ".join(sorted(names))))
    return values


def parse_output(text):
    """The bench's lines. Any other line, or a line after the result, is an error."""
    found = BenchOutput()
    for line in text.splitlines():
        if not line.strip():
            continue
        if found.result is not None:
            raise RecordError("line after the result: %r" % line)
        match = LINE.match(line)
        if not match:
            raise RecordError("unreadable bench line: %r" % line)
        kind, rest = match.groups()
        if kind == "error":
            head = re.match(r"case=(\d+) index=(\d+) (\S.*)$", rest)
            if not head:
                raise RecordError("unreadable error line: %r" % line)
            found.errors.append((int(head.group(1)), int(head.group(2)), head.group(3)))
        elif kind == "conversion":
            found.conversions.append(fields_of(rest, CONVERSION_FIELDS, line))
        elif kind == "abort":
            found.aborts.append(fields_of(rest, ABORT_FIELDS, line))
        elif kind == "refusal":
            found.refusals.append(fields_of(rest, REFUSAL_FIELDS, line))
        else:
            found.result = fields_of(rest, RESULT_FIELDS, line)
    return found


def failures(output, cases):
    """Failed checks of a whole run. The bench's own count is taken, and a
    reading that differs from the reference adds one more, so that a bench
    that stops checking still fails. A run that ended early raises."""
    if output.result is None:
        raise RecordError("the bench ended before its result line")
    result = output.result
    if result["errors"] != len(output.errors):
        raise RecordError("result gives %d errors, the bench printed %d"
                          % (result["errors"], len(output.errors)))
    expected, refused = {}, set()
    for number, case in enumerate(cases, start=1):
        for index, (step, reading) in enumerate(zip(case.steps, case.expected()), start=1):
            if reading is None:
                refused.add((number, index))
            elif not step.reset:
                expected[(number, index)] = reading
    wanted = {"cases": len(cases), "conversions": len(expected), "refusals": len(refused),
              "resets": sum(1 for case in cases for step in case.steps if step.reset)}
    for name, value in wanted.items():
        if result[name] != value:
            raise RecordError("result gives %s=%d, the cases hold %d" % (name, result[name], value))
    if len(output.conversions) != len(expected) or len(output.aborts) != wanted["resets"] \
            or len(output.refusals) != len(refused):
        raise RecordError("the bench printed %d conversions, %d resets and %d refusals"
                          % (len(output.conversions), len(output.aborts), len(output.refusals)))
    edges = 2 * sum(case.cycles() for case in cases)
    if result["edges"] < edges:
        raise RecordError("the bench compared %d clock edges, the conversions hold %d"
                          % (result["edges"], edges))

    count = result["errors"]
    for conversion in output.conversions:
        reading = expected.get((conversion["case"], conversion["index"]))
        if reading is None:
            raise RecordError("conversion %d of case %d is not in the cases"
                              % (conversion["index"], conversion["case"]))
        if (conversion["range"], conversion["code"], conversion["over"]) != \
                (reading.range, reading.code, int(reading.over)):
            count += 1
    for refusal in output.refusals:
        if (refusal["case"], refusal["index"]) not in refused:
            raise RecordError("refusal %d of case %d is not in the cases"
                              % (refusal["index"], refusal["case"]))
        if refusal["error"] != 1:
            count += 1
    return count


# ----------------------------------------------------------------------------
# Bench command
# ----------------------------------------------------------------------------
def icarus(folder, image, sources, log, arguments=(), timeout=900):
    """Builds sources into folder/image with iverilog, runs it with vvp,
    writes its output to folder/log and returns it. A failed build, a non-zero
    exit or anything on standard error is an error."""
    os.makedirs(folder, exist_ok=True)
    image = os.path.join(folder, image)
    build = subprocess.run([tool("iverilog"), "-g2012", "-o", image] + list(sources),
                           capture_output=True, text=True, timeout=300)
    if build.returncode != 0:
        raise RecordError("iverilog failed:\n" + build.stdout + build.stderr)
    run = subprocess.run([tool("vvp"), "-n", image] + list(arguments),
                         capture_output=True, text=True, timeout=timeout)
    with open(os.path.join(folder, log), "w") as handle:
        handle.write(run.stdout + run.stderr)
    if run.returncode != 0 or run.stderr.strip():
        raise RecordError("vvp exited with %d:\n%s" % (run.returncode, run.stderr[-2000:]))
    return run.stdout


def simulate(folder, text, bench=BENCH, ctrl=CTRL, timeout=900):
    """Builds the bench, runs it on the case text and returns its output."""
    os.makedirs(folder, exist_ok=True)
    cases_file = os.path.join(folder, "cases.txt")
    with open(cases_file, "w") as handle:
        handle.write(text)
    return icarus(folder, "fuksa_ctrl_tb.vvp", [bench, ctrl], "bench.log",
                  ["+cases=" + cases_file], timeout)


def main():
    folder = os.environ.get("SIGNOFF_DIR") or os.path.join(ROOT, "build", "logic")
    cases = bench_cases()
    output = parse_output(simulate(folder, case_text(cases)))
    print("failures = %d" % failures(output, cases))
    print("conversions = %d" % len(output.conversions))
    print("resets = %d" % len(output.aborts))
    print("refusals = %d" % len(output.refusals))


if __name__ == "__main__":
    run_post("logic", main)
