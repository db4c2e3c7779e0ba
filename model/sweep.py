"""Cycle-model sweep: load steps at every sampling phase, start-up, freeze rule, stuck states, offsets."""

import argparse
import copy
import json
import multiprocessing
import resource
import sys
import time
from pathlib import Path

import numpy as np

from model import params as parameters
from model.plant import VOUT_TARGET, split
from model.simulate import DT, EDGE, Corner, Load, Simulation, peak, result_after, settle_time, settled

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ("ss_cold", "tt", "ff_hot")
STEPS = ((0.2e-3, 1.2e-3), (1.2e-3, 0.2e-3), (0.2e-3, 2e-3), (2e-3, 0.2e-3))
LAG_STEPS = ((0.2e-3, 1.2e-3), (1.2e-3, 0.2e-3))
PHASES = 20
STARTUP_LOADS = (0.2e-3, 1e-3, 2e-3)
CYCLE_LOADS = tuple(round(0.2e-3 * k, 6) for k in range(1, 11))
FREEZE_LOADS = (0.2e-3, 0.5e-3, 1e-3, 2e-3)
EXTRA_SUPPLIES = (0.8, 1.0)
MID_OFFSET = 10e-3
SETTLE = 8e-6
AFTER_STEP = 5e-6

# preamp time constants besides each corner's bench figure; None stands for the bench figure
LAGS = (None, 4e-9, 8e-9, 12e-9)

# disturbances after freeze, in lsb of the corner, and the sampling phases they start at
AFTER_FREEZE_LSB = (1, 2, 4, 8, 16, 32)
AFTER_FREEZE_PHASES = (0, 5, 10, 15)
LOAD_RANGE = (0.2e-3, 2e-3)
HOLD = 3e-6
SLOW_RAMP = 1e-6
SPECIFIED_STEP = (0.2e-3, 1.2e-3)
FULL_STEP = (0.2e-3, 2e-3)

# slow load changes after freeze: true ramps, each beside the 5 ns step of the same size
SLOW_RAMPS = (1e-6, 2e-6, 5e-6)
UPPER_LAG = 2e-9
CANDIDATES = {
    "as made": {},
    "upper tap 2 ns": {"variant": "upper_lag"},
    "sink held at the wake": {"sink_at_wake": "hold"},
    "SLEW 8 at the wake": {"wake_slew": 8},
    "upper tap 2 ns, sink held": {"variant": "upper_lag", "sink_at_wake": "hold"},
}
CANDIDATE_CASES = (("ss_cold", "specified"), ("tt", 4))

# warm start
WARM_DELAYS = (0.1e-6, 0.5e-6, 1e-6)
WARM_PHASES = (0, 5, 10, 15)
RESUME_LOADS = (0.2e-3, 1e-3, 2e-3)
SETTLED_MV = 1

# slew setting; zero reads as 16
SLEWS = (8, 16, 32, 64, 128)
DEFAULT_SLEW = 16

# acceptance
ERROR_MV = 4
RECOVERY_US = 3
STARTUP_US = 6
UNDERSHOOT_MV = 300
ZONE_MV = 50
SMALL_STEP_LSB = 4
SMALL_STEP_MV = 100
WINDOW_LSB = (0.5, 2.5)


# the kinds judged by freeze, code and error from reset or a settled state
EVENT_KINDS = ("step", "startup", "freeze", "cycle", "stuck")


class Context:
    params = None
    corners = {}


def variant_params(variant):
    """The parameters as made, or with every corner's upper tap lagging VOUT by UPPER_LAG."""
    if variant is None:
        return Context.params
    if variant != "upper_lag":
        raise ValueError(f"no parameter variant {variant}")
    changed = copy.deepcopy(Context.params)
    for entry in changed["corners"].values():
        entry["taps"]["above"]["lag_s"] = UPPER_LAG
    return changed


def corner(name, vdd=None, variant=None):
    key = (name, vdd, variant)
    if key not in Context.corners:
        Context.corners[key] = Corner(variant_params(variant), name, vdd)
    return Context.corners[key]


def supplies(name):
    nominal = Context.params["corners"][name]["vdd"]
    return tuple(sorted({nominal, *EXTRA_SUPPLIES}))


def extra_lags(name):
    """The listed lags, less one that repeats the corner's own bench figure."""
    bench = Context.params["corners"][name]["preamp_tau_s"]
    return tuple(lag for lag in LAGS[1:] if abs(lag - bench) > 0.5e-9)


def lag_of(c, lag):
    return c.preamp_tau if lag is None else lag


def sigma3():
    return 3 * Context.params["comparator"]["offset_sigma_v"]


def judge(figures, recovery=None, settle=None, undershoot=None, cycle=None):
    failures = []
    if figures["freezes"] != 1:
        failures.append(f"froze {figures['freezes']} times")
    if not figures["frozen"]:
        failures.append("not frozen at the end")
    elif figures["code"] != figures["need"] + 1:
        failures.append(f"froze at {figures['code']} against need {figures['need']}")
    if abs(figures["error_mv"]) > ERROR_MV:
        failures.append(f"error {figures['error_mv']:.1f} mV")
    if recovery is not None:
        value = figures.get("recovery_us")
        if value is None or value > recovery:
            failures.append("no recovery" if value is None else f"recovery {value:.2f} us")
    if settle is not None:
        value = figures.get("settle_us")
        if value is None or value > settle:
            failures.append("never settled" if value is None else f"settling {value:.2f} us")
    if undershoot is not None and figures.get("undershoot_mv", 0) > undershoot:
        failures.append(f"undershoot {figures['undershoot_mv']:.0f} mV")
    if cycle is not None and (figures["cycle_mv"] is None or figures["cycle_mv"] > cycle):
        failures.append("no cycle" if figures["cycle_mv"] is None else f"cycle {figures['cycle_mv']:.1f} mV")
    return failures


def cycle_limit_mv():
    return ZONE_MV - sigma3() * 1e3


def step_job(name, start, end, lag, seed, slew=0, vdd=None, variant=None):
    """One settled state at the first load, then the step at each sampling phase."""
    c = corner(name, vdd, variant)
    tau = lag_of(c, lag)
    base = settled(c, start, seed=seed, duration=SETTLE, preamp_tau=tau, slew=slew)
    base.forget()
    results = []
    for phase in range(PHASES):
        sim = base.copy()
        t0 = sim.time + phase * 1e-9
        sim.run(AFTER_STEP, Load(start, [(t0, end)]))
        start_tick = round(t0 / DT)
        figures = result_after(sim, c, end, start_tick)
        vout = sim.window(start_tick)
        figures.update(
            phase_ns=phase,
            undershoot_mv=peak(vout, up=True) * 1e3,
            overshoot_mv=peak(vout, up=False) * 1e3,
            recovery_us=_us(settle_time(vout)),
            settled_before=base.controller.frozen,
        )
        up = end > start
        failures = judge(figures, recovery=RECOVERY_US, undershoot=UNDERSHOOT_MV if up else None)
        if not base.controller.frozen:
            failures.insert(0, "not frozen before the step")
        results.append(dict(kind="step", corner=name, vdd=c.vdd, lag_ns=tau * 1e9, bench_lag=lag is None,
                            start_ma=start * 1e3, end_ma=end * 1e3, figures=figures, failures=failures,
                            **({"slew": slew} if slew else {}), **({"variant": variant} if variant else {})))
    return results


def startup_job(name, vdd, load, seed, lag=None, offsets=None):
    c = corner(name, vdd)
    sim = settled(c, load, seed=seed, duration=SETTLE, offsets=offsets, preamp_tau=lag_of(c, lag))
    figures = result_after(sim, c, load, 0)
    figures["settle_us"] = _us(settle_time(sim.window(0)))
    return figures, sim


def startup_case(name, vdd, load, lag, seed):
    c = corner(name, vdd)
    figures, _ = startup_job(name, vdd, load, seed, lag=lag)
    return [dict(kind="startup", corner=name, vdd=c.vdd, lag_ns=lag_of(c, lag) * 1e9, bench_lag=lag is None,
                 load_ma=load * 1e3, figures=figures,
                 failures=judge(figures, settle=STARTUP_US, cycle=cycle_limit_mv()))]


def freeze_case(name, vdd, need, tenth, seed):
    c = corner(name, vdd)
    demand = (need - 1 + (tenth - 0.5) / 10) * c.lsb
    load = demand - c.divider_current()
    figures, _ = startup_job(name, vdd, load, seed)
    return [dict(kind="freeze", corner=name, vdd=c.vdd, lag_ns=c.preamp_tau * 1e9, bench_lag=True,
                 target_need=need, tenth=tenth, load_ma=load * 1e3, figures=figures, failures=judge(figures))]


def cycle_case(name, vdd, load, narrowed, seed):
    c = corner(name, vdd)
    offset = sigma3() if narrowed else 0.0
    figures, _ = startup_job(name, vdd, load, seed, offsets={"below": offset, "above": -offset})
    return [dict(kind="cycle", corner=name, vdd=c.vdd, lag_ns=c.preamp_tau * 1e9, bench_lag=True,
                 load_ma=load * 1e3, narrowed=narrowed, figures=figures,
                 failures=judge(figures, cycle=cycle_limit_mv()))]


def rest_voltage(c, coarse, fine, load):
    low, high = 0.3, c.vdd
    for _ in range(60):
        v = (low + high) / 2
        surplus = c.array(coarse, fine, v) - load - v / c.divider_ohm
        low, high = (v, high) if surplus > 0 else (low, v)
    return (low + high) / 2


def rests_inside(c, load, offset_code):
    code = c.array.need(c.demand(load)) + offset_code
    v = rest_voltage(c, *split(code), load)
    return c.thresholds["below"] < v < c.thresholds["above"]


def stuck_case(name, load, offset_code, step, seed):
    """The output at rest inside the zone with s above 1 and no mid crossing to come."""
    c = corner(name)
    need = c.array.need(c.demand(load))
    code = need + offset_code
    coarse, fine = split(code)
    v = rest_voltage(c, coarse, fine, load)
    sim = Simulation(c, seed=seed)
    controller = sim.controller
    controller.coarse, controller.fine = coarse, fine
    controller.applied = (coarse, fine)
    controller.step = step
    controller.last_low = v < VOUT_TARGET
    sim.low = controller.last_low
    sim.plant.set_code(coarse, fine)
    sim.plant.v = v
    sim.settle_inputs(v)
    sim.run(SETTLE, Load(load))
    figures = result_after(sim, c, load, 0)
    figures.update(rest_v=v, start_code=code, step=step, settle_us=_us(settle_time(sim.window(0))))
    failures = judge(figures)
    if figures["settle_us"] is None or figures["settle_us"] > RECOVERY_US:
        failures.append("no recovery" if figures["settle_us"] is None else
                        f"recovery {figures['settle_us']:.2f} us")
    return [dict(kind="stuck", corner=name, vdd=c.vdd, lag_ns=c.preamp_tau * 1e9, bench_lag=True,
                 load_ma=load * 1e3, figures=figures, failures=failures)]


def mid_offset_case(name, load, offset, seed):
    c = corner(name)
    common = dict(kind="mid_offset", corner=name, vdd=c.vdd, lag_ns=c.preamp_tau * 1e9, bench_lag=True,
                  load_ma=load * 1e3, offset_mv=offset * 1e3)
    results = []
    figures, _ = startup_job(name, None, load, seed, offsets={"low": offset})
    results.append(dict(common, event="start-up", figures=figures, failures=judge(figures, settle=STARTUP_US)))
    base = settled(c, 0.2e-3, seed=seed, duration=SETTLE, offsets={"low": offset})
    base.forget()
    t0 = base.time
    base.run(AFTER_STEP, Load(0.2e-3, [(t0, load)]))
    start_tick = round(t0 / DT)
    figures = result_after(base, c, load, start_tick)
    figures.update(undershoot_mv=peak(base.window(start_tick), up=True) * 1e3,
                   recovery_us=_us(settle_time(base.window(start_tick))))
    results.append(dict(common, event="step from 0.2 mA", figures=figures,
                        failures=judge(figures, recovery=RECOVERY_US)))
    return results


def freeze_loads(c, size):
    """The base load and the changed one of a disturbance after freeze, or None off the load range."""
    if size == "specified":
        return SPECIFIED_STEP
    if size == "full":
        return FULL_STEP
    delta = size * c.lsb
    base = 1e-3 if 1e-3 + delta <= LOAD_RANGE[1] else LOAD_RANGE[0]
    changed = base + delta
    return None if changed > LOAD_RANGE[1] else (base, changed)


def event_figures(sim, c, t0):
    controller = sim.controller
    vout = sim.window(round(t0 / DT))
    tail = vout[-round(0.2e-6 / DT):]
    return {
        "peak_mv": float(np.max(np.abs(vout - VOUT_TARGET))) * 1e3,
        "over_mv": max(float(np.max(vout)) - VOUT_TARGET, 0.0) * 1e3,
        "under_mv": max(VOUT_TARGET - float(np.min(vout)), 0.0) * 1e3,
        "frozen": controller.frozen,
        "error_mv": (float(np.mean(tail)) - VOUT_TARGET) * 1e3,
        "sink_lsb": sim.plant.sink.current() / c.lsb,
    }


def event_failures(name, size, figures, frozen_before):
    failures = []
    if not frozen_before:
        failures.append("not frozen before the change")
    if not figures["frozen"]:
        failures.append("not frozen at the end of the hold")
    elif not WINDOW_LSB[0] <= figures["sink_lsb"] <= WINDOW_LSB[1]:
        failures.append(f"sink {figures['sink_lsb']:.2f} LSB")
    if abs(figures["error_mv"]) > ERROR_MV:
        failures.append(f"error {figures['error_mv']:.1f} mV")
    if name == "tt" and isinstance(size, int) and size <= SMALL_STEP_LSB and figures["peak_mv"] > SMALL_STEP_MV:
        failures.append(f"peak {figures['peak_mv']:.0f} mV for a small step")
    return failures


def change_and_return(sim, c, name, size, base, changed, phase, load_of):
    """The change, held for HOLD after its end, then the return; figures and failures of each."""
    controller = sim.controller
    frozen_before = controller.frozen
    events = []
    for event, (start, end) in (("up", (base, changed)), ("down", (changed, base))):
        t0 = sim.time + phase * 1e-9
        wakes, moves = controller.unfreezes, controller.window_moves
        load, length = load_of(start, end, t0)
        sim.run(length + HOLD, load)
        figures = event_figures(sim, c, t0)
        figures.update(woke=controller.unfreezes - wakes, moves=controller.window_moves - moves)
        events.append((event, start, figures, event_failures(name, size, figures, frozen_before)))
    return events


def after_freeze_case(name, vdd, size, phase, ramp, seed, slew=0):
    """From a freeze at the base load, a load change held for HOLD, then back; both events judged."""
    c = corner(name, vdd)
    common = dict(kind="after_freeze", corner=name, vdd=c.vdd, lag_ns=c.preamp_tau * 1e9, bench_lag=True,
                  size=size, phase_ns=phase, ramp_us=ramp * 1e6, **({"slew": slew} if slew else {}))
    loads = freeze_loads(c, size)
    if loads is None:
        base = 1e-3 if size * c.lsb <= LOAD_RANGE[1] - 1e-3 else LOAD_RANGE[0]
        return [dict(common, load_ma=base * 1e3, outside=True, figures={}, failures=[])]
    base, changed = loads
    sim = settled(c, base, seed=seed, duration=SETTLE, slew=slew)
    sim.forget()

    # the slow change is a staircase of eight 5 ns steps
    def load_of(start, end, t0):
        if ramp:
            return Load(start, [(t0 + k * ramp / 8, start + (end - start) * (k + 1) / 8) for k in range(8)]), 0.0
        return Load(start, [(t0, end)]), 0.0

    return [dict(common, load_ma=start * 1e3, outside=False, event=event, figures=figures, failures=failures)
            for event, start, figures, failures in change_and_return(sim, c, name, size, base, changed, phase,
                                                                     load_of)]


def slow_case(name, vdd, size, candidate, seed):
    """From one freeze, the change and its return as true ramps of each length and as 5 ns steps."""
    options = CANDIDATES[candidate]
    c = corner(name, vdd, options.get("variant"))
    common = dict(kind="slow", corner=name, vdd=c.vdd, lag_ns=c.preamp_tau * 1e9, bench_lag=True,
                  upper_lag_ns=c.taps["above"]["lag_s"] * 1e9, size=size, candidate=candidate)
    loads = freeze_loads(c, size)
    if loads is None:
        return [dict(common, ramp_us=0.0, load_ma=LOAD_RANGE[0] * 1e3, outside=True, figures={}, failures=[])]
    base, changed = loads
    settled_state = settled(c, base, seed=seed, duration=SETTLE, sink_at_wake=options.get("sink_at_wake", "park"))
    settled_state.forget()

    # a slew change while frozen acts at the next wake
    if "wake_slew" in options:
        settled_state.controller.slew_input = options["wake_slew"]
    results = []
    for ramp in (0.0,) + SLOW_RAMPS:
        sim = settled_state.copy()

        def load_of(start, end, t0):
            return Load(start, [(t0, end)], edge=ramp or EDGE), ramp

        for event, start, figures, failures in change_and_return(sim, c, name, size, base, changed, 0, load_of):
            results.append(dict(common, ramp_us=ramp * 1e6, load_ma=start * 1e3, outside=False, event=event,
                                figures=figures, failures=failures))
    return results


def compare_slow(results):
    """A ramp must not cost more than the 5 ns step of its size, nor a slow 1 mA fall undershoot the step."""
    fast = {}
    for r in results:
        if r["kind"] == "slow" and not r["outside"] and r["ramp_us"] == 0:
            fast[(r["corner"], r["vdd"], r["candidate"], r["size"], r["event"])] = r["figures"]
    for r in results:
        if r["kind"] != "slow" or r["outside"] or r["ramp_us"] == 0:
            continue
        f = r["figures"]
        same = fast[(r["corner"], r["vdd"], r["candidate"], r["size"], r["event"])]
        if f["peak_mv"] > same["peak_mv"]:
            r["failures"].append(f"peak {f['peak_mv']:.0f} mV above the 5 ns step's {same['peak_mv']:.0f} mV")
        if r["size"] == "specified" and r["event"] == "down":
            specified = fast[(r["corner"], r["vdd"], r["candidate"], "specified", "up")]
            if f["under_mv"] > specified["under_mv"]:
                r["failures"].append(f"{f['under_mv']:.0f} mV below 0.6 V, beyond the specified step's "
                                     f"{specified['under_mv']:.0f} mV")


def warm_case(name, delay, seed):
    """RESUME at need + 1 onto an output settled at 0.6 V, then the specified step after the delay."""
    c = corner(name)
    start, end = SPECIFIED_STEP
    code = c.array.need(c.demand(start)) + 1
    base = Simulation(c, seed=seed)
    base.plant.v = VOUT_TARGET
    base.settle_inputs(VOUT_TARGET)
    base.resume(code)
    results = []
    for phase in WARM_PHASES:
        sim = base.copy()
        t0 = delay + phase * 1e-9
        sim.run(t0, Load(start))
        before = {"vout_mv": (sim.plant.v - VOUT_TARGET) * 1e3, "sink_lsb": sim.plant.sink.current() / c.lsb,
                  "frozen": sim.controller.frozen, "wakes": sim.controller.unfreezes}
        start_tick = sim.tick
        sim.run(AFTER_STEP, Load(start, [(sim.time, end)]))
        figures = result_after(sim, c, end, start_tick)
        vout = sim.window(start_tick)
        figures.update(phase_ns=phase, undershoot_mv=peak(vout, up=True) * 1e3,
                       recovery_us=_us(settle_time(vout)), before=before)
        failures = judge(figures, recovery=RECOVERY_US, undershoot=UNDERSHOOT_MV)
        if not before["frozen"] or before["wakes"]:
            failures.insert(0, "woke before the step")
        if abs(before["vout_mv"]) > SETTLED_MV:
            failures.insert(0, f"output {before['vout_mv']:+.1f} mV before the step")
        if not WINDOW_LSB[0] <= before["sink_lsb"] <= WINDOW_LSB[1]:
            failures.insert(0, f"sink {before['sink_lsb']:.2f} LSB before the step")
        results.append(dict(kind="warm", corner=name, vdd=c.vdd, lag_ns=c.preamp_tau * 1e9, bench_lag=True,
                            delay_us=delay * 1e6, resume_code=code, start_ma=start * 1e3, end_ma=end * 1e3,
                            figures=figures, failures=failures))
    return results


def resume_zero_case(name, load, seed):
    """RESUME at need + 1 onto a discharged output: an ordinary wake that must freeze again."""
    c = corner(name)
    code = c.array.need(c.demand(load)) + 1
    sim = Simulation(c, seed=seed)
    sim.settle_inputs(0.0)
    sim.resume(code)
    sim.run(SETTLE, Load(load))
    figures = result_after(sim, c, load, 0)
    figures.update(settle_us=_us(settle_time(sim.window(0))), wakes=sim.controller.unfreezes,
                   resume_code=code)
    failures = judge(figures, settle=STARTUP_US)
    if not sim.controller.unfreezes:
        failures.insert(0, "never woke")
    return [dict(kind="resume_zero", corner=name, vdd=c.vdd, lag_ns=c.preamp_tau * 1e9, bench_lag=True,
                 load_ma=load * 1e3, figures=figures, failures=failures)]


def compare_after_freeze(results):
    """A disturbance's peak must not exceed the specified step's, nor that of a larger step, at its corner."""
    groups = {}
    for r in results:
        if r["kind"] == "after_freeze" and not r["outside"]:
            key = (r["corner"], r["vdd"], r["phase_ns"], r["ramp_us"], r["event"], r.get("slew"))
            groups.setdefault(key, []).append(r)
    for group in groups.values():
        specified = [r for r in group if r["size"] == "specified"]
        sized = sorted((r for r in group if isinstance(r["size"], int)), key=lambda r: r["size"])
        for r in sized:
            peak = r["figures"]["peak_mv"]
            if specified and peak > specified[0]["figures"]["peak_mv"]:
                r["failures"].append(f"peak {peak:.0f} mV above the specified step's "
                                     f"{specified[0]['figures']['peak_mv']:.0f} mV")
            larger = [other for other in sized if other["size"] > r["size"] and other["figures"]["peak_mv"] < peak]
            if larger:
                r["failures"].append(f"peak {peak:.0f} mV above the {larger[0]['size']} LSB step's "
                                     f"{larger[0]['figures']['peak_mv']:.0f} mV")


def _us(seconds):
    return None if seconds is None else seconds * 1e6


def jobs():
    seed = 0
    listed = []

    def add(function, *args):
        nonlocal seed
        seed += 1
        listed.append((function.__name__, args + (seed,)))

    for name in CORNERS:
        for start, end in STEPS:
            add(step_job, name, start, end, None)
        for lag in extra_lags(name):
            for start, end in LAG_STEPS:
                add(step_job, name, start, end, lag)
        for vdd in supplies(name):
            for load in STARTUP_LOADS:
                for lag in (None,) + extra_lags(name):
                    add(startup_case, name, vdd, load, lag)
        for vdd in supplies(name):
            c = Corner(Context.params, name, vdd)
            for load in FREEZE_LOADS:
                need = c.array.need(c.demand(load))
                for tenth in range(1, 11):
                    add(freeze_case, name, vdd, need, tenth)
        for vdd in supplies(name):
            for load in CYCLE_LOADS:
                add(cycle_case, name, vdd, load, False)
                add(cycle_case, name, vdd, load, True)
        c = Corner(Context.params, name)
        for offset_code in (-2, -1, 1, 2):
            if rests_inside(c, 2e-3, offset_code):
                for step in (4, 8):
                    add(stuck_case, name, 2e-3, offset_code, step)
    for offset in (-MID_OFFSET, MID_OFFSET):
        add(mid_offset_case, "ss_cold", 2e-3, offset)
    for name in CORNERS:
        for vdd in supplies(name):
            for phase in AFTER_FREEZE_PHASES:
                for size in AFTER_FREEZE_LSB + ("specified", "full"):
                    add(after_freeze_case, name, vdd, size, phase, 0.0)
            for size in (2, 8):
                add(after_freeze_case, name, vdd, size, 0, SLOW_RAMP)
    for name in CORNERS:
        for vdd in supplies(name):
            for size in AFTER_FREEZE_LSB + ("specified", "full"):
                for candidate in ("as made", "upper tap 2 ns"):
                    add(slow_case, name, vdd, size, candidate)
    for name, size in CANDIDATE_CASES:
        for candidate in CANDIDATES:
            if candidate not in ("as made", "upper tap 2 ns"):
                add(slow_case, name, Context.params["corners"][name]["vdd"], size, candidate)
    for name in CORNERS:
        for delay in WARM_DELAYS:
            add(warm_case, name, delay)
        for load in RESUME_LOADS:
            add(resume_zero_case, name, load)
    return listed


def slew_jobs():
    """The load steps at every supply and the after-freeze sweep at each SLEW.

    A case that the default sweep holds keeps its seed there, and every SLEW of a case shares one seed,
    so SLEW 16 repeats the default run and the settings differ only in the rule.
    """
    seeds = {(name, args[:-1]): args[-1] for name, args in jobs()}
    fresh = max(seeds.values())
    listed = []
    for name in CORNERS:
        nominal = Context.params["corners"][name]["vdd"]
        for vdd in supplies(name):
            for start, end in STEPS:
                key = ("step_job", (name, start, end, None))
                if vdd != nominal or key not in seeds:
                    fresh += 1
                    seed = fresh
                else:
                    seed = seeds[key]
                for slew in SLEWS:
                    for variant in (None, "upper_lag"):
                        listed.append(("step_job", (name, start, end, None, seed, slew,
                                                    None if vdd == nominal else vdd, variant)))
            for phase in AFTER_FREEZE_PHASES:
                for size in AFTER_FREEZE_LSB + ("specified", "full"):
                    key = ("after_freeze_case", (name, vdd, size, phase, 0.0))
                    if key not in seeds:
                        fresh += 1
                    seed = seeds.get(key, fresh)
                    for slew in SLEWS:
                        listed.append(("after_freeze_case", (name, vdd, size, phase, 0.0, seed, slew)))
    return listed


def run_job(job):
    name, args = job
    return globals()[name](*args)


def _init(path):
    Context.params = parameters.load(path)
    Context.corners = {}


def worst(results, key):
    """The result with the largest figure under key; the first one on a tie."""
    best = None
    for result in results:
        if best is None or result["figures"][key] > best["figures"][key]:
            best = result
    return best


def table(header, rows):
    """A simple reST table."""
    cells = [[str(cell) for cell in row] for row in [header] + rows]
    widths = [max(len(row[k]) for row in cells) for k in range(len(header))]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(cell.ljust(width) for cell, width in zip(cells[0], widths)).rstrip(), rule]
    for row in cells[1:]:
        lines.append("  ".join(cell.ljust(width) for cell, width in zip(row, widths)).rstrip())
    lines.append(rule)
    return "\n".join(lines)


def number(value, digits=1):
    if value is None:
        return "none"
    return f"{value:.{digits}f}"


def code_offsets(results):
    offsets = sorted({r["figures"]["code"] - r["figures"]["need"] for r in results if r["figures"]["frozen"]})
    text = ", ".join(f"{offset:+d}" for offset in offsets) or "none"
    unfrozen = sum(1 for r in results if not r["figures"]["frozen"])
    return text + (f" ({unfrozen} not frozen)" if unfrozen else "")


def conditions(result):
    return f"{result['vdd']:.1f} V, {result['lag_ns']:.1f} ns"


def where(result):
    kind = result["kind"]
    if kind == "step":
        case = (f"{result['start_ma']:.1f} to {result['end_ma']:.1f} mA, "
                f"phase {result['figures']['phase_ns']} ns")
        if result.get("slew"):
            case = f"SLEW {result['slew']}, {case}"
    elif kind == "freeze":
        case = f"need {result['target_need']}, {result['load_ma']:.4f} mA"
    elif kind == "cycle":
        case = f"{result['load_ma']:.1f} mA, zone {'narrowed' if result['narrowed'] else 'nominal'}"
    elif kind == "stuck":
        figures = result["figures"]
        case = f"{result['load_ma']:.1f} mA, start {figures['start_code']}, s {figures['step']}"
    elif kind == "after_freeze":
        size = result["size"] if isinstance(result["size"], str) else f"{result['size']} LSB"
        ramp = f", {result['ramp_us']:.0f} us ramp" if result["ramp_us"] else ""
        case = f"{size} {result.get('event', '')} from {result['load_ma']:.1f} mA, phase {result['phase_ns']} ns{ramp}"
        if result.get("slew"):
            case = f"SLEW {result['slew']}, {case}"
    elif kind == "slow":
        size = result["size"] if isinstance(result["size"], str) else f"{result['size']} LSB"
        ramp = f"{result['ramp_us']:.0f} us ramp" if result["ramp_us"] else "5 ns step"
        case = f"{result['candidate']}, {size} {result.get('event', '')} from {result['load_ma']:.2f} mA, {ramp}"
    elif kind == "warm":
        case = (f"resume at {result['resume_code']}, step {result['delay_us']:.1f} us later, "
                f"phase {result['figures']['phase_ns']} ns")
    elif kind == "resume_zero":
        case = f"resume onto 0 V at {result['figures']['resume_code']}, {result['load_ma']:.1f} mA"
    elif kind == "mid_offset":
        case = f"{result['load_ma']:.1f} mA, mid {result['offset_mv']:+.0f} mV, {result['event']}"
    else:
        case = f"{result['load_ma']:.1f} mA"
    return f"{conditions(result)}, {case}"


def select(results, kind, name=None, **match):
    """Results of one kind, corner and matching fields (floats compared to 1e-6)."""
    chosen = []
    for r in results:
        if r["kind"] != kind or (name is not None and r["corner"] != name):
            continue
        if all(abs(r[key] - value) < 1e-6 if isinstance(value, float) else r[key] == value
               for key, value in match.items()):
            chosen.append(r)
    return chosen


def step_summary(group, up):
    key = "undershoot_mv" if up else "overshoot_mv"
    highest = worst(group, key)
    recoveries = [(r["figures"]["recovery_us"], r["figures"]["phase_ns"]) for r in group]
    missing = [phase for value, phase in recoveries if value is None]
    if missing:
        recovery = f"none at {len(missing)} phases"
    else:
        value, phase = max(recoveries)
        recovery = f"{value:.2f} at {phase} ns"
    peak_text = f"{'under' if up else 'over'} {highest['figures'][key]:.0f} at {highest['figures']['phase_ns']} ns"
    return peak_text, recovery

def swing(figures, failures=()):
    return f"+{figures['over_mv']:.0f} / -{figures['under_mv']:.0f}" + (" *" if failures else "")


def slow_sections(results):
    sections = []
    ramps = (0.0,) + tuple(ramp * 1e6 for ramp in SLOW_RAMPS)
    ramp_names = ["5 ns"] + [f"{ramp * 1e6:.0f} us" for ramp in SLOW_RAMPS]
    outside = sorted({(r["corner"], r["vdd"], r["size"]) for r in select(results, "slow") if r["outside"]})
    skipped = ", ".join(f"{size} LSB at {name}, {vdd:.1f} V" for name, vdd, size in outside) or "none"
    text = ("Slow load changes after freeze\n------------------------------\n\n"
            "From a freeze at 1 mA (0.2 mA for the specified and full-range changes, and where the change would "
            "leave the load range), the load moves by the given change as a linear ramp of 1, 2 or 5 us, is held "
            "3 us after the ramp's end and moves back over the same ramp. The same settled state also takes the "
            "change as 5 ns steps, the reference for the ramps. Each cell gives the highest excursion above and the "
            "deepest below 0.6 V in mV. On top of the after-freeze rules, no ramp may reach a larger peak than the "
            "5 ns step of its size and direction, and the slow return of the specified change (a 1 mA fall) must "
            "not take the output further below 0.6 V than the specified 5 ns step does at the same corner and "
            "supply. A star marks a failing event, listed under Failures. Changes that would leave the load range "
            f"are not run: {skipped}.")
    for candidate, caption in (("as made", "with the parameters as made"),
                               ("upper tap 2 ns", f"with every corner's upper tap lagging VOUT by "
                                                  f"{UPPER_LAG * 1e9:.0f} ns")):
        rows = []
        for name in CORNERS:
            group = [r for r in select(results, "slow", name) if r["candidate"] == candidate and not r["outside"]]
            for vdd in sorted({r["vdd"] for r in group}):
                for size in AFTER_FREEZE_LSB + ("specified", "full"):
                    for event in ("up", "down"):
                        runs = {r["ramp_us"]: r for r in group if abs(r["vdd"] - vdd) < 1e-6
                                and r["size"] == size and r["event"] == event}
                        if not runs:
                            continue
                        label = size if isinstance(size, str) else f"{size} LSB"
                        rows.append([name, f"{vdd:.1f}", label, event]
                                    + [swing(runs[ramp]["figures"], runs[ramp]["failures"]) for ramp in ramps]
                                    + [" ".join(str(runs[ramp]["figures"]["woke"]) for ramp in ramps)])
        text += (f"\n\nThe ramps {caption}. Wakes counts the wakes of each event, in the order of the columns."
                 "\n\n" + table(["Corner", "VDD", "Change", "Event"] + [f"{n} (mV)" for n in ramp_names]
                                 + ["Wakes"], rows))
    sections.append(text)

    # candidates for the wake after a slow fall
    text = ("Slow fall candidates\n--------------------\n\n"
            "The slow return of the specified change at ss_cold and of a four-LSB change at tt, each at the "
            "corner's own supply, with one candidate changed at a time. The upper tap at 2 ns replaces each "
            "corner's tap lag of "
            + ", ".join(f"{Context.params['corners'][name]['taps']['above']['lag_s'] * 1e9:.1f} ns at {name}"
                        for name in CORNERS)
            + ". The sink held at the wake keeps the sink's current with its gate held from the wake to the next "
              "freeze, in place of parking it, while a window move still parks it. SLEW 8 at the wake is set "
              "after the freeze, so that only the wake's moves change (first move 4 LSB, growth to 8 LSB). The "
              "up column is the 5 ns rise, the reference for the fall. Cells as above, in mV.")
    for name, size in CANDIDATE_CASES:
        rows = []
        for candidate in CANDIDATES:
            runs = [r for r in select(results, "slow", name) if r["candidate"] == candidate and r["size"] == size
                    and abs(r["vdd"] - Context.params["corners"][name]["vdd"]) < 1e-6 and not r["outside"]]
            if not runs:
                continue
            up = [r for r in runs if r["event"] == "up" and r["ramp_us"] == 0][0]
            down = {r["ramp_us"]: r for r in runs if r["event"] == "down"}
            rows.append([candidate, swing(up["figures"], up["failures"])]
                        + [swing(down[ramp]["figures"], down[ramp]["failures"]) for ramp in ramps]
                        + [sum(1 for r in runs if r["failures"])])
        label = size if isinstance(size, str) else f"{size} LSB"
        text += (f"\n\nThe return of the {label} change at {name}, "
                 f"{Context.params['corners'][name]['vdd']:.1f} V.\n\n"
                 + table(["Candidate", "Up, 5 ns"] + [f"Down, {n}" for n in ramp_names] + ["Failing events"],
                         rows))
    sections.append(text)
    return sections


def warm_sections(results):
    rows = []
    for name in CORNERS:
        frozen = select(results, "step", name, bench_lag=True, start_ma=SPECIFIED_STEP[0] * 1e3,
                        end_ma=SPECIFIED_STEP[1] * 1e3)
        reference = worst(frozen, "undershoot_mv")["figures"]["undershoot_mv"] if frozen else None
        for delay in WARM_DELAYS:
            runs = select(results, "warm", name, delay_us=delay * 1e6)
            if not runs:
                continue
            deepest = worst(runs, "undershoot_mv")["figures"]
            recoveries = [r["figures"]["recovery_us"] for r in runs]
            before = [r["figures"]["before"] for r in runs]
            rows.append([name, runs[0]["resume_code"], f"{delay * 1e6:.1f}",
                         f"{min(b['vout_mv'] for b in before):+.2f} to {max(b['vout_mv'] for b in before):+.2f}",
                         f"{min(b['sink_lsb'] for b in before):.2f} to {max(b['sink_lsb'] for b in before):.2f}",
                         f"{deepest['undershoot_mv']:.0f} at {deepest['phase_ns']} ns", number(reference, 0),
                         "none" if None in recoveries else f"{max(recoveries):.2f}", code_offsets(runs),
                         sum(1 for r in runs if r["failures"])])
    text = ("Warm start\n----------\n\n"
            "RESUME at the code that holds 0.2 mA plus one LSB, onto an output at rest at 0.6 V with the "
            "comparators settled there, puts the controller straight into the frozen state with the sink "
            "released at its park current. The 0.2 to 1.2 mA step with 5 ns edges follows 0.1, 0.5 or 1 us later, "
            f"at the sampling phases {', '.join(str(phase) for phase in WARM_PHASES)} ns after that delay, and "
            f"is judged as a load step. Before the step the output must be within {SETTLED_MV} mV of 0.6 V, the "
            "sink inside its window and the controller still frozen. The last column but two compares the same "
            "step from a frozen state reached from reset (Load steps, worst of 20 phases).\n\n"
            + table(["Corner", "Code", "Delay (us)", "VOUT - 0.6 V before (mV)", "Sink before (LSB)",
                     "Undershoot (mV)", "From reset (mV)", "Recovery (us)", "Code - need", "Failing phases"],
                    rows))
    rows = []
    for r in select(results, "resume_zero"):
        f = r["figures"]
        rows.append([r["corner"], f"{r['load_ma']:.1f}", f["resume_code"], f["wakes"], f["freezes"],
                     number(f["settle_us"], 2), "--" if not f["frozen"] else f"{f['code']} / {f['need']}",
                     number(f["error_mv"], 2), "; ".join(r["failures"]) or "pass"])
    text += ("\n\nRESUME onto a discharged output, at the code that holds the load plus one LSB, must act as an "
             f"ordinary wake: the first sample below the zone wakes the controller, which must freeze once more "
             f"at need + 1 and settle within {STARTUP_US} us of the resume.\n\n"
             + table(["Corner", "Load (mA)", "Code", "Wakes", "Freezes", "Settling (us)", "Code / need",
                      "Error (mV)", "Result"], rows))
    return [text]


def slew_key(r):
    if r["kind"] == "step":
        return ("step", r["corner"], round(r["vdd"], 3), r["start_ma"], r["end_ma"], r["figures"]["phase_ns"])
    return ("after_freeze", r["corner"], round(r["vdd"], 3), str(r["size"]), r["phase_ns"], r.get("event"))


def compare_default(slew_results, results):
    """Each SLEW 16 run must give the figures of the same run of the default sweep; returns the count compared."""
    default = {slew_key(r): r for r in results if r["kind"] in ("step", "after_freeze") and not r.get("slew")
               and r.get("bench_lag") and r.get("ramp_us", 0) == 0}
    compared = 0
    for r in slew_results:
        if r.get("slew") != DEFAULT_SLEW or r.get("outside") or r.get("variant"):
            continue
        match = default.get(slew_key(r))
        if match is None:
            continue
        compared += 1
        if json.dumps(match["figures"], default=float, sort_keys=True) != json.dumps(
                r["figures"], default=float, sort_keys=True):
            r["failures"].append("figures differ from the default sweep's")
    return compared


def slew_sections(slew, results):
    title = "Slew setting\n------------\n\n"
    if slew is None:
        return [title + "The SLEW sweep (``make sweep-slew``) has not been run, so this page has no figures for it."]
    slew_results = slew["results"]
    lagged = [r for r in slew_results if r.get("variant") == "upper_lag"]
    slew_results = [r for r in slew_results if not r.get("variant")]
    rows = []
    for name in CORNERS:
        for vdd in sorted({r["vdd"] for r in slew_results if r["corner"] == name}):
            for setting in SLEWS:
                steps = [r for r in select(slew_results, "step", name) if r["slew"] == setting
                         and abs(r["vdd"] - vdd) < 1e-6]

                def pick(start, end, key):
                    group = [r for r in steps if abs(r["start_ma"] - start * 1e3) < 1e-6
                             and abs(r["end_ma"] - end * 1e3) < 1e-6]
                    found = worst(group, key)
                    return f"{found['figures'][key]:.0f}" + (" *" if any(r["failures"] for r in group) else "")

                recoveries = [r["figures"]["recovery_us"] for r in steps]
                errors = [abs(r["figures"]["error_mv"]) for r in steps]
                after = [r for r in select(slew_results, "after_freeze", name) if r["slew"] == setting
                         and abs(r["vdd"] - vdd) < 1e-6 and not r["outside"]]
                small = [r["figures"]["peak_mv"] for r in after if isinstance(r["size"], int)
                         and r["size"] <= SMALL_STEP_LSB]
                rows.append([name, f"{vdd:.1f}", setting,
                             pick(*SPECIFIED_STEP, "undershoot_mv"), pick(*reversed(SPECIFIED_STEP), "overshoot_mv"),
                             pick(*FULL_STEP, "undershoot_mv"), pick(*reversed(FULL_STEP), "overshoot_mv"),
                             "none" if None in recoveries else f"{max(recoveries):.2f}", f"{max(errors):.2f}",
                             f"{max(small):.0f}", f"{sum(1 for r in after if r['failures'])} of {len(after)}"])
    compared = slew.get("compared", 0)
    differing = sum(1 for r in slew_results if "figures differ from the default sweep's" in r["failures"])
    text = (title + f"SLEW sets the coarse loop's largest move, {', '.join(str(k) for k in SLEWS[:-1])} or "
            f"{SLEWS[-1]} LSB a clock, the search's first step after reset and, halved, a wake's first move. "
            "Each setting runs from reset at every corner and supply: the 0.2 to 1.2 mA step and its release, and "
            f"the 0.2 to 2 mA step and its release, each at {PHASES} sampling phases with the corner's own preamp "
            "lag, and the after-freeze sweep (from a freeze, the changes of 1 to 32 LSB and the specified and "
            f"full-range changes with 5 ns edges at the phases {', '.join(str(p) for p in AFTER_FREEZE_PHASES)} ns), "
            "judged as in the sections above. The step columns give the worst phase's undershoot of a rise and "
            "overshoot of the release, in mV, with a star where a phase fails. Recovery is the slowest and the error "
            "the largest of the four steps at every phase. The small-change column is the largest peak of the "
            "after-freeze changes of 1 to 4 LSB.\n\n"
            f"Every case at SLEW 16 repeats a case of the default sweep with the same seed where the default sweep "
            f"has it (the load steps at each corner's own supply and the whole after-freeze sweep): {compared} runs "
            f"compared, {differing} differing. The SLEW sweep took {slew['cpu']:.0f} s of CPU time "
            f"({slew['wall']:.0f} s on two processes) for {len(slew_results) + len(lagged)} runs, the load "
            "steps with the upper tap at 2 ns included.\n\n"
            + table(["Corner", "VDD", "SLEW", "0.2 to 1.2 under", "1.2 to 0.2 over", "0.2 to 2 under",
                     "2 to 0.2 over", "Recovery (us)", "Error (mV)", "1 to 4 LSB peak (mV)",
                     "After freeze failing"], rows))
    rows = []
    for name in CORNERS:
        for vdd in sorted({r["vdd"] for r in lagged if r["corner"] == name}):
            for setting in SLEWS:
                steps = [r for r in select(lagged, "step", name) if r["slew"] == setting and abs(r["vdd"] - vdd) < 1e-6]
                cells = []
                for start, end in STEPS:
                    group = [r for r in steps if abs(r["start_ma"] - start * 1e3) < 1e-6
                             and abs(r["end_ma"] - end * 1e3) < 1e-6]
                    key = "undershoot_mv" if end > start else "overshoot_mv"
                    cells.append(f"{worst(group, key)['figures'][key]:.0f}"
                                 + (" *" if any(r["failures"] for r in group) else ""))
                recoveries = [r["figures"]["recovery_us"] for r in steps]
                rows.append([name, f"{vdd:.1f}", setting] + cells
                            + ["none" if None in recoveries else f"{max(recoveries):.2f}",
                               f"{max(abs(r['figures']['error_mv']) for r in steps):.2f}",
                               sum(1 for r in steps if r["failures"])])
    if lagged:
        text += ("\n\nThe same load steps with every corner's upper tap lagging VOUT by "
                 f"{UPPER_LAG * 1e9:.0f} ns (Slow fall candidates), in mV, with the failing phases of all four "
                 "steps listed below.\n\n"
                 + table(["Corner", "VDD", "SLEW", "0.2 to 1.2 under", "1.2 to 0.2 over", "0.2 to 2 under",
                          "2 to 0.2 over", "Recovery (us)", "Error (mV)", "Failing phases"], rows))
    slew_results = slew_results + lagged
    failing = [r for r in slew_results if r["failures"]]
    if failing:
        cases = {}
        for r in slew_results:
            if r.get("outside"):
                continue
            if r["kind"] == "step":
                case = f"{r['start_ma']:.1f} to {r['end_ma']:.1f} mA"
            else:
                size = r["size"] if isinstance(r["size"], str) else f"{r['size']} LSB"
                case = f"{size} {r['event']} after freeze"
            if r.get("variant"):
                case += ", upper tap 2 ns"
            cases.setdefault((r["slew"], r["corner"], r["vdd"], case), []).append(r)
        rows = []
        for (setting, name, vdd, case), runs in cases.items():
            bad = [r for r in runs if r["failures"]]
            if not bad:
                continue
            example = max(bad, key=lambda r: len(r["failures"]))
            phase = example["figures"].get("phase_ns", example.get("phase_ns"))
            rows.append([setting, name, f"{vdd:.1f}", case, f"{len(bad)} of {len(runs)}",
                         f"at {phase} ns: " + "; ".join(example["failures"])])
        text += (f"\n\n{len(failing)} of {len(slew_results)} runs of the SLEW sweep fail. Each row is one case over "
                 "its sampling phases, with the failures of its phase that fails on the most counts; the record "
                 "``build/model/sweep_slew.json`` holds every run.\n\n"
                 + table(["SLEW", "Corner", "VDD", "Case", "Failing phases", "Failures"], rows))
    else:
        text += f"\n\nNone of the {len(slew_results)} runs of the SLEW sweep fails."
    return [text]



def report(results, cpu_seconds, wall_seconds, params, slew=None):
    sections = []
    comparator = params["comparator"]
    sigma_mv = comparator["offset_sigma_v"] * 1e3
    taus = ", ".join(f"{params['corners'][name]['preamp_tau_s'] * 1e9:.1f} ns at {name}" for name in CORNERS)
    extra = ", ".join(f"{lag * 1e9:.0f}" for lag in LAGS[1:-1]) + f" and {LAGS[-1] * 1e9:.0f}"
    sections.append(f"""Model sweep
===========

These are model figures from the cycle-level model in ``model/``, made by ``make sweep``
(``python3 -m model.sweep``) from ``model/params.json`` as ``make model-params`` wrote it. The array
current against code and output voltage comes from the power_array_dc bench at each corner at 0.8, 0.9
and 1.0 V. The other figures come from the block simulations of the model bench at each corner (see
the page Model bench): each divider tap follows VOUT through its own lead-lag, each preamp
saturates as a tanh with its own time constant ({taus}), the
StrongARM's decision takes longer for small inputs, and the controller's clock and the array's gates
lag each sample by the delays of the top level's clock path. The controller's rules must hold for any
preamp time constant from 4 to 12 ns, so start-up and the 0.2 to 1.2 mA step are also run at {extra} ns.
Comparator noise is the .noise estimate of each corner, at the comparator input, with a fixed seed for
every case, and the offset sigma of {sigma_mv:.0f} mV at the output comes from the architecture.

Each event must freeze once, at exactly one LSB above the lowest code that holds the rail with the
coarse units it froze with, with an error within {ERROR_MV} mV over the last 0.2 us of the run. A load
step must recover within {RECOVERY_US} us and undershoot by at most {UNDERSHOOT_MV} mV. Start-up must settle
within {STARTUP_US} us of the start of the 1 us supply ramp (reset is released 1.1 us after its start), and
its limit cycle must stay within {ZONE_MV} mV less three sigma of the dead-zone comparators' offsets
({cycle_limit_mv():.0f} mV). Settling and recovery use a 5 mV band. Load steps, stuck states and the
offset runs are at each corner's own supply, and the supply column says where the others ran.

The sweep took {cpu_seconds:.0f} s of CPU time ({wall_seconds:.0f} s on two processes) for {len(results)} runs.""")

    # summary
    rows = []
    for name in CORNERS:
        steps = select(results, "step", name, bench_lag=True)
        up = [r for r in steps if r["start_ma"] < r["end_ma"] and abs(r["end_ma"] - 1.2) < 1e-6]
        deepest = worst(up, "undershoot_mv")
        recoveries = [r["figures"]["recovery_us"] for r in steps]
        slowest = None if None in recoveries else max(recoveries)
        events = [r for r in results if r["corner"] == name and r["kind"] in EVENT_KINDS]
        exact = sum(1 for r in events if r["figures"]["frozen"] and r["figures"]["code"] == r["figures"]["need"] + 1)
        cycles = [r["figures"]["cycle_mv"] for r in results
                  if r["kind"] in ("cycle", "startup") and r["corner"] == name and not r.get("narrowed")]
        cycle = None if None in cycles else max(cycles)
        failing = sum(1 for r in results if r["corner"] == name and r["failures"])
        rows.append([name, f"{deepest['figures']['undershoot_mv']:.0f} at {deepest['figures']['phase_ns']} ns",
                     number(slowest, 2), f"{exact} of {len(events)}", number(cycle), failing])
    sections.append("Summary\n-------\n\nThe undershoot is that of the 0.2 to 1.2 mA step at its worst sampling "
                    "phase and recovery the worst over all four steps and phases, both with the corner's own "
                    "preamp lag. The limit cycle is the largest peak deviation over the estimator window in "
                    "every start-up and cycle run of the corner, at every supply and lag, with nominal "
                    "thresholds.\n\n" +
                    table(["Corner", "Undershoot (mV)", "Recovery (us)", "Frozen at need + 1",
                           "Limit cycle (mV)", "Failing runs"], rows))

    # preamp lag
    rows = []
    for name in CORNERS:
        for start, end in LAG_STEPS:
            for bench in (True, False):
                group = select(results, "step", name, bench_lag=bench, start_ma=start * 1e3, end_ma=end * 1e3)
                for lag in sorted({r["lag_ns"] for r in group}):
                    runs = [r for r in group if abs(r["lag_ns"] - lag) < 1e-6]
                    peak_text, recovery = step_summary(runs, end > start)
                    rows.append([name, f"{start * 1e3:.1f} to {end * 1e3:.1f}",
                                 f"{lag:.1f}" + (" (bench)" if bench else ""), peak_text, recovery,
                                 code_offsets(runs), sum(1 for r in runs if r["failures"])])
    sections.append("Preamp lag\n----------\n\nThe 0.2 to 1.2 mA step and its return at each preamp time "
                    f"constant, {PHASES} sampling phases each. The lag adds to the undershoot because the lower "
                    "comparator sees the falling output later.\n\n" +
                    table(["Corner", "Step (mA)", "Lag (ns)", "Peak (mV)", "Recovery (us)", "Code - need",
                           "Failing phases"], rows))

    # load steps
    rows = []
    for name in CORNERS:
        for start, end in STEPS:
            group = select(results, "step", name, bench_lag=True, start_ma=start * 1e3, end_ma=end * 1e3)
            peak_text, recovery = step_summary(group, end > start)
            sinks = [r["figures"]["sink_lsb"] for r in group]
            rows.append([name, f"{start * 1e3:.1f} to {end * 1e3:.1f}", peak_text, recovery, code_offsets(group),
                         f"{min(sinks):.2f} to {max(sinks):.2f}", sum(1 for r in group if r["failures"])])
    sections.append("Load steps\n----------\n\nEach step starts from a frozen state settled at the first load, "
                    f"and is run at {PHASES} sampling phases 1 ns apart with the corner's own preamp lag. The phase "
                    "is the time from a sampling edge to the start of the step.\n\n" +
                    table(["Corner", "Step (mA)", "Peak (mV)", "Recovery (us)", "Code - need", "Sink (LSB)",
                           "Failing phases"], rows))

    # phases of the specified step
    rows = []
    for phase in range(PHASES):
        row = [phase]
        for name in CORNERS:
            match = [r for r in select(results, "step", name, bench_lag=True, start_ma=0.2, end_ma=1.2)
                     if r["figures"]["phase_ns"] == phase][0]["figures"]
            row += [f"{match['undershoot_mv']:.0f}", number(match["recovery_us"], 2)]
        rows.append(row)
    header = ["Phase (ns)"]
    for name in CORNERS:
        header += [f"{name} (mV)", f"{name} (us)"]
    sections.append("Undershoot and recovery of the 0.2 to 1.2 mA step by phase\n"
                    "----------------------------------------------------------\n\n" + table(header, rows))

    # sinking loop
    rows = []
    for name in CORNERS:
        c = Corner(params, name)
        sink = c.sink()
        for load in (0.2e-3, 2e-3):
            code = c.array.need(c.demand(load)) + 1
            g = c.array.conductance(*split(code)) + 1 / c.divider_ohm
            frequency, margin = sink.crossover(g, c.cout)
            rows.append([name, f"{load * 1e3:.1f}", code, f"{g * 1e3:.2f}", f"{frequency / 1e3:.0f}",
                         f"{margin:.0f}"])
    sections.append("Sinking loop\n------------\n\nThe sinking loop is the architecture's two-pole placeholder, "
                    "with the array's output conductance G at the frozen code taken from the power_array_dc "
                    "bench at the corner's own supply.\n\n" +
                    table(["Corner", "Load (mA)", "Frozen code", "G (mS)", "Crossover (kHz)",
                           "Phase margin (deg)"], rows))

    # start-up
    rows = []
    lag_names = ["bench"] + [f"{lag * 1e9:.0f} ns" for lag in LAGS[1:]]
    for name in CORNERS:
        for vdd in sorted({r["vdd"] for r in select(results, "startup", name)}):
            for load in STARTUP_LOADS:
                runs = select(results, "startup", name, vdd=vdd, load_ma=load * 1e3)
                row = [name, f"{vdd:.1f}", f"{load * 1e3:.1f}", runs[0]["figures"]["need_fine_only"]]
                for lag in LAGS:
                    found = [r for r in runs if r["bench_lag"]] if lag is None else [
                        r for r in runs if not r["bench_lag"] and abs(r["lag_ns"] - lag * 1e9) < 1e-6]
                    if not found:
                        row.append("as bench")
                        continue
                    r = found[0]
                    f = r["figures"]
                    if not f["frozen"]:
                        row.append("not frozen")
                    else:
                        row.append(f"{number(f['settle_us'], 2)} us, {number(f['cycle_mv'])} mV, "
                                   f"{f['code'] - f['need']:+d}" + (" *" if r["failures"] else ""))
                rows.append(row)
    sections.append("Start-up\n--------\n\nEach cell gives the settling time, the limit cycle over the "
                    "estimator window and the frozen code less the need, for the corner's own preamp time "
                    "constant (bench) and for the others. A star marks a failing run, listed under "
                    "Failures.\n\n" +
                    table(["Corner", "Supply (V)", "Load (mA)", "Need"] + lag_names, rows))

    # freeze rule
    rows = []
    for name in CORNERS:
        for vdd in sorted({r["vdd"] for r in select(results, "freeze", name)}):
            group = select(results, "freeze", name, vdd=vdd)
            for need in sorted({r["target_need"] for r in group}):
                runs = sorted((r for r in group if r["target_need"] == need), key=lambda r: r["tenth"])
                offsets = " ".join("--" if not r["figures"]["frozen"] else
                                   f"{r['figures']['code'] - r['figures']['need']:+d}" for r in runs)
                loads = f"{runs[0]['load_ma']:.3f} to {runs[-1]['load_ma']:.3f}"
                rows.append([name, f"{vdd:.1f}", need, loads, offsets, sum(1 for r in runs if r["failures"])])
    estimates = []
    for name in CORNERS:
        errors = np.array([r["figures"]["estimate_error"] for r in results if r["corner"] == name
                           and r["kind"] in EVENT_KINDS and r["figures"]["estimate_error"] is not None])
        estimates.append([name, len(errors), f"{errors.mean():+.3f}", f"{errors.std():.3f}",
                          f"{errors.min():+.3f}", f"{errors.max():+.3f}"])
    sections.append("Freeze rule\n-----------\n\nStart-up from reset at loads that put the demand (load and "
                    "divider) at 0.05 to 0.95 LSB above need - 1, in tenths of an LSB, with the corner's own "
                    "preamp lag. The column lists the frozen code less the need, in that order.\n\n" +
                    table(["Corner", "Supply (V)", "Need", "Load (mA)", "Code - need by tenth", "Failing"], rows) +
                    "\n\nThe estimate error is the window mean at the freeze less the code that would meet the "
                    "demand exactly at 0.6 V with the frozen coarse units, over every event of the corner "
                    "except the mid-offset runs. The freeze lands one LSB above need only where the demand "
                    "lies further than this error from a whole LSB.\n\n" +
                    table(["Corner", "Events", "Mean (LSB)", "Sigma (LSB)", "Lowest (LSB)", "Highest (LSB)"],
                          estimates))

    # limit cycle
    rows = []
    for name in CORNERS:
        for vdd in sorted({r["vdd"] for r in select(results, "cycle", name)}):
            for load in CYCLE_LOADS:
                pair = {r["narrowed"]: r for r in select(results, "cycle", name, vdd=vdd, load_ma=load * 1e3)}
                nominal, narrowed = pair[False]["figures"], pair[True]["figures"]
                rows.append([name, f"{vdd:.1f}", f"{load * 1e3:.1f}", number(nominal["cycle_mv"]),
                             nominal["fine_exits"], number(narrowed["cycle_mv"]), narrowed["fine_exits"],
                             number(narrowed["freeze_us"], 2),
                             "; ".join(pair[False]["failures"] + pair[True]["failures"]) or "pass"])
    sections.append(f"Limit cycle\n-----------\n\nThe amplitude is the peak deviation from 0.6 V over the 32 "
                    f"clocks before the freeze. It must stay within {ZONE_MV} mV less three sigma of the dead-zone "
                    f"comparators' offsets ({sigma_mv:.0f} mV sigma at the output). The narrowed runs move both "
                    f"dead-zone thresholds inward by three sigma. Exits count the clocks outside the zone after "
                    f"the step first reached 1 LSB. Every run uses the corner's own preamp lag.\n\n" +
                    table(["Corner", "Supply (V)", "Load (mA)", "Nominal (mV)", "Exits", "Narrowed (mV)", "Exits",
                           "Freeze (us)", "Result"], rows))

    # stuck
    rows = []
    for r in select(results, "stuck"):
        f = r["figures"]
        rows.append([r["corner"], f"{r['load_ma']:.1f}", f["start_code"] - f["need_fine_only"], f["step"],
                     f"{f['rest_v']:.4f}", number(f["settle_us"], 2), f"{f['code']} / {f['need']}",
                     "; ".join(r["failures"]) or "pass"])
    sections.append("Output at rest inside the zone\n------------------------------\n\nThe run starts with the "
                    "output at rest inside the zone below or above 0.6 V, s above 1, and no mid crossing to come. "
                    "Settling is from the start of the run.\n\n" +
                    table(["Corner", "Load (mA)", "Start - need", "s", "Rest (V)", "Settling (us)",
                           "Code / need", "Result"], rows))

    # mid offset
    rows = []
    for r in select(results, "mid_offset"):
        f = r["figures"]
        rows.append([r["corner"], f"{r['offset_mv']:+.0f}", r["event"], f"{f['code']} / {f['need']}",
                     number(f["error_mv"], 2), number(f["sink_lsb"], 2), "; ".join(r["failures"]) or "pass"])
    sections.append("Mid comparator offset\n---------------------\n\n" + table(
        ["Corner", "Offset (mV)", "Event", "Code / need", "Error (mV)", "Sink (LSB)", "Result"], rows))

    # after freeze
    rows = []
    for name in CORNERS:
        for r in select(results, "after_freeze", name):
            if r["outside"] or r["phase_ns"] != 0:
                continue
            f = r["figures"]
            size = r["size"] if isinstance(r["size"], str) else f"{r['size']} LSB"
            rows.append([name, f"{r['vdd']:.1f}", size + (" ramp" if r["ramp_us"] else ""), r["event"],
                         f"{r['load_ma']:.2f}", number(f["peak_mv"], 0), f["woke"], f["moves"],
                         number(f["error_mv"], 2), number(f["sink_lsb"], 2), "; ".join(r["failures"]) or "pass"])
    outside = sorted({(r["corner"], r["size"]) for r in select(results, "after_freeze") if r["outside"]})
    skipped = ", ".join(f"{size} LSB at {name}" for name, size in outside) or "none"
    sections.append("After freeze\n------------\n\nFrom a freeze at 1 mA (0.2 mA where the step would leave the "
                    "load range), the load changes by the given number of the corner's LSB with 5 ns edges, or "
                    "over a 1 us ramp, is held 3 us and changes back. Each event must end frozen with the sink "
                    "between 0.5 and 2.5 LSB and the error within 4 mV, its peak must not exceed the specified "
                    "step's or a larger step's at the same corner, supply and phase, and at tt a step of up to "
                    "4 LSB must stay within 100 mV. The table shows phase 0; the failures below cover the "
                    "phases 0, 5, 10 and 15 ns. Steps that would leave the load range of 0.2 to 2 mA are not "
                    f"run: {skipped}. Supply ramps while frozen are not modelled, because the plant's array "
                    "table is taken at fixed supplies.\n\n" +
                    table(["Corner", "VDD", "Change", "Event", "From (mA)", "Peak (mV)", "Wakes", "Moves",
                           "Error (mV)", "Sink (LSB)", "Result"], rows))

    sections += slow_sections(results) + warm_sections(results) + slew_sections(slew, results)

    # failures
    failing = [r for r in results if r["failures"]]
    if failing:
        rows = [[r["kind"], r["corner"], where(r), "; ".join(r["failures"])] for r in failing]
        sections.append(f"Failures\n--------\n\n{len(failing)} of {len(results)} runs fail. The case gives the "
                        "supply and the preamp time constant first.\n\n" +
                        table(["Group", "Corner", "Case", "Failure"], rows))
    else:
        sections.append(f"Failures\n--------\n\nNone of the {len(results)} runs fails.")
    return "\n\n\n".join(sections) + "\n"


def run_all(listed, processes, params_path):
    wall = time.time()
    with multiprocessing.Pool(processes, initializer=_init, initargs=(params_path,)) as pool:
        results = [result for batch in pool.imap(run_job, listed) for result in batch]
    wall = time.time() - wall
    usage = [resource.getrusage(who) for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)]
    cpu = sum(u.ru_utime + u.ru_stime for u in usage)
    return results, cpu, wall


def read_record(path):
    path = Path(path)
    return json.loads(path.read_text()) if path.exists() else None


def write_record(path, record):
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text(json.dumps(record, indent=1, default=float) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--params", default=str(parameters.DEFAULT_OUTPUT))
    parser.add_argument("--doc", default=str(ROOT / "doc" / "model_sweep.rst"))
    parser.add_argument("--record", default=str(ROOT / "build" / "model" / "sweep.json"))
    parser.add_argument("--slew-record", default=str(ROOT / "build" / "model" / "sweep_slew.json"))
    parser.add_argument("--processes", type=int, default=2)
    part = parser.add_mutually_exclusive_group()
    part.add_argument("--slew", action="store_true", help="run the SLEW sweep in place of the default one")
    part.add_argument("--report", action="store_true", help="write the page from both records, running nothing")
    args = parser.parse_args(argv)

    try:
        _init(args.params)
    except parameters.ParamsError as error:
        print(f"sweep: {error}", file=sys.stderr)
        return 2

    # the usage counters include the pool's children, so only one pool may run in this process
    made = []
    if args.slew:
        default = read_record(args.record)
        if default is None:
            print(f"sweep: {args.record} is missing, run make sweep first", file=sys.stderr)
            return 2
        results, cpu, wall = run_all(slew_jobs(), args.processes, args.params)
        compare_after_freeze(results)
        slew = {"cpu": cpu, "wall": wall, "results": results}
        write_record(args.slew_record, slew)
        made = results
    elif args.report:
        default = read_record(args.record)
        slew = read_record(args.slew_record)
        if default is None:
            print(f"sweep: {args.record} is missing, run make sweep first", file=sys.stderr)
            return 2
    else:
        results, cpu, wall = run_all(jobs(), args.processes, args.params)
        compare_after_freeze(results)
        compare_slow(results)
        default = {"cpu": cpu, "wall": wall, "results": results}
        write_record(args.record, default)
        slew = read_record(args.slew_record)
        made = results

    if slew is not None:
        slew["compared"] = compare_default(slew["results"], default["results"])
    Path(args.doc).write_text(report(default["results"], default["cpu"], default["wall"], Context.params, slew))
    if slew is None:
        print(f"sweep: {args.slew_record} is missing, so the page has no SLEW figures (make sweep-slew)")
    failing = [r for r in made if r["failures"]]
    for r in failing:
        print(f"  {r['kind']} {r['corner']} {where(r)}: {'; '.join(r['failures'])}")
    if made:
        print(f"sweep: {len(made)} runs, {len(failing)} failing, {cpu:.0f} s CPU, {wall:.0f} s wall")
    return 1 if failing or slew is None else 0


if __name__ == "__main__":
    sys.exit(main())
