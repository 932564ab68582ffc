from dataclasses import dataclass

IDLE, ARMED, HELD, TRACK = "idle", "armed", "held", "track"


@dataclass(frozen=True)
class Timing:
    latency: int = 3
    hold: int = 8
    reset: int = 4
    csa_reset: int = 20
    fast: int = 60


class ReadoutController:
    """Cycle model of the controller, driven by the bench one event at a time.

    The raw trig and rst_n act at once, and clock() is one rising edge of clk.
    """

    def __init__(self, timing=Timing()):
        self.timing = timing
        self.trig = False
        self.assert_reset()

    def assert_reset(self):
        self.in_reset = True
        self.phase = IDLE
        self.elapsed = 0
        self.low_run = 0
        self.caught = False
        self.fallen = False
        self.second_edge = False
        self.trig_stages = [False, False]
        self.pile_stages = [False, False]
        self.valid = False
        self.pileup = False
        self.edges_since_reset = 0

    def release_reset(self):
        self.in_reset = False

    def set_reset(self, asserted):
        if asserted:
            self.assert_reset()
        else:
            self.release_reset()

    def set_trig(self, level):
        level = bool(level)
        rising = level and not self.trig
        falling = self.trig and not level
        self.trig = level
        if self.in_reset:
            return

        # catch latch and second-edge flag
        if rising and self.phase == IDLE:
            self.caught = True
        if self.phase == TRACK:
            return
        if falling:
            self.fallen = True
        if rising and self.fallen and self.phase != HELD:
            self.second_edge = True

    def clock(self):
        if self.in_reset:
            return
        timing = self.timing

        # only the second stage of each synchronizer is used
        triggered = self.trig_stages[1]
        piled = self.pile_stages[1]
        self.trig_stages = [self.trig or self.caught, self.trig_stages[0]]
        self.pile_stages = [self.second_edge, self.pile_stages[0]]

        # start-up phases
        if self.edges_since_reset < timing.csa_reset + timing.fast:
            self.edges_since_reset += 1

        # event sequence
        self.valid = False
        if self.phase in (ARMED, HELD) and piled:
            self.pileup = True

        if self.phase == IDLE:
            if triggered:
                self.enter(ARMED)
                self.pileup = piled
        elif self.phase == ARMED:
            self.elapsed += 1
            if self.elapsed == timing.latency:
                self.enter(HELD)
        elif self.phase == HELD:
            self.elapsed += 1
            if self.elapsed == timing.hold // 2:
                self.valid = True
            if self.elapsed == timing.hold:
                self.enter(TRACK)
        else:
            self.elapsed += 1
            settled = self.elapsed >= timing.reset and self.low_run >= 2 and not triggered
            self.low_run = 0 if triggered else min(self.low_run + 1, 2)
            if settled:
                self.enter(IDLE)

        # clears that follow the phase
        if self.phase != IDLE:
            self.caught = False
        if self.phase == TRACK:
            self.fallen = False
            self.second_edge = False

    def enter(self, phase):
        self.phase = phase
        self.elapsed = 0
        self.low_run = 0

    @property
    def csa_rst(self):
        return self.in_reset or self.edges_since_reset < self.timing.csa_reset

    @property
    def fb_fast(self):
        timing = self.timing
        return (not self.in_reset) and timing.csa_reset <= self.edges_since_reset < timing.csa_reset + timing.fast

    @property
    def pd_rst(self):
        if self.in_reset or self.phase == TRACK:
            return True
        return self.phase == IDLE and not self.trig and not self.caught

    def outputs(self):
        return {
            "pd_hold": self.phase == HELD,
            "pd_rst": self.pd_rst,
            "valid": self.valid,
            "pileup": self.pileup,
            "busy": self.phase != IDLE,
            "csa_rst": self.csa_rst,
            "fb_fast": self.fb_fast,
        }
