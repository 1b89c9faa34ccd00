import json
import os

import cocotb

from harness import (BAND_FOUND, BAND_OVERRIDE, CALIBRATING, CLEAR_LOL, CONTROL, DEFAULT_TRIM_LOG2,
                     DEFAULT_TRIM_TARGET, FORCE_BAND, FORCE_ICP, ICP_FOUND, ICP_OVERRIDE, LAST_COUNT, OSC_START,
                     PERIOD_PS, RELOCK_TIMEOUT, SEARCH_LOG2, SKIP_TRIM, STATE, STATUS, TRIM_LOG2, TRIM_TARGET, Bench)
from predict import (HOLD_LEVEL, ROOT, TARGET_HZ, curves_for, held_levels, lock_point, nearest_band,
                     trim_outcomes)

LOCK_WINDOW = 1024
CYCLES_PER_US = 100
TIMEOUT_FLOOR = LOCK_WINDOW + 2 * CYCLES_PER_US
NEIGHBOUR_VD = 0.15

# Short windows for scenarios that do not depend on them: search over 256 cycles as by default,
# trim over 512 cycles with the target scaled from 137 over 2048.
SHORT_TRIM_LOG2 = 9
SHORT_TRIM_TARGET = 34
SHORT = [(TRIM_LOG2, SHORT_TRIM_LOG2), (TRIM_TARGET, SHORT_TRIM_TARGET)]

COLD_LOCK_CYCLES = 19_000     # default windows with the neighbour trimmed take about 15,500
SHORT_LOCK_CYCLES = 9_000

# Wake from standby in reference cycles: the standby pin falls half a cycle before an edge,
# passes the synchroniser and the state change, WAKE runs OSC_START cycles, and the release
# opens the hold. A clean relock is declared a fixed number of cycles after the release.
WAKE_TO_RELEASE = 3 + OSC_START
RELEASE_TO_LOCK = 1029
LEVEL_VOLTS = HOLD_LEVEL / 64


def scenario(function):
    """A cocotb test whose checks are counted, and whose crash is recorded as a failure."""
    async def test(dut):
        opened = []
        try:
            await function(dut, opened)
        except Exception as error:
            if opened:
                opened[-1].finish(error=repr(error))
            elif os.environ.get("LOGIC_RESULTS"):
                with open(os.environ["LOGIC_RESULTS"], "a") as handle:
                    handle.write(json.dumps({"scenario": function.__name__, "complete": False, "checks": 0,
                                             "failures": 1, "cycles": 0, "messages": [f"crash: {error!r}"],
                                             "notes": []}) + "\n")
            raise
        opened[-1].finish()

    test.__name__ = function.__name__
    test.__qualname__ = function.__qualname__
    test.__doc__ = function.__doc__
    return cocotb.test(test)


def open_bench(dut, opened, name, corner="tt", **loop_options):
    curves, path = curves_for(corner)
    bench = Bench(dut, name, curves, **loop_options)
    bench.note(f"tuning curves from {path.relative_to(ROOT)}")
    opened.append(bench)
    return bench


async def calibrate_and_lock(bench, settings, offset_hz=0.0, trim_log2=SHORT_TRIM_LOG2,
                             trim_target=SHORT_TRIM_TARGET, cycles=SHORT_LOCK_CYCLES):
    """Power up, wait for lock and check the codes. Returns the cycles from en to lock, or None."""
    await bench.power_up(settings)
    taken = await bench.until_lock(cycles)
    if not bench.expect(taken is not None, f"no lock within {cycles} cycles of en"):
        return None
    elapsed = bench.cycle - bench.en_cycle
    bench.note(f"lock declared {elapsed} reference cycles after en")
    bench.expect(any(cycle >= bench.en_cycle for cycle in bench.releases), "lock without a release seen")
    bench.check_calibration(offset_hz, trim_log2, trim_target)
    await bench.check_locked()
    return elapsed


# 1. COLD START AT EACH CORNER

async def cold_start(dut, opened, corner):
    bench = open_bench(dut, opened, f"cold_start_{corner}", corner)
    await calibrate_and_lock(bench, [], trim_log2=DEFAULT_TRIM_LOG2, trim_target=DEFAULT_TRIM_TARGET,
                             cycles=COLD_LOCK_CYCLES)
    status = await bench.read_register(STATUS)
    bench.expect(status & 0x0F == 0x01, f"status register {status:#04x} after a cold lock, expected lock alone")
    bench.expect(status >> 4 == STATE["LOCKED"], f"state {status >> 4} in the status register, expected LOCKED")


@scenario
async def cold_start_tt(dut, opened):
    """Cold start at tt with the default windows (256 search, 2048 trim, target 35)."""
    await cold_start(dut, opened, "tt")


@scenario
async def cold_start_ss(dut, opened):
    """Cold start at ss with the default windows."""
    await cold_start(dut, opened, "ss")


@scenario
async def cold_start_ff(dut, opened):
    """Cold start at ff with the default windows."""
    await cold_start(dut, opened, "ff")


# 2. TARGET AT A BAND EDGE

def expected_trims(curves, band, offset):
    """Bands trimmed when the search ends on band: the neighbour is added beyond 0.15 V, and either
    count is right where the count roundings put the lock point on both sides of 0.15 V."""
    points, _ = trim_outcomes(curves, band, SHORT_TRIM_LOG2, SHORT_TRIM_TARGET, offset)
    if not points:
        return {2}
    outward = [vd for vd in points if (band < 7 if vd > 0 else band > 0)]
    beyond = {abs(vd) >= NEIGHBOUR_VD for vd in outward}
    return {2 if far else 1 for far in beyond} | ({1} if len(outward) < len(points) else set())


async def calibrate_to(bench, offset, expected_band, lock):
    """Calibrate on a shifted oscillator and check the band. Returns the bands trimmed and the first of them."""
    bench.new_loop(frequency_offset_hz=offset)
    await bench.power_up(SHORT)
    start = bench.cycle
    if lock:
        done = await bench.until_lock(SHORT_LOCK_CYCLES)
    else:
        done = await bench.run(SHORT_LOCK_CYCLES, until=lambda values: values["status"] == STATE["RELEASE"])
    trims = bench.entries(start, "TRIM_HIGH")
    first = next((band for (state, _, _), band in zip(bench.history[start:], bench.bands[start:])
                  if state == STATE["TRIM_HIGH"]), None)
    if bench.expect(done is not None, f"calibration for band {expected_band} did not end"):
        bench.check_calibration(offset, SHORT_TRIM_LOG2, SHORT_TRIM_TARGET)
        bench.expect(bench.outputs["band"] == expected_band,
                     f"band {bench.outputs['band']}, expected band {expected_band}")
        if lock:
            await bench.check_locked()
    return trims, first


async def band_edge(dut, opened, corner, deltas=(10e6, 0.0, -10e6)):
    bench = open_bench(dut, opened, f"band_edge_{corner}", corner)
    curves = bench.curves
    native = min(b for b in curves.bands if curves.frequency(b, 0.0) > TARGET_HZ)
    for edge_band in curves.bands[1:]:
        for delta in deltas:
            offset = TARGET_HZ + delta - curves.frequency(edge_band, 0.0)
            best, points = nearest_band(curves, offset)
            bench.expect(best == edge_band, f"bench error: band {best} nearest at the edge of band {edge_band}")
            trims, first = await calibrate_to(bench, offset, edge_band, lock=edge_band == native)
            # 10 MHz above the target, the search ends one band low and the neighbour must be tried
            expected = expected_trims(curves, first, offset) if first is not None else {0}
            bench.expect(first == (edge_band - 1 if delta > 0 else edge_band),
                         f"search ended on band {first} with band {edge_band} {delta / 1e6:+.0f} MHz off")
            bench.expect(trims in expected, f"{trims} bands trimmed with band {edge_band} {delta / 1e6:+.0f} MHz off, "
                                            f"expected {' or '.join(map(str, sorted(expected)))}")
    bench.note(f"{len(deltas) * (len(curves.bands) - 1)} targets calibrated, lock awaited at band {native}")


@scenario
async def band_edge_tt(dut, opened):
    """Target 10 MHz below, on and 10 MHz above the vd = 0 frequency of each band from 1 to 7 (tt).

    The search window stays at 256 cycles (12.5 MHz a count), so that the search ends on either
    side of the edge, and the trim uses the short window. The run ends once the loop is released,
    except at the band that holds the target without an offset, where lock is awaited too.
    """
    await band_edge(dut, opened, "tt")


@scenario
async def band_edge_ss(dut, opened):
    """Targets 10 MHz either side of the band edges of band_edge_tt on the ss curves, short trim window."""
    await band_edge(dut, opened, "ss", (10e6, -10e6))


@scenario
async def band_edge_ff(dut, opened):
    """Targets 10 MHz either side of the band edges of band_edge_tt on the ff curves, short trim window."""
    await band_edge(dut, opened, "ff", (10e6, -10e6))


@scenario
async def between_bands_ss(dut, opened):
    """Target where band 6 locks at +0.488 V and band 7 at -0.397 V (ss curves, default windows).

    A straight line through the outer trim counts reads band 6 nearer. The run ends at the release.
    """
    bench = open_bench(dut, opened, "between_bands_ss", "ss")
    offset = TARGET_HZ - bench.curves.frequency(6, 0.488)
    best, points = nearest_band(bench.curves, offset)
    bench.expect(best == 7, f"bench error: band {best} nearest between bands 6 and 7")
    bench.new_loop(frequency_offset_hz=offset)
    await bench.power_up()
    done = await bench.run(COLD_LOCK_CYCLES, until=lambda values: values["status"] == STATE["RELEASE"])
    if bench.expect(done is not None, "calibration between bands 6 and 7 did not end"):
        bench.check_calibration(offset, DEFAULT_TRIM_LOG2, DEFAULT_TRIM_TARGET)
        bench.expect(bench.outputs["band"] == 7, f"band {bench.outputs['band']}, expected band 7")


@scenario
async def end_bands(dut, opened):
    """Lock points at -0.18 V in band 0 and +0.18 V in band 7 (tt), where calibration must succeed."""
    bench = open_bench(dut, opened, "end_bands")
    curves = bench.curves
    for band, vd in ((0, -0.18), (7, 0.18)):
        offset = TARGET_HZ - curves.frequency(band, vd)
        best, points = nearest_band(curves, offset)
        bench.expect(best == band, f"bench error: band {best} nearest for a lock point of {vd:+.2f} V in band {band}")
        await calibrate_to(bench, offset, band, lock=True)
        status = await bench.read_register(STATUS)
        bench.expect(not status & 0x08, f"cal_fail set for band {band} at {vd:+.2f} V")


# 3. CALIBRATION THAT CANNOT SUCCEED

async def expect_calibration_failure(bench, settings, reason, cycles=SHORT_LOCK_CYCLES):
    await bench.power_up(settings)
    start = bench.cycle
    taken = await bench.run(cycles, until=lambda values: values["status"] == STATE["CAL_FAIL"])
    bench.expect(taken is not None, f"{reason}: calibration did not fail")
    await bench.run(300)
    status = await bench.read_register(STATUS)
    bench.expect(status & 0x08, f"{reason}: cal_fail not set in the status register ({status:#04x})")
    bench.expect(not any(lock for _, lock, _ in bench.history[start:]), f"{reason}: lock declared")
    bench.expect(bench.outputs["hold"] == 1 and bench.outputs["pfd_rst"] == 1 and bench.outputs["cp_en"] == 0,
                 f"{reason}: loop not held after the failure")


@scenario
async def cal_fail_lock_point(dut, opened):
    """Oscillator 40 MHz short of the target at the top of band 7 (tt): no lock point within 0.56 V."""
    bench = open_bench(dut, opened, "cal_fail_lock_point")
    top = max(bench.curves.frequency(b, bench.curves.vd_range) for b in bench.curves.bands)
    offset = TARGET_HZ - 40e6 - top
    bench.new_loop(frequency_offset_hz=offset)
    await expect_calibration_failure(bench, SHORT, "lock point out of range")


@scenario
async def unreachable_ss(dut, opened):
    """ss curves with the top of band 7 2 MHz short of the target, default windows: no band can lock.

    A straight line through the outer trim counts puts the lock point at +0.55 V, inside the limit.
    """
    bench = open_bench(dut, opened, "unreachable_ss", "ss")
    curves = bench.curves
    offset = TARGET_HZ - 2e6 - curves.frequency(7, curves.vd_range)
    best, _ = nearest_band(curves, offset)
    bench.expect(best is None, f"bench error: band {best} still reaches the target")
    bench.new_loop(frequency_offset_hz=offset)
    await expect_calibration_failure(bench, [], "no band reaches the target", cycles=COLD_LOCK_CYCLES)


@scenario
async def cal_fail_trim_code(dut, opened):
    """Trim target of 255 over 512 cycles (tt), which asks for a pump code far above 7."""
    bench = open_bench(dut, opened, "cal_fail_trim_code")
    await expect_calibration_failure(bench, [(TRIM_LOG2, SHORT_TRIM_LOG2), (TRIM_TARGET, 255)],
                                     "pump code out of range")


# 4. SLOWLY SLIPPING OSCILLATOR

async def expect_no_false_lock(bench, cycles, reason, after_lol=8000):
    """Lock must not be declared, or lol must rise within four lock windows of it.

    Once lol has risen it must stay set, and the sequencer must give up the held codes for a
    full calibration (START) within after_lol cycles.
    """
    start = bench.cycle
    run = longest = 0
    outside = 0
    first_lock = first_lol = lol_dropped = None
    for _ in range(cycles):
        values = await bench.step()
        if values["lock"] and values["status"] != STATE["LOCKED"]:
            outside += 1
        run = run + 1 if values["lock"] else 0
        longest = max(longest, run)
        if values["lock"] and first_lock is None:
            first_lock = bench.cycle
            bench.note(f"{reason}: lock declared after {first_lock - start} cycles")
        if values["lol"] and first_lol is None:
            first_lol = bench.cycle
            bench.note(f"{reason}: lol rose {first_lol - (first_lock or start)} cycles after lock, "
                       f"vd {bench.loop.vd:+.3f} V")
            bench.expect(values["lock"] == 0, f"{reason}: lock and lol both high as lol rose")
        if first_lol is not None and not values["lol"] and lol_dropped is None:
            lol_dropped = bench.cycle
        if first_lol is not None and (values["status"] == STATE["START"] or bench.cycle - first_lol >= after_lol):
            break
        if first_lock is None and values["status"] == STATE["START"] and bench.releases[-1:] >= [start]:
            bench.note(f"{reason}: full calibration {bench.cycle - start} cycles in, without a lock")
            break
        if first_lock is not None and first_lol is None and bench.cycle - first_lock > 4 * LOCK_WINDOW:
            break

    locks = sum(1 for before, after in zip(bench.history[start:], bench.history[start + 1:])
                if after[1] and not before[1])
    bench.note(f"{reason}: {locks} lock declarations, longest lock {longest} cycles")
    bench.expect(outside == 0, f"{reason}: lock high for {outside} cycles outside LOCKED")
    bench.expect(longest <= 4 * LOCK_WINDOW, f"{reason}: lock held for {longest} cycles while the loop slipped")
    if first_lock is None:
        bench.expect(first_lol is None, f"{reason}: lol rose although lock was never declared")
        return
    if not bench.expect(first_lol is not None, f"{reason}: lol never rose after lock"):
        return
    bench.expect(lol_dropped is None, f"{reason}: lol fell without clear_lol after it rose")
    fallback = bench.entries(first_lol, "START")
    bench.expect(fallback > 0, f"{reason}: no full calibration within {after_lol} cycles of lol")
    if fallback:
        bench.note(f"{reason}: full calibration {bench.cycle - first_lol} cycles after lol")


@scenario
async def slow_slip(dut, opened):
    """Band 4 forced at tt, its top 2.5 MHz short of the target: the railed loop slips a cycle every 12.8 us."""
    bench = open_bench(dut, opened, "slow_slip")
    band = 4
    offset = TARGET_HZ - 2.5e6 - bench.curves.frequency(band, bench.curves.vd_range)
    bench.new_loop(frequency_offset_hz=offset)
    await bench.power_up([(CONTROL, FORCE_BAND | FORCE_ICP | SKIP_TRIM), (BAND_OVERRIDE, band), (ICP_OVERRIDE, 4)])
    await expect_no_false_lock(bench, 12_000, "slip of 0.8 count a lock window")


@scenario
async def slip_after_wake(dut, opened):
    """Lock at tt, standby, then the oscillator is 82.6 MHz lower so the held band tops out 2.5 MHz short.

    The relock from the held codes locks falsely and slips, and must end in a full calibration
    and a lock on the band that now holds the target.
    """
    bench = open_bench(dut, opened, "slip_after_wake")
    if await calibrate_and_lock(bench, SHORT) is None:
        return
    band = bench.outputs["band"]
    await enter_standby(bench, 100)
    offset = TARGET_HZ - 2.5e6 - bench.curves.frequency(band, bench.curves.vd_range)
    bench.loop.frequency_offset_hz += offset
    best, points = nearest_band(bench.curves, offset)
    bench.note(f"held band {band}, offset {offset / 1e6:+.1f} MHz, band {best} now locks at {points[best]:+.3f} V")

    await bench.standby(0)
    wake = bench.cycle
    await expect_no_false_lock(bench, 12_000, "held band short of the target")
    bench.expect(bench.outputs["lock"] == 0, "lock high at the fallback")
    taken = await bench.until_lock(SHORT_LOCK_CYCLES)
    if bench.expect(taken is not None, "no lock after the fallback"):
        bench.note(f"lock on band {bench.outputs['band']} {bench.cycle - wake} cycles after wake")
        bench.check_calibration(offset, SHORT_TRIM_LOG2, SHORT_TRIM_TARGET)
        await bench.write(CONTROL, CLEAR_LOL)
        await bench.check_locked()


@scenario
async def drift(dut, opened):
    """Locked at tt, then the oscillator drifts down at 5 MHz/us until the loop rails and slips.

    Lock must hold while the loop tracks, and lol must rise within 10 us of the rail, by which
    time the loop has slipped about three fb cycles.
    """
    bench = open_bench(dut, opened, "drift")
    if await calibrate_and_lock(bench, SHORT) is None:
        return
    rate = -5e12
    loop = bench.loop
    loop.frequency_offset_hz -= rate * loop.time
    loop.drift_hz_per_s = rate

    start = bench.cycle
    railed = None
    for _ in range(6000):
        values = await bench.step()
        if railed is None and abs(loop.vd) >= bench.curves.vd_range - 1e-6:
            railed = bench.cycle
            bench.note(f"control railed {railed - start} cycles after the drift began")
        if values["lol"]:
            break
        if railed is None:
            bench.expect(values["lock"] == 1, "lock fell while the loop was still tracking")
    rose = bench.outputs["lol"] == 1
    if bench.expect(railed is not None and rose, "the loop did not rail, or lol never rose"):
        bench.note(f"lol rose {bench.cycle - railed} cycles after the rail")
        bench.expect(bench.cycle - railed <= 10 * CYCLES_PER_US, "lol rose more than 10 us after the rail")
        bench.expect(bench.outputs["lock"] == 0, "lock and lol both high")


# 5. ONE MICROSECOND REFERENCE GAP

@scenario
async def reference_gap(dut, opened):
    """A 1 us gap in lock (tt). ref_lost rises 30 ns after the last edge and falls 1 ns after the first one back."""
    bench = open_bench(dut, opened, "reference_gap")
    if await calibrate_and_lock(bench, SHORT) is None:
        return
    band, icp = bench.outputs["band"], bench.outputs["icp"]

    bench.reference_on = False
    await bench.run(100)
    bench.expect(bench.outputs["lock"] == 0 and bench.outputs["lol"] == 1, "lock or lol wrong during the gap")
    bench.reference_on = True

    back = bench.cycle
    await bench.run(5)
    bench.expect(not any(lock for _, lock, _ in bench.history[back:]), "lock high right after the reference returned")
    taken = await bench.until_lock(TIMEOUT_FLOOR + 300)
    if bench.expect(taken is not None, "lock did not return after the gap"):
        bench.note(f"lock back {bench.cycle - back} cycles after the reference")
    bench.expect(not bench.states_seen(back) & CALIBRATING, "calibration rerun after a short gap")
    bench.expect((bench.outputs["band"], bench.outputs["icp"]) == (band, icp), "codes changed by the gap")
    bench.expect(bench.outputs["lol"] == 1, "lol did not stay set until cleared")
    status = await bench.read_register(STATUS)
    bench.expect(status & 0x07 == 0x07, f"status register {status:#04x} in lock after a gap, expected lock, lol "
                                        "and ref_lost")
    await bench.write(CONTROL, CLEAR_LOL)
    await bench.run(2)
    bench.expect(bench.outputs["lol"] == 0, "clear_lol did not clear lol")
    status = await bench.read_register(STATUS)
    bench.expect(status & 0x07 == 0x01, f"status register {status:#04x} after clear_lol, expected lock alone")
    await bench.check_locked()


@scenario
async def lol_through_reset(dut, opened):
    """en high without a reference until ref_lost rises, then en low with refmon emptied 2 ns later (tt).

    lol must fall with en and stay low once en returns with the reference running.
    """
    bench = open_bench(dut, opened, "lol_through_reset")
    await bench.power_up(reference=False)
    await bench.run(20)
    bench.expect(bench.outputs["lol"] == 1 and bench.ref_lost == 1, "lol or ref_lost low without a reference")
    bench.set_en_now(0, refmon_lag_ps=2000)
    await bench.run(3)
    bench.expect_reset_outputs("en low after a missing reference")

    bench.reference_on = True
    bench.set_en_now(1)
    start = bench.cycle
    await bench.run(400)
    raised = sum(lol for _, _, lol in bench.history[start:])
    bench.expect(raised == 0, f"lol high for {raised} cycles after en returned with the reference")
    status = await bench.read_register(STATUS)
    bench.expect(status & 0x06 == 0, f"status register {status:#04x}: lol or ref_lost kept through en low")


# 6. REFERENCE THAT NEVER STARTS

@scenario
async def reference_absent(dut, opened):
    """en high with no reference for 3 us, then the reference starts (tt)."""
    bench = open_bench(dut, opened, "reference_absent")
    await bench.power_up(reference=False)
    await bench.run(300)
    values = bench.outputs
    idle = {"osc_en": 0, "div_en": 0, "buf_en": 0, "cp_en": 0, "pfd_rst": 1, "hold": 1, "div_rst_n": 0,
            "lock": 0, "lol": 1, "status": STATE["BIAS"]}
    wrong = [f"{name} {values[name]}" for name, level in idle.items() if values[name] != level]
    bench.expect(not wrong, f"outputs without a reference: {', '.join(wrong)}")

    bench.reference_on = True
    start = bench.cycle
    await bench.run(3)
    bench.writes.extend(SHORT)
    taken = await bench.until_lock(SHORT_LOCK_CYCLES)
    if bench.expect(taken is not None, "no lock once the reference started"):
        bench.note(f"lock declared {bench.cycle - start} reference cycles after the reference started")
        bench.check_calibration(0.0, SHORT_TRIM_LOG2, SHORT_TRIM_TARGET)
    status = await bench.read_register(STATUS)
    bench.expect(status & 0x02, f"lol from the missing reference not kept ({status:#04x})")


# 7. STANDBY WITH A RELOCK FROM THE HELD CODES

async def enter_standby(bench, cycles, offset_hz=0.0, trim_log2=SHORT_TRIM_LOG2, trim_target=SHORT_TRIM_TARGET):
    """Standby with valid codes: blocks off, pump on, lines held at the calibrated lock point.

    Returns the band, the pump code and the hold and level held.
    """
    band, icp = bench.outputs["band"], bench.outputs["icp"]
    await bench.standby(1)
    await bench.run(cycles)
    values = bench.outputs
    asleep = {"osc_en": 0, "div_en": 0, "buf_en": 0, "cp_en": 1, "pfd_rst": 1, "div_rst_n": 0, "lock": 0,
              "band": band, "icp": icp, "status": STATE["STANDBY"]}
    wrong = [f"{name} {values[name]}" for name, level in asleep.items() if values[name] != level]
    bench.expect(not wrong, f"outputs in standby: {', '.join(wrong)}")
    held = (values["hold"], values["level"])
    expected = held_levels(bench.curves, band, trim_log2, trim_target, offset_hz)
    bench.expect(held in expected, f"standby holds hold {held[0]:02b} at level {held[1]}, expected one of "
                                   f"{sorted(expected)} from the counts")
    true_vd = lock_point(bench.curves, band, offset_hz)
    held_vd = (1 if held[0] == 2 else -1) * held[1] * LEVEL_VOLTS
    bench.note(f"standby holds vd {held_vd:+.4f} V (hold {held[0]:02b}, level {held[1]}) in band {band}, "
               f"lock point {true_vd:+.4f} V on the curves")
    return band, icp, held


async def wake(bench, cycles=TIMEOUT_FLOOR + 300):
    """Standby falls, and the relock is awaited. Returns the cycle at which standby fell and the lock cycle."""
    await bench.standby(0)
    fell = bench.cycle
    taken = await bench.until_lock(cycles)
    woken = [cycle for cycle in bench.releases if cycle >= fell]
    if bench.expect(len(woken) == 1, f"{len(woken)} releases after standby fell, expected one"):
        risen = next((cycle for cycle in range(fell, bench.cycle) if bench.enables[cycle][0]), None)
        bench.note(f"wake: osc_en high {risen - fell if risen is not None else None} and the release "
                   f"{woken[0] - fell} edges after the first edge that sees standby low")
        bench.expect(woken[0] - fell == WAKE_TO_RELEASE,
                     f"release {woken[0] - fell} edges after standby fell, expected {WAKE_TO_RELEASE}")
    if not bench.expect(taken is not None, "no relock from the held codes"):
        return fell, None
    bench.note(f"relock declared {bench.cycle - fell} cycles after standby fell"
               + (f", {bench.cycle - 1 - woken[0]} after the release" if len(woken) == 1 else ""))
    bench.expect(not bench.states_seen(fell) & CALIBRATING, "a search ran on a relock that should hold")
    return fell, bench.cycle


def expect_clean_relock(bench, fell, locked):
    """A relock that never slips is declared RELEASE_TO_LOCK cycles after the release (V4, V5)."""
    woken = [cycle for cycle in bench.releases if cycle >= fell]
    if locked is not None and woken:
        bench.expect(locked - 1 - woken[0] == RELEASE_TO_LOCK,
                     f"relock declared {locked - 1 - woken[0]} cycles after the release, expected {RELEASE_TO_LOCK}")


@scenario
async def standby_relock(dut, opened):
    """2 us of standby in lock (tt), then a relock from the held lock point and codes."""
    bench = open_bench(dut, opened, "standby_relock")
    if await calibrate_and_lock(bench, SHORT) is None:
        return
    band, icp, _ = await enter_standby(bench, 200)

    await bench.standby(0)
    fell = bench.cycle
    settled = None
    for _ in range(TIMEOUT_FLOOR + 300):
        values = await bench.step()
        error = bench.loop.phase_error_s
        if values["status"] in (STATE["ACQUIRE"], STATE["LOCKED"]) and error is not None:
            if abs(error) > 20e-12:
                settled = None
            elif settled is None:
                settled = bench.cycle
        if values["lock"]:
            break
    if bench.expect(bench.outputs["lock"] == 1, "no relock from the held codes"):
        bench.note(f"relock declared {bench.cycle - fell} cycles after standby fell")
    woken = [cycle for cycle in bench.releases if cycle >= fell]
    if bench.expect(len(woken) == 1, f"{len(woken)} releases after standby fell, expected one"):
        bench.note(f"hold released {woken[0] - fell} cycles after standby fell")
        bench.expect(woken[0] - fell == WAKE_TO_RELEASE,
                     f"release {woken[0] - fell} edges after standby fell, expected {WAKE_TO_RELEASE}")
    if settled is not None:
        bench.note(f"phase error within 20 ps from {settled - fell} cycles after standby fell (model)")
    bench.expect(not bench.states_seen(fell) & CALIBRATING, "a search ran on a relock that should hold")
    bench.expect((bench.outputs["band"], bench.outputs["icp"]) == (band, icp), "codes changed by standby")
    expect_clean_relock(bench, fell, bench.cycle)
    await bench.check_locked()


async def relock_after_lost_reference(bench, band, icp, left_standby, lol_lost):
    """The reference back in standby, then a wake that keeps the codes and lol and relocks cleanly."""
    bench.reference_on = True
    await bench.run(100)
    bench.expect(bench.outputs["status"] == STATE["STANDBY"], left_standby)

    fell, locked = await wake(bench)
    bench.expect((bench.outputs["band"], bench.outputs["icp"]) == (band, icp), "codes changed")
    bench.expect(bench.outputs["lol"] == 1, lol_lost)
    expect_clean_relock(bench, fell, locked)
    await bench.write(CONTROL, CLEAR_LOL)
    await bench.check_locked()


@scenario
async def standby_reference_gap(dut, opened):
    """A 1 us reference gap in the middle of 3 us of standby (tt), then a relock from the held codes."""
    bench = open_bench(dut, opened, "standby_reference_gap")
    if await calibrate_and_lock(bench, SHORT) is None:
        return
    band, icp, held = await enter_standby(bench, 100)
    bench.reference_on = False
    await bench.run(100)
    bench.expect(bench.outputs["lol"] == 1 and bench.outputs["lock"] == 0, "lol or lock wrong in the gap")
    bench.expect((bench.outputs["hold"], bench.outputs["level"], bench.outputs["cp_en"]) == held + (1,),
                 "standby hold moved in the gap")
    await relock_after_lost_reference(bench, band, icp, "standby left during the gap", "lol from the gap not kept")


@scenario
async def wake_reference_gap(dut, opened):
    """A 500 ns reference gap that starts 5 cycles into WAKE after 1 us of standby (tt)."""
    bench = open_bench(dut, opened, "wake_reference_gap")
    if await calibrate_and_lock(bench, SHORT) is None:
        return
    band, icp, held = await enter_standby(bench, 100)

    await bench.standby(0)
    fell = bench.cycle
    taken = await bench.run(10, until=lambda values: values["status"] == STATE["WAKE"])
    if not bench.expect(taken is not None, "no WAKE after standby fell"):
        return
    await bench.run(5)
    bench.reference_on = False
    await bench.run(50)
    bench.reference_on = True

    # WAKE starts again once the gap has passed the synchroniser, with the hold and pump kept
    back = bench.cycle
    await bench.run(OSC_START)
    bench.expect(not [cycle for cycle in bench.releases if cycle >= fell], "release within OSC_START of the gap")
    bench.expect((bench.outputs["hold"], bench.outputs["level"], bench.outputs["cp_en"]) == held + (1,),
                 "standby hold or pump changed by the gap in WAKE")
    taken = await bench.until_lock(TIMEOUT_FLOOR + 300)
    if bench.expect(taken is not None, "no relock after a gap in WAKE"):
        bench.note(f"relock declared {bench.cycle - back} cycles after the reference returned")
    woken = [cycle for cycle in bench.releases if cycle >= fell]
    if bench.expect(len(woken) == 1, f"{len(woken)} releases after standby fell, expected one"):
        bench.note(f"release {woken[0] - back} cycles after the reference returned")
    bench.expect(not bench.states_seen(fell) & CALIBRATING, "a search ran after a gap in WAKE")
    bench.expect((bench.outputs["band"], bench.outputs["icp"]) == (band, icp), "codes changed")
    await bench.write(CONTROL, CLEAR_LOL)
    await bench.check_locked()


# 8. STANDBY AT THE LOCK POINT

@scenario
async def relock_range_ends(dut, opened):
    """Lock points at +0.55 V in band 7 and -0.56 V in band 0 on the curves (tt, default windows),
    each locked, held in standby for 2 us and relocked from the held level.

    Band 7 at +0.56 V reads beyond the 0.56 V limit once the counts are rounded down.
    """
    bench = open_bench(dut, opened, "relock_range_ends")
    curves = bench.curves
    for band, vd in ((7, 0.55), (0, -0.56)):
        offset = TARGET_HZ - curves.frequency(band, vd)
        best, _ = nearest_band(curves, offset)
        bench.expect(best == band, f"bench error: band {best} nearest for a lock point of {vd:+.2f} V")
        bench.new_loop(frequency_offset_hz=offset)
        if await calibrate_and_lock(bench, [], offset_hz=offset, trim_log2=DEFAULT_TRIM_LOG2,
                                    trim_target=DEFAULT_TRIM_TARGET, cycles=COLD_LOCK_CYCLES) is None:
            continue
        bench.expect(bench.outputs["band"] == band, f"band {bench.outputs['band']}, expected band {band}")
        _, _, held = await enter_standby(bench, 200, offset_hz=offset, trim_log2=DEFAULT_TRIM_LOG2,
                                         trim_target=DEFAULT_TRIM_TARGET)
        bench.expect(held[0] == (2 if vd > 0 else 3), f"hold {held[0]:02b} for a lock point at {vd:+.2f} V")
        fell, locked = await wake(bench)
        expect_clean_relock(bench, fell, locked)
        if locked is not None:
            await bench.check_locked()


@scenario
async def held_band_short(dut, opened):
    """Lock at tt, standby, then the oscillator moves so that the held band tops out 10 MHz short of
    the target. The wake must never show lock and must fall back to a search (V4)."""
    bench = open_bench(dut, opened, "held_band_short")
    if await calibrate_and_lock(bench, SHORT) is None:
        return
    band, _, _ = await enter_standby(bench, 100)
    offset = TARGET_HZ - 10e6 - bench.curves.frequency(band, bench.curves.vd_range)
    bench.loop.frequency_offset_hz += offset
    best, points = nearest_band(bench.curves, offset)
    bench.note(f"held band {band}, offset {offset / 1e6:+.1f} MHz, band {best} now locks at {points[best]:+.3f} V")

    await bench.standby(0)
    fell = bench.cycle
    taken = await bench.run(3 * TIMEOUT_FLOOR, until=lambda values: values["status"] == STATE["START"])
    woken = [cycle for cycle in bench.releases if cycle >= fell]
    shown = sum(lock for _, lock, _ in bench.history[fell:])
    bench.expect(shown == 0, f"lock high for {shown} cycles on a held band 10 MHz short")
    if bench.expect(taken is not None and woken, "no release and fallback to the search"):
        bench.note(f"fallback {bench.cycle - woken[0]} cycles after the release")
        bench.expect(bench.cycle - woken[0] <= 16 * CYCLES_PER_US + 60,
                     f"fallback {bench.cycle - woken[0]} cycles after the release, the timeout is 16 us")
    taken = await bench.until_lock(SHORT_LOCK_CYCLES)
    if bench.expect(taken is not None, "no lock after the fallback"):
        bench.check_calibration(offset, SHORT_TRIM_LOG2, SHORT_TRIM_TARGET)
        bench.expect(bench.outputs["band"] != band, "the search kept the band that cannot reach the target")
        await bench.write(CONTROL, CLEAR_LOL)
        await bench.check_locked()


@scenario
async def long_standby_without_reference(dut, opened):
    """10 ms of standby in lock (tt) with the reference stopped for all but its first and last 1 us (V5)."""
    bench = open_bench(dut, opened, "long_standby_without_reference")
    if await calibrate_and_lock(bench, SHORT) is None:
        return
    band, icp, held = await enter_standby(bench, 100)
    bench.reference_on = False
    values = await bench.idle(1_000_000 - 200)
    bench.expect(values["lol"] == 1 and values["lock"] == 0, "lol or lock wrong without a reference")
    bench.expect((values["hold"], values["level"], values["cp_en"]) == held + (1,),
                 "standby hold moved without a reference")
    bench.note(f"vd {bench.loop.vd:+.4f} V after 10 ms at the held level")
    await relock_after_lost_reference(bench, band, icp, "standby left when the reference returned",
                                      "lol from the stopped reference not kept")


@scenario
async def standby_in_acquisition(dut, opened):
    """Standby 200 cycles after a cold release (tt), before lock, then a relock from the held codes."""
    bench = open_bench(dut, opened, "standby_in_acquisition")
    await bench.power_up(SHORT)
    taken = await bench.run(SHORT_LOCK_CYCLES, until=lambda values: values["status"] == STATE["ACQUIRE"])
    if not bench.expect(taken is not None, "no release after the calibration"):
        return
    await bench.run(200)
    bench.expect(bench.outputs["status"] == STATE["ACQUIRE"] and not bench.outputs["lock"],
                 "not acquiring when standby rises")
    band, icp, _ = await enter_standby(bench, 200)
    fell, locked = await wake(bench)
    bench.expect((bench.outputs["band"], bench.outputs["icp"]) == (band, icp), "codes changed")
    if locked is not None:
        bench.check_calibration(0.0, SHORT_TRIM_LOG2, SHORT_TRIM_TARGET)
        await bench.check_locked()


@scenario
async def standby_through_bias(dut, opened):
    """standby high before en and held through the bias wait for 5 us, then released (tt).

    No block may be enabled while standby is held, and release must run a full calibration.
    """
    bench = open_bench(dut, opened, "standby_through_bias")
    await bench.power_up(SHORT, standby=1)
    start = bench.en_cycle
    await bench.run(500)
    enabled = sum(1 for values in bench.enables[start:] if any(values))
    bench.expect(enabled == 0, f"blocks enabled for {enabled} cycles while standby was held")
    bench.expect(bench.outputs["status"] == STATE["STANDBY"], f"state {bench.outputs['status']} with standby held")
    await bench.standby(0)
    release = bench.cycle
    taken = await bench.until_lock(SHORT_LOCK_CYCLES)
    if bench.expect(taken is not None, "no lock after standby was released"):
        bench.expect(STATE["SEARCH"] in bench.states_seen(release), "no band search after standby")
        bench.check_calibration(0.0, SHORT_TRIM_LOG2, SHORT_TRIM_TARGET)


# 9. STANDBY WHOSE RELOCK FAILS

@scenario
async def standby_fallback(dut, opened):
    """The oscillator moves up 120 MHz during standby (tt), so the held band cannot relock.

    The relock timeout register is set to 5 us, below its floor of 13 us, to check the floor.
    """
    bench = open_bench(dut, opened, "standby_fallback")
    if await calibrate_and_lock(bench, SHORT + [(RELOCK_TIMEOUT, 5)]) is None:
        return
    band, _, _ = await enter_standby(bench, 100)
    offset = 120e6
    bench.loop.frequency_offset_hz += offset
    bench.expect(lock_point(bench.curves, band, offset) is None, "bench error: held band still reaches the target")

    await bench.standby(0)
    release = bench.cycle
    taken = await bench.run(3 * TIMEOUT_FLOOR, until=lambda values: values["status"] == STATE["START"])
    woken = [cycle for cycle in bench.releases if cycle >= release]
    if bench.expect(taken is not None, "no fallback to the search") and bench.expect(woken, "no release after standby"):
        waited = bench.cycle - woken[-1]
        bench.note(f"fallback {waited} cycles after the release, {bench.cycle - release} after standby fell")
        bench.expect(waited >= TIMEOUT_FLOOR, f"fallback after {waited} cycles, before the lock window plus 2 us")
        bench.expect(waited <= 13 * CYCLES_PER_US + 60, f"fallback after {waited} cycles, the floor is 13 us")
    bench.expect(not any(lock for _, lock, _ in bench.history[release:]), "lock declared on the failed relock")
    taken = await bench.until_lock(SHORT_LOCK_CYCLES)
    if bench.expect(taken is not None, "no lock after the fallback search"):
        bench.check_calibration(offset, SHORT_TRIM_LOG2, SHORT_TRIM_TARGET)
        bench.expect(bench.outputs["band"] != band, "the search kept the band that failed")
        await bench.check_locked()


# REGISTER BLOCK

@scenario
async def registers(dut, opened):
    """Reset values, write and read back of every setting, and read-only addresses (tt)."""
    bench = open_bench(dut, opened, "registers")
    await bench.power_up()
    defaults = {CONTROL: 0x00, BAND_OVERRIDE: 0x00, ICP_OVERRIDE: 0x04, SEARCH_LOG2: 0x08, TRIM_LOG2: 0x0B,
                TRIM_TARGET: 0x89, RELOCK_TIMEOUT: 0x10}
    for address, value in defaults.items():
        read = await bench.read_register(address)
        bench.expect(read == value, f"register {address:#x} reads {read:#04x} after reset, expected {value:#04x}")

    # written, read back
    patterns = {CONTROL: (0x0F, 0x07), BAND_OVERRIDE: (0xFD, 0x05), ICP_OVERRIDE: (0xAB, 0x03),
                SEARCH_LOG2: (0xA5, 0xA5), TRIM_LOG2: (0x3C, 0x3C), TRIM_TARGET: (0x5A, 0x5A),
                RELOCK_TIMEOUT: (0xC3, 0xC3)}
    for address, (written, value) in patterns.items():
        await bench.write(address, written)
        read = await bench.read_register(address)
        bench.expect(read == value, f"register {address:#x} reads {read:#04x} after {written:#04x}, "
                                    f"expected {value:#04x}")

    # read-only and unused addresses
    before = {address: await bench.read_register(address) for address in (BAND_FOUND, ICP_FOUND, LAST_COUNT)}
    for address in (0x7, BAND_FOUND, ICP_FOUND, LAST_COUNT, 0xC, 0xD, 0xE, 0xF):
        await bench.write(address, 0xFF)
    for address, value in before.items():
        read = await bench.read_register(address)
        bench.expect(read == value, f"read-only register {address:#x} changed to {read:#04x} by a write")
    for address in (0x7, 0xC, 0xD, 0xE, 0xF):
        read = await bench.read_register(address)
        bench.expect(read == 0, f"unused address {address:#x} reads {read:#04x}")


@scenario
async def calibration_writes(dut, opened):
    """Register writes during a calibration, which must wait for the next one (tt).

    Run 1 writes the search window log2 to 4 during the second search window. Run 2 puts the lock
    point at +0.1 V in band 4 and writes the default trim window and target while the low trim
    count settles, after the short ones were set. Both runs end at the release.
    """
    bench = open_bench(dut, opened, "calibration_writes")
    await bench.power_up(SHORT)
    await bench.run(2000, until=lambda values: values["status"] == STATE["SEARCH"])
    windows = 0
    for _ in range(2000):
        previous = bench.outputs["div_rst_n"]
        values = await bench.step()
        windows += values["div_rst_n"] and not previous
        if windows == 2:
            break
    bench.expect(windows == 2, "second search window not seen")
    await bench.run(100)
    bench.writes.append((SEARCH_LOG2, 4))
    done = await bench.run(SHORT_LOCK_CYCLES, until=lambda values: values["status"] in (STATE["RELEASE"],
                                                                                        STATE["CAL_FAIL"]))
    if bench.expect(done is not None and bench.outputs["status"] == STATE["RELEASE"],
                    "calibration failed after a search window write"):
        bench.check_calibration(0.0, SHORT_TRIM_LOG2, SHORT_TRIM_TARGET)
    read = await bench.read_register(SEARCH_LOG2)
    bench.expect(read == 4, f"search window register reads {read} after the write")

    offset = TARGET_HZ - bench.curves.frequency(4, 0.1)
    bench.new_loop(frequency_offset_hz=offset)
    await bench.power_up(SHORT)
    await bench.run(SHORT_LOCK_CYCLES, until=lambda values: values["status"] == STATE["TRIM_LOW"])
    bench.writes.extend([(TRIM_LOG2, DEFAULT_TRIM_LOG2), (TRIM_TARGET, DEFAULT_TRIM_TARGET)])
    done = await bench.run(SHORT_LOCK_CYCLES, until=lambda values: values["status"] in (STATE["RELEASE"],
                                                                                        STATE["CAL_FAIL"]))
    if bench.expect(done is not None and bench.outputs["status"] == STATE["RELEASE"],
                    "calibration failed after trim writes"):
        bench.check_calibration(offset, SHORT_TRIM_LOG2, SHORT_TRIM_TARGET)
        bench.expect(bench.outputs["band"] == 4, f"band {bench.outputs['band']} after trim writes, expected band 4")


# 10. RESET IN THE MIDDLE OF A SEARCH

@scenario
async def reset_mid_search(dut, opened):
    """en falls 3 ns after a reference edge during the band search (tt), then calibration starts over."""
    bench = open_bench(dut, opened, "reset_mid_search")
    await bench.power_up(SHORT)
    taken = await bench.run(2000, until=lambda values: values["status"] == STATE["SEARCH"])
    bench.expect(taken is not None, "search never started")
    await bench.run(100)
    bench.expect(bench.outputs["status"] == STATE["SEARCH"], "not searching when en falls")
    bench.schedule(bench.next_ps - PERIOD_PS + 3000, "en", 0)
    for _ in range(5):
        await bench.step()
        bench.expect_reset_outputs("en low")
    start = bench.cycle
    bench.set_en_now(1)
    await bench.run(3)
    bench.writes.extend(SHORT)
    taken = await bench.until_lock(SHORT_LOCK_CYCLES)
    if bench.expect(taken is not None, "no lock after the reset"):
        bench.note(f"lock declared {bench.cycle - start} reference cycles after en rose again")
        bench.check_calibration(0.0, SHORT_TRIM_LOG2, SHORT_TRIM_TARGET)
        await bench.check_locked()
