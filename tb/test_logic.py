import os
from pathlib import Path

import cocotb

from harness import Harness, T_REF, scaled, with_tuning
from model import Fit, provisional

US = 1e-6
F_OUT = 625e6
TARGET_COUNT = 64
BETA_HALF = 2
DJ_LIMIT_ERROR = 0.0047


def count_at_vmid(fit, band):
    return TARGET_COUNT * fit.frequency(fit.vmid, band) / F_OUT


def residue_fit(residue):
    """Lowest-gain fit with the band nearest 625 MHz at VMID pushed residue below it."""
    fit = provisional("ss_hot")
    below = max(b for b in range(8) if fit.frequency(fit.vmid, b) < F_OUT)
    low = (1 - residue) * F_OUT / fit.frequency(fit.vmid, below)
    high = (1 + residue + 0.01) * F_OUT / fit.frequency(fit.vmid, below + 1)
    return scaled(fit, [low if b <= below else high for b in range(8)]), below


def linear_fit(base, centres, gains, low=0.5, high=1.2):
    """base with straight tuning lines through centres at VMID."""
    points = [round(low - 0.1 + 0.05 * i, 2) for i in range(int((high - low + 0.2) / 0.05) + 1)]
    tuning = {b: [(v, centres[b] + gains[b] * (v - base.vmid)) for v in points] for b in range(8)}
    return with_tuning(base, tuning)


async def cold_start(h, fit, limit_us=5.0, registers=(), seed=0, beta=BETA_HALF, watch_us=None):
    await h.start(fit, seed=seed, registers=registers)
    watch_us = limit_us + 1 if watch_us is None else watch_us
    await h.run(watch_us * US, until=lambda s: s.locked_at(beta) is not None)
    locked = h.locked_at(beta)
    h.check(locked is not None and locked <= limit_us * US,
            f"not locked at beta code {beta} within {limit_us} us"
            + (f" (locked at {locked / US:.3f} us)" if locked else ""))
    return locked


def fit_under_test():
    """The fit that MODEL_FIT names, which the model bench writes at its corner, else tt's
    provisional fit."""
    path = os.environ.get("MODEL_FIT")
    return Fit.from_json(Path(path).read_text()) if path else provisional("tt")


@cocotb.test()
async def cold_start_tt(dut):
    """Cold start at tt, or with the fit of MODEL_FIT; the lock_time figure."""
    h = Harness(dut, "cold_start_tt")
    fit = fit_under_test()

    # watched to 12 us, so that a lock later than the limit still gives its time
    locked = await cold_start(h, fit, watch_us=12.0)
    declared = h.first(lambda e: e[1])
    if locked is not None:
        h.figure("lock_time_us", round(locked / US, 3))
    if declared is not None:
        h.figure("lock_declared_us", round(declared / US, 3))
    await h.run(2 * US)
    h.check(all(e[1] for e in h.history if locked is not None and e[0] > locked),
            "lock lost after cold start")
    h.check(h.read("cal_fail") == 0, "cal_fail set")
    h.check(h.loop.band == fit.lock_band()[0] or abs(h.loop.band - fit.lock_band()[0]) == 1,
            f"band {h.loop.band} far from the fit's lock band {fit.lock_band()[0]}")
    h.check_beta_steps()
    h.check_single_steps()
    h.figure("band", h.loop.band)
    h.figure("error_ps", round(h.loop.error_s * 1e12, 1))
    h.report()


@cocotb.test()
async def cold_start_corners(dut):
    """Cold start at ss_hot and ff_cold."""
    h = Harness(dut, "cold_start_corners")
    for corner in ("ss_hot", "ff_cold"):
        h.history, h.beta_steps, h.inj = [], [], 0
        locked = await cold_start(h, provisional(corner))
        if locked is not None:
            h.figure(f"lock_time_{corner}_us", round(locked / US, 3))
        h.check_beta_steps()
        h.check(h.read("cal_fail") == 0, f"cal_fail set at {corner}")
    h.report()


@cocotb.test()
async def low_gain_icp0_phases(dut):
    """ICP 0, lowest-gain fit, 5 % residue, 16 starting phases; error at every beta step."""
    h = Harness(dut, "low_gain_icp0_phases")
    fit, band = residue_fit(0.05)
    h.figure("residue_band", band)
    h.figure("residue_pct", round(100 * (count_at_vmid(fit, band) / TARGET_COUNT - 1), 2))
    worst = 0.0
    times = []
    for phase in range(16):
        h.history, h.beta_steps, h.inj, h.drift_segments = [], [], 0, []
        kicked = []

        # a frequency pulse at HOLD release sets the starting phase, phase/16 of a reference cycle
        def kick(s, phase=phase, kicked=kicked):
            if not kicked and s.history[-1][5] is False:
                kicked.append(s.t)
                length = 64e-9
                s.add_pulse(s.t, length, phase / 16 * T_REF / length)
        h.on_step = [kick]
        locked = await cold_start(h, fit, limit_us=9.0, seed=phase,
                                  registers=[("icp", 0)])
        h.check(h.read("BAND") == band, f"phase {phase}: search chose band {h.read('BAND')},"
                                        f" not the 5 % band {band}")
        h.check(h.read("ICP") == 0, f"phase {phase}: ICP {h.read('ICP')}, not 0")
        if locked is not None:
            times.append(locked / US)
        for t, old, new, error in h.beta_steps:
            if new > old:
                worst = max(worst, abs(error))
        h.check_beta_steps()
    h.figure("worst_beta_step_error_ps", round(worst * 1e12, 1))
    if times:
        h.figure("slowest_lock_us", round(max(times), 3))
    h.report()


@cocotb.test()
async def drift_minus_10pct(dut):
    """Tuning drifting -10 % in run at beta 1/2: loss, neighbour band, relock."""
    h = Harness(dut, "drift_minus_10pct")
    fit = provisional("ss_hot")
    locked = await cold_start(h, fit)
    first_band = h.read("BAND")
    start = h.t + 0.5 * US
    h.add_ramp(start, -1e4, -0.10)
    await h.run(10.5 * US)
    lost = h.first(lambda e: not e[1], after=start)
    h.check(lost is not None, "no loss of lock while the ring drifted 10 %")
    if lost is not None:
        h.figure("loss_after_drift_start_us", round((lost - start) / US, 3))
    ramp_end = start + 10 * US
    await h.run(12 * US, until=lambda s: s.locked_at(BETA_HALF, after=ramp_end) is not None)
    relocked = h.locked_at(BETA_HALF, after=ramp_end)
    h.check(relocked is not None, "not relocked within 12 us of the drift's end")
    h.check(h.read("BAND") != first_band, "band unchanged after a 10 % drift")
    h.check(h.read("cal_fail") == 0, "cal_fail set")
    h.figure("band_before", first_band)
    h.figure("band_after", h.read("BAND"))
    h.report()


@cocotb.test()
async def band_two_pct_short(dut):
    """The band the search picks tops out 2 % under 625 MHz: the neighbour takes over."""
    h = Harness(dut, "band_two_pct_short")
    base = provisional("ss_hot")
    centres = [F_OUT * 0.97 * 1.07 ** (b - 3) for b in range(8)]
    gains = [127e6 * c / F_OUT for c in centres]
    centres[4] = F_OUT * 1.06
    gains[3] = 0.01 * F_OUT / 0.35
    fit = linear_fit(base, centres, gains)
    await h.start(fit)
    await h.run(14 * US, until=lambda s: s.locked_at(BETA_HALF) is not None)
    locked = h.locked_at(BETA_HALF)
    searched = h.first(lambda e: e[3] == 3)
    h.check(searched is not None, "search never chose the short band 3")
    h.check(locked is not None, "not locked within 14 us")
    h.check(h.read("BAND") == 4, f"locked in band {h.read('BAND')}, not the neighbour 4")
    h.check(h.read("cal_fail") == 0, "cal_fail set")
    if locked is not None:
        h.figure("lock_time_us", round(locked / US, 3))
    h.report()


@cocotb.test()
async def target_between_bands(dut):
    """625 MHz halfway between two bands at VMID, lowest gain."""
    h = Harness(dut, "target_between_bands")
    base = provisional("ss_hot")
    centres = [F_OUT * 1.04 ** (2 * b - 7) for b in range(8)]
    gains = [127e6 * c / F_OUT for c in centres]
    fit = linear_fit(base, centres, gains)
    h.figure("counts_3_4", [round(count_at_vmid(fit, b), 2) for b in (3, 4)])
    locked = await cold_start(h, fit)
    h.check(h.read("BAND") in (3, 4), f"band {h.read('BAND')} not beside the target")
    h.check(h.read("cal_fail") == 0, "cal_fail set")
    h.check_beta_steps()
    if locked is not None:
        h.figure("lock_time_us", round(locked / US, 3))
    h.report()


def pinned_fit():
    """Lowest gain, 11 % band steps, the search's band 4.5 % under 625 MHz at VMID, and no tuning
    beyond the window, so that drift can pin VCTRL."""
    base = provisional("ss_hot")
    low, high = base.window
    centres = [F_OUT * 0.955 * 1.11 ** (b - 3) for b in range(8)]
    gains = [127e6 * c / F_OUT for c in centres]
    points = [round(0.3 + 0.05 * i, 2) for i in range(27)]
    tuning = {b: [(v, centres[b] + gains[b] * (min(max(v, low), high) - base.vmid))
                  for v in points] for b in range(8)}
    return with_tuning(base, tuning)


async def pinned(dut, name, beta):
    h = Harness(dut, name)
    fit = pinned_fit()
    await cold_start(h, fit, limit_us=6.0, registers=[("beta", beta)], beta=beta)
    h.check(h.read("BAND") == 3, f"search chose band {h.read('BAND')}, not 3")
    # fast to 10 mV under VHIGH, a pause, then slow enough for the loop at beta 1 to follow
    band = h.read("BAND")
    near = (fit.window[1] - fit.vcmon_margin_v - 0.01 - h.loop.vctrl) * fit.gain(h.loop.vctrl, band)
    first = -near / F_OUT
    start = h.t + 0.3 * US
    h.add_ramp(start, -2.5e3, first)
    slow = start + first / -2.5e3 + 2 * US
    h.add_ramp(slow, -0.3e3, -0.02)
    await h.run(24 * US, until=lambda s: s.first(lambda e: not e[1], after=start) is not None)
    lost = h.first(lambda e: not e[1], after=start)
    h.check(lost is not None, "no loss of lock with VCTRL pinned")
    if lost is None:
        h.report()
        return
    error = abs(h.loop.f_ring / F_OUT - 1)
    h.figure("ring_error_at_loss_pct", round(100 * error, 3))
    h.check(error < DJ_LIMIT_ERROR, f"ring error {100 * error:.2f} % at loss, over 0.47 %")
    h.figure("loss_after_drift_start_us", round((lost - start) / US, 3))
    rises = [t for t, flag, value in h.flag_log if flag == "vhigh" and value and t < lost]
    if h.check(rises, "loss of lock without VHIGH"):
        h.figure("loss_after_vhigh_us", round((lost - rises[-1]) / US, 3))
        h.check(lost - rises[-1] <= 0.9 * US, "loss more than 0.9 us after VHIGH rose")
    await h.run(8 * US, until=lambda s: s.locked_at(beta, after=lost) is not None)
    relocked = h.locked_at(beta, after=lost)
    h.check(relocked is not None, "not relocked within 8 us of the loss")
    if relocked is not None:
        h.figure("relock_us", round((relocked - lost) / US, 3))
    h.check(h.read("BAND") == 4, f"relocked in band {h.read('BAND')}, not the neighbour 4")
    h.check(h.read("cal_fail") == 0, "cal_fail set")
    h.report()


@cocotb.test()
async def pinned_beta_half(dut):
    """VCTRL driven to the window edge by drift at beta 1/2."""
    await pinned(dut, "pinned_beta_half", 2)


@cocotb.test()
async def pinned_beta_one(dut):
    """VCTRL driven to the window edge by drift at beta 1."""
    await pinned(dut, "pinned_beta_one", 4)


@cocotb.test()
async def step_under_realignment(dut):
    """A 1.5 % ring step at beta 1/2 that the count does not see; the phase flags must."""
    h = Harness(dut, "step_under_realignment")
    fit = provisional("tt")
    await cold_start(h, fit)
    start = h.t + 1.5 * US
    h.add_ramp(start, 1e12, 0.015)
    await h.run(3 * US, until=lambda s: s.first(lambda e: not e[1], after=start) is not None)
    lost = h.first(lambda e: not e[1], after=start)
    h.check(lost is not None, "no loss of lock after a 1.5 % step at beta 1/2")
    if lost is not None:
        h.figure("loss_after_step_us", round((lost - start) / US, 3))
    if lost is not None:
        await h.run(8 * US, until=lambda s: s.locked_at(BETA_HALF, after=lost) is not None)
        relocked = h.locked_at(BETA_HALF, after=lost)
        h.check(relocked is not None, "not relocked within 8 us of the loss")
        if relocked is not None:
            h.figure("relock_us", round((relocked - lost) / US, 3))
    h.report()


@cocotb.test()
async def reference_missing(dut):
    """Reference gone for 2 us at beta 1/2: injection off, lock cleared, relock on its return."""
    h = Harness(dut, "reference_missing")
    fit = provisional("tt")
    await cold_start(h, fit)
    await h.run(0.5 * US)
    stop = h.t
    h.ref_running = False
    await h.run(2 * US)
    injection_off = h.first(lambda e: e[2] == 0, after=stop)
    unlocked = h.first(lambda e: not e[1], after=stop)
    h.check(injection_off is not None and injection_off - stop <= 100e-9,
            "injection not off within 100 ns of the reference stopping")
    h.check(unlocked is not None and unlocked - stop <= 400e-9,
            "locked not cleared within 400 ns of the reference stopping")
    if injection_off is not None:
        h.figure("injection_off_ns", round((injection_off - stop) * 1e9, 1))
    if unlocked is not None:
        h.figure("unlocked_ns", round((unlocked - stop) * 1e9, 1))
    h.check(all(e[2] == 0 for e in h.history if e[0] >= stop + 100e-9),
            "injection on while the reference was missing")
    back = h.t
    h.ref_running = True
    await h.run(10 * US, until=lambda s: s.locked_at(BETA_HALF, after=back) is not None)
    relocked = h.locked_at(BETA_HALF, after=back)
    h.check(relocked is not None, "not relocked within 10 us of the reference's return")
    if relocked is not None:
        h.figure("relock_us", round((relocked - back) / US, 3))
    h.check(h.read("cal_fail") == 0, "cal_fail set")
    h.report()


@cocotb.test()
async def search_cannot_succeed(dut):
    """Every band far too slow, then every band far too fast: cal_fail, never locked."""
    h = Harness(dut, "search_cannot_succeed")
    base = provisional("tt")
    for factor in (0.5, 1.6):
        h.history, h.beta_steps, h.inj = [], [], 0
        await h.start(scaled(base, [factor] * 8))
        await h.run(6 * US)
        failed = h.first(lambda e: e[4])
        h.check(failed is not None and failed <= 3 * US,
                f"cal_fail not set within 3 us with the ring at {factor} times")
        h.check(not any(e[1] for e in h.history), f"locked rose with the ring at {factor} times")
        h.check(all(e[2] == 0 for e in h.history), f"injection on with the ring at {factor} times")
        if failed is not None:
            h.figure(f"cal_fail_{factor}_us", round(failed / US, 3))
    h.report()


@cocotb.test()
async def reset_during_search(dut):
    """Reset in the middle of the band search, then a full cold start."""
    h = Harness(dut, "reset_during_search")
    fit = provisional("tt")
    await h.start(fit)
    await h.run(1.2 * US)
    h.check(h.read("HOLD") == 1 and h.read("RSTB") == 1, "not in the band search at 1.2 us")
    dut.rst_n.value = 0
    await h.run(0.1 * US)
    for name, value in (("INJ", 0), ("HOLD", 1), ("RSTB", 0), ("locked", 0), ("cal_fail", 0),
                        ("BAND", 0)):
        h.check(h.read(name) == value, f"{name} not {value} in reset")
    dut.rst_n.value = 1
    release = h.t
    await h.run(6 * US, until=lambda s: s.locked_at(BETA_HALF, after=release) is not None)
    locked = h.locked_at(BETA_HALF, after=release)
    h.check(locked is not None and locked - release <= 5 * US,
            "not locked within 5 us of the release")
    if locked is not None:
        h.figure("lock_after_release_us", round((locked - release) / US, 3))
    h.report()


@cocotb.test()
async def beta_change_in_run(dut):
    """BETA 1/2 to 1 and then to 0 in run: one code at a time, lock kept."""
    h = Harness(dut, "beta_change_in_run")
    fit = provisional("tt")
    locked = await cold_start(h, fit)
    await h.run(0.5 * US)
    change = h.t
    h.write("beta", 4)
    await h.run(2 * US, until=lambda s: s.locked_at(4, after=change) is not None)
    h.check(h.locked_at(4, after=change) is not None, "beta 1 not reached")
    await h.run(0.5 * US)
    down = h.t
    h.write("beta", 0)
    await h.run(3 * US, until=lambda s: s.locked_at(0, after=down) is not None)
    h.check(h.locked_at(0, after=down) is not None, "beta 0 not reached")
    await h.run(0.5 * US)
    steps = [(t, old, new) for t, old, new, _ in h.beta_steps if t >= change]
    h.check([(old, new) for _, old, new in steps] == [(2, 3), (3, 4), (4, 3), (3, 2), (2, 1), (1, 0)],
            f"beta steps {[(old, new) for _, old, new in steps]}")
    gaps = [b[0] - a[0] for a, b in zip(steps, steps[1:])]
    dwells = gaps[:1] + gaps[2:]
    h.check(len(dwells) == 4 and all(g >= 32 * 2 * T_REF - T_REF - 1e-12 for g in dwells),
            f"a beta code held under its dwell: {[round(g * 1e9) for g in gaps]} ns")
    h.check(all(e[1] for e in h.history if locked is not None and e[0] > locked),
            "lock lost during the beta changes")
    h.check_beta_steps(after=change)
    h.report()
