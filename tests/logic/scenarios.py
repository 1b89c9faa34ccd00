import json
import os

import cocotb

from harness import (BAND_FOUND, BAND_OVERRIDE, CALIBRATING, CLEAR_LOL, CONTROL, DEFAULT_TRIM_LOG2,
                     DEFAULT_TRIM_TARGET, FORCE_BAND, FORCE_ICP, ICP_FOUND, ICP_OVERRIDE, LAST_COUNT, PERIOD_PS,
                     RELOCK_TIMEOUT, SEARCH_LOG2, SKIP_TRIM, STATE, STATUS, TRIM_LOG2, TRIM_TARGET, Bench)
from predict import ROOT, TARGET_HZ, curves_for, lock_point, nearest_band

LOCK_WINDOW = 1024
CYCLES_PER_US = 100
TIMEOUT_FLOOR = LOCK_WINDOW + 2 * CYCLES_PER_US

# Short windows for scenarios that do not depend on them: search over 256 cycles as by default,
# trim over 512 cycles with the target scaled from 35 counts over 2048.
SHORT_TRIM_LOG2 = 9
SHORT_TRIM_TARGET = 9
SHORT = [(TRIM_LOG2, SHORT_TRIM_LOG2), (TRIM_TARGET, SHORT_TRIM_TARGET)]

COLD_LOCK_CYCLES = 14_000     # default windows with the neighbour trimmed take about 11,000
SHORT_LOCK_CYCLES = 7_000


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

async def calibrate_to(bench, offset, expected_band, lock):
    """Calibrate on a shifted oscillator and check the band. Returns the bands trimmed."""
    bench.new_loop(frequency_offset_hz=offset)
    await bench.power_up(SHORT)
    start = bench.cycle
    if lock:
        done = await bench.until_lock(SHORT_LOCK_CYCLES)
    else:
        done = await bench.run(SHORT_LOCK_CYCLES, until=lambda values: values["status"] == STATE["RELEASE"])
    trims = bench.entries(start, "TRIM_HIGH")
    if bench.expect(done is not None, f"calibration for band {expected_band} did not end"):
        bench.check_calibration(offset, SHORT_TRIM_LOG2, SHORT_TRIM_TARGET)
        bench.expect(bench.outputs["band"] == expected_band,
                     f"band {bench.outputs['band']}, expected band {expected_band}")
        if lock:
            await bench.check_locked()
    return trims


@scenario
async def band_edge(dut, opened):
    """Target 10 MHz below, on and 10 MHz above the vd = 0 frequency of each band from 1 to 7 (tt).

    The search window stays at 256 cycles (12.5 MHz a count), so that the search ends on either
    side of the edge, and the trim uses the short window. The run ends once the loop is released,
    except at the band that holds the target without an offset, where lock is awaited too.
    """
    bench = open_bench(dut, opened, "band_edge")
    curves = bench.curves
    native = min(b for b in curves.bands if curves.frequency(b, 0.0) > TARGET_HZ)
    for edge_band in curves.bands[1:]:
        for delta in (10e6, 0.0, -10e6):
            offset = TARGET_HZ + delta - curves.frequency(edge_band, 0.0)
            best, points = nearest_band(curves, offset)
            bench.expect(best == edge_band, f"bench error: band {best} nearest at the edge of band {edge_band}")
            trims = await calibrate_to(bench, offset, edge_band, lock=edge_band == native)
            # 10 MHz above the target, the search ends one band low and the neighbour must be tried
            bench.expect(trims == (2 if delta > 0 else 1),
                         f"{trims} bands trimmed with band {edge_band} {delta / 1e6:+.0f} MHz off")
    bench.note(f"21 targets calibrated, lock awaited at band {native}")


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

async def expect_calibration_failure(bench, settings, reason):
    await bench.power_up(settings)
    start = bench.cycle
    taken = await bench.run(SHORT_LOCK_CYCLES, until=lambda values: values["status"] == STATE["CAL_FAIL"])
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
async def cal_fail_trim_code(dut, opened):
    """Trim target of 255 counts over 512 cycles (tt), which asks for a pump code far above 7."""
    bench = open_bench(dut, opened, "cal_fail_trim_code")
    await expect_calibration_failure(bench, [(TRIM_LOG2, SHORT_TRIM_LOG2), (TRIM_TARGET, 255)],
                                     "pump code out of range")


# 4. SLOWLY SLIPPING OSCILLATOR

async def expect_no_false_lock(bench, start, cycles, reason):
    """Lock must not be declared, or lol must rise within four lock windows of it. start is the en cycle."""
    first_lock = None
    for _ in range(cycles):
        values = await bench.step()
        if values["lock"] and first_lock is None:
            first_lock = bench.cycle
            bench.note(f"{reason}: lock declared {first_lock - start} cycles after en")
        if first_lock is not None and values["lol"]:
            bench.note(f"{reason}: lol rose {bench.cycle - first_lock} cycles after lock, vd {bench.loop.vd:+.3f} V")
            bench.expect(values["lock"] == 0, f"{reason}: lock and lol both high")
            return
        if first_lock is not None and bench.cycle - first_lock > 4 * LOCK_WINDOW:
            break
    if first_lock is None:
        bench.note(f"{reason}: lock never declared in {cycles} cycles")
        bench.expect(bench.outputs["lol"] == 0 or bench.outputs["lock"] == 0, f"{reason}: inconsistent flags")
    else:
        bench.expect(False, f"{reason}: lock held for four windows while the loop slipped, lol never rose")


@scenario
async def slow_slip(dut, opened):
    """Band 4 forced at tt, its top 2.5 MHz short of the target: the railed loop slips a cycle every 12.8 us."""
    bench = open_bench(dut, opened, "slow_slip")
    band = 4
    offset = TARGET_HZ - 2.5e6 - bench.curves.frequency(band, bench.curves.vd_range)
    bench.new_loop(frequency_offset_hz=offset)
    await bench.power_up([(CONTROL, FORCE_BAND | FORCE_ICP | SKIP_TRIM), (BAND_OVERRIDE, band), (ICP_OVERRIDE, 4)])
    await expect_no_false_lock(bench, bench.en_cycle, 12_000, "slip of 0.8 count a lock window")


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
    await bench.write(CONTROL, CLEAR_LOL)
    await bench.run(2)
    bench.expect(bench.outputs["lol"] == 0, "clear_lol did not clear lol")
    await bench.check_locked()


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

async def enter_standby(bench, cycles):
    band, icp = bench.outputs["band"], bench.outputs["icp"]
    await bench.standby(1)
    await bench.run(cycles)
    values = bench.outputs
    asleep = {"osc_en": 0, "div_en": 0, "buf_en": 0, "cp_en": 0, "cmfb_en": 1, "pfd_rst": 1, "hold": 1,
              "div_rst_n": 0, "lock": 0, "band": band, "icp": icp, "status": STATE["STANDBY"]}
    wrong = [f"{name} {values[name]}" for name, level in asleep.items() if values[name] != level]
    bench.expect(not wrong, f"outputs in standby: {', '.join(wrong)}")
    return band, icp


@scenario
async def standby_relock(dut, opened):
    """2 us of standby in lock (tt), then a relock from the held codes."""
    bench = open_bench(dut, opened, "standby_relock")
    if await calibrate_and_lock(bench, SHORT) is None:
        return
    band, icp = await enter_standby(bench, 200)

    await bench.standby(0)
    release = bench.cycle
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
        bench.note(f"relock declared {bench.cycle - release} cycles after standby fell")
    if settled is not None:
        bench.note(f"phase error within 20 ps from {settled - release} cycles after standby fell (model)")
    bench.expect(not bench.states_seen(release) & CALIBRATING, "a search ran on a relock that should hold")
    bench.expect((bench.outputs["band"], bench.outputs["icp"]) == (band, icp), "codes changed by standby")
    await bench.check_locked()


@scenario
async def standby_reference_gap(dut, opened):
    """A 1 us reference gap in the middle of 3 us of standby (tt), then a relock from the held codes."""
    bench = open_bench(dut, opened, "standby_reference_gap")
    if await calibrate_and_lock(bench, SHORT) is None:
        return
    band, icp = await enter_standby(bench, 100)
    bench.reference_on = False
    await bench.run(100)
    bench.expect(bench.outputs["lol"] == 1 and bench.outputs["lock"] == 0, "lol or lock wrong in the gap")
    bench.reference_on = True
    await bench.run(100)
    bench.expect(bench.outputs["status"] == STATE["STANDBY"], "standby left during the gap")

    await bench.standby(0)
    release = bench.cycle
    taken = await bench.until_lock(TIMEOUT_FLOOR + 300)
    if bench.expect(taken is not None, "no relock after standby with a gap"):
        bench.note(f"relock declared {bench.cycle - release} cycles after standby fell")
    bench.expect(not bench.states_seen(release) & CALIBRATING, "a search ran after standby with a gap")
    bench.expect((bench.outputs["band"], bench.outputs["icp"]) == (band, icp), "codes changed")
    bench.expect(bench.outputs["lol"] == 1, "lol from the gap not kept")
    await bench.write(CONTROL, CLEAR_LOL)
    await bench.check_locked()


# 8. STANDBY WHOSE RELOCK FAILS

@scenario
async def standby_fallback(dut, opened):
    """The oscillator moves up 120 MHz during standby (tt), so the held band cannot relock.

    The relock timeout register is set to 5 us, below its floor of 13 us, to check the floor.
    """
    bench = open_bench(dut, opened, "standby_fallback")
    if await calibrate_and_lock(bench, SHORT + [(RELOCK_TIMEOUT, 5)]) is None:
        return
    band, _ = await enter_standby(bench, 100)
    offset = 120e6
    bench.loop.frequency_offset_hz += offset
    bench.expect(lock_point(bench.curves, band, offset) is None, "bench error: held band still reaches the target")

    await bench.standby(0)
    release = bench.cycle
    taken = await bench.run(3 * TIMEOUT_FLOOR, until=lambda values: values["status"] == STATE["START"])
    if bench.expect(taken is not None, "no fallback to the search"):
        waited = bench.cycle - release
        bench.note(f"fallback {waited} cycles after standby fell")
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
                TRIM_TARGET: 0x23, RELOCK_TIMEOUT: 0x10}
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


# 9. RESET IN THE MIDDLE OF A SEARCH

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
