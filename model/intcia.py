"""Intcia behavioural model."""

import math
from dataclasses import dataclass, field

import numpy

BOLTZMANN = 1.380649e-23
ELECTRODE_R = 51e3
ELECTRODE_C = 47e-9
CHOP_HZ = 4000.0
HARMONICS = 999


@dataclass
class Parameters:
    """Block figures at one corner, in SI units; capacitances are per side."""
    cin: float
    cfb: float
    cvg: float
    cin_bottom: float
    cc: float
    r_pseudo: float
    r_switch_in: float
    r_switch_fb: float
    fold_c: float
    cascode_step: float
    ota_frequency: numpy.ndarray
    ota_gain: numpy.ndarray
    noise_frequency: numpy.ndarray
    ota_noise: numpy.ndarray
    ctest: float = 0.0
    pseudo_frequency: numpy.ndarray = None
    pseudo_noise: numpy.ndarray = None
    gm3: float = None
    c_sense: float = None
    c_hold: float = None
    rrl_fold_c: float = None
    temp_c: float = 27.0
    chop_hz: float = CHOP_HZ
    electrode_r: float = ELECTRODE_R
    electrode_c: float = ELECTRODE_C
    extra: dict = field(default_factory=dict)

    def __post_init__(self):
        for name in ("cin", "cfb", "cvg", "cc", "r_pseudo", "chop_hz", "electrode_r", "electrode_c"):
            value = getattr(self, name)
            if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
                raise ValueError(f"parameter {name} = {value!r} is not a positive number")
        for name in ("gm3", "c_sense", "c_hold", "rrl_fold_c"):
            if getattr(self, name) is None:
                raise ValueError(f"the ripple-reduction loop parameter {name} is missing")
        for name in ("c_sense", "c_hold"):
            value = getattr(self, name)
            if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
                raise ValueError(f"parameter {name} = {value!r} is not a positive number")
        for name in ("cin_bottom", "r_switch_in", "r_switch_fb", "fold_c", "ctest", "gm3", "rrl_fold_c"):
            value = getattr(self, name)
            if not (isinstance(value, (int, float)) and math.isfinite(value) and value >= 0):
                raise ValueError(f"parameter {name} = {value!r} is not a number of at least 0")
        if self.cvg < self.cin + self.cfb:
            raise ValueError("the capacitance at vg is smaller than Cin plus Cfb")
        for name in ("ota_frequency", "noise_frequency"):
            grid = numpy.asarray(getattr(self, name), dtype=float)
            if grid.ndim != 1 or len(grid) < 2 or numpy.any(numpy.diff(grid) <= 0) or grid[0] <= 0:
                raise ValueError(f"{name} is not a rising grid of positive frequencies")
        if len(self.ota_gain) != len(self.ota_frequency) or len(self.ota_noise) != len(self.noise_frequency):
            raise ValueError("a response table does not match its frequency grid")
        if (self.pseudo_frequency is None) != (self.pseudo_noise is None):
            raise ValueError("the pseudo-resistor noise needs both its grid and its densities")
        if self.pseudo_frequency is not None and len(self.pseudo_frequency) != len(self.pseudo_noise):
            raise ValueError("the pseudo-resistor noise table does not match its frequency grid")

    @property
    def thermal(self):
        return 4 * BOLTZMANN * (self.temp_c + 273.15)

    def to_dict(self):
        """Plain JSON types, with each complex table split into real and imaginary lists."""
        values = {}
        for name in self.__dataclass_fields__:
            value = getattr(self, name)
            if isinstance(value, numpy.ndarray):
                if numpy.iscomplexobj(value):
                    value = {"real": value.real.tolist(), "imag": value.imag.tolist()}
                else:
                    value = value.tolist()
            elif isinstance(value, dict):
                value = {key: float(item) for key, item in value.items()}
            elif value is not None:
                value = float(value)
            values[name] = value
        return values

    @classmethod
    def from_dict(cls, values):
        """Parameters from to_dict's output, checked as on construction."""
        if not isinstance(values, dict):
            raise ValueError("the parameters are not a mapping")
        known = set(cls.__dataclass_fields__)
        unknown = sorted(set(values) - known)
        if unknown:
            raise ValueError(f"unknown parameters: {', '.join(unknown)}")
        arguments = {}
        for name, value in values.items():
            if isinstance(value, dict) and set(value) == {"real", "imag"}:
                value = _numbers(value["real"], name) + 1j * _numbers(value["imag"], name)
            elif isinstance(value, list):
                value = _numbers(value, name)
            elif name == "extra":
                if not isinstance(value, dict):
                    raise ValueError("extra is not a mapping")
                if not all(_finite(item) for item in value.values()):
                    raise ValueError("extra holds a value that is not a finite number")
                value = {key: float(item) for key, item in value.items()}
            elif value is not None and not _finite(value):
                raise ValueError(f"parameter {name} = {value!r} is not a finite number")
            arguments[name] = value
        try:
            return cls(**arguments)
        except TypeError as error:
            raise ValueError(str(error))


def _finite(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


def _numbers(values, name):
    # refuse strings, nesting and non-finite entries in a table
    if not isinstance(values, list) or not all(_finite(item) for item in values):
        raise ValueError(f"table {name} is not a list of numbers")
    return numpy.array(values, dtype=float)


# Open-loop response

def ota_gain(f, params):
    """OTA open-loop gain, interpolated in log frequency on magnitude and phase."""
    f = numpy.asarray(f, dtype=float)
    grid = numpy.log(params.ota_frequency)
    magnitude = numpy.log(numpy.abs(params.ota_gain))
    phase = numpy.unwrap(numpy.angle(params.ota_gain))
    where = numpy.log(numpy.clip(f, params.ota_frequency[0], params.ota_frequency[-1]))
    return numpy.exp(numpy.interp(where, grid, magnitude) + 1j * numpy.interp(where, grid, phase))


# Gain terms

def feedback_factor(params):
    # vg sees the signal chopped, so the pseudo-resistors load it at the chopping frequency
    admittance = 2j * math.pi * params.chop_hz * params.cvg + 1 / params.r_pseudo
    return 2j * math.pi * params.chop_hz * params.cfb / admittance


def loop_factor(f, params):
    # finite loop gain of the demodulated OTA
    loop = feedback_factor(params) * ota_gain(f, params)
    return loop / (1 + loop)


def electrode_impedance(f, params):
    # one lead of the bench electrode model
    return params.electrode_r / (1 + 2j * math.pi * numpy.asarray(f, dtype=float) * params.electrode_r * params.electrode_c)


def input_conductance(params):
    # every edge recharges Cin and its bottom plate by the differential input
    return 2 * params.chop_hz * (params.cin + params.cin_bottom)


def electrode_loading(f, params):
    # both leads in series against the chopped input conductance
    return 1 / (1 + 2 * electrode_impedance(f, params) * input_conductance(params))


def settled_share(tau, chop_hz):
    # average settled share of a full reversal over a half period
    if tau <= 0:
        return 1.0
    half = 0.5 / chop_hz
    return 1 - 2 * tau / half * (1 - math.exp(-half / tau))


def edge_settling(params):
    # input charge settles through the input switches, feedback charge through the feedback switches
    tau_in = params.r_switch_in * params.cin * (params.cvg - params.cin) / params.cvg
    tau_fb = params.r_switch_fb * params.cfb * (params.cvg - params.cfb) / params.cvg
    return settled_share(tau_in, params.chop_hz) / settled_share(tau_fb, params.chop_hz)


def gain(f, params):
    """Complex closed-loop gain from the electrode sources to OUT."""
    # ideal gain of the capacitor ratio
    ideal = params.cin / params.cfb
    return ideal * loop_factor(f, params) * electrode_loading(f, params) * edge_settling(params)


def gain_db(f, params):
    return 20 * numpy.log10(numpy.abs(gain(f, params)))


def band(params, low=10.0, high=150.0, points=281):
    """Lowest and highest gain in dB over the band."""
    values = gain_db(numpy.geomspace(low, high, points), params)
    return float(values.min()), float(values.max())


# Chopper ripple and residual offset

def loop_gain(params):
    """Gain of the ripple-reduction loop, gm3 / (fchop Cc)."""
    # the hold nodes settle at 4 times the triangle peak, which gm3 returns into Cc
    return params.gm3 / (params.chop_hz * params.cc)


def ripple_peak(params, vos, loop=True):
    """Peak of the steady triangular ripple at OUT for an OTA offset vos."""
    # the demodulated offset current ramps Cc for a half period
    gm1 = transconductance(params)
    peak = gm1 * vos / (4 * params.chop_hz * params.cc)
    if loop:
        peak = peak / (1 + loop_gain(params))
    return peak


def loop_frequency(params):
    """Closed-loop speed of the ripple-reduction loop in Hz."""
    # Each sense capacitor shares its charge with its hold capacitor once a
    # period, which leaks the hold nodes at fchop Cs / (Cs + Ch). The loop
    # raises that rate by 1 + L while it stays well below fchop.
    share = params.c_sense / (params.c_sense + params.c_hold)
    return params.chop_hz * share * (1 + loop_gain(params)) / (2 * math.pi)


def transconductance(params):
    """gm1 from the integrator region of the open-loop gain, |A| = gm1 / (2 pi f Cc)."""
    # the chopping frequency lies well inside that region
    f = params.chop_hz
    return float(2 * math.pi * f * numpy.abs(ota_gain(f, params)) * params.cc)


def unity_frequency(params):
    magnitude = numpy.abs(params.ota_gain)
    below = numpy.nonzero(magnitude < 1)[0]
    if len(below) == 0 or below[0] == 0:
        raise ValueError("the open-loop gain table does not cross unity")
    k = below[0]
    grid = numpy.log(params.ota_frequency[k - 1:k + 1])
    level = numpy.log(magnitude[k - 1:k + 1])
    return float(numpy.exp(grid[0] + (0 - level[0]) * (grid[1] - grid[0]) / (level[1] - level[0])))


def residual_offset(params):
    """Input-referred residual offset, signed."""
    # each edge moves the folding-node charge between the cascode levels, twice per period on both nodes
    # The loop's drains and steering switches add their own capacitance at each node.
    current = 4 * params.chop_hz * (params.fold_c + params.rrl_fold_c) * params.cascode_step
    # that current stands for an offset at vg, referred to the electrodes by the noise gain
    return current / transconductance(params) * params.cvg / params.cin


# Noise

def ota_noise_density(f, params):
    """OTA input noise in V/rtHz, held at its floor above the floor's frequency.

    Above the floor the input-referred density of the held OTA rises only
    because the open-loop gain falls, which no chopped harmonic sees."""
    f = numpy.asarray(f, dtype=float)
    floor = params.noise_frequency[numpy.argmin(params.ota_noise)]
    where = numpy.log(numpy.clip(f, params.noise_frequency[0], floor))
    return numpy.exp(numpy.interp(where, numpy.log(params.noise_frequency), numpy.log(params.ota_noise)))


def pseudo_current_squared(f, params):
    """Difference of the two chains' noise currents in A^2/Hz."""
    if params.pseudo_frequency is None:
        # thermal noise of each chain's conductance, both sides
        return 2 * params.thermal / params.r_pseudo * numpy.ones(numpy.shape(f))
    where = numpy.log(numpy.clip(f, params.pseudo_frequency[0], params.pseudo_frequency[-1]))
    return numpy.exp(2 * numpy.interp(where, numpy.log(params.pseudo_frequency), numpy.log(params.pseudo_noise)))


def folded(f, density_squared, chop_hz, harmonics=HARMONICS):
    """Baseband density after square-wave chopping of a density S(f) in V^2/Hz."""
    f = numpy.asarray(f, dtype=float)
    total = numpy.zeros(numpy.shape(f))
    for k in range(1, harmonics + 1, 2):
        weight = 4 / (math.pi * k) ** 2
        total = total + weight * (density_squared(numpy.abs(k * chop_hz - f)) + density_squared(k * chop_hz + f))
    return total


def noise_terms(f, params):
    """Input-referred densities in V^2/Hz, by source."""
    f = numpy.asarray(f, dtype=float)
    kt4 = params.thermal
    noise_gain = params.cvg / params.cin

    # electrode models, real part of each lead
    electrode = 2 * kt4 * numpy.real(electrode_impedance(f, params))

    # input switches in series with Cin, feedback switches scaled by Cfb/Cin
    switches = 2 * kt4 * (params.r_switch_in + params.r_switch_fb * (params.cfb / params.cin) ** 2) * numpy.ones_like(f)

    # OTA between the choppers, folded from the chopping harmonics
    ota = folded(f, lambda x: (noise_gain * ota_noise_density(x, params)) ** 2, params.chop_hz)

    # pseudo-resistor current into Cin on each side, folded the same way
    pseudo = folded(f, lambda x: pseudo_current_squared(x, params) / (2 * math.pi * numpy.maximum(x, 1e-3) * params.cin) ** 2,
                    params.chop_hz)
    return {"electrode": electrode, "switches": switches, "ota": ota, "pseudo": pseudo}


def input_noise_density(f, params, electrode=True):
    """Input-referred noise density in V/rtHz."""
    terms = noise_terms(f, params)
    if not electrode:
        terms.pop("electrode")
    return numpy.sqrt(sum(terms.values()))


def integrated_noise(params, low=0.5, high=150.0, points=600, electrode=True):
    """Input noise in Vrms over the band."""
    grid = numpy.geomspace(low, high, points)
    density = input_noise_density(grid, params, electrode) ** 2
    return float(math.sqrt(numpy.trapezoid(density, grid)))


# Time domain

def response(time, source, params, vos=0.0, loop=True):
    """OUT minus VREF for a sampled differential input on an even time grid."""
    time = numpy.asarray(time, dtype=float)
    source = numpy.asarray(source, dtype=float)
    if time.ndim != 1 or len(time) != len(source) or len(time) < 4:
        raise ValueError("time and source must be equal 1-D records of at least 4 samples")
    step = numpy.diff(time)
    if numpy.any(step <= 0) or numpy.ptp(step) > 1e-6 * step.mean():
        raise ValueError("the time grid must be even and rising")

    # filter by the closed-loop gain, padded against wrap-around
    # The chopped input passes DC, so the lowest tabled gain stands for it.
    count = len(source)
    size = 2 * count
    spectrum = numpy.fft.rfft(source, size)
    frequency = numpy.fft.rfftfreq(size, step.mean())
    transfer = gain(numpy.maximum(frequency, params.ota_frequency[0]), params)
    transfer[0] = abs(transfer[0])
    output = numpy.fft.irfft(spectrum * transfer, size)[:count]

    # add the triangular chopper ripple of the offset
    phase = (time * params.chop_hz) % 1.0
    triangle = 1 - 4 * numpy.abs(phase - 0.5)
    return output + ripple_peak(params, vos, loop) * triangle
