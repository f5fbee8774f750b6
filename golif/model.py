# ------------------------------------------------------------------------------
# model.py: state-space model of the IFLF wavelet filter
# ------------------------------------------------------------------------------
import math
from dataclasses import dataclass, replace

import numpy as np
from scipy import optimize

from golif import wavelet

ORDER = 7
TAPS = {"gauss": (1, 1.0), "marr": (2, -1.0)}
IMPULSE_WINDOW_S = 1.0
IMPULSE_POINTS = 4000
TYPICAL_FC_HZ = 19.8
STEPS_PER_PERIOD = 256
THD_PERIODS = 4
THD_HARMONICS = 9
SETTLE_TIME_CONSTANTS = 12.0

# An OTA with no excess pole is given one this fast, far above every other
# pole of the filter, so that the states stay the same in every model.
FAST_POLE = 1e9


@dataclass(frozen=True)
class Cell:
    """Integrator j: an OTA of transconductance gm (S) into C_j (F) through its lead resistor (Ohm)."""
    gm: float
    capacitance: float
    lead: float = 0.0
    output: float = 0.0
    link: float = 0.0
    pole: float = math.inf
    v_lin: float = math.inf
    offset: float = 0.0
    offset_current: float = 0.0
    white: float = 0.0
    flicker_corner: float = 0.0


@dataclass(frozen=True)
class Drive:
    """The numerator transconductor g_a, whose current goes to the tap node of the mode."""
    gm: float
    output: float = 0.0
    pole: float = math.inf
    v_lin: float = math.inf
    offset: float = 0.0
    offset_current: float = 0.0
    white: float = 0.0
    flicker_corner: float = 0.0


def limited(v, v_lin):
    """V_lin tanh(v / V_lin), the OTA's large-signal law, with gm taken out."""
    return v if math.isinf(v_lin) else v_lin * np.tanh(v / v_lin)


def slope(v, v_lin):
    """d/dv of V_lin tanh(v / V_lin): the share of gm left at input v."""
    return 1.0 if math.isinf(v_lin) else 1.0 / math.cosh(v / v_lin) ** 2


def density(white, flicker_corner, frequency):
    """Input-referred noise density S(f) = S_w (1 + f_k / f), in V^2/Hz."""
    return white * (1.0 + flicker_corner / np.asarray(frequency, dtype=float))


class Filter:
    """x' = A x + B u, y = C x, with x = (v_1..v_7, i_1..i_7, i_a).

    v_j is the voltage on C_j and i_j the current of OTA j after its excess
    pole w_j. Node X_j sits above C_j by the drop on R_j, X_j = v_j + R_j i_Xj,
    where the current into the branch is i_Xj = i_j + t_j i_a - (G X)_j and
    t_j = 1 at the tap of the mode, 0 elsewhere. G holds each OTA's output
    conductance g_o,j on its own node and its input link g_l,j, the gate
    leakage that joins its two inputs X_(j-1) and X_7. Then
        C_j v_j' = i_Xj
        i_j'     = w_j (g_j V_lin,j tanh((X_(j-1) - X_7 + V_os,j) / V_lin,j) + I_os,j - i_j),  X_0 = 0
        i_a'     = w_a (g_a V_lin,a tanh((s u + V_os,a) / V_lin,a) + I_os,a - i_a)
        y        = X_7
    with s = -1 in Marr mode, whose switches swap g_a's inputs, and s = 1 in
    Gaussian mode.
    Voltages are taken from VCM. The buffer is taken as ideal. The linear
    analyses use each gm as given: at_rest() gives the filter whose gm are
    those at its DC operating point."""

    def __init__(self, cells, drive):
        if len(cells) != ORDER:
            raise ValueError(f"the filter needs {ORDER} cells, not {len(cells)}")
        self.cells = tuple(cells)
        self.drive = drive
        self.size = 2 * ORDER + 1

    # --------------------------------------------------------------------------
    # parameters as arrays
    # --------------------------------------------------------------------------
    def column(self, name):
        return np.array([getattr(cell, name) for cell in self.cells], dtype=float)

    def poles(self):
        return np.minimum(self.column("pole"), FAST_POLE), min(self.drive.pole, FAST_POLE)

    def tap(self, mode):
        """t, the node that g_a's current joins, and s, the sign of g_a's input."""
        if mode not in TAPS:
            raise ValueError(f"unknown mode {mode!r}")
        index, sign = TAPS[mode]
        vector = np.zeros(ORDER)
        vector[index] = 1.0
        return vector, sign

    def with_gains(self, gains):
        """The same filter with each g_j scaled, as mismatch would."""
        return Filter([replace(cell, gm=cell.gm * gain) for cell, gain in zip(self.cells, gains)], self.drive)

    # --------------------------------------------------------------------------
    # node and current maps
    # --------------------------------------------------------------------------
    def conductances(self, mode):
        """G, the conductance matrix of the nodes X_1..X_7 to VCM and to one another."""
        tap, _ = self.tap(mode)
        matrix = np.diag(self.column("output") + tap * self.drive.output)
        last = ORDER - 1
        for index, link in enumerate(self.column("link")):
            matrix[last, last] += link
            if index > 0:
                matrix[index - 1, index - 1] += link
                matrix[index - 1, last] -= link
                matrix[last, index - 1] -= link
        return matrix

    def maps(self, mode):
        """X = M_X x and i_X = M_I x, the node voltages and branch currents from the states."""
        tap, _ = self.tap(mode)
        lead = np.diag(self.column("lead"))
        conductance = self.conductances(mode)
        currents = np.hstack([np.zeros((ORDER, ORDER)), np.eye(ORDER), tap[:, None]])
        states = np.hstack([np.eye(ORDER), np.zeros((ORDER, ORDER + 1))])
        nodes = np.linalg.solve(np.eye(ORDER) + lead @ conductance, states + lead @ currents)
        return nodes, currents - conductance @ nodes

    @staticmethod
    def differences():
        """d = S X, each integrator's input X_(j-1) - X_7."""
        matrix = np.zeros((ORDER, ORDER))
        for index in range(1, ORDER):
            matrix[index, index - 1] = 1.0
        matrix[:, ORDER - 1] -= 1.0
        return matrix

    # --------------------------------------------------------------------------
    # linear model
    # --------------------------------------------------------------------------
    def state_space(self, mode):
        nodes, currents = self.maps(mode)
        pole, drive_pole = self.poles()
        gain = self.column("gm")
        a = np.zeros((self.size, self.size))
        a[:ORDER] = np.diag(1.0 / self.column("capacitance")) @ currents
        a[ORDER:2 * ORDER] = np.diag(pole * gain) @ self.differences() @ nodes
        a[ORDER:2 * ORDER, ORDER:2 * ORDER] -= np.diag(pole)
        a[-1, -1] = -drive_pole
        b = np.zeros(self.size)
        b[-1] = drive_pole * self.drive.gm * self.tap(mode)[1]
        return a, b, nodes[ORDER - 1]

    def noise_inputs(self, mode):
        """B columns of each OTA's input-referred noise: the seven integrators, then g_a."""
        _, b, _ = self.state_space(mode)
        pole, _ = self.poles()
        columns = np.zeros((self.size, ORDER + 1))
        for index in range(ORDER):
            columns[ORDER + index, index] = pole[index] * self.cells[index].gm
        columns[:, ORDER] = b
        return columns

    def transfer(self, mode, frequency, inputs=None):
        """C (j w I - A)^-1 B at each frequency (Hz), one column per input."""
        a, b, c = self.state_space(mode)
        inputs = b[:, None] if inputs is None else inputs
        frequency = np.atleast_1d(np.asarray(frequency, dtype=float))
        identity = np.eye(self.size)
        return np.array([c @ np.linalg.solve(2j * math.pi * f * identity - a, inputs) for f in frequency])

    def response(self, mode, frequency):
        return self.transfer(mode, frequency)[:, 0]

    def stable(self, mode="marr"):
        return bool(np.all(np.linalg.eigvals(self.state_space(mode)[0]).real < 0))

    def natural_frequency(self):
        """(prod g_j / C_j)^(1/7) / 2 pi, the scale of the search for the peak."""
        rates = self.column("gm") / self.column("capacitance")
        return float(np.exp(np.mean(np.log(rates)))) / (2.0 * math.pi)

    def peak(self, mode="marr"):
        """Frequency (Hz) and gain of the largest |H(j 2 pi f)|."""
        if not self.stable(mode):
            raise ValueError("the modelled filter is unstable")
        grid = self.natural_frequency() * np.geomspace(0.02, 50.0, 600)
        magnitude = np.abs(self.response(mode, grid))
        index = int(np.argmax(magnitude))
        if index in (0, len(grid) - 1):
            raise ValueError("the peak lies at the edge of the search range")
        found = optimize.minimize_scalar(lambda x: -abs(self.response(mode, math.exp(x))[0]),
                                         bounds=(math.log(grid[index - 1]), math.log(grid[index + 1])),
                                         method="bounded", options={"xatol": 1e-9})
        return math.exp(found.x), -found.fun

    def centre_frequency(self):
        """The Marr centre frequency f_c (Hz), the peak of |H| in Marr mode."""
        return self.peak("marr")[0]

    def impulse(self, mode, time):
        a, b, c = self.state_space(mode)
        values, vectors = np.linalg.eig(a)
        residues = (c @ vectors) * np.linalg.solve(vectors, b)
        return np.real(np.exp(np.outer(time, values)) @ residues)

    def l2_error(self, mode, fc_hz=None):
        """Normalised L2 error (%) of the impulse response against the wavelet scaled to the Marr f_c."""
        fc_hz = fc_hz or self.centre_frequency()
        time = np.linspace(0.0, IMPULSE_WINDOW_S * TYPICAL_FC_HZ / fc_hz, IMPULSE_POINTS)
        return wavelet.l2_error(time, self.impulse(mode, time), mode, fc_hz)[0]

    # --------------------------------------------------------------------------
    # noise
    # --------------------------------------------------------------------------
    def output_noise(self, mode, frequency):
        """Output noise density (V^2/Hz) from every OTA's input-referred white and flicker noise."""
        gains = np.abs(self.transfer(mode, frequency, self.noise_inputs(mode))) ** 2
        sources = list(self.cells) + [self.drive]
        spectra = np.column_stack([density(source.white, source.flicker_corner, frequency) for source in sources])
        return np.sum(gains * spectra, axis=1)

    def input_noise(self, mode, band):
        """Output noise integrated over the band, referred to the input by the mode's peak gain (V rms)."""
        frequency = np.geomspace(band[0], band[1], 800)
        total = np.trapezoid(self.output_noise(mode, frequency), frequency)
        return math.sqrt(total) / self.peak(mode)[1]

    # --------------------------------------------------------------------------
    # large signals
    # --------------------------------------------------------------------------
    def derivative(self, mode):
        """x' = f(x, u) with every OTA on its tanh law."""
        nodes, currents = self.maps(mode)
        differences = self.differences() @ nodes
        pole, drive_pole = self.poles()
        gain, v_lin, offset = self.column("gm"), self.column("v_lin"), self.column("offset")
        offset_current = self.column("offset_current")
        capacitance = self.column("capacitance")
        drive = self.drive
        _, sign = self.tap(mode)

        def rate(state, u):
            change = np.empty_like(state)
            change[:ORDER] = (currents @ state) / capacitance
            inputs = differences @ state + offset
            law = np.array([limited(value, limit) for value, limit in zip(inputs, v_lin)])
            change[ORDER:2 * ORDER] = pole * (gain * law + offset_current - state[ORDER:2 * ORDER])
            change[-1] = drive_pole * (drive.gm * limited(sign * u + drive.offset, drive.v_lin) + drive.offset_current
                                       - state[-1])
            return change

        return rate, nodes[ORDER - 1]

    def operating_point(self, mode):
        """The states at rest with no signal, held off zero by the offsets.

        At rest no current flows into C_j, so X_j = v_j and each node's
        currents balance: i_j + t_j i_a - (G X)_j = 0. The balance is solved
        for the node voltages, in volts per gm."""
        tap, _ = self.tap(mode)
        gain, v_lin = self.column("gm"), self.column("v_lin")
        offset, offset_current = self.column("offset"), self.column("offset_current")
        conductance = self.conductances(mode)
        drive = self.drive.gm * limited(self.drive.offset, self.drive.v_lin) + self.drive.offset_current
        differences = self.differences()

        def currents(nodes):
            inputs = differences @ nodes + offset
            return gain * np.array([limited(value, limit) for value, limit in zip(inputs, v_lin)]) + offset_current

        found = optimize.root(lambda nodes: (currents(nodes) + tap * drive - conductance @ nodes) / gain,
                              np.zeros(ORDER), method="hybr", options={"xtol": 1e-12})
        if not found.success:
            raise ValueError(f"the model finds no operating point: {found.message}")
        return np.concatenate([found.x, currents(found.x), [drive]])

    def at_rest(self, mode="marr"):
        """The filter whose gm are those at its operating point, each OTA's input held off zero by the offsets."""
        state = self.operating_point(mode)
        nodes, _ = self.maps(mode)
        inputs = self.differences() @ nodes @ state + self.column("offset")
        cells = [replace(cell, gm=cell.gm * slope(value, cell.v_lin)) for cell, value in zip(self.cells, inputs)]
        return Filter(cells, replace(self.drive, gm=self.drive.gm * slope(self.drive.offset, self.drive.v_lin)))

    def rest_inputs(self, mode="marr"):
        """Each integrator's DC input X_(j-1) - X_7 at the operating point (V)."""
        nodes, _ = self.maps(mode)
        return self.differences() @ nodes @ self.operating_point(mode)

    def settling_time(self, mode):
        slowest = np.min(-np.linalg.eigvals(self.state_space(mode)[0]).real)
        return SETTLE_TIME_CONSTANTS / slowest

    def substeps(self, mode, frequency):
        """Runge-Kutta steps to each output sample, enough to hold h |lambda| under 2 for the fastest pole."""
        fastest = np.max(np.abs(np.linalg.eigvals(self.state_space(mode)[0])))
        count = math.ceil(fastest / (2.0 * frequency * STEPS_PER_PERIOD))
        if count > 64:
            raise ValueError("the model is too stiff for the large-signal run: give every OTA its measured pole")
        return max(count, 1)

    def sine_output(self, mode, amplitude, frequency):
        """Output over the last THD_PERIODS periods of a settled sine, by fourth-order Runge-Kutta."""
        rate, output = self.derivative(mode)
        substeps = self.substeps(mode, frequency)
        step = 1.0 / (frequency * STEPS_PER_PERIOD * substeps)
        periods = math.ceil(self.settling_time(mode) * frequency) + THD_PERIODS
        omega = 2.0 * math.pi * frequency
        state = self.operating_point(mode)
        kept = []
        for sample in range(periods * STEPS_PER_PERIOD):
            for index in range(sample * substeps, (sample + 1) * substeps):
                time = index * step
                u, middle, after = (amplitude * math.sin(omega * (time + shift)) for shift in (0.0, step / 2.0, step))
                k1 = rate(state, u)
                k2 = rate(state + step / 2.0 * k1, middle)
                k3 = rate(state + step / 2.0 * k2, middle)
                k4 = rate(state + step * k3, after)
                state = state + step / 6.0 * (k1 + 2.0 * k2 + 2.0 * k3 + k4)
            if sample >= (periods - THD_PERIODS) * STEPS_PER_PERIOD - 1:
                kept.append(output @ state)
        return np.array(kept[:THD_PERIODS * STEPS_PER_PERIOD])

    def thd(self, mode, amplitude, frequency=None):
        """Total harmonic distortion (%) of the output for an input sine at the mode's peak."""
        frequency = frequency or self.at_rest(mode).peak(mode)[0]
        return harmonic_distortion(self.sine_output(mode, amplitude, frequency), THD_PERIODS)

    def largest_input(self, mode, limit_pct=1.0, low=1e-4, high=0.3):
        """Input amplitude (V peak) at the mode's peak frequency where the THD reaches limit_pct."""
        frequency = self.at_rest(mode).peak(mode)[0]
        if self.thd(mode, high, frequency) < limit_pct:
            raise ValueError(f"the THD stays under {limit_pct} % up to {high} V")
        if self.thd(mode, low, frequency) > limit_pct:
            raise ValueError(f"the THD is over {limit_pct} % at {low} V")
        found = optimize.brentq(lambda x: self.thd(mode, math.exp(x), frequency) - limit_pct,
                                math.log(low), math.log(high), xtol=1e-4)
        return math.exp(found)


def harmonic_distortion(samples, periods, harmonics=THD_HARMONICS):
    """THD (%) of a record holding a whole number of periods of its fundamental."""
    spectrum = np.abs(np.fft.rfft(np.asarray(samples, dtype=float)))
    bins = [periods * order for order in range(1, harmonics + 1) if periods * order < len(spectrum)]
    if len(bins) < 3:
        raise ValueError("the record is too short for its harmonics")
    fundamental = spectrum[bins[0]]
    if fundamental == 0:
        raise ValueError("the record holds no fundamental")
    return 100.0 * math.sqrt(sum(spectrum[index] ** 2 for index in bins[1:])) / fundamental


def ideal(taus, gain_ratio=1.0):
    """The filter of ideal integrators with tau_j = C_j / g_j and g = 1 S, g_a = gain_ratio."""
    return Filter([Cell(gm=1.0, capacitance=float(tau)) for tau in taus], Drive(gm=gain_ratio))


def dynamic_range_db(amplitude, noise_rms):
    """Largest sine (V peak) over the input-referred noise (V rms), in dB."""
    return 20.0 * math.log10(amplitude / math.sqrt(2.0) / noise_rms)
