# ==============================================================================
# receiver.py  Frowake receiver model from its stage equations
# ==============================================================================

import math
from dataclasses import dataclass

import numpy as np

BOLTZMANN = 1.380649e-23
CHARGE    = 1.602176634e-19

CARRIER_HZ = 200e6
COIL_H     = 100e-9
COIL_Q     = 25.0
SOURCE_OHM = 50.0
CLOCK_S    = 500e-9
BIT_S      = 4e-6
STEP_S     = 25e-9

PREAMBLE   = "1010"
WORD_BITS  = 16
LEAD_BITS  = 2
TAIL_BITS  = 10


def thermal_voltage(celsius):
    return BOLTZMANN * (celsius + 273.15) / CHARGE


# ------------------------------------------------------------------------------
# Detector conversion
# ------------------------------------------------------------------------------
# An emitter follower with a constant sink settles where the mean of its
# exponential current over a carrier cycle equals the sink, so the emitter
# rises by n VT ln I0(Vp / (n VT)). The efficiency scales Vp for the part of
# the carrier lost across the base-emitter junction's capacitance.

def ln_i0(x):
    """Natural log of the modified Bessel function I0, for any x >= 0."""
    x = np.abs(np.asarray(x, dtype=float))
    small = x < 100
    result = np.empty_like(x)
    result[small] = np.log(np.i0(x[small]))
    large = x[~small]
    result[~small] = large - 0.5 * np.log(2 * np.pi * large) + np.log1p(1 / (8 * large))
    return result


def conversion(vpeak, ideality, efficiency, vt):
    """Detector output shift for a carrier of vpeak at the base."""
    scale = ideality * vt
    return scale * ln_i0(efficiency * np.asarray(vpeak, dtype=float) / scale)


def fit_conversion(vpeak, shift, vt):
    """Ideality and efficiency that best fit measured shifts, in relative error."""
    vpeak, shift = np.asarray(vpeak, dtype=float), np.asarray(shift, dtype=float)
    if len(vpeak) < 2 or np.any(shift <= 0):
        raise ValueError("the conversion needs two or more positive shifts")

    def error(ideality, efficiency):
        return np.sum(((conversion(vpeak, ideality, efficiency, vt) - shift) / shift) ** 2)

    best = (1.0, 1.0)
    for span, points in ((0.5, 51), (0.02, 41), (0.001, 41)):
        centre = best
        grid = [(n, e) for n in np.linspace(centre[0] - span, centre[0] + span, points)
                for e in np.linspace(centre[1] - span, centre[1] + span, points) if n > 0 and e > 0]
        best = min(grid, key=lambda pair: error(*pair))
    return best


# ------------------------------------------------------------------------------
# Detector dynamics
# ------------------------------------------------------------------------------
# Ce  dve/dt = Is A(t) exp(-ve / n VT) - Is - (ve - vd) / Rf
# Cf  dvd/dt = (ve - vd) / Rf
# with ve and vd measured from rest. The follower charges Ce along an
# exponential, so a strong carrier lifts the output in nanoseconds, while
# the fall is slew-limited at Is / (Ce + Cf) once the follower is cut off.
# With w = exp(ve / n VT) the first equation is linear in w, so each step is
# solved exactly and stays stable at any amplitude.

@dataclass
class Detector:
    ideality:   float
    efficiency: float
    vt:         float
    sink:       float
    ce:         float
    cf:         float
    rf:         float

    def drive(self, vpeak):
        """I0 factor A of the follower's mean current for a carrier of vpeak."""
        scale = self.ideality * self.vt
        return np.exp(ln_i0(self.efficiency * np.asarray(vpeak, dtype=float) / scale))

    def step(self, emitter, output, drive, dt):
        scale = self.ideality * self.vt
        filter_current = (emitter - output) / self.rf
        load = np.maximum(self.sink + filter_current, 1e-3 * self.sink)
        w = np.exp(emitter / scale)
        w_final = self.sink * drive / load
        w = w_final + (w - w_final) * np.exp(-load * dt / (scale * self.ce))
        emitter = scale * np.log(w)
        output = output + (emitter - output) * (1 - math.exp(-dt / (self.rf * self.cf)))
        return emitter, output


# ------------------------------------------------------------------------------
# Baseband
# ------------------------------------------------------------------------------
# The pair's large-signal transfer comes from a .dc sweep, and its load
# resistors and capacitors set one output pole.

@dataclass
class Baseband:
    input_v:  np.ndarray
    output_v: np.ndarray
    pole_hz:  float

    def transfer(self, difference):
        return np.interp(difference, self.input_v, self.output_v)

    def zero_crossing(self):
        index = np.nonzero(np.diff(np.sign(self.output_v)))[0]
        if len(index) != 1:
            raise ValueError(f"the baseband transfer crosses zero {len(index)} times")
        i = index[0]
        x0, x1 = self.input_v[i], self.input_v[i + 1]
        y0, y1 = self.output_v[i], self.output_v[i + 1]
        return x0 - y0 * (x1 - x0) / (y1 - y0)

    def gain_at(self, difference, span=2e-3):
        return (self.transfer(difference + span) - self.transfer(difference - span)) / (2 * span)

    def step(self, output, target, dt):
        return output + (target - output) * (1 - math.exp(-2 * math.pi * self.pole_hz * dt))


# ------------------------------------------------------------------------------
# Carrier envelope
# ------------------------------------------------------------------------------
# The antenna match rings up and down with a time constant of 2 Q / w0, where
# Q is the coil's loaded by the source, about 2.3.

def match_time_constant():
    omega = 2 * math.pi * CARRIER_HZ
    loaded_q = omega * COIL_H / (SOURCE_OHM + omega * COIL_H / COIL_Q)
    return 2 * loaded_q / omega


def envelope(time, starts, stops, vpeak):
    """Carrier amplitude at the base for bursts from starts to stops (per row)."""
    tau = match_time_constant()
    time = np.asarray(time, dtype=float)
    level = np.zeros(np.broadcast(time, starts[..., 0]).shape)
    for start, stop in zip(np.moveaxis(starts, -1, 0), np.moveaxis(stops, -1, 0)):
        on = np.clip(time - start, 0, None)
        off = np.clip(time - stop, 0, None)
        level = level + (1 - np.exp(-on / tau)) - (1 - np.exp(-off / tau))
    return vpeak * level


# ------------------------------------------------------------------------------
# Receiver
# ------------------------------------------------------------------------------

@dataclass
class Receiver:
    detector:  Detector
    baseband:  Baseband
    threshold: float
    offset:    float
    noise:     float

    def burst_response(self, time, start, stop, vpeak, rest=0.0):
        """Baseband output for one burst, on the transfer as simulated (no shift)."""
        time = np.asarray(time, dtype=float)
        emitter = output = 0.0
        bb = float(self.baseband.transfer(rest))
        result = np.empty_like(time)
        result[0] = bb
        for index in range(1, len(time)):
            dt = time[index] - time[index - 1]
            middle = 0.5 * (time[index] + time[index - 1])
            amplitude = envelope(middle, np.array([start]), np.array([stop]), vpeak)
            drive = self.detector.drive(amplitude)
            emitter, output = self.detector.step(emitter, output, drive, dt)
            bb = self.baseband.step(bb, self.baseband.transfer(rest + output), dt)
            result[index] = bb
        return result

    def decisions(self, sent, onsets, vpeak, clocks, offset, rng):
        """Comparator decisions at each clock for rows of sent bits.

        Bit k of a row is on the air from (LEAD_BITS + k) BIT_S plus that
        row's onset. The transfer is shifted so that the slicer flips where
        det - ref equals the threshold plus the offset.
        """
        words, bits = sent.shape
        padded = np.zeros((words, bits + 2), dtype=float)
        padded[:, 1:bits + 1] = sent
        rows = np.arange(words)
        first = LEAD_BITS * BIT_S + np.asarray(onsets, dtype=float)
        tau = match_time_constant()
        levels = np.linspace(0, 1, 257)
        log_drives = np.log(self.detector.drive(vpeak * levels))

        crossing = self.baseband.zero_crossing()
        shift = crossing - self.threshold - offset
        gain = self.baseband.gain_at(crossing)
        emitter = np.zeros(words)
        output = np.zeros(words)
        bb = np.full(words, float(self.baseband.transfer(shift)))
        steps_per_clock = int(round(CLOCK_S / STEP_S))
        result = np.zeros((words, clocks), dtype=bool)
        time = 0.0
        for clock in range(clocks):
            result[:, clock] = (bb + gain * self.noise * rng.standard_normal(words)) > 0
            for _ in range(steps_per_clock):
                middle = time + 0.5 * STEP_S
                bit = np.clip(np.floor((middle - first) / BIT_S), -1, bits)
                since = np.maximum(middle - first - bit * BIT_S, 0)
                index = bit.astype(int) + 1
                now, before = padded[rows, index], padded[rows, index - 1]
                level = before + (now - before) * (1 - np.exp(-since / tau))
                drive = np.exp(np.interp(level, levels, log_drives))
                emitter, output = self.detector.step(emitter, output, drive, STEP_S)
                bb = self.baseband.step(bb, self.baseband.transfer(shift + output), STEP_S)
                time += STEP_S
        return result


# ------------------------------------------------------------------------------
# Bit recovery
# ------------------------------------------------------------------------------
# The same rules as frowake_ctrl after cal_done: a 0-to-1 change counts once
# two samples read 1 after two that read 0, the phase count restarts there,
# rx_bit is the majority of phases 4 to 6 and is strobed at phase 6, and the
# recovery goes idle after eight strobed zeros.

STROBE_PHASE = 6
ZERO_LAST    = 7


def recover(decisions):
    """Strobe and rx_bit at each clock for each row of comparator decisions."""
    decisions = np.asarray(decisions, dtype=bool)
    rows, clocks = decisions.shape
    rx_data = np.zeros(rows, dtype=bool)
    history = np.ones((rows, 2), dtype=bool)
    phase = np.zeros(rows, dtype=int)
    zero_count = np.zeros(rows, dtype=int)
    active = np.zeros(rows, dtype=bool)
    strobes = np.zeros((rows, clocks), dtype=bool)
    bits = np.zeros((rows, clocks), dtype=bool)

    for clock in range(clocks):
        cmp = decisions[:, clock]
        confirm = cmp & rx_data & ~history[:, 0] & ~history[:, 1]
        phase_next = np.where(confirm, 0, (phase + 1) % 8)
        strobe = active & ~confirm & (phase_next == STROBE_PHASE)
        majority = (history[:, 0] & rx_data) | (history[:, 0] & cmp) | (rx_data & cmp)
        strobes[:, clock] = strobe
        bits[:, clock] = majority & strobe

        idle = strobe & ~majority & (zero_count == ZERO_LAST)
        counted = np.where(majority | idle, 0, zero_count + 1)
        zero_count = np.where(confirm, 0, np.where(strobe, counted, zero_count))
        active = (active | confirm) & ~idle
        history = np.stack([rx_data, history[:, 0]], axis=1)
        phase = phase_next
        rx_data = cmp
    return strobes, bits


def strobed_bits(strobes, bits):
    """The strobed bits of each row as a string of 0 and 1."""
    return ["".join("1" if bit else "0" for bit in row_bits[row_strobes])
            for row_strobes, row_bits in zip(strobes, bits)]


def word_misses(strobes, bits, sent):
    """True for each row whose strobed bits do not start with its sent bits.

    A row also misses when it strobes fewer bits than were sent, or a 1
    after them.
    """
    sent = np.asarray(sent, dtype=bool)
    index = np.cumsum(strobes, axis=1) - 1
    expected = np.zeros(strobes.shape, dtype=bool)
    inside = strobes & (index < sent.shape[1])
    rows = np.nonzero(inside)
    expected[rows] = sent[rows[0], index[rows]]
    wrong = np.any(strobes & (bits != expected), axis=1)
    short = strobes.sum(axis=1) < sent.shape[1]
    return wrong | short


# ------------------------------------------------------------------------------
# Words
# ------------------------------------------------------------------------------

# The recovery goes idle after eight strobed zeros, so a word may hold no
# more than eight zeros in a row, counted from the preamble's last 1.

LONGEST_ZERO_RUN = 8


def longest_zero_run(bits):
    longest = run = 0
    for bit in bits:
        run = 0 if bit else run + 1
        longest = max(longest, run)
    return longest


def sent_bits(word):
    return [int(c) for c in PREAMBLE] + [(word >> (WORD_BITS - 1 - k)) & 1 for k in range(WORD_BITS)]


VALID_WORDS = np.array([word for word in range(1 << WORD_BITS)
                        if longest_zero_run(sent_bits(word)) <= LONGEST_ZERO_RUN])


def draw_words(rng, count):
    """Rows of sent bits for words drawn at random among the valid ones."""
    words = rng.choice(VALID_WORDS, count)
    return np.array([sent_bits(word) for word in words], dtype=bool)


def frame_clocks():
    return int(round((LEAD_BITS + len(PREAMBLE) + WORD_BITS + TAIL_BITS) * BIT_S / CLOCK_S))
