import cocotb

from bench import NS, Bench, Stimulus
from checks import check_event, check_reset_values, check_startup, cycle

RELEASE = cycle(4, 7.7)


@cocotb.test()
async def test_power_on(dut):
    bench = Bench(dut, "test_power_on")
    stimulus = Stimulus()

    # rst_n is left at its initial low, and the clock's first rising edge is at time zero
    stimulus.case(0, "reset from power-on")
    stimulus.set(RELEASE, "rst_n", 1)

    stimulus.case(cycle(10), "first event")
    first = stimulus.pulse(cycle(10, 3.5), 30 * NS)

    stimulus.case(cycle(34), "two short pulses")
    double = stimulus.pulse(cycle(34, 12.5), 5 * NS)
    stimulus.pulse(double + 15 * NS, 5 * NS)

    stimulus.case(cycle(58), "second pulse in the latency")
    piled = stimulus.pulse(cycle(58, 20.5), 30 * NS)
    stimulus.pulse(cycle(62, 6.5), 10 * NS)

    stimulus.case(cycle(82), "short trigger")
    short = stimulus.pulse(cycle(82, 21.5), 5 * NS)

    stimulus.case(cycle(106), "reset during an event")
    stimulus.pulse(cycle(106, 9.5), 30 * NS)
    stimulus.reset(cycle(110, 2.5), 60 * NS)

    stimulus.case(cycle(200), "event after the second reset")
    last = stimulus.pulse(cycle(200, 16.5), 30 * NS)

    await bench.play(stimulus, cycle(224), clock_from_start=True)
    check_reset_values(bench, "reset from power-on")
    check_startup(bench, "reset from power-on", RELEASE)
    check_event(bench, "first event", first)
    check_event(bench, "two short pulses", double, pileup=True)
    check_event(bench, "second pulse in the latency", piled, pileup=True)
    check_event(bench, "short trigger", short)
    check_reset_values(bench, "reset during an event")
    check_event(bench, "event after the second reset", last)
    bench.write_results()
