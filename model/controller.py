"""ldo_ctrl at the cycle level, one call per controller clock."""

from collections import deque

COARSE_UNITS = 8
FINE_UNITS = 20
COARSE_LSB = 16
FULL_SCALE = COARSE_UNITS * COARSE_LSB + FINE_UNITS
FIRST_STEP = 16
QUIET_CLOCKS = 4
RUN_CLOCKS = 5
STEADY_CLOCKS = 16
GROW_AFTER = 3
PRESCALE = 4
FREEZE_COUNT = 16
WINDOW = 32
FLAG_CLOCKS = 2
PARK_CLOCKS = 4
HOLDOFF_CLOCKS = 32
WAKE_GROW_AFTER = 1
GRADED_LEAD = 3


def decode_slew(bits):
    """Largest step in LSB from the SLEW pins: the highest set bit wins, and zero reads as 16."""
    bits &= 0xFF
    if bits == 0:
        return FIRST_STEP
    return 1 << (bits.bit_length() - 1)


def wake_step(flag_clocks, slew=FIRST_STEP):
    """First step of a wake, from how many clocks the sink's flag led the zone decision.

    The flags pass a synchroniser, so the count holds the clocks before the waking one.

    A step far beyond the sink's reserve takes the output out of the zone within a clock of
    starving or overloading the sink, and a small one takes several clocks.
    """
    if flag_clocks >= GRADED_LEAD:
        return 1
    return max(1, slew // 2)


def move(coarse, fine, delta):
    """Move the total code with carry and borrow, saturating at 0 and full scale."""
    fine += delta
    while fine > FINE_UNITS:
        if coarse == COARSE_UNITS:
            fine = FINE_UNITS
            break
        coarse += 1
        fine -= COARSE_LSB
    while fine < 0:
        if coarse == 0:
            fine = 0
            break
        coarse -= 1
        fine += COARSE_LSB
    return coarse, fine


class Controller:
    """The pins slew_input, resume_input and resume_code_input may be changed between clocks."""

    def __init__(self, slew=0, resume=False, resume_code=0):
        self.slew_input = slew
        self.resume_input = resume
        self.resume_code_input = resume_code
        self.reset()

    def reset(self):
        self.coarse = 0
        self.fine = 0
        self.applied = (0, 0)
        self.slew = decode_slew(self.slew_input)
        self.step = self.slew
        self.frozen = False
        self.count = 0
        self.prescale = 0
        self.quiet = 0
        self.run_clocks = 0
        self.steady = 0
        self.side = None
        self.outside_clocks = 0
        self.exit_code = 0
        self.grow = False
        self.last_low = True
        self.above_once = False
        self.window = deque(maxlen=WINDOW)
        self.freezes = 0
        self.unfreezes = 0
        self.estimate = None
        self.starved_clocks = 0
        self.over_clocks = 0
        self.park_clocks = 0
        self.holdoff = 0
        self.window_moves = 0
        self.waking = False
        self.last_side = None
        self.halving = False
        self.freeze_pending = False
        self.starved_seen = False
        self.over_seen = False
        self.resumes = 0

        # the resume synchroniser runs during the reset synchroniser's two clocks, so a resume held
        # across reset is seen on the first clock as a rising edge
        self.resume_sync = [bool(self.resume_input)] * 2
        self.resume_last = False

    @property
    def code(self):
        return COARSE_LSB * self.coarse + self.fine

    @property
    def applied_code(self):
        return COARSE_LSB * self.applied[0] + self.applied[1]

    @property
    def sink_en(self):
        return self.frozen and self.park_clocks == 0

    @property
    def park(self):
        return not self.sink_en

    @property
    def run(self):
        return not self.frozen or self.above_once or self.park_clocks > 0

    def _move(self, delta):
        self.coarse, self.fine = move(self.coarse, self.fine, delta)

    def _clear_count(self):
        self.count = 0
        self.prescale = 0

    def _leave_fine(self):
        self.run_clocks = 0
        self.steady = 0

    def _outside(self, below):
        # the first clock of an excursion on either side records where it started
        if self.side != below:
            # an excursion opposite the last one bisects the travel between them
            self.halving = self.last_side is not None and self.last_side != below and self.step > 1
            self.side = below
            # only the excursions that follow a wake are remembered, so start-up searches as before
            if self.last_side is not None or self.waking:
                self.last_side = below
            self.exit_code = self.code
            self.grow = self.step == 1
            self.outside_clocks = 0
        self.outside_clocks += 1
        grow_after = WAKE_GROW_AFTER if self.waking else GROW_AFTER
        if self.halving:
            self.step //= 2
            if self.step == 1:
                # from one lsb the excursion grows again as one from fine tracking
                self.halving = False
                self.grow = True
                self.outside_clocks = 1
        elif (self.grow or self.waking) and self.outside_clocks > grow_after and self.step < self.slew:
            self.step *= 2
        self._move(self.step if below else -self.step)
        self._clear_count()
        self.quiet = 0
        self._leave_fine()

    def _freeze(self):
        total = sum(self.window)
        self.estimate = total / len(self.window)
        target = -(-total // len(self.window)) + 1
        self._move(target - self.code)
        self.frozen = True
        self.last_side = None
        self.freezes += 1
        self.starved_clocks = 0
        self.over_clocks = 0
        self.park_clocks = 0
        self.holdoff = HOLDOFF_CLOCKS

    def resume_at(self, code):
        """Enter the frozen state at once at the code, with the sink released as after a window move."""
        code = min(max(int(code), 0), FULL_SCALE)
        self._move(code - self.code)
        self.applied = (self.coarse, self.fine)
        self.frozen = True
        self.freeze_pending = False
        self.above_once = False
        self.park_clocks = 0
        self.holdoff = HOLDOFF_CLOCKS
        self.starved_clocks = 0
        self.over_clocks = 0
        self.side = None
        self.last_side = None
        self.halving = False
        self.waking = False
        self.grow = False
        self.outside_clocks = 0
        self.quiet = 0
        self._clear_count()
        self._leave_fine()
        self.window.clear()
        self.resumes += 1

    def _window(self):
        """Frozen: one-LSB moves that keep the sink between its starved and overloaded flags."""
        if self.park_clocks > 0:
            self.park_clocks -= 1
            if self.park_clocks == 0:
                self.holdoff = HOLDOFF_CLOCKS
            return
        if self.holdoff > 0:
            self.holdoff -= 1
            return
        if self.starved_clocks >= FLAG_CLOCKS or self.over_clocks >= FLAG_CLOCKS:
            self._move(1 if self.starved_clocks >= FLAG_CLOCKS else -1)
            self.applied = (self.coarse, self.fine)
            self.park_clocks = PARK_CLOCKS
            self.window_moves += 1

    def clock(self, below, low, above, starved=False, over=False, resume=None):
        """One controller clock on the three decisions and the sink's two flags.

        resume, when given, sets the RESUME pin from this clock on. Returns the applied (coarse, fine).
        """
        inside = not below and not above

        # the zone decisions overrule a stale or offset mid decision
        if not inside:
            low = below
        crossing = low != self.last_low
        self.last_low = low

        # the sink's flags are asynchronous and seen one clock late through their synchroniser
        starved, self.starved_seen = self.starved_seen, starved
        over, self.over_seen = self.over_seen, over

        # a rising edge of RESUME after its two-stage synchroniser overrides every rule
        if resume is not None:
            self.resume_input = resume
        resume_edge = self.resume_sync[1] and not self.resume_last
        self.resume_last = self.resume_sync[1]
        self.resume_sync = [bool(self.resume_input), self.resume_sync[0]]
        if resume_edge:
            self.resume_at(self.resume_code_input)
            return self.applied

        # the clock after the count completes loads the freeze code, whatever the decisions
        if self.freeze_pending:
            self.freeze_pending = False
            self._freeze()
            self.applied = (self.coarse, self.fine)
            return self.applied

        # frozen, woken by one sample below or two above, the first step sized by the sink's flag
        if self.frozen:
            self.starved_clocks = self.starved_clocks + 1 if starved else 0
            self.over_clocks = self.over_clocks + 1 if over else 0
            if not (below or (above and self.above_once)):
                self.above_once = above
                self._window()
                return self.applied
            self.unfreezes += 1
            self.slew = decode_slew(self.slew_input)
            self.step = wake_step(self.starved_clocks if below else self.over_clocks, self.slew)
            self.window.clear()
            self.frozen = False
            self.above_once = False
            self.park_clocks = 0
            self.holdoff = 0
            self.side = None
            self.last_side = None
            self.waking = True
            self._outside(below)
            return self._apply((self.coarse, self.fine))

        if inside or crossing:
            self.waking = False

        # back in the zone: the need lies near the middle of the excursion
        if inside and self.side is not None:
            self.side = None
            travel = self.code - self.exit_code
            if abs(travel) > self.step:
                back = abs(travel) // 2
                self._move(-back if travel > 0 else back)
                self.step = max(self.step // 2, 1)
                self.quiet = 0
                self._leave_fine()
                return self._apply((self.coarse, self.fine))

        # mid crossing, inside or outside the zone
        if crossing and self.step > 1:
            self._move(self.step // 2 if low else -(self.step // 2))
            self.step //= 2
            self.quiet = 0
            if not inside:
                self._clear_count()
            return self._apply((self.coarse, self.fine))

        # outside the zone
        if not inside:
            self._outside(below)
            return self._apply((self.coarse, self.fine))

        # coarse search inside the zone
        if self.step > 1:
            self.quiet += 1
            if self.quiet >= QUIET_CLOCKS:
                self.step //= 2
                self._move(self.step if low else -self.step)
                self.quiet = 0
            return self._apply((self.coarse, self.fine))

        # fine tracking and freeze
        self.run_clocks = 1 if crossing else self.run_clocks + 1
        self.steady = 0 if crossing else min(self.steady + 1, STEADY_CLOCKS)

        # no freeze while the output drifts on one side of 0.6 V
        if self.steady == STEADY_CLOCKS:
            self._clear_count()
            self.window.clear()
        else:
            self.prescale += 1
            if self.prescale == PRESCALE:
                self.prescale = 0
                self.count += 1
            if self.count == FREEZE_COUNT:
                # no code moves on this clock
                self.freeze_pending = True
                self._leave_fine()
                return self.applied

        # the integral follows only a decision that has held for RUN_CLOCKS clocks
        if self.run_clocks == RUN_CLOCKS:
            self.run_clocks = 0
            self._move(1 if low else -1)
        return self._apply(move(self.coarse, self.fine, 1 if low else -1))

    def _apply(self, applied):
        self.applied = applied
        self.window.append(self.applied_code)
        return applied
