"""Clocked simulation of the plant and ldo_ctrl, and the figures taken from it."""

import copy

import numpy as np

from model.controller import Controller
from model.plant import VOUT_TARGET, ArrayCurrent, Comparator, DividerTap, Plant, Preamp, SinkLoop, split

DT = 0.1e-9
EDGE = 5e-9
BAND = 5e-3

# reset is released 1.1 us after the start of the 1 us supply ramp, as in the startup bench
RESET_RELEASE = 1.1e-6


class Corner:
    """One corner of params.json at one supply, with its array, sink loop, taps and comparators."""

    def __init__(self, params, name, vdd=None):
        entry = params["corners"][name]
        self.name = name
        self.params = params
        self.vdd = entry["vdd"] if vdd is None else vdd
        self.temp = entry["temp"]
        self.cout = entry["cout_f"]
        self.preamp_tau = entry["preamp_tau_s"]
        self.preamp = entry["preamp"]
        self.decision = entry["decision"]
        self.taps = entry["taps"]
        self.timing = entry["timing"]
        self.period = params["timing"]["clock_period_s"]
        self.divider_ohm = params["divider_ohm"]
        self.array = ArrayCurrent(entry["arrays"][f"{self.vdd:.1f}"])
        self.sink_params = entry["sink"]
        self.lsb = self.array.lsb_at()
        self.vref = params["vref_v"]
        self.thresholds = {key: self.vref / tap["ratio"] for key, tap in self.taps.items()}
        light = self.array.need(0.2e-3 + self.divider_current()) + 1
        self.g_light = self.array.conductance(*split(light)) + 1 / self.divider_ohm

    def divider_current(self, v=VOUT_TARGET):
        return v / self.divider_ohm

    def demand(self, load):
        return load + self.divider_current()

    def sink(self):
        return SinkLoop(self.sink_params, self.lsb, self.cout, self.g_light, self.temp)

    def comparator(self, key, offset=0.0, noise=0.0, rng=None, preamp_tau=None):
        """One comparator; offset is referred to VOUT and adds to the cell's own.

        The cell's offset is measured at inp, which takes VREF in the lower and mid comparators and
        the tap in the upper one, so it moves their thresholds in opposite directions.
        """
        tap = self.taps[key]
        decision = self.decision
        own = self.preamp["offset_v"] / tap["ratio"]
        own = own if key == "above" else -own
        return Comparator(DividerTap(tap["ratio"], tap["lag_s"], tap["fast_ratio"]),
                          Preamp(preamp_tau or self.preamp_tau, self.preamp["linear_range_v"]),
                          self.vref, (decision["t0_s"], decision["tau_s"], decision["v0_v"]),
                          offset + own, noise, rng)


class Simulation:
    def __init__(self, corner, seed=1, offsets=None, noise=None, preamp_tau=None, slew=0, sink_at_wake="park"):
        self.corner = corner
        self.period = round(corner.period / DT)
        self.code_delay = round(corner.timing["code_delay_s"] / DT)
        self.controller_delay = corner.timing["controller_delay_s"]
        self.preamp_tau = corner.preamp_tau if preamp_tau is None else preamp_tau

        offsets = offsets or {}
        if noise is None:
            noise = corner.preamp["noise_v"]
        self.rng = np.random.default_rng(seed)
        self.comparators = {key: corner.comparator(key, offsets.get(key, 0.0), noise, self.rng, self.preamp_tau)
                            for key in ("below", "low", "above")}
        # a latch that has not resolved by the controller's edge still holds its previous decision
        self.latched = {"below": True, "low": True, "above": True}
        self.late = 0

        self.plant = Plant(corner.array, corner.cout, corner.divider_ohm, corner.sink())
        self.controller = Controller(slew=slew)
        self.sink_at_wake = sink_at_wake
        self.low = True
        self.tick = 0
        self.reset_until = 0
        self.pending = None
        self.origin = 0
        self.vout = []
        self.clocks = []

    def settle_inputs(self, v):
        """Taps and preamps at rest at VOUT = v."""
        for comparator in self.comparators.values():
            comparator.settle(v)

    @property
    def time(self):
        return self.tick * DT

    def hold_reset(self, duration):
        # release passes two synchroniser flip-flops, so the third edge after it is the first that acts
        release = self.tick + round(duration / DT)
        self.reset_until = (release // self.period + 3) * self.period
        self.controller.reset()

    def _decide(self, key):
        below, delay = self.comparators[key].below()
        latched = self.latched[key]
        self.latched[key] = below
        if delay > self.controller_delay:
            self.late += 1
            return latched
        return below

    def _sample(self):
        controller = self.controller
        below = self._decide("below")
        above = not self._decide("above")
        if controller.run:
            self.low = self._decide("low")
        starved, over = self.plant.sink.flags(self.corner.lsb)
        if self.tick < self.reset_until:
            return
        if not (controller.run or below or above or starved or over):
            return
        applied = controller.clock(below, self.low, above, starved, over)
        self.pending = (self.tick + self.code_delay, applied, controller.sink_en)
        self.clocks.append((self.tick, below, self.low, above, controller.code, controller.applied_code,
                            controller.step, controller.frozen, controller.count))

    def _apply(self):
        _, applied, sink_en = self.pending
        self.pending = None
        plant = self.plant
        plant.set_code(*applied)
        sink = plant.sink
        if sink_en and (not sink.released or sink.held):
            sink.release()
        elif not sink_en and sink.released and not sink.held:
            # the variant that keeps the sink's current through a wake, a window move still parks it
            if self.sink_at_wake == "hold" and not self.controller.frozen:
                sink.hold()
            else:
                sink.park_gate()

    def resume(self, code):
        """RESUME at once: frozen at the code, the code and the released sink applied within the clock."""
        controller = self.controller
        controller.resume_at(code)
        self.pending = None
        self.plant.set_code(*controller.applied)
        if not self.plant.sink.released:
            self.plant.sink.release()

    def run(self, duration, load):
        """Advance by duration with load(t) in A; VOUT is kept for every step."""
        ticks = round(duration / DT)
        times = (self.tick + np.arange(ticks)) * DT
        currents = load(times).tolist()
        plant = self.plant
        record = self.vout.append
        comparators = tuple(self.comparators.values())
        period = self.period
        for n in range(ticks):
            if self.tick % period == 0:
                self._sample()
            if self.pending is not None and self.tick == self.pending[0]:
                self._apply()
            v = plant.step(DT, currents[n])
            for comparator in comparators:
                comparator.step(v, DT)
            record(v)
            self.tick += 1

    def copy(self):
        return copy.deepcopy(self)

    def forget(self):
        """Drop the record so far, to start an event from a settled state."""
        self.origin = self.tick
        self.vout = []
        self.clocks = []

    def window(self, start_tick, end_tick=None):
        end = None if end_tick is None else end_tick - self.origin
        return np.asarray(self.vout[start_tick - self.origin:end])


class Load:
    """Piecewise-linear load: a start value and steps, each with a linear edge of 5 ns or as given."""

    def __init__(self, start, steps=(), edge=EDGE):
        self.start = start
        self.steps = list(steps)
        self.edge = edge

    def __call__(self, times):
        current = np.full_like(times, self.start)
        level = self.start
        for t0, value in self.steps:
            ramp = np.clip((times - t0) / self.edge, 0.0, 1.0)
            current += (value - level) * ramp
            level = value
        return current


def settle_time(vout, band=BAND, tail=0.5e-6):
    """Time until VOUT stays within band of 0.6 V, or None if it is still outside near the end."""
    outside = np.flatnonzero(np.abs(np.asarray(vout) - VOUT_TARGET) > band)
    if outside.size == 0:
        return 0.0
    last = outside[-1]
    if last >= len(vout) - 1 - round(tail / DT):
        return None
    return (last + 1) * DT


def peak(vout, up):
    """Undershoot below 0.6 V for a step up, overshoot above it for a step down, in V."""
    vout = np.asarray(vout)
    return VOUT_TARGET - float(vout.min()) if up else float(vout.max()) - VOUT_TARGET


def freeze_ticks(sim, after=0):
    """Controller clocks after a tick at which the code froze."""
    ticks = []
    previous = None
    for entry in sim.clocks:
        frozen = entry[7]
        if frozen and previous is False and entry[0] >= after:
            ticks.append(entry[0])
        previous = frozen
    return ticks


def limit_cycle(sim, freeze_tick):
    """Peak deviation of VOUT from 0.6 V over the estimator window before the freeze."""
    start = max(freeze_tick - 32 * sim.period, sim.origin)
    return float(np.max(np.abs(sim.window(start, freeze_tick) - VOUT_TARGET)))


def fine_exits(sim, start_tick, freeze_tick):
    """Clocks outside the zone after the step first reached one LSB."""
    reached = False
    exits = 0
    for tick, below, low, above, code, applied, step, frozen, count in sim.clocks:
        if tick < start_tick or tick >= freeze_tick:
            continue
        if reached and (below or above):
            exits += 1
        if step == 1:
            reached = True
    return exits


def result_after(sim, corner, load, start_tick, end_tick=None):
    """Figures of one event: freezes, code against need, error, sink and limit cycle."""
    controller = sim.controller
    freezes = freeze_ticks(sim, start_tick)
    end_tick = end_tick or sim.tick
    tail = sim.window(end_tick - round(0.2e-6 / DT), end_tick)
    frozen_code = controller.code if controller.frozen else None
    need = None
    estimate_error = None
    if controller.frozen:
        need = corner.array.need(corner.demand(load), coarse=controller.coarse)
        if controller.estimate is not None:
            exact = corner.array.need_fraction(corner.demand(load), controller.coarse)
            estimate_error = controller.estimate - exact
    figures = {
        "freezes": len(freezes),
        "frozen": controller.frozen,
        "code": frozen_code,
        "need": need,
        "need_fine_only": corner.array.need(corner.demand(load)),
        "estimate_error": estimate_error,
        "error_mv": (float(np.mean(tail)) - VOUT_TARGET) * 1e3,
        "sink_lsb": sim.plant.sink.current() / corner.lsb,
        "cycle_mv": limit_cycle(sim, freezes[0]) * 1e3 if freezes else None,
        "fine_exits": fine_exits(sim, start_tick, freezes[0]) if freezes else None,
        "freeze_us": (freezes[0] - start_tick) * DT * 1e6 if freezes else None,
    }
    return figures


def settled(corner, load, seed=1, duration=8e-6, **options):
    """Start-up from reset at a constant load, run until frozen and settled."""
    sim = Simulation(corner, seed=seed, **options)
    sim.hold_reset(RESET_RELEASE)
    sim.run(duration, Load(load))
    return sim

