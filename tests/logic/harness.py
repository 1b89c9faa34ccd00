import heapq
import json
import os

from cocotb.simtime import get_sim_time
import cocotb
from cocotb.triggers import FallingEdge, ReadOnly, Timer

from pirouette.model import Controls, LoopParameters, PhaseDomainLoop
from predict import FIRST_FB_CYCLES, HOLD_LEVEL, nearest_band, trim_outcomes

PERIOD_PS = 10_000
REFMON_TRIP_PS = 30_000       # refmon stand-in: ref_lost after the last rising edge
REFMON_RELEASE_PS = 1_000     # and its release after the first edge back
WRITE_SLOT_PS = 2_000
FB_PULSE_PS = 5_000

# REGISTERS
CONTROL = 0x0
BAND_OVERRIDE = 0x1
ICP_OVERRIDE = 0x2
SEARCH_LOG2 = 0x3
TRIM_LOG2 = 0x4
TRIM_TARGET = 0x5
RELOCK_TIMEOUT = 0x6
STATUS = 0x8
BAND_FOUND = 0x9
ICP_FOUND = 0xA
LAST_COUNT = 0xB

FORCE_BAND = 0x1
FORCE_ICP = 0x2
SKIP_TRIM = 0x4
CLEAR_LOL = 0x8

# SEQUENCER STATES
STATES = ("BIAS", "START", "SEARCH", "TRIM_MID", "TRIM_HIGH", "TRIM_LOW", "SOLVE", "CHOOSE", "PREPARE",
          "RELEASE", "ACQUIRE", "LOCKED", "STANDBY", "WAKE", "CAL_FAIL", "PUMP_ON")
STATE = {name: code for code, name in enumerate(STATES)}
CALIBRATING = {STATE[name] for name in ("SEARCH", "TRIM_MID", "TRIM_HIGH", "TRIM_LOW", "SOLVE", "CHOOSE")}

OUTPUTS = ("band", "icp", "hold", "level", "pfd_rst", "cp_en", "osc_en", "div_en", "buf_en",
           "div_rst_n", "lock", "lol", "status", "reg_rdata")
RESET_OUTPUTS = {"hold": 1, "level": 64, "pfd_rst": 1, "cp_en": 0, "osc_en": 0, "div_en": 0, "buf_en": 0,
                 "div_rst_n": 0, "lock": 0, "lol": 0, "status": 0}

PUMP_LEAD = 100               # reference cycles of pump at hold 01 before a cold release
OSC_START = 6                 # reference cycles of WAKE before the release from standby
GAP_RESTART = 4               # edges after a reference gap before WAKE starts again
LEVEL_TRIM = 64               # the level of the trim holds, vd = +-0.3 V
HELD = (STATE["STANDBY"], STATE["WAKE"])

DEFAULT_TRIM_TARGET = 137     # (code + 1) times the count difference over 2048 cycles
DEFAULT_TRIM_LOG2 = 11


# BENCH

class Bench:
    """The controller closed around the phase-domain model, one reference cycle a step."""

    def __init__(self, dut, name, curves, **loop_options):
        self.dut = dut
        self.name = name
        self.curves = curves
        self.parameters = LoopParameters.typical(first_fb_cycles=FIRST_FB_CYCLES)
        self.held_parameters = {LEVEL_TRIM: self.parameters}
        self.loop = PhaseDomainLoop(self.parameters, curves, **loop_options)
        self.handles = {signal: getattr(dut, signal) for signal in OUTPUTS}
        self.origin_ps = None
        self.now_ps = int(get_sim_time("ps"))
        self.next_ps = -(-self.now_ps // PERIOD_PS) * PERIOD_PS + PERIOD_PS
        self.events = []
        self.sequence = 0
        self.reference_on = True
        self.last_edge_ps = None
        self.last_fb_ps = None
        self.ref_lost = 0
        self.trip_pending = False
        self.en = 0
        self.en_cycle = None
        self.writes = []
        self.write_active = False
        self.cycle = 0
        self.outputs = {}
        self.history = []
        self.enables = []
        self.bands = []
        self.checks = 0
        self.failures = []
        self.notes = []
        self.timeline = []
        self.reset_rule()
        self.pfd_falls = []
        self.release_ps = None
        cocotb.start_soon(self.watch_detector())

    def new_loop(self, curves=None, **loop_options):
        """A fresh plant for the next run of a scenario."""
        if curves is not None:
            self.curves = curves
        self.loop = PhaseDomainLoop(self.parameters, self.curves, **loop_options)
        self.origin_ps = None
        self.last_fb_ps = None

    # CHECKS

    def expect(self, condition, message):
        self.checks += 1
        if not condition:
            self.failures.append(f"cycle {self.cycle}: {message}")
            self.dut._log.error("%s: cycle %d: %s", self.name, self.cycle, message)
        return bool(condition)

    def note(self, message):
        self.notes.append(message)
        self.dut._log.info("%s: %s", self.name, message)

    def finish(self, error=None):
        record = {
            "scenario": self.name,
            "complete": error is None,
            "checks": self.checks,
            "failures": len(self.failures) + (1 if error is not None else 0),
            "cycles": self.cycle,
            "messages": self.failures[:20] + ([f"crash: {error}"] if error is not None else []),
            "notes": self.notes,
        }
        path = os.environ.get("LOGIC_RESULTS")
        if path:
            with open(path, "a") as handle:
                handle.write(json.dumps(record) + "\n")
        return record

    # EVENTS

    def schedule(self, time_ps, action, value):
        heapq.heappush(self.events, (int(time_ps), self.sequence, action, value))
        self.sequence += 1

    async def run_events(self, until_ps):
        """Apply every event before until_ps, then wait until it."""
        while self.events and self.events[0][0] < until_ps:
            time_ps, _, action, value = heapq.heappop(self.events)
            if time_ps > self.now_ps:
                await Timer(time_ps - self.now_ps, "ps")
                self.now_ps = time_ps
            await self.apply(action, value)
        if until_ps > self.now_ps:
            await Timer(until_ps - self.now_ps, "ps")
            self.now_ps = until_ps

    async def apply(self, action, value):
        dut = self.dut
        if action == "fb":
            dut.fb.value = value
        elif action == "ref":
            dut.ref_clk.value = value
        elif action == "ref_lost":
            self.ref_lost = value
            dut.ref_lost.value = value
            if value:
                self.trip_pending = False
                await ReadOnly()
                # lock and lol follow ref_lost without a reference edge
                self.expect(int(dut.lock.value) == 0, "lock still high after ref_lost rose")
                self.expect(int(dut.lol.value) == 1, "lol not set after ref_lost rose")
                self.expect(int(dut.pfd_rst.value) == 1, "detector not reset after ref_lost rose")
                await Timer(1, "ps")
                self.now_ps += 1
        elif action == "trip":
            if self.en and not self.ref_lost and self.trip_pending:
                await self.apply("ref_lost", 1)
        elif action == "write":
            address, data = value
            dut.reg_addr.value = address
            dut.reg_wdata.value = data
            dut.reg_we.value = 1
            self.write_active = True
        elif action == "write_end":
            if self.write_active and not self.writes:
                dut.reg_we.value = 0
                self.write_active = False
        elif action == "address":
            dut.reg_addr.value = value
        elif action == "en":
            self.set_en_now(value)
            if not value:
                await ReadOnly()
                self.expect_reset_outputs("en low between reference edges")
                await Timer(1, "ps")
                self.now_ps += 1
        else:
            raise ValueError(f"unknown bench event {action}")

    def set_en_now(self, value, refmon_lag_ps=0):
        """Drive en. refmon is emptied while en is low, refmon_lag_ps after en falls."""
        if value and not self.en:
            self.en_cycle = self.cycle
        self.en = value
        self.dut.en.value = value
        if not value:
            if self.ref_lost and refmon_lag_ps:
                self.schedule(self.now_ps + refmon_lag_ps, "ref_lost", 0)
            elif self.ref_lost:
                self.ref_lost = 0
                self.dut.ref_lost.value = 0
            self.trip_pending = False
        elif not self.reference_on:
            self.arm_refmon(self.now_ps)

    def arm_refmon(self, since_ps):
        self.trip_pending = True
        self.schedule(since_ps + REFMON_TRIP_PS, "trip", None)

    # OUTPUTS

    def read_outputs(self):
        values = {}
        unknown = []
        for signal, handle in self.handles.items():
            value = handle.value
            if value.is_resolvable:
                values[signal] = int(value)
            else:
                unknown.append(signal)
                values[signal] = 0
        self.expect(not unknown, f"unknown output bits on {', '.join(unknown)}")
        return values

    def reset_rule(self):
        self.last_values = None
        self.last_driving = None
        self.pump_lead = 0
        self.wake_cycles = 0
        self.wake_gap = False
        self.asleep = None
        self.releases = []
        self.released = False

    def check_release_rule(self, values):
        """The hold, level, pump, detector and divider rules of every cycle and every release
        (design review, R7, T5 and V1 to V3).

        Outputs are decoded from the state of the cycle before, so the status read one cycle
        earlier names the state that drives them.
        """
        last = self.last_values
        driving = last["status"] if last is not None else None
        hold, level, pfd_rst, cp_en = values["hold"], values["level"], values["pfd_rst"], values["cp_en"]
        held = driving in HELD
        if hold != 0:
            self.expect(pfd_rst == 1, f"hold {hold:02b} with pfd_rst 0")
        if hold in (2, 3) and cp_en:
            self.expect(held, f"hold {hold:02b} with cp_en 1 outside standby")
        if level != LEVEL_TRIM:
            self.expect(held and hold in (2, 3) and cp_en,
                        f"level {level} at hold {hold:02b} with cp_en {cp_en} outside the standby hold")

        # pump lead of a cold release, counted in reference cycles only
        if hold == 1 and cp_en and not held:
            if self.reference_on:
                self.pump_lead += 1
            self.expect(self.pump_lead <= PUMP_LEAD,
                        f"cp_en high at hold 01 for {self.pump_lead} cycles, window {PUMP_LEAD}")
        elif hold != 0:
            self.pump_lead = 0

        # standby hold, kept through WAKE
        if driving == STATE["STANDBY"]:
            self.asleep = (hold, level, cp_en)
            self.wake_cycles = 0
            self.wake_gap = False
        elif driving == STATE["WAKE"]:
            awake = (values["osc_en"], values["div_en"], values["buf_en"], values["div_rst_n"])
            self.expect(awake == (1, 1, 1, 0), f"osc_en, div_en, buf_en and div_rst_n {awake} in WAKE")
            self.expect(self.asleep is None or (hold, level, cp_en) == self.asleep,
                        f"hold {hold:02b}, level {level}, cp_en {cp_en} in WAKE, standby held {self.asleep}")
            if self.reference_on:
                self.wake_cycles += 1
            else:
                self.wake_cycles = 0
                self.wake_gap = True

        # the release
        if hold == 0 and last is not None and last["hold"] != 0:
            if self.last_driving == STATE["WAKE"]:
                window = range(OSC_START, OSC_START + GAP_RESTART + 1) if self.wake_gap else (OSC_START,)
                self.expect(self.wake_cycles in window and last["cp_en"] == 1,
                            f"release after {self.wake_cycles} cycles of WAKE with cp_en {last['cp_en']}, "
                            f"expected {OSC_START} with the pump on")
            else:
                self.expect(last["hold"] == 1 and self.pump_lead == PUMP_LEAD,
                            f"hold released from {last['hold']:02b} after {self.pump_lead} cycles of pump, "
                            f"expected {PUMP_LEAD} at hold 01")
            self.expect(last["div_rst_n"] == 0, "divider running before the release")
            self.expect(cp_en == 1 and pfd_rst == 1 and values["div_rst_n"] == 1 and level == LEVEL_TRIM,
                        f"release with cp_en {cp_en}, pfd_rst {pfd_rst}, div_rst_n {values['div_rst_n']} and "
                        f"level {level}, expected the pump on, the detector in reset and the divider released")
            self.releases.append(self.cycle)
            self.pump_lead = 0
            self.asleep = None

        # detector out of reset from the falling edge of the release cycle
        if self.released and hold == 0 and self.reference_on and not self.ref_lost:
            self.expect(pfd_rst == 0, "detector still in reset one cycle after the release")
        self.released = bool(self.releases) and self.releases[-1] == self.cycle
        self.last_values = values
        self.last_driving = driving

    async def watch_detector(self):
        while True:
            await FallingEdge(self.dut.pfd_rst)
            self.pfd_falls.append(int(get_sim_time("ps")))

    def check_detector_release(self, start):
        """pfd_rst falls exactly on the falling reference edge of the release cycle."""
        if self.release_ps is None:
            return
        release, self.release_ps = self.release_ps, None
        if self.ref_lost or not self.reference_on:
            return
        falls = [time for time in self.pfd_falls if release < time <= start]
        self.expect(falls == [release + PERIOD_PS // 2],
                    f"pfd_rst fell at {[time - release for time in falls]} ps after the release edge, "
                    f"expected {PERIOD_PS // 2} ps")

    def expect_reset_outputs(self, when):
        values = self.read_outputs()
        wrong = [f"{name} {values[name]}" for name, level in RESET_OUTPUTS.items() if values[name] != level]
        self.expect(not wrong, f"{when}: outputs not at their reset levels ({', '.join(wrong)})")

    def controls(self, values):
        """The model's controls, with its hold level set from the level code."""
        hold, level = values["hold"], values["level"]
        if hold in (2, 3) and level == 0:
            hold = 1
        if level not in self.held_parameters:
            self.held_parameters[level] = self.parameters.with_values(hold_level=HOLD_LEVEL * level / LEVEL_TRIM)
        self.loop.parameters = self.held_parameters[level]
        return Controls(
            band=values["band"],
            icp=values["icp"],
            hold=hold,
            detector_reset=bool(values["pfd_rst"]),
            pump_enabled=bool(values["cp_en"]),
            oscillator_enabled=bool(values["osc_en"]),
            divider_reset=not (values["div_rst_n"] and values["div_en"]),
        )

    # ONE REFERENCE CYCLE

    async def step(self):
        start = self.next_ps
        await self.run_events(start)
        dut = self.dut

        if self.reference_on:
            dut.ref_clk.value = 1
            self.schedule(start + PERIOD_PS // 2, "ref", 0)
            self.last_edge_ps = start
            if self.ref_lost:
                self.schedule(start + REFMON_RELEASE_PS, "ref_lost", 0)
            self.trip_pending = False
        elif self.en and not self.ref_lost and not self.trip_pending:
            self.arm_refmon(self.last_edge_ps if self.last_edge_ps is not None else start)

        if self.writes:
            self.schedule(start + WRITE_SLOT_PS, "write", self.writes.pop(0))
        elif self.write_active:
            self.schedule(start + WRITE_SLOT_PS, "write_end", None)

        # outputs as the analog blocks see them through this cycle
        await ReadOnly()
        values = self.read_outputs()
        self.outputs = values
        self.check_detector_release(start)
        self.check_release_rule(values)
        if self.released:
            self.release_ps = start
        self.expect(values["status"] < len(STATES), f"status {values['status']} is no state")

        if self.origin_ps is None:
            self.origin_ps = start
        model_start = (start - self.origin_ps) * 1e-12
        if self.loop.time is not None and abs(self.loop.time - model_start) < 1e-12:
            model_start = self.loop.time
        edges = self.loop.advance(model_start if self.reference_on else None, self.controls(values),
                                  PERIOD_PS * 1e-12)
        for edge in edges:
            rise = max(self.origin_ps + int(round(edge * 1e12)), start + 1)
            width = FB_PULSE_PS
            if self.last_fb_ps is not None:
                width = min(width, (rise - self.last_fb_ps) // 2)
            self.schedule(rise, "fb", 1)
            self.schedule(rise + max(width, 1), "fb", 0)
            self.last_fb_ps = rise

        self.history.append((values["status"], values["lock"], values["lol"]))
        self.enables.append((values["osc_en"], values["div_en"], values["buf_en"], values["cp_en"]))
        self.bands.append(values["band"])
        self.cycle += 1
        self.next_ps = start + PERIOD_PS
        await Timer(1, "ps")
        self.now_ps = start + 1
        return values

    async def idle(self, cycles):
        """A stretch of cycles without a reference, run as one step of the model and one bench step.

        The outputs must not move while the reference is stopped.
        """
        assert not self.reference_on and cycles > 1
        before = await self.step()
        start = self.next_ps
        span = (cycles - 1) * PERIOD_PS
        await self.run_events(start + span - PERIOD_PS // 2)
        values = self.read_outputs()
        moved = [name for name in OUTPUTS if name not in ("lol", "reg_rdata") and values[name] != before[name]]
        self.expect(not moved, f"outputs {', '.join(moved)} moved without a reference")
        self.loop.advance(None, self.controls(values), span * 1e-12)
        self.next_ps = start + span
        return values

    async def run(self, cycles, until=None):
        """Step up to cycles reference cycles, or until until(values) holds. Returns the cycles run."""
        for count in range(1, cycles + 1):
            values = await self.step()
            if until is not None and until(values):
                return count
        return None

    # SET-UP

    async def power_up(self, settings=(), reference=True, low_cycles=4, standby=0):
        """en low for a few cycles, then high, with register settings written during the bias wait."""
        self.reference_on = reference
        await self.run_events(self.now_ps + 1)
        self.set_en_now(0)
        self.dut.standby.value = standby
        self.dut.reg_we.value = 0
        self.dut.reg_addr.value = 0
        self.dut.reg_wdata.value = 0
        self.dut.fb.value = 0
        self.dut.ref_lost.value = 0
        await self.run(low_cycles)
        self.set_en_now(1)
        await self.run(3)
        self.writes.extend(settings)
        await self.run(len(self.writes) + 1)

    async def write(self, address, data):
        self.writes.append((address, data))
        await self.run(2)

    async def read_register(self, address):
        self.schedule(self.next_ps + WRITE_SLOT_PS, "address", address)
        await self.run(3)
        return self.outputs["reg_rdata"]

    async def standby(self, value):
        await self.run_events(self.next_ps - PERIOD_PS // 2)
        self.dut.standby.value = value

    # SCENARIO PIECES

    async def until_lock(self, cycles):
        return await self.run(cycles, until=lambda values: values["lock"] == 1)

    def check_calibration(self, offset_hz, trim_log2, trim_target, tolerance=0.05):
        """Band and pump code against the curves. Returns the band found."""
        band = self.outputs["band"]
        icp = self.outputs["icp"]
        best, points = nearest_band(self.curves, offset_hz)
        chosen = points.get(band)
        text = ", ".join(f"{b}: {'none' if v is None else f'{v:+.3f}'}" for b, v in sorted(points.items()))
        self.note(f"band {band}, icp {icp}; lock points from the curves (V) {text}")
        if self.expect(chosen is not None, f"band {band} cannot reach the target"):
            estimates, codes = trim_outcomes(self.curves, band, trim_log2, trim_target, offset_hz)
            slack = tolerance + max(abs(vd - chosen) for vd in estimates)
            self.expect(abs(chosen) <= abs(points[best]) + slack,
                        f"band {band} locks at {chosen:+.3f} V where band {best} locks at {points[best]:+.3f} V")
            self.expect(icp in codes, f"icp {icp} at a lock point of {chosen:+.3f} V, expected one of {sorted(codes)}")
        return band

    async def check_locked(self, settle_cycles=200, limit_s=20e-12):
        await self.run(settle_cycles)
        self.expect(self.outputs["lock"] == 1, "lock fell while settling")
        self.expect(self.outputs["lol"] == 0, "lol set in a clean lock")
        error = self.loop.phase_error_s
        self.expect(error is not None and abs(error) <= limit_s,
                    f"phase error {error} s in lock, limit {limit_s} s")
        if error is not None:
            self.note(f"phase error in lock {error * 1e12:+.2f} ps, vd {self.loop.vd:+.3f} V")

    def entries(self, since, state):
        """Times the sequencer entered a state since a cycle of the history."""
        code = STATE[state]
        previous = self.history[since - 1][0] if since > 0 else None
        count = 0
        for entry in self.history[since:]:
            if entry[0] == code and previous != code:
                count += 1
            previous = entry[0]
        return count

    def states_seen(self, since):
        return {entry[0] for entry in self.history[since:]}
