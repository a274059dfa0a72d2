"""Model of Kenola's errors and noise, fed by block simulations at the run's corner and draw.

The input x (differential, V) is sampled on H through the input gate's first-order
bandwidth and an odd-order hold transfer h(x) = h1 x + h3 x**3 + h5 x**5. Stage 1's plate A
keeps a little of its last DAC level through the reset and hands it to H, so

    H[n] = h(x[n]) + c D1[n-1] + n_sampler

Every stage k resolves D = +1 at or above its high threshold, -1 below its low one and
0 between, and passes on the output of its amplifier, which starts each hold from VCM:

    e = x - D Vd                  Vd = VREFP - VREFN, the DAC level
    y = -A(-k e) (1 - exp(-(ts - td)/tau)) + n_amp + n_ktc

where A is the amplifier's transfer fitted from its DC sweep (offset, linear and odd
terms), k = Cs/(Cs + Cp) is the plate-B divider, ts is the time from the DAC step to the
next stage's sampling instant, and td and tau come from a step of the whole stage. The sign
follows the crossed connection of every stage into the next. The flash compares the fourth
residue with its three thresholds, and kenola.correction turns the eleven raw bits into codes.

Parameters come from four decks that each invocation runs itself (kenola.model_runs):
benches/model_draw.sp for the amplifiers, dividers and noise, benches/model_thresholds.sp for
the eleven thresholds, loaded by the former in the same ngspice run, benches/model_settle.sp
for the settling of every stage, and benches/model_front.sp for the sampler.
"""

import json
import math
import os
import re
import resource
import sys
from dataclasses import asdict, dataclass, field

import numpy as np

from kenola import correction, linearity, spectrum

STAGES = correction.STAGES
VREF = 0.5
REFERENCE_FILE = os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "benches", "reference.inc")


def reference_ratio(path=REFERENCE_FILE):
    """kref, the scale of the reference span, from the .param line that the decks include."""
    with open(path) as handle:
        text = handle.read()
    found = re.findall(r"^\s*\.param\s+kref\s*=\s*(\S+)\s*$", text, re.MULTILINE | re.IGNORECASE)
    if len(found) != 1:
        raise ValueError(f"{path}: {len(found)} .param kref lines, need exactly one")
    try:
        value = float(found[0])
    except ValueError:
        raise ValueError(f"{path}: kref {found[0]!r} is not a number") from None
    if not 0.5 < value <= 1.0:
        raise ValueError(f"{path}: kref {value} lies outside 0.5 to 1")
    return value


KREF = reference_ratio()
BOLTZMANN = 1.380649e-23
FS = 100e6

# the next stage samples when its early phase falls, 4.75 ns of phase less the early lead and
# the select decode, 4.3 ns after the DAC step at 100 MS/s
PHASE_LOSS = 0.7e-9

# mdac_settle and the model's settling deck raise the select 100 ps after PA and read the
# residue 4 ns after PA
SELECT_DELAY = 0.1e-9
SETTLE_READ = 4e-9

# 128-sample record of the whole-converter bench: fin = 25/128 fs, first sample at its sixth
# p1e edge, whose mid-swing crossing is at 60.37 ns at tt (adc_fft, extracted core). The
# 128-sample SNDR of a 6-bit code moves by about 0.5 dB for 100 ps of sampling instant, so the
# instant is taken from that edge and the sampler's own aperture delay.
RECORD = 128
SIGNAL_BIN = 25
FIRST_SAMPLE = 60.37e-9
AMPLITUDE = 0.5

LONG_RECORD = 8192
LONG_BIN = 1601
NYQUIST_RECORD = 4096
NYQUIST_BIN = 2039
FS_150 = 150e6

# A ramp of 2**18 samples over 110 % of the full scale puts about 3700 samples in a code. The
# model's noise (0.04 LSB rms at tt) smears each transition over about 150 samples, so the
# count of a code scatters by about sqrt(150)/3700, 0.003 LSB of DNL, well under 0.1 LSB.
RAMP_SAMPLES = 2**18
RAMP_SPAN = 1.1


@dataclass
class Stage:
    gain: float = 2.0
    divider: float = 1.0
    poly: tuple = (0.0, 2.0, 0.0)
    tau: float = 0.0
    delay: float = 0.0
    amp_noise: float = 0.0
    ktc_noise: float = 0.0

    def transfer(self, u):
        """Amplifier output against plate-B input, sum of poly[i] u**i."""
        return np.polynomial.polynomial.polyval(u, self.poly)

    def settled(self, ts):
        """Settled fraction of the output ts after the DAC step."""
        if self.tau <= 0:
            return 1.0
        return 1 - math.exp(-max(ts - self.delay, 0.0) / self.tau)

    def settle_error(self, after_pa=SETTLE_READ):
        """Settling error (fraction of the step) after_pa after PA rises, as mdac_settle reads it."""
        return 1 - self.settled(after_pa - SELECT_DELAY)


@dataclass
class Parameters:
    hold_ratio: float = 1.0
    track_tau: float = 0.0
    aperture: float = 0.0
    carry: float = 0.0
    dac: float = VREF / 2
    thresholds: tuple = (VREF / 4, -VREF / 4) * STAGES + (VREF / 2, 0.0, -VREF / 2)
    stages: list = field(default_factory=lambda: [Stage() for _ in range(STAGES)])
    sampler_noise: float = 0.0
    hold_odd: tuple = (0.0, 0.0)

    def held(self, x):
        """H against the differential input: hold_ratio x plus the odd terms x**3 and x**5."""
        x = np.asarray(x, dtype=float)
        cubic, fifth = self.hold_odd
        return self.hold_ratio * x + cubic * x**3 + fifth * x**5

    @property
    def full_scale(self):
        """Input span (V, differential peak) whose H reaches 2 Vd, the end of the code range."""
        target = 2 * self.dac
        low, high = 0.0, 2 * target / self.hold_ratio
        if self.held(high) < target:
            raise ValueError("the hold transfer never reaches the full scale")
        for _ in range(60):
            middle = (low + high) / 2
            low, high = (middle, high) if self.held(middle) < target else (low, middle)
        return (low + high) / 2


def ideal(vref=VREF):
    """Parameters of an ideal 6-bit pipeline with references vref."""
    poly = (0.0, 2.0, 0.0)
    return Parameters(
        dac=vref / 2,
        thresholds=(vref / 4, -vref / 4) * STAGES + (vref / 2, 0.0, -vref / 2),
        stages=[Stage(gain=2.0, divider=1.0, poly=poly) for _ in range(STAGES)],
    )


def settling_time(fs):
    return 0.5 / fs - PHASE_LOSS


def track(frequency, params):
    """Amplitude of the input gate's first-order track on a sine at frequency.

    Its delay is part of the aperture, which the front-end run measures on a ramp.
    """
    return 1 / math.hypot(1, 2 * math.pi * frequency * params.track_tau)


def convert(x, params, fs=FS, rng=None, passes=3):
    """Raw bits (N x 11) for held inputs x (differential V, after the track filter)."""
    inputs = np.atleast_1d(np.asarray(x, dtype=float))
    if inputs.ndim != 1 or inputs.size == 0 or not np.all(np.isfinite(inputs)):
        raise ValueError("x must be a finite 1-D record")
    if len(params.stages) != STAGES or len(params.thresholds) != correction.RAW_BITS:
        raise ValueError(f"parameters need {STAGES} stages and {correction.RAW_BITS} thresholds")
    n = inputs.size
    ts = settling_time(fs)
    held = params.held(inputs)

    def noise(sigma):
        if sigma == 0 or rng is None:
            return 0.0
        return rng.normal(0.0, sigma, n)

    sampler = noise(params.sampler_noise)
    stage_noise = [(noise(stage.amp_noise), noise(stage.ktc_noise)) for stage in params.stages]

    # D1 of the previous sample moves H, which sets D1: a few passes settle the loop
    previous = np.zeros(n)
    for _ in range(passes):
        raw = np.zeros((n, correction.RAW_BITS), dtype=int)
        residue = held + params.carry * previous + sampler
        for k, stage in enumerate(params.stages):
            amp, ktc = stage_noise[k]
            residue = residue + ktc
            hi = residue >= params.thresholds[2 * k]
            lo = residue < params.thresholds[2 * k + 1]
            raw[:, 2 * k] = hi
            raw[:, 2 * k + 1] = lo
            decision = hi.astype(int) - lo.astype(int)
            error = residue - decision * params.dac
            residue = -stage.transfer(-stage.divider * error) * stage.settled(ts) + amp
            if k == 0:
                first = decision
        for j in range(3):
            raw[:, 2 * STAGES + j] = residue >= params.thresholds[2 * STAGES + j]
        shifted = np.concatenate(([0], first[:-1]))
        if np.array_equal(shifted, previous):
            break
        previous = shifted
    return raw


def codes(x, params, fs=FS, rng=None):
    return correction.correct(convert(x, params, fs, rng))


def sine(n, signal_bin, params, fs=FS, first_sample=0.0, amplitude=AMPLITUDE):
    """Held samples of a coherent sine of n samples at signal_bin, through the track filter."""
    frequency = signal_bin * fs / n
    time = first_sample + params.aperture + np.arange(n) / fs
    return amplitude * track(frequency, params) * np.sin(2 * math.pi * frequency * time)


def sndr(params, n, signal_bin, fs=FS, rng=None, first_sample=0.0):
    record = codes(sine(n, signal_bin, params, fs, first_sample), params, fs, rng)
    return spectrum.analyze(record, signal_bin)["sndr_db"]


def ramp_linearity(params, rng=None, samples=RAMP_SAMPLES):
    """DNL and INL (LSB, end-point) from the code density of a ramp over the full scale."""
    span = RAMP_SPAN * params.full_scale
    ramp = np.linspace(-span, span, samples)
    hits = linearity.histogram(codes(ramp, params, FS, rng))
    missing = int(np.count_nonzero(hits[1:-1] == 0))
    result = linearity.ramp_linearity(hits)
    result["missing"] = missing
    return result


def worst(values):
    """The value of largest magnitude, with its sign."""
    array = np.asarray(values, dtype=float)
    if array.size == 0:
        raise ValueError("no values to pick the worst of")
    return float(array[np.argmax(np.abs(array))])


def figures(params, seed=0, linearity_out=None):
    """Every figure of the model, as (name, value) pairs in print order.

    linearity_out, a dict, receives the DNL and INL of every code when given.
    """
    rng = np.random.default_rng(seed)
    result = ramp_linearity(params, rng)
    if linearity_out is not None:
        linearity_out.update(result)
    rows = [
        ("dnl_lsb", abs(worst(result["dnl"]))),
        ("inl_lsb", abs(worst(result["inl"]))),
        ("missing_codes", result["missing"]),
        ("sndr_db", sndr(params, RECORD, SIGNAL_BIN, FS, rng, FIRST_SAMPLE)),
        ("sndr_long_db", sndr(params, LONG_RECORD, LONG_BIN, FS, rng)),
        ("sndr_150_db", sndr(params, NYQUIST_RECORD, NYQUIST_BIN, FS_150, rng)),
    ]
    return rows


def hold_odd_error(params):
    """Odd terms of the hold transfer at the full-scale input, as a fraction of the linear term."""
    x = params.full_scale
    return (params.held(x) - params.hold_ratio * x) / (params.hold_ratio * x)


def parameter_figures(params):
    """The fitted parameters as figures, each with its unit in its name."""
    lsb = 2 * params.full_scale / 64
    rows = [
        ("hold_ratio", params.hold_ratio),
        ("track_tau_ps", params.track_tau * 1e12),
        ("aperture_ps", params.aperture * 1e12),
        ("carry_lsb", params.carry / params.hold_ratio / lsb),
        ("full_scale_vpp", 2 * params.full_scale),
        ("hold_odd_pct", 100 * hold_odd_error(params)),
        ("sampler_noise_uv", params.sampler_noise * 1e6),
        ("settle_error_4ns_pct", 100 * params.stages[0].settle_error()),
    ]
    for k, stage in enumerate(params.stages, start=1):
        u = stage.divider * params.dac
        linear = stage.poly[1]
        odd = sum(stage.poly[i] * u**i for i in range(3, len(stage.poly), 2))
        rows += [
            (f"gain{k}", stage.gain),
            (f"divider{k}", stage.divider),
            (f"amp_gain{k}", linear),
            (f"amp_offset{k}_mv", stage.poly[0] * 1e3),
            (f"odd_error{k}_pct", 100 * odd / (linear * u)),
            (f"tau{k}_ns", stage.tau * 1e9),
            (f"delay{k}_ns", stage.delay * 1e9),
            (f"amp_noise{k}_uv", stage.amp_noise * 1e6),
            (f"ktc_noise{k}_uv", stage.ktc_noise * 1e6),
        ]
    nominal = ideal(2 * params.dac).thresholds
    for name, value, centre in zip(correction.RAW_NAMES, params.thresholds, nominal):
        rows.append((f"threshold_{name}_mv", (value - centre) * 1e3))
    variance = params.sampler_noise**2
    gain = 1.0
    for stage in params.stages:
        variance += stage.ktc_noise**2 / gain**2
        gain *= stage.gain
        variance += stage.amp_noise**2 / gain**2
    total = math.sqrt(variance)
    rows.append(("input_noise_lsb", total / params.hold_ratio / lsb))
    return rows


def to_dict(params):
    return asdict(params)


def from_dict(data):
    """Parameters from the dict that save() wrote; a missing or extra field fails."""
    expected = set(asdict(Parameters()))
    if set(data) != expected:
        raise ValueError(f"model parameters are incomplete or garbled: fields {sorted(set(data) ^ expected)}")
    stage_fields = set(asdict(Stage()))
    if any(not isinstance(stage, dict) or set(stage) != stage_fields for stage in data["stages"]):
        raise ValueError("model parameters are incomplete or garbled: a stage's fields differ")
    try:
        stages = [Stage(**{**stage, "poly": tuple(stage["poly"])}) for stage in data["stages"]]
        fields = {key: value for key, value in data.items() if key != "stages"}
        fields["thresholds"] = tuple(fields["thresholds"])
        fields["hold_odd"] = tuple(fields["hold_odd"])
        return Parameters(stages=stages, **fields)
    except (KeyError, TypeError) as error:
        raise ValueError(f"model parameters are incomplete or garbled: {error}") from error


def save(folder, params, result):
    """Parameters (params.json), DNL of every inner code and INL at every transition of this run."""
    with open(os.path.join(folder, "params.json"), "w") as handle:
        json.dump(to_dict(params), handle, indent=1)
    np.savetxt(os.path.join(folder, "dnl.txt"), np.column_stack((result["codes"], result["dnl"])),
               fmt=("%d", "%.5f"), header="code dnl_lsb")
    np.savetxt(os.path.join(folder, "inl.txt"), np.column_stack((result["transitions"], result["inl"])),
               fmt=("%d", "%.5f"), header="transition inl_lsb")


def cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def main(argv=None):
    from kenola import model_runs

    try:
        run = model_runs.Run.from_environment()
        params = model_runs.measure(run)
        linearity_result = {}
        rows = parameter_figures(params) + figures(params, run.seed, linearity_result)
        save(run.folder, params, linearity_result)
    except (model_runs.SimulationError, ValueError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    rows.append(("cpu_s", cpu_seconds()))
    for name, value in rows:
        if not np.isfinite(value):
            print(f"model: {name} is not a number", file=sys.stderr)
            return 1
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
