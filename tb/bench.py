import json
import os
from dataclasses import dataclass, field

from cocotb.simtime import get_sim_time
from cocotb.triggers import ReadOnly, Timer

from reference import ReadoutController

PERIOD = 25_000
NS = 1_000
OUTPUTS = ("pd_hold", "pd_rst", "valid", "pileup", "busy", "csa_rst", "fb_fast")


@dataclass
class Sample:
    time: int
    rst_n: int
    trig: int
    outputs: dict
    expected: dict
    phase: str
    case: str

    def known(self):
        return all(value in ("0", "1") for value in self.outputs.values())

    def level(self, name):
        return self.outputs[name] == "1"


@dataclass
class Stimulus:
    changes: dict = field(default_factory=dict)
    probes: set = field(default_factory=set)
    cases: list = field(default_factory=list)

    def set(self, time, signal, value):
        self.changes.setdefault(round(time), {})[signal] = value

    def pulse(self, start, width):
        self.set(start, "trig", 1)
        self.set(start + width, "trig", 0)
        self.probes.update({round(start + 2 * NS), round(start + width + 2 * NS)})
        return start

    def reset(self, start, length):
        self.set(start, "rst_n", 0)
        self.set(start + length, "rst_n", 1)

    def case(self, start, name):
        self.cases.append((round(start), name))

    def case_at(self, time):
        name = ""
        for start, case in sorted(self.cases):
            if start <= time:
                name = case
        return name


class Bench:
    """Drives clk, rst_n and trig from a stimulus and samples every output after each event."""

    def __init__(self, dut, test):
        self.dut = dut
        self.test = test
        self.model = ReadoutController()
        self.samples = []
        self.results = []

    async def play(self, stimulus, end, clock_from_start=False):
        now = get_sim_time("ps")
        base = 0 if now == 0 else (now // PERIOD + 1) * PERIOD
        first_edge = 0 if clock_from_start else 1
        rising = {k * PERIOD for k in range(first_edge, end // PERIOD + 1)}
        falling = {edge + PERIOD // 2 for edge in rising}

        clashes = sorted(set(stimulus.changes) & rising)
        if clashes:
            raise ValueError(f"stimulus changes on a rising clock edge at {clashes[0] / NS} ns")

        times = sorted(set(stimulus.changes) | stimulus.probes | rising | falling | {0})
        for time in times:
            if time > end:
                break
            if base + time > get_sim_time("ps"):
                await Timer(base + time - get_sim_time("ps"), unit="ps")

            # stimulus before the clock edge of the same instant
            for signal, value in stimulus.changes.get(time, {}).items():
                getattr(self.dut, signal).value = value
                if signal == "rst_n":
                    self.model.set_reset(not value)
                else:
                    self.model.set_trig(value)
            if time == 0 and not clock_from_start:
                self.dut.clk.value = 0
            if time in rising:
                self.dut.clk.value = 1
                self.model.clock()
            elif time in falling:
                self.dut.clk.value = 0

            await ReadOnly()
            self.samples.append(Sample(
                time=time,
                rst_n=int(not self.model.in_reset),
                trig=int(self.model.trig),
                outputs={name: str(getattr(self.dut, name).value) for name in OUTPUTS},
                expected={name: int(value) for name, value in self.model.outputs().items()},
                phase=self.model.phase,
                case=stimulus.case_at(time),
            ))

        # every case gets the generic checks
        for _, name in sorted(stimulus.cases):
            self.check_case(name)

    def check(self, name, passed, detail=""):
        self.results.append({"test": self.test, "check": name, "passed": bool(passed), "detail": detail})
        if not passed:
            self.dut._log.error("%s failed: %s", name, detail)

    def case_samples(self, case):
        return [sample for sample in self.samples if sample.case == case]

    def check_case(self, case):
        samples = self.case_samples(case)
        unknown = next((sample for sample in samples if not sample.known()), None)
        self.check(f"{case}: outputs known", unknown is None,
                   "" if unknown is None else f"{describe(unknown)} at {unknown.time / NS} ns")

        mismatch = next((sample for sample in samples if not agrees(sample)), None)
        self.check(f"{case}: matches the reference model", mismatch is None,
                   "" if mismatch is None else mismatch_text(mismatch))

    def value_at(self, time, name):
        before = [sample for sample in self.samples if sample.time <= time]
        return before[-1].outputs[name] if before else None

    def edges(self, name, rising=True, case=None):
        found = []
        previous = None
        for sample in self.samples:
            value = sample.outputs[name]
            if previous is not None and value != previous and (value == "1") == rising and (case is None or sample.case == case):
                found.append(sample.time)
            previous = value
        return found

    def write_results(self):
        path = os.environ.get("LOGIC_CHECKS")
        if not path:
            raise RuntimeError("LOGIC_CHECKS is not set, so the checks have nowhere to go")
        with open(path, "a") as handle:
            for result in self.results:
                handle.write(json.dumps(result) + "\n")
        failed = [result["check"] for result in self.results if not result["passed"]]
        assert not failed, f"{len(failed)} failed checks, first: {failed[0]}"
        assert self.results, "no checks ran"


def agrees(sample):
    return all(sample.outputs[name] == str(sample.expected[name]) for name in OUTPUTS)


def describe(sample):
    return " ".join(f"{name}:{sample.outputs[name]}" for name in OUTPUTS)


def mismatch_text(sample):
    wrong = [f"{name} {sample.outputs[name]} (model {sample.expected[name]})"
             for name in OUTPUTS if sample.outputs[name] != str(sample.expected[name])]
    return f"at {sample.time / NS} ns in {sample.phase}: " + ", ".join(wrong)
