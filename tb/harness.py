import copy
import json
import os
from pathlib import Path

from cocotb.triggers import Timer
from cocotb.utils import get_sim_time

from model import Fit, Loop

T_REF = 6.4e-9
REF_LOG_DELAY = 0.2e-9
THERMOMETER = {0: 0b0000, 1: 0b0001, 2: 0b0011, 3: 0b0111, 4: 0b1111}
CODE = {value: code for code, value in THERMOMETER.items()}
LOCKDET_TAU = 100e-12

REGISTER = {"control": 0, "beta": 1, "band": 2, "icp": 3, "status": 4, "state": 5, "count": 6}

# REF_LOG of the core's transistors with PD high, which the logic bench measures: "follows" the
# reference, or sits at the rail "0" or "1"
REF_LOG_PD = os.environ.get("LOGIC_REF_LOG_PD")

# the model bench's fit of each corner; LOGIC_FITS names another folder of them
FITS = Path(os.environ.get("LOGIC_FITS")
            or Path(__file__).resolve().parent.parent / "model" / "params")


def ps(t):
    return int(round(t * 1e12))


def with_tuning(fit, tuning):
    """A copy of fit with another tuning table."""
    other = copy.deepcopy(fit)
    other.tuning = {band: list(points) for band, points in tuning.items()}
    return other


def scaled(fit, factors):
    """fit with band b's frequencies multiplied by factors[b]."""
    return with_tuning(fit, {b: [(v, f * factors[b]) for v, f in points]
                             for b, points in fit.tuning.items()})


class Harness:
    """The logic under test closed around the loop model, one reference cycle a step."""

    def __init__(self, dut, name):
        self.dut = dut
        self.name = name
        self.misses = []
        self.figures = {}
        self.loop = None
        self.drift_segments = []
        self.base_ps = 0
        self.now_ps = 0
        self.t = 0.0
        self.ref_running = True
        self.core_ref_log = None
        self.release_t = 0.0
        self.writes = []
        self.write_steps = 0
        self.flags = {}
        self.flag_log = []
        self.inj = 0
        self.history = []
        self.beta_steps = []
        self.on_step = []
        self.trace = os.environ.get("LOGIC_TRACE")
        self.traced = None

    # checks

    def check(self, condition, text):
        if not condition:
            self.misses.append(text)
            self.dut._log.error("%s: miss: %s", self.name, text)
        return condition

    def figure(self, name, value):
        self.figures[name] = value
        self.dut._log.info("%s: %s = %s", self.name, name, value)

    def corner_fit(self, corner):
        """The fit of corner from FITS; a missing or unreadable file ends the case as a miss."""
        path = FITS / f"{corner}.json"
        try:
            return Fit.from_json(path.read_text())
        except (OSError, ValueError, KeyError, TypeError) as error:
            self.check(False, f"no fit of {corner} at {path}: {error}")
            self.report()

    def report(self):
        for miss in self.misses:
            print(f"MISS {self.name}: {miss}")
        path = os.environ.get("LOGIC_RESULTS")
        if path:
            with open(path, "a") as f:
                f.write(json.dumps({"case": self.name, "misses": self.misses,
                                    "figures": self.figures}) + "\n")
        assert not self.misses, f"{self.name}: {len(self.misses)} misses"

    # drift

    def drift(self, t):
        total = 0.0
        for function in self.drift_segments:
            total += function(t)
        return total

    def add_ramp(self, start, rate_per_s, final):
        """Relative frequency change from start at rate_per_s until it reaches final."""
        def ramp(t):
            if t <= start:
                return 0.0
            value = rate_per_s * (t - start)
            return max(value, final) if final < 0 else min(value, final)
        self.drift_segments.append(ramp)

    def add_pulse(self, start, length, value):
        self.drift_segments.append(lambda t: value if start <= t < start + length else 0.0)

    # start

    def ref_log_as_core(self):
        """Drive REF_LOG in power-down as the core's transistors make it, from the logic bench's
        measurement; without it the case ends as a miss."""
        if not self.check(REF_LOG_PD in ("follows", "0", "1"),
                          f"REF_LOG in power-down not measured (LOGIC_REF_LOG_PD {REF_LOG_PD!r})"):
            self.report()
        self.core_ref_log = REF_LOG_PD
        self.figure("ref_log_in_power_down", REF_LOG_PD)

    async def start(self, fit, seed=0, registers=(), reset_s=None):
        """Reset the logic, then start the model at the release of reset; with reset_s, the
        model and the reference run from the start and rst_n is released after reset_s."""
        dut = self.dut
        for name in ("REF_LOG", "DIV8", "EARLY", "LATE", "VLOW", "VHIGH", "REFOK",
                     "reg_write", "reg_address", "reg_write_data"):
            getattr(dut, name).value = 0
        dut.rst_n.value = 0
        if reset_s is None:
            await Timer(20, unit="ns")
            dut.rst_n.value = 1
        await Timer(1, unit="ns")
        self.base_ps = self.now_ps = await self._sim_ps()
        self.t = 0.0
        self.release_t = 0.0 if reset_s is None else reset_s
        self.loop = Loop(fit, seed=seed, drift=self.drift)
        self.flags = {}
        self.writes = [(REGISTER[name], value) for name, value in registers]
        if reset_s is not None:
            await self.run(reset_s)
            dut.rst_n.value = 1
            self.release_t = self.t

    async def _sim_ps(self):
        return int(get_sim_time("ps"))

    def write(self, name, value):
        self.writes.append((REGISTER[name], value))

    # outputs

    def dwell(self, code):
        """The sequencer's dwell after a step into a beta code, in seconds."""
        return int(getattr(self.dut.control, f"DWELL_CYCLES_{code}").value) * 2 * T_REF

    def read(self, name):
        value = getattr(self.dut, name).value
        if not value.is_resolvable:
            self.check(False, f"{name} unknown at {self.t * 1e6:.3f} us")
            return 0
        return int(value)

    def beta_code(self):
        inj = self.read("INJ")
        if inj not in CODE:
            self.check(False, f"INJ {inj:04b} is no thermometer code at {self.t * 1e6:.3f} us")
            return 0
        return CODE[inj]

    # run

    async def _at(self, t):
        target = self.base_ps + ps(t)
        if target > self.now_ps:
            await Timer(target - self.now_ps, unit="ps")
            self.now_ps = target

    async def _register_port(self):
        dut = self.dut

        # the register block leaves reset two clk78 cycles after rst_n
        if self.t < self.release_t + 64e-9:
            return
        if self.write_steps:
            self.write_steps -= 1
            if not self.write_steps:
                dut.reg_write.value = 0
        elif self.writes:
            address, value = self.writes.pop(0)
            dut.reg_address.value = address
            dut.reg_write_data.value = value
            dut.reg_write.value = 1
            self.write_steps = 2

    async def run(self, duration, until=None):
        """Run for duration seconds, or until until(self) is true at a step."""
        loop = self.loop
        end = self.t + duration
        while self.t < end - 1e-15:
            await self._register_port()

            # logic outputs into the model
            loop.band = self.read("BAND")
            code = self.beta_code()
            loop.beta_code = code
            loop.icp = self.read("ICP")
            loop.hold = bool(self.read("HOLD"))
            loop.pd = bool(self.read("PD"))
            loop.rstb = bool(self.read("RSTB"))
            if self.core_ref_log in ("0", "1") and loop.pd:
                self.dut.REF_LOG.value = int(self.core_ref_log)
            if code != self.inj:
                self.beta_steps.append((self.t, self.inj, code, loop.error_s))
                self.inj = code
            locked = self.read("locked")
            self.history.append((self.t, locked, code, loop.band, self.read("cal_fail"),
                                 loop.hold, loop.pd))
            for hook in self.on_step:
                hook(self)
            if self.trace:
                self._trace(locked, code)
            if until is not None and until(self):
                return True

            # one reference cycle of the model, with REF_LOG made here
            loop.ref_running = self.ref_running
            t_next = self.t + T_REF
            events = loop.advance(t_next)
            if self.ref_running:
                k = round(self.t / T_REF)
                events.append((k * T_REF + REF_LOG_DELAY, "REF_LOG", 1))
                events.append((k * T_REF + REF_LOG_DELAY + T_REF / 2, "REF_LOG", 0))
            else:
                events.append((self.t, "REF_LOG", 0))
            events.sort(key=lambda event: event[0])
            for t, name, value in events:
                if name in ("early", "late", "vlow", "vhigh", "refok"):
                    if self.flags.get(name) == value:
                        continue
                    self.flags[name] = value
                    self.flag_log.append((t, name, value))
                    name = name.upper()
                elif name == "div8":
                    name = "DIV8"
                await self._at(t)
                if name == "REF_LOG" and self.core_ref_log in ("0", "1") and self.read("PD"):
                    value = int(self.core_ref_log)
                getattr(self.dut, name).value = value
            await self._at(t_next)
            self.t = t_next
        return until is None

    def _trace(self, locked, code):
        dut, loop = self.dut, self.loop
        state = int(dut.control.state.value)
        key = (state, loop.band, code, locked, loop.hold)
        if key != self.traced:
            self.traced = key
            with open(self.trace, "a") as f:
                f.write(f"{self.name} {self.t / 1e-6:8.3f} us state {state} band {loop.band}"
                        f" beta {code} locked {locked} hold {int(loop.hold)}"
                        f" count {int(dut.window_count.value)} vctrl {loop.vctrl:.3f}"
                        f" f {loop.f_ring / 1e6:.2f} error {loop.error_s * 1e12:.0f} ps"
                        f" vlow {self.flags.get('vlow')} vhigh {self.flags.get('vhigh')}\n")

    # figures from the history

    def first(self, predicate, after=0.0):
        for entry in self.history:
            if entry[0] >= after and predicate(entry):
                return entry[0]
        return None

    def locked_at(self, beta_code, after=0.0):
        """First time locked with beta_code applied."""
        return self.first(lambda e: e[1] and e[2] == beta_code, after)

    def check_beta_steps(self, after=0.0, limit=LOCKDET_TAU):
        for t, old, new, error in self.beta_steps:
            if t >= after and new > 0:
                self.check(abs(error) < limit,
                           f"detector error {error * 1e12:.0f} ps at the beta step {old} to {new}"
                           f" at {t * 1e6:.3f} us")

    def check_single_steps(self, after=0.0):
        for t, old, new, error in self.beta_steps:
            if t >= after and new != 0 and abs(new - old) != 1:
                self.check(False, f"beta stepped {old} to {new} at {t * 1e6:.3f} us")
