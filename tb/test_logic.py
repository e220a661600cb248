import os
from pathlib import Path

import cocotb

from harness import Harness, T_REF, scaled, with_tuning
from model import Fit

US = 1e-6
F_OUT = 625e6
TARGET_COUNT = 64
BETA_HALF = 2
DJ_LIMIT_ERROR = 0.0047


def count_at_vmid(fit, band):
    return TARGET_COUNT * fit.frequency(fit.vmid, band) / F_OUT


def residue_fit(h, residue):
    """Lowest-gain fit with the band nearest 625 MHz at VMID pushed residue below it."""
    fit = h.corner_fit("ss_hot")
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


def reset_record(h):
    h.history, h.beta_steps, h.inj, h.drift_segments, h.on_step = [], [], 0, [], []


def fit_under_test(h):
    """The fit that MODEL_FIT names, which the model bench writes at its corner, else tt's."""
    path = os.environ.get("MODEL_FIT")
    return Fit.from_json(Path(path).read_text()) if path else h.corner_fit("tt")


async def corner_start(h, fit, suffix):
    """Cold start on a corner's fit with its band, VCTRL and lock time, then two more
    microseconds in which lock must hold."""

    # watched to 12 us, so that a lock later than the limit still gives its time
    locked = await cold_start(h, fit, watch_us=12.0)
    declared = h.first(lambda e: e[1])
    if locked is not None:
        h.figure(f"lock_time{suffix}_us", round(locked / US, 3))
        h.figure(f"vctrl_lock{suffix}_v", round(h.loop.vctrl, 3))
    if declared is not None:
        h.figure(f"lock_declared{suffix}_us", round(declared / US, 3))
    await h.run(2 * US)
    h.check(all(e[1] for e in h.history if locked is not None and e[0] > locked),
            f"lock lost after cold start{suffix}")
    h.check(h.read("cal_fail") == 0, f"cal_fail set{suffix}")
    h.check(h.loop.band == fit.lock_band()[0] or abs(h.loop.band - fit.lock_band()[0]) == 1,
            f"band {h.loop.band} far from the fit's lock band {fit.lock_band()[0]}{suffix}")
    h.check_beta_steps()
    h.check_single_steps()
    h.figure(f"band{suffix}", h.loop.band)
    h.figure(f"error{suffix}_ps", round(h.loop.error_s * 1e12, 1))


@cocotb.test()
async def cold_start_tt(dut):
    """Cold start on the tt fit, or on the fit of MODEL_FIT; the lock_time figure."""
    h = Harness(dut, "cold_start_tt")
    await corner_start(h, fit_under_test(h), "")
    h.report()


@cocotb.test()
async def cold_start_corners(dut):
    """Cold start on the ss_hot and ff_cold fits."""
    h = Harness(dut, "cold_start_corners")
    for corner in ("ss_hot", "ff_cold"):
        reset_record(h)
        await corner_start(h, h.corner_fit(corner), f"_{corner}")
    h.report()


@cocotb.test()
async def low_gain_icp0_phases(dut):
    """ICP 0, lowest-gain fit, 5 % residue, 16 starting phases; error at every beta step."""
    h = Harness(dut, "low_gain_icp0_phases")
    fit, band = residue_fit(h, 0.05)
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
    fit = h.corner_fit("ss_hot")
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
    base = h.corner_fit("ss_hot")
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
    base = h.corner_fit("ss_hot")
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


def pinned_fit(h):
    """Lowest gain, 11 % band steps, the search's band 4.5 % under 625 MHz at VMID, and no tuning
    beyond the window, so that drift can pin VCTRL."""
    base = h.corner_fit("ss_hot")
    low, high = base.window
    centres = [F_OUT * 0.955 * 1.11 ** (b - 3) for b in range(8)]
    gains = [127e6 * c / F_OUT for c in centres]
    points = [round(0.3 + 0.05 * i, 2) for i in range(27)]
    tuning = {b: [(v, centres[b] + gains[b] * (min(max(v, low), high) - base.vmid))
                  for v in points] for b in range(8)}
    return with_tuning(base, tuning)


async def pinned(dut, name, beta):
    h = Harness(dut, name)
    fit = pinned_fit(h)
    ramp = sum(h.dwell(code) for code in range(BETA_HALF, beta))
    await cold_start(h, fit, limit_us=6.0 + ramp / US, registers=[("beta", beta)], beta=beta)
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
    await h.run(8 * US + ramp, until=lambda s: s.locked_at(beta, after=lost) is not None)
    relocked = h.locked_at(beta, after=lost)
    h.check(relocked is not None, f"not relocked within {8 + ramp / US:.2f} us of the loss")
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
    fit = h.corner_fit("tt")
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
    fit = h.corner_fit("tt")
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
    base = h.corner_fit("tt")
    for factor in (0.5, 1.6):
        h.history, h.beta_steps, h.inj = [], [], 0
        await h.start(scaled(base, [factor] * 8))
        await h.run(6 * US)
        failed = h.first(lambda e: e[4])
        h.check(failed is not None and failed <= 3.5 * US,
                f"cal_fail not set within 3.5 us with the ring at {factor} times")
        h.check(not any(e[1] for e in h.history), f"locked rose with the ring at {factor} times")
        h.check(all(e[2] == 0 for e in h.history), f"injection on with the ring at {factor} times")
        if failed is not None:
            h.figure(f"cal_fail_{factor}_us", round(failed / US, 3))
    h.report()


@cocotb.test()
async def reset_during_search(dut):
    """Reset in the middle of the band search, then a full cold start."""
    h = Harness(dut, "reset_during_search")
    fit = h.corner_fit("tt")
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


RESET_S = 0.9e-6
PD_FALL_LIMIT_S = 0.1e-6


async def start_from_reset(h, fit, after=None, suffix=""):
    """Lock at beta 1/2 with REF_LOG as the core makes it in power-down: from rst_n's release
    with the reference running throughout, or, with after, from that time in the record. PD must
    fall within 0.1 us, three clk78 cycles and margin, and lock come within 5 us."""
    if after is None:
        await h.start(fit, reset_s=RESET_S)
        after = h.t
    await h.run(6 * US, until=lambda s: s.locked_at(BETA_HALF, after=after) is not None)
    pd_low = h.first(lambda e: not e[6], after=after)
    locked = h.locked_at(BETA_HALF, after=after)
    h.check(pd_low is not None and pd_low - after <= PD_FALL_LIMIT_S,
            f"PD not low within 0.1 us{suffix}" + (f" (low at {(pd_low - after) / US:.3f} us)"
                                          if pd_low is not None else ""))
    h.check(locked is not None and locked - after <= 5 * US,
            f"not locked at beta code {BETA_HALF} within 5 us{suffix}"
            + (f" (locked at {(locked - after) / US:.3f} us)" if locked is not None else ""))
    if pd_low is not None:
        h.figure(f"pd_low{suffix}_us", round((pd_low - after) / US, 3))
    if locked is not None:
        h.figure(f"lock{suffix}_us", round((locked - after) / US, 3))
    return locked


@cocotb.test()
async def cold_start_from_reset(dut):
    """Cold start from rst_n on the tt fit, the reference running from the start and REF_LOG
    as the core makes it while PD is high: PD falls, and lock at beta 1/2 within 5 us."""
    h = Harness(dut, "cold_start_from_reset")
    h.ref_log_as_core()
    await start_from_reset(h, h.corner_fit("tt"))
    h.report()


@cocotb.test()
async def enable_off_on(dut):
    """From lock, CONTROL written with enable 0 and then with enable 1, REF_LOG as the core
    makes it while PD is high: PD rises and locked falls, then PD falls and lock returns within
    5 us of the second write."""
    h = Harness(dut, "enable_off_on")
    h.ref_log_as_core()
    if await start_from_reset(h, h.corner_fit("tt")) is None:
        h.report()
    await h.run(0.5 * US)
    off = h.t
    h.write("control", 0)
    await h.run(0.5 * US)
    pd_high = h.first(lambda e: e[6], after=off)
    h.check(pd_high is not None and pd_high - off <= PD_FALL_LIMIT_S,
            "PD not high within 0.1 us of the write of enable 0")
    h.check(not h.read("locked") and h.read("INJ") == 0,
            "locked or injection on 0.5 us after the write of enable 0")
    if pd_high is not None:
        h.figure("pd_high_us", round((pd_high - off) / US, 3))
    on = h.t
    h.write("control", 1)
    await start_from_reset(h, None, after=on, suffix="_after_enable")
    h.report()


@cocotb.test()
async def beta_change_in_run(dut):
    """BETA 1/2 to 1 and then to 0 in run: one code at a time, lock kept."""
    h = Harness(dut, "beta_change_in_run")
    fit = h.corner_fit("tt")
    locked = await cold_start(h, fit)
    await h.run(0.5 * US)
    change = h.t
    h.write("beta", 4)
    await h.run(h.dwell(3) + 2 * US, until=lambda s: s.locked_at(4, after=change) is not None)
    h.check(h.locked_at(4, after=change) is not None, "beta 1 not reached")
    await h.run(0.5 * US)
    down = h.t
    h.write("beta", 0)
    ramp = sum(h.dwell(code) for code in range(1, 5))
    await h.run(ramp + 3 * US, until=lambda s: s.locked_at(0, after=down) is not None)
    h.check(h.locked_at(0, after=down) is not None, "beta 0 not reached")
    await h.run(0.5 * US)
    steps = [(t, old, new) for t, old, new, _ in h.beta_steps if t >= change]
    h.check([(old, new) for _, old, new in steps] == [(2, 3), (3, 4), (4, 3), (3, 2), (2, 1), (1, 0)],
            f"beta steps {[(old, new) for _, old, new in steps]}")

    # each code is held for its own dwell, which the step out of it ends within a cycle
    gaps = [b[0] - a[0] for a, b in zip(steps, steps[1:])]
    held = [(gap, h.dwell(new)) for gap, (_, _, new) in zip(gaps, steps)]
    h.check(len(held) == 5
            and all(-T_REF - 1e-12 <= gap - dwell <= 3 * T_REF for gap, dwell in held),
            f"beta codes held {[round(g * 1e9) for g in gaps]} ns against dwells"
            f" {[round(d * 1e9) for _, d in held]} ns")
    h.check(all(e[1] for e in h.history if locked is not None and e[0] > locked),
            "lock lost during the beta changes")
    h.check_beta_steps(after=change)
    h.report()


CORNERS = ("tt", "ss_hot", "ff_cold")
EDGE_STEP_V = 0.025


def vctrl_at(fit, band, freq):
    """Control voltage at which band runs at freq, on the fit's extended tuning line."""
    low, high = 0.0, fit.vdd
    for _ in range(60):
        mid = 0.5 * (low + high)
        if fit.frequency(mid, band) < freq:
            low = mid
        else:
            high = mid
    return 0.5 * (low + high)


def reaching(base, band, vctrl):
    """base with every band scaled by one factor, so that band runs at 625 MHz at vctrl."""
    return scaled(base, [F_OUT / base.frequency(vctrl, band)] * 8)


@cocotb.test()
async def band0_fast_ff_cold(dut):
    """ff_cold fit scaled to put band 0 seven counts fast at VMID, yet 625 MHz inside the window."""
    h = Harness(dut, "band0_fast_ff_cold")
    base = h.corner_fit("ff_cold")
    fit = scaled(base, [(TARGET_COUNT + 7) / count_at_vmid(base, 0)] * 8)
    reach = vctrl_at(fit, 0, F_OUT)
    h.figure("band0_vmid_counts", round(count_at_vmid(fit, 0), 2))
    h.figure("band0_vctrl_625_v", round(reach, 3))
    h.check(fit.window[0] + fit.vcmon_margin_v < reach < fit.vmid,
            f"band 0 reaches 625 MHz at {reach:.3f} V, not inside the window below VMID")
    locked = await cold_start(h, fit)
    if locked is not None:
        h.figure("lock_time_us", round(locked / US, 3))
        h.figure("vctrl_lock_v", round(h.loop.vctrl, 3))
    h.check(h.read("BAND") == 0, f"band {h.read('BAND')}, not 0")
    h.check(h.read("cal_fail") == 0, "cal_fail set")
    h.check_beta_steps()
    h.report()


@cocotb.test()
async def end_band_window_edges(dut):
    """At either end band on every corner's fit: 625 MHz 25 mV inside vcmon's trip locks there,
    and 25 mV outside the control window ends in cal_fail with injection off."""
    h = Harness(dut, "end_band_window_edges")
    for corner in CORNERS:
        base = h.corner_fit(corner)
        low, high = base.window
        margin = base.vcmon_margin_v
        for band, inside, outside in ((0, low + margin + EDGE_STEP_V, low - EDGE_STEP_V),
                                      (7, high - margin - EDGE_STEP_V, high + EDGE_STEP_V)):
            for where, vctrl in (("inside", inside), ("outside", outside)):
                name = f"{corner}_band{band}_{where}"
                fit = reaching(base, band, vctrl)
                h.figure(f"{name}_vmid_counts", round(count_at_vmid(fit, band), 1))
                reset_record(h)
                await h.start(fit)
                if where == "inside":
                    await h.run(6 * US, until=lambda s: s.locked_at(BETA_HALF) is not None)
                    locked = h.locked_at(BETA_HALF)
                    h.check(locked is not None and locked <= 5 * US,
                            f"{name}: not locked at beta 1/2 within 5 us")
                    h.check(h.read("BAND") == band, f"{name}: band {h.read('BAND')}")
                    if locked is not None:
                        h.figure(f"{name}_lock_us", round(locked / US, 3))
                        h.figure(f"{name}_vctrl_v", round(h.loop.vctrl, 3))
                else:
                    await h.run(6 * US, until=lambda s: s.first(lambda e: e[4]) is not None)
                    failed = h.first(lambda e: e[4])
                    h.check(failed is not None, f"{name}: cal_fail not set within 6 us")
                    h.check(not any(e[1] for e in h.history), f"{name}: locked rose")
                    h.check(all(e[2] == 0 for e in h.history), f"{name}: injection on")
                    if failed is not None:
                        h.figure(f"{name}_cal_fail_us", round(failed / US, 3))
                h.check(where == "outside" or h.read("cal_fail") == 0, f"{name}: cal_fail set")
    h.report()


@cocotb.test()
async def reference_gap_in_search(dut):
    """The reference missing for 0.3, 1 and 1.5 us inside the band-4 window of the search on the
    tt fit: one search, the band it would pick anyway, and lock."""
    h = Harness(dut, "reference_gap_in_search")
    fit = h.corner_fit("tt")
    stop = 0.75 * US
    for gap in (0.3, 1.0, 1.5):
        reset_record(h)
        seen = []

        def gate(s, gap=gap, seen=seen):
            s.ref_running = not stop <= s.t < stop + gap * US
            if not s.ref_running and not seen:
                seen.append((int(s.dut.control.state.value), s.read("BAND")))

        h.on_step = [gate]
        limit = 5 + gap + 0.5
        locked = await cold_start(h, fit, limit_us=limit)
        h.check(seen == [(3, 4)], f"{gap} us gap: state and band {seen} at the stop,"
                                  " not the band-4 search window")
        releases = [b[0] for a, b in zip(h.history, h.history[1:]) if a[5] and not b[5]]
        h.check(len(releases) == 1, f"{gap} us gap: HOLD released {len(releases)} times")
        h.check(h.read("cal_fail") == 0, f"{gap} us gap: cal_fail set")
        h.check(abs(h.loop.band - fit.lock_band()[0]) <= 1,
                f"{gap} us gap: band {h.loop.band} far from the fit's lock band")
        if locked is not None:
            h.figure(f"lock_after_{gap}_us_gap_us", round(locked / US, 3))
            h.figure(f"band_after_{gap}_us_gap", h.loop.band)
    h.report()


@cocotb.test()
async def second_loss_late(dut):
    """Two losses of lock on the tt fit, the second 2.5 us after the relock: each relocks from
    acquire in the same band, and HOLD never returns."""
    h = Harness(dut, "second_loss_late")
    fit = h.corner_fit("tt")
    locked = await cold_start(h, fit)
    if locked is None:
        h.report()
    band = h.read("BAND")

    # each step comes after the beta ramp's dwells, once flags are judged again
    for n, size in ((1, 0.015), (2, -0.015)):
        start = h.t + 2.5 * US
        h.add_ramp(start, size * 1e14, size)
        await h.run(5.5 * US, until=lambda s: s.first(lambda e: not e[1], after=start) is not None)
        lost = h.first(lambda e: not e[1], after=start)
        h.check(lost is not None, f"no loss of lock within 3 us of the {100 * size:+.1f} % step")
        if lost is None:
            break
        await h.run(8 * US, until=lambda s: s.locked_at(BETA_HALF, after=lost) is not None)
        relocked = h.locked_at(BETA_HALF, after=lost)
        h.check(relocked is not None, f"not relocked within 8 us of loss {n}")
        if relocked is None:
            break
        h.figure(f"relock_{n}_us", round((relocked - lost) / US, 3))
    h.check(not any(e[5] for e in h.history if e[0] > locked), "HOLD asserted after the first lock")
    h.check(all(e[3] == band for e in h.history if e[0] > locked), "band changed")
    h.check(h.read("cal_fail") == 0, "cal_fail set")
    h.report()
