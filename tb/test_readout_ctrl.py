import cocotb

from bench import NS, PERIOD, Bench, Stimulus
from checks import check_event, check_reset_values, check_startup, cycle
from reference import ARMED, HELD, IDLE, TRACK

SLOT = 24
RELEASE = cycle(3, 7)


def start(stimulus):
    stimulus.case(0, "reset")
    stimulus.set(0, "rst_n", 0)
    stimulus.set(0, "trig", 0)
    stimulus.set(RELEASE, "rst_n", 1)
    return 10


def finish_reset_case(bench):
    check_reset_values(bench, "reset")
    check_startup(bench, "reset", RELEASE)


@cocotb.test()
async def test_trigger_phase(dut):
    bench = Bench(dut, "test_trigger_phase")
    stimulus = Stimulus()
    slot = start(stimulus)

    # every 1 ns of the clock period, long and short pulses
    events = []
    for width in (60, 20, 5):
        for step in range(25):
            phase = step + 0.5
            name = f"{width} ns trig at {phase} ns"
            stimulus.case(cycle(slot), name)
            events.append((name, stimulus.pulse(cycle(slot, phase), width * NS)))
            slot += SLOT

    await bench.play(stimulus, cycle(slot))
    finish_reset_case(bench)
    for name, time in events:
        check_event(bench, name, time)
    bench.write_results()


@cocotb.test()
async def test_double_pulse(dut):
    bench = Bench(dut, "test_double_pulse")
    stimulus = Stimulus()
    slot = start(stimulus)

    # two 5 ns pulses, 10 ns apart from fall to rise and from rise to rise
    events = []
    for spacing in (15, 10):
        for phase in (0.5, 5.5, 10.5, 15.5, 20.5, 24.5):
            name = f"5 ns pulses rising {spacing} ns apart at {phase} ns"
            stimulus.case(cycle(slot), name)
            first = stimulus.pulse(cycle(slot, phase), 5 * NS)
            stimulus.pulse(first + spacing * NS, 5 * NS)
            events.append((name, first))
            slot += SLOT

    await bench.play(stimulus, cycle(slot))
    finish_reset_case(bench)
    for name, time in events:
        check_event(bench, name, time, pileup=True)
    bench.write_results()


@cocotb.test()
async def test_pileup_in_latency(dut):
    bench = Bench(dut, "test_pileup_in_latency")
    stimulus = Stimulus()
    slot = start(stimulus)

    # second edge in the latency, just before and just after the hold edge
    cases = []
    for phase in (3.5, 17.5):
        for label, second, pileup in (("in the latency", cycle(4, 10), True),
                                      ("0.5 ns before the hold", cycle(6, -0.5), True),
                                      ("0.5 ns after the hold", cycle(6, 0.5), False)):
            name = f"second pulse {label}, first at {phase} ns"
            stimulus.case(cycle(slot), name)
            first = stimulus.pulse(cycle(slot, phase), 30 * NS)
            stimulus.pulse(cycle(slot) + second, 5 * NS)
            slot += SLOT

            clean = f"clean event after the {label} case at {phase} ns"
            stimulus.case(cycle(slot), clean)
            following = stimulus.pulse(cycle(slot, 9.5), 30 * NS)
            slot += SLOT
            cases.append((name, first, pileup, clean, following))

    await bench.play(stimulus, cycle(slot))
    finish_reset_case(bench)
    for name, first, pileup, clean, following in cases:
        check_event(bench, name, first, pileup=pileup)
        check_event(bench, clean, following)
        if pileup:
            bench.check(f"{name}: pileup held until the next event",
                        bench.value_at(following - NS, "pileup") == "1",
                        f"pileup is {bench.value_at(following - NS, 'pileup')} before the next trig")
        armed = next((time for time in bench.edges("busy", case=clean) if time > following), None)
        bench.check(f"{clean}: pileup cleared when armed",
                    armed is not None and bench.value_at(armed, "pileup") == "0",
                    "no arming edge" if armed is None else f"pileup is {bench.value_at(armed, 'pileup')} at arming")
    bench.write_results()


@cocotb.test()
async def test_pulse_during_hold_and_track(dut):
    bench = Bench(dut, "test_pulse_during_hold_and_track")
    stimulus = Stimulus()
    slot = start(stimulus)

    # the event starts at 4.5 ns of its slot, so it holds from cycle 6 to 14 and tracks from 14
    cases = []
    for label, second, width in (("pulse in the hold", cycle(8, 9.5), 20),
                                 ("pulse from the hold into tracking", cycle(12, 3.5), 100),
                                 ("pulse while tracking", cycle(15, 6.5), 10)):
        stimulus.case(cycle(slot), label)
        first = stimulus.pulse(cycle(slot, 4.5), 30 * NS)
        stimulus.pulse(cycle(slot) + second, width * NS)
        cases.append((label, first, 1))
        slot += SLOT + 6

    # 5 ns pulses every 2.5 ns across tracking and the return to idle
    # A pulse sampled at the edge before the return is still in the synchronizer then, so it starts an event once idle.
    for step in range(40):
        offset = 0.5 + 2.5 * step
        second = cycle(14) + round(offset * NS)
        name = f"5 ns pulse {offset} ns into tracking"
        stimulus.case(cycle(slot), name)
        first = stimulus.pulse(cycle(slot, 4.5), 30 * NS)
        stimulus.pulse(cycle(slot) + second, 5 * NS)
        cases.append((name, first, 1 if second + 5 * NS < cycle(17) else None))
        slot += SLOT + 16

    await bench.play(stimulus, cycle(slot))
    finish_reset_case(bench)
    for name, first, holds in cases:
        check_event(bench, name, first, holds_expected=holds)
    bench.write_results()


@cocotb.test()
async def test_trig_held_across_rearm(dut):
    bench = Bench(dut, "test_trig_held_across_rearm")
    stimulus = Stimulus()
    slot = start(stimulus)

    # overload, then a trig that drops and comes back while tracking
    stimulus.case(cycle(slot), "trig high for 1 us")
    overload = stimulus.pulse(cycle(slot, 6.5), 1000 * NS)
    overload_end = overload + 1000 * NS
    slot += 60

    stimulus.case(cycle(slot), "trig drops for 30 ns while tracking")
    toggled = stimulus.pulse(cycle(slot, 13.5), 400 * NS)
    stimulus.pulse(toggled + 430 * NS, 100 * NS)
    toggled_end = toggled + 530 * NS
    slot += 40

    stimulus.case(cycle(slot), "clean event after the overloads")
    clean = stimulus.pulse(cycle(slot, 21.5), 30 * NS)
    slot += SLOT

    await bench.play(stimulus, cycle(slot))
    finish_reset_case(bench)
    for name, first, last in (("trig high for 1 us", overload, overload_end),
                              ("trig drops for 30 ns while tracking", toggled, toggled_end)):
        check_event(bench, name, first)

        # idle only once the synchronized trig has been low for two cycles
        synchronized_low = (last // PERIOD + 2) * PERIOD
        idle = [time for time in bench.edges("busy", rising=False, case=name)]
        bench.check(f"{name}: idle after two low cycles",
                    len(idle) == 1 and idle[0] >= synchronized_low + 2 * PERIOD,
                    f"busy fell at {[time / NS for time in idle]} ns, trig fell at {last / NS} ns")
        track = [time for time in bench.edges("pd_hold", rising=False, case=name)]
        stale = [sample.time for sample in bench.samples
                 if track and idle and track[0] <= sample.time < idle[0] and sample.outputs["pd_rst"] != "1"]
        bench.check(f"{name}: pd_rst high until idle", track and idle and not stale,
                    f"pd_rst low at {stale[0] / NS} ns" if stale else "")
    check_event(bench, "clean event after the overloads", clean)
    bench.write_results()


@cocotb.test()
async def test_reset_in_each_state(dut):
    bench = Bench(dut, "test_reset_in_each_state")
    stimulus = Stimulus()
    start(stimulus)
    slot = 90

    # the event starts at 8.5 ns of its slot: armed from cycle 3, held from 6, tracking from 14
    cases = []
    for state, trig_width, assert_at in ((IDLE, None, cycle(1, 5)),
                                         (IDLE, 5, cycle(0, 16.5)),
                                         (ARMED, 30, cycle(4, 7.3)),
                                         (HELD, 30, cycle(9, 7.3)),
                                         (TRACK, 30, cycle(15, 7.3))):
        name = f"reset in {state}" + (", latch set" if trig_width == 5 else "")
        stimulus.case(cycle(slot), name)
        if trig_width:
            stimulus.pulse(cycle(slot, 8.5), trig_width * NS)
        asserted = cycle(slot) + assert_at
        stimulus.reset(asserted, 80 * NS)
        slot += 100

        after = f"event after {name}"
        stimulus.case(cycle(slot), after)
        following = stimulus.pulse(cycle(slot, 11.5), 30 * NS)
        slot += SLOT
        cases.append((state, name, asserted, after, following))

    # trig rises during reset and is still high when rst_n is released
    across = "trig held across the release of rst_n"
    stimulus.case(cycle(slot), across)
    stimulus.set(cycle(slot, 5), "rst_n", 0)
    stimulus.set(cycle(slot + 1, 3.5), "trig", 1)
    released = cycle(slot + 2, 11.5)
    stimulus.set(released, "rst_n", 1)
    stimulus.set(cycle(slot + 6, 4.5), "trig", 0)
    stimulus.probes.add(released + 2 * NS)
    slot += SLOT

    await bench.play(stimulus, cycle(slot))
    finish_reset_case(bench)
    for state, name, asserted, after, following in cases:
        before = [sample for sample in bench.samples if sample.time < asserted][-1]
        bench.check(f"{name}: asserted in {state}", before.phase == state, f"the model was {before.phase}")
        check_reset_values(bench, name)
        check_startup(bench, name, asserted + 80 * NS)
        late = [time for time in bench.edges("pd_hold", case=name) if time > asserted]
        bench.check(f"{name}: no hold after the reset", not late, f"pd_hold rose at {[time / NS for time in late]} ns")
        check_event(bench, after, following)
    check_event(bench, across, released)
    bench.write_results()


@cocotb.test()
async def test_startup_sequence(dut):
    bench = Bench(dut, "test_startup_sequence")
    stimulus = Stimulus()
    start(stimulus)

    # a second reset in the raised-feedback phase restarts both phases
    stimulus.case(cycle(50), "reset during fb_fast")
    stimulus.reset(cycle(50, 3.3), cycle(3, 17.8))
    again = cycle(53, 21.1)
    stimulus.case(cycle(60), "event during the start-up phases")
    during = stimulus.pulse(cycle(60, 14.5), 20 * NS)

    await bench.play(stimulus, cycle(160))
    check_reset_values(bench, "reset")
    asserted = cycle(50, 3.3)
    bench.check("reset during fb_fast: fb_fast high before the reset", bench.value_at(asserted - NS, "fb_fast") == "1",
                f"fb_fast is {bench.value_at(asserted - NS, 'fb_fast')}")
    check_reset_values(bench, "reset during fb_fast")
    check_startup(bench, "reset during fb_fast", again)
    check_event(bench, "event during the start-up phases", during)
    bench.write_results()
