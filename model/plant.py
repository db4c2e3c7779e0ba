"""Output node, switch array, divider, comparators and sinking loop."""

import math

BOLTZMANN_OVER_Q = 8.617333e-5
VOUT_TARGET = 0.6

# the load falls linearly to zero below this, as a transistor current sink does
LOAD_COMPLIANCE = 0.1

# window edges of the sink's current while frozen
STARVED_LSB = 0.5
OVERLOADED_LSB = 2.5


class ArrayCurrent:
    """I(coarse, fine, VOUT) = coarse*i_coarse(VOUT) + fine*i_lsb(VOUT) + leakage."""

    def __init__(self, table):
        self.vout = list(table["vout"])
        self.lsb = list(table["lsb_a"])
        self.coarse = list(table["coarse_a"])
        self.leak = list(table["leak_a"])
        self.v0 = self.vout[0]
        self.step = self.vout[1] - self.vout[0]
        spacing = [b - a for a, b in zip(self.vout, self.vout[1:])]
        if any(abs(d - self.step) > 1e-9 for d in spacing):
            raise ValueError("array table needs a uniform VOUT grid")
        self.last = len(self.vout) - 2
        self.lsb_gds = table["lsb_gds_s"]
        self.coarse_gds = table["coarse_gds_s"]

    def curve(self, coarse, fine):
        return [coarse * c + fine * f + leak for c, f, leak in zip(self.coarse, self.lsb, self.leak)]

    def interpolate(self, curve, v):
        # linear past either end of the table
        x = (v - self.v0) / self.step
        k = int(x) if x > 0 else 0
        if k > self.last:
            k = self.last
        return curve[k] + (curve[k + 1] - curve[k]) * (x - k)

    def __call__(self, coarse, fine, v):
        return self.interpolate(self.curve(coarse, fine), v)

    def lsb_at(self, v=VOUT_TARGET):
        return self.interpolate(self.lsb, v)

    def coarse_at(self, v=VOUT_TARGET):
        return self.interpolate(self.coarse, v)

    def conductance(self, coarse, fine):
        return coarse * self.coarse_gds + fine * self.lsb_gds

    def need_fraction(self, demand, coarse):
        """Code at which the array meets demand at 0.6 V exactly, with coarse units fixed."""
        leak = self.interpolate(self.leak, VOUT_TARGET)
        return 16 * coarse + (demand - coarse * self.coarse_at() - leak) / self.lsb_at()

    def need(self, demand, coarse=None):
        """Lowest total code that holds demand at 0.6 V, with coarse units fixed if given."""
        lsb = self.lsb_at()
        leak = self.interpolate(self.leak, VOUT_TARGET)
        if coarse is None:
            for code in range(0, 149):
                units, fine = split(code)
                if units * self.coarse_at() + fine * lsb + leak >= demand:
                    return code
            return None
        fine = math.ceil((demand - coarse * self.coarse_at() - leak) / lsb - 1e-9)
        return 16 * coarse + fine


def split(code):
    """Canonical split of a total code: fine units first, coarse units as needed."""
    coarse = max(0, -(-(code - 20) // 16))
    return coarse, code - 16 * coarse


class SinkLoop:
    """OTA integrating the mid-tap error on Cc, NMOS sink, output pole left to the plant.

    I_sink = I_park * exp(gm_over_i * x), where x is the sink gate's move since release.
    The gate follows VOUT through Cc against its own capacitance, by the factor
    gate_coupling = Cc / (Cc + C_gate), so above the dominant pole the sink acts as
    gate_coupling * gm_sink, and the second pole (gm_sink + G)/Cout comes from the plant.
    """

    def __init__(self, sink, lsb, cout, g_light, temp_c):
        self.park = sink["park_lsb"] * lsb
        self.gm_over_i = sink["gm_over_i_per_v"]
        self.gm = self.gm_over_i * self.park
        self.coupling = sink["gate_coupling"]
        self.limit = sink["limit_a"]
        self.offset = sink["offset_v"]
        omega = 2 * math.pi * sink["crossover_hz_0p2ma"]
        self.rate = omega * abs(complex(g_light + self.gm, omega * cout)) / self.gm
        self.leak = 2 * self.rate / sink["ota_gain"]
        thermal = BOLTZMANN_OVER_Q * (temp_c + 273.15)
        self.linear_range = 4 * sink["ota_slope_factor"] * thermal
        # below x_low the sink carries under a thousandth of its park current
        self.x_low = -math.log(1e3) / self.gm_over_i
        self.x_high = math.log(self.limit / self.park) / self.gm_over_i
        self.released = False
        self.held = False
        self.x = 0.0

    def release(self):
        self.released = True
        self.held = False
        self.x = 0.0

    def park_gate(self):
        self.released = False
        self.held = False
        self.x = 0.0

    def hold(self):
        """Gate held where it is, so the sink keeps its current and the OTA no longer moves it."""
        self.held = True

    def current(self):
        if not self.released:
            return 0.0
        return self.park * math.exp(self.gm_over_i * self.x)

    def flags(self, lsb):
        """Starved and overloaded flags of the window copy, which shares the sink's gate and switch."""
        current = self.current()
        return current < STARVED_LSB * lsb, current > OVERLOADED_LSB * lsb

    def step(self, v, dv, dt):
        if not self.released or self.held:
            return
        error = v - VOUT_TARGET - 2 * self.offset
        drive = self.rate * self.linear_range * math.tanh(error / self.linear_range)
        x = self.x + self.coupling * dv + (drive - self.leak * self.x) * dt
        self.x = min(max(x, self.x_low), self.x_high)

    def crossover(self, g, cout):
        """Loop gain magnitude crossing and phase margin for an output conductance g."""
        low, high = 1e3, 1e9
        for _ in range(100):
            f = math.sqrt(low * high)
            omega = 2 * math.pi * f
            gain = self.rate * self.gm / (omega * abs(complex(g + self.gm, omega * cout)))
            low, high = (f, high) if gain > 1 else (low, f)
        omega = 2 * math.pi * f
        margin = 90 - math.degrees(math.atan2(omega * cout, g + self.gm))
        return f, margin


class DividerTap:
    """First-order lead-lag of a divider tap against VOUT.

    tap(s) = ratio * (1 + s*tz) / (1 + s*tp). A ramp of VOUT reaches the tap late by tp - tz, so the
    lower tap, whose feed-forward capacitor makes tz > tp, leads. With u' = (VOUT - u)/tp the tap is
    ratio * (VOUT*tz/tp + u*(1 - tz/tp)).
    """

    def __init__(self, ratio, lag, fast_ratio):
        self.ratio = ratio
        self.fast = fast_ratio
        # a fast ratio of one leaves a pure delay, which a first-order section cannot hold
        if abs(1 - fast_ratio) < 1e-3:
            self.tp = 0.0
            self.tz = 0.0
        else:
            self.tp = lag / (1 - fast_ratio)
            self.tz = fast_ratio * self.tp
        if self.tp < 0:
            raise ValueError(f"tap lag {lag:.3g} s and fast ratio {fast_ratio:.3g} give a negative pole")
        self.u = 0.0

    def settle(self, v):
        self.u = v

    def step(self, v, dt):
        if self.tp == 0.0:
            return self.ratio * v
        self.u += (v - self.u) * (dt / self.tp)
        return self.ratio * (v * self.fast + self.u * (1 - self.fast))


class Preamp:
    """Input-referred preamp output y with y' = (vs*tanh(x/vs) - y)/tau.

    vs is the input at which the output would reach its swing at the small-signal gain (swing/gain),
    so a large input drives y only to about vs and the preamp recovers from it within a few tau.
    """

    def __init__(self, tau, linear_range):
        self.tau = tau
        self.vs = linear_range
        self.y = 0.0

    def target(self, x):
        return self.vs * math.tanh(x / self.vs)

    def settle(self, x):
        self.y = self.target(x)

    def step(self, x, dt):
        self.y += (self.target(x) - self.y) * (dt / self.tau)
        return self.y


def decision_delay(v, t0, tau, v0):
    """StrongARM regeneration: t0 + tau*ln(v0/|v|) below v0, t0 above it."""
    size = abs(v)
    if size >= v0:
        return t0
    if size == 0.0:
        return math.inf
    return t0 + tau * math.log(v0 / size)


class Comparator:
    """Divider tap, preamp and StrongARM: the tap is compared with VREF after the preamp's lag.

    The offset is referred to VOUT; the noise is referred to the comparator input, as .noise gives it.
    below() returns the decision and the time that the latch takes to resolve it.
    """

    def __init__(self, tap, preamp, vref, delay, offset=0.0, noise=0.0, rng=None):
        self.tap = tap
        self.preamp = preamp
        self.vref = vref + tap.ratio * offset
        self.delay = delay
        self.noise = noise
        self.rng = rng
        self.threshold = self.vref / tap.ratio

    def settle(self, v):
        self.tap.settle(v)
        self.preamp.settle(self.tap.ratio * v - self.vref)

    def step(self, v, dt):
        self.preamp.step(self.tap.step(v, dt) - self.vref, dt)

    def below(self):
        y = self.preamp.y
        if self.noise:
            y += self.noise * self.rng.standard_normal()
        return y < 0, decision_delay(y, *self.delay)


class Plant:
    """dVOUT/dt = (I_array - I_load - I_sink - I_divider)/Cout."""

    def __init__(self, array, cout, divider_ohm, sink, v=0.0):
        self.array = array
        self.cout = cout
        self.divider = 1.0 / divider_ohm
        self.sink = sink
        self.v = v
        self.set_code(0, 0)

    def set_code(self, coarse, fine):
        self.code = (coarse, fine)
        self.curve = self.array.curve(coarse, fine)

    def derivative(self, i_load):
        if self.v < LOAD_COMPLIANCE:
            i_load *= max(self.v, 0.0) / LOAD_COMPLIANCE
        i_array = self.array.interpolate(self.curve, self.v)
        return (i_array - i_load - self.sink.current() - self.v * self.divider) / self.cout

    def step(self, dt, i_load):
        dv = self.derivative(i_load) * dt
        self.v += dv
        self.sink.step(self.v, dv, dt)
        return self.v
