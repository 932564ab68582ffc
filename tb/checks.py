from bench import NS, PERIOD
from reference import Timing

TIMING = Timing()


def cycle(count, offset_ns=0.0):
    return count * PERIOD + round(offset_ns * NS)


def check_event(bench, case, trig_time, pileup=False, holds_expected=1):
    """An event started from idle by trig rising at trig_time."""
    holds = [time for time in bench.edges("pd_hold", case=case) if time > trig_time]
    if holds_expected is not None:
        bench.check(f"{case}: hold count", len(holds) == holds_expected, f"pd_hold rose {len(holds)} times, {holds_expected} expected")
    if not holds:
        return

    # pd_rst follows the raw trig, not the synchronizer
    release = trig_time + 2 * NS
    bench.check(f"{case}: pd_rst released by the raw trig", bench.value_at(release, "pd_rst") == "0",
                f"pd_rst is {bench.value_at(release, 'pd_rst')} 2 ns after trig rose")

    track = next((time for time in bench.edges("pd_hold", rising=False, case=case) if time > holds[0]), None)
    bench.check(f"{case}: hold ends", track is not None, "pd_hold never fell")
    if track is None:
        return
    early = [sample.time for sample in bench.samples if release <= sample.time < track and sample.outputs["pd_rst"] != "0"]
    bench.check(f"{case}: pd_rst low until tracking", not early,
                f"pd_rst high at {early[0] / NS} ns" if early else "")
    bench.check(f"{case}: pd_rst tracks after the hold", bench.value_at(track, "pd_rst") == "1",
                f"pd_rst is {bench.value_at(track, 'pd_rst')} when pd_hold falls")

    # one strobe inside the hold, with the pile-up flag of this event
    strobes = [time for time in bench.edges("valid", case=case) if trig_time < time <= track]
    inside = [time for time in strobes if holds[0] < time < track]
    bench.check(f"{case}: one valid inside the hold", len(strobes) == 1 and len(inside) == 1,
                f"valid rose at {[time / NS for time in strobes]} ns, hold {holds[0] / NS} to {track / NS} ns")
    if inside:
        flag = bench.value_at(inside[0], "pileup")
        bench.check(f"{case}: pileup {'set' if pileup else 'clear'} with valid", flag == ("1" if pileup else "0"),
                    f"pileup is {flag} with valid")


def check_reset_values(bench, case):
    """Every output at its reset value while rst_n is low."""
    expected = {"pd_hold": "0", "pd_rst": "1", "valid": "0", "pileup": "0", "busy": "0", "csa_rst": "1", "fb_fast": "0"}
    wrong = next((sample for sample in bench.samples
                  if sample.case == case and sample.rst_n == 0 and sample.outputs != expected), None)
    bench.check(f"{case}: reset values", wrong is None,
                "" if wrong is None else f"at {wrong.time / NS} ns: " + " ".join(f"{k}:{v}" for k, v in wrong.outputs.items()))


def check_startup(bench, case, release):
    """csa_rst falls at the CSA_RESET-th rising edge after rst_n rises, and fb_fast then stays high for FAST cycles."""
    first = (release // PERIOD + 1) * PERIOD
    last_reset = first + (TIMING.csa_reset - 2) * PERIOD
    fast_start = last_reset + PERIOD
    fast_end = fast_start + TIMING.fast * PERIOD
    expected = [
        (release, "csa_rst", "1"), (release, "fb_fast", "0"),
        (last_reset, "csa_rst", "1"), (last_reset, "fb_fast", "0"),
        (fast_start, "csa_rst", "0"), (fast_start, "fb_fast", "1"),
        (fast_end - PERIOD, "fb_fast", "1"), (fast_end, "fb_fast", "0"), (fast_end, "csa_rst", "0"),
    ]
    wrong = [(time, name, bench.value_at(time, name)) for time, name, value in expected if bench.value_at(time, name) != value]
    bench.check(f"{case}: start-up phases", not wrong,
                "; ".join(f"{name} {value} at edge {(time - first) // PERIOD + 1} after release" for time, name, value in wrong))
    for name in ("csa_rst", "fb_fast"):
        changes = [time for time in bench.edges(name) + bench.edges(name, rising=False) if release < time <= fast_end]
        count = 1 if name == "csa_rst" else 2
        bench.check(f"{case}: {name} edges after release", len(changes) == count,
                    f"{name} changed at {[time / NS for time in changes]} ns")
