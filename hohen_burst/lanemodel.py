# ---------------------------------------------------------------------------
# lanemodel.py  word-level lane model for the logic bench
# ---------------------------------------------------------------------------
import dataclasses
import math

import numpy as np

from .model import DAC_CODES, TRIM_CODES
from .stimulus import DARK, WORD_BITS

CODE_LATENCY = 4
RESET_WINDOW = (2, 14)
SLIP_BITS = 2

# Bits on the pad's word grid from the end of a pad bit to the WCLK edge that first reads it on DE or DO, as the
# lane bench measures it with hb_ctrl in the loop: 12 at 10 Gb/s at tt, ss and ff, and 11 at 5 Gb/s at tt. The
# youngest bit of a word reaches DE or DO about 4 bit times after the pad, and DE and DO change 0.69 to 0.80 ns
# after WCLK at 10 Gb/s.
READ_LATENCY = {10: 12, 5: 11}

# Hold nodes start at VSS, 0.35 V below dark. The spare hold capacitor that HALF joins is parked at VTT, the
# dark level.
VSS_MV = -350.0
SPARE_MV = 0.0


class LaneModelError(ValueError):
    """A lane model set-up or request sequence that the model can't follow."""


@dataclasses.dataclass
class Requests:
    """hb_ctrl's lane-side outputs as registered at one WCLK edge."""
    pdrstreq: int = 0
    pdholdreq: int = 0
    slip: int = 0
    idle: int = 0
    half: int = 0
    dac: int = 128
    trime: int = 16
    trimo: int = 16


def cursors(parameters, rate=10):
    """Slicer mV per pad mV of one bit, at the main cursor phase and one UI apart, first index the pre-cursor."""
    time, value = parameters.pulse_time_ps, parameters.pulse_mv
    ui = parameters.ui_ps * 10 / rate

    # A half-speed bit is two full-speed pulses back to back.
    def pulse(at):
        total = np.interp(at, time, value, left=0.0, right=0.0)
        for shift in np.arange(parameters.ui_ps, ui - 1e-9, parameters.ui_ps):
            total = total + np.interp(at - shift, time, value, left=0.0, right=0.0)
        return total

    fine = np.arange(time[0], time[-1] + ui, 1.0)
    main = fine[np.argmax(pulse(fine))]
    post = int(math.ceil((time[-1] + ui - main) / ui))
    return pulse(main + ui * np.arange(-1, post + 1)) / parameters.pulse_height_mv


def shift_table(transfer, codes, zero, step):
    """Shift at every code, linear between the measured codes of a transfer, or the mean step where none was
    measured."""
    every = np.arange(codes)
    if not transfer:
        return step * (every - zero)
    measured = sorted(transfer)
    return np.interp(every, measured, [transfer[code] for code in measured])


def dac_shifts(parameters):
    """Pad mV that each DAC code adds to the chain."""
    return shift_table(parameters.dac_transfer_mv, DAC_CODES, parameters.dac_zero, parameters.dac_step_mv)


def trim_shifts(parameters, slicer):
    """Slicer-input mV that each trim code of one slicer adds."""
    return shift_table(parameters.trim_transfer_mv.get(slicer, {}), TRIM_CODES, parameters.trim_zero,
                       parameters.trim_step_mv)


def inverse_code(shifts, wanted):
    """Continuous code at which a rising shift table reaches wanted, extrapolated by the end steps."""
    codes = np.arange(len(shifts), dtype=float)
    if wanted < shifts[0]:
        return float((wanted - shifts[0]) / (shifts[1] - shifts[0]))
    if wanted > shifts[-1]:
        return float(codes[-1] + (wanted - shifts[-1]) / (shifts[-1] - shifts[-2]))
    return float(np.interp(wanted, shifts, codes))


class LaneModel:
    """The lane from pad to demultiplexer words, one bit at a time.

    Bits are counted on the model's grid from 0, each one bit of the bench clock: 100 ps, or 200 ps while HALF is
    high, as the bench clock follows HALF. POR is released at bit por_bit, WCLK is parked high until then and rises
    first 16 bits later. The word read at an edge holds the 16 bits that end the read latency of the rate before it
    (read_latency, if given, at either rate), so the 2 extra bits of a slipped period are never read.
    """

    def __init__(self, parameters, offsets, seed=1, por_bit=0, bits=4096, read_latency=None):
        if por_bit % 2:
            raise LaneModelError("POR can only be released on a bench clock edge (an even bit)")
        self.parameters, self.offsets = parameters, offsets
        self.cursors = {rate: cursors(parameters, rate) for rate in (10, 5)}
        self.dac_shift_mv = dac_shifts(parameters)
        self.trim_shift_mv = {slicer: trim_shifts(parameters, slicer) for slicer in ("even", "odd")}
        self.noise_mv = math.hypot(parameters.tia_noise_mv, parameters.chain_noise_mv) * parameters.gain
        self.rng = np.random.default_rng(seed)
        self.read_latency = dict(READ_LATENCY) if read_latency is None else {10: read_latency, 5: read_latency}

        self.pad_mv = np.zeros(bits)
        self.slicer_mv = np.zeros(bits)
        self.threshold_mv = np.zeros(bits)
        self.decision = np.zeros(bits, dtype=np.int8)
        self.reset = np.zeros(bits, dtype=bool)
        self.hold = np.zeros(bits, dtype=bool)

        self.edges = [por_bit + WORD_BITS]
        self.registered = []
        self.evaluated = 0
        self.top = self.bottom = VSS_MV
        self.half = 0
        self.held = False
        self.code_changes = [(0, Requests())]
        self.wake_until = 0

    # ---- pad -------------------------------------------------------------------------------------

    def rate(self, bit):
        """Bench clock in Gb/s at a bit, as HALF sets it."""
        return 5 if self._codes(bit).half else 10

    def add_burst(self, start_bit, bits, swing_mv, rate=10):
        """Place a burst (DARK, 0 or 1 a bit) sent at rate Gb/s on the pad from start_bit, at swing_mv peak to peak.

        A burst sent at 5 Gb/s to a lane clocked at 10 Gb/s fills two bits a symbol; one sent at 10 Gb/s to a lane at
        5 Gb/s is seen at every other symbol.
        """
        if start_bit < self.evaluated:
            raise LaneModelError(f"burst at bit {start_bit} comes after bit {self.evaluated} was decided")
        if rate not in (5, 10):
            raise LaneModelError(f"no {rate} Gb/s mode")
        clock = self.rate(start_bit)
        if rate < clock:
            bits = [bit for bit in bits for _ in range(clock // rate)]
        elif rate > clock:
            bits = list(bits)[::rate // clock]
        levels = np.array([0.0 if bit == DARK else (swing_mv / 2 if bit else -swing_mv / 2) for bit in bits])
        self._grow(start_bit + len(levels) + WORD_BITS)
        self.pad_mv[start_bit:start_bit + len(levels)] = levels

    def _grow(self, bits):
        if bits <= len(self.pad_mv):
            return
        extra = max(bits, 2 * len(self.pad_mv)) - len(self.pad_mv)
        for name in ("pad_mv", "slicer_mv", "threshold_mv", "decision", "reset", "hold"):
            array = getattr(self, name)
            setattr(self, name, np.concatenate([array, np.zeros(extra, dtype=array.dtype)]))

    # ---- word clock ------------------------------------------------------------------------------

    def start(self):
        """Decide the bits up to the first WCLK edge and return the word read there."""
        self._decide(self.edges[0])
        return self.word(0)

    def edge(self, outputs):
        """Take the outputs registered at the latest edge, and return the bits to the next edge and the word read there.

        A request registered at edge k acts in word k + 1: PDRSTREQ resets the detectors over its bits 2 to 13 and
        PDHOLDREQ holds them from its start until the next reset window. SLIP delays word k + 1 by 2 bits, as the
        divider swallows one bench clock period at the end of word k, so word k is 18 bits long. A code, IDLE or HALF
        registered at edge k reaches the lane 4 bits before edge k + 1.
        """
        index = len(self.registered)
        self.registered.append(outputs)
        previous = self.registered[index - 1] if index else Requests()
        now = self.edges[index]
        following = now + WORD_BITS + (SLIP_BITS if outputs.slip else 0)
        self.edges.append(following)
        self._grow(following + 4 * WORD_BITS)

        # windows of word index + 1
        if previous.pdrstreq:
            self.reset[now + RESET_WINDOW[0]:now + RESET_WINDOW[1]] = True
        self.code_changes.append((following - CODE_LATENCY, outputs))
        if previous.idle and not outputs.idle:
            self.wake_until = following - CODE_LATENCY + WORD_BITS
        self._windows(now, following, previous)

        self._decide(following)
        return following - now, self.word(index + 1)

    def _windows(self, now, following, previous):
        if previous.pdholdreq:
            self.held = True
        for bit in range(now, following):
            if self.reset[bit]:
                self.held = False
            self.hold[bit] = self.held and not self.reset[bit]

    def word(self, index):
        """Even and odd words read at edge index, bit 0 the oldest."""
        end = self.edges[index] - self.read_latency[self.rate(self.edges[index] - 1)]
        bits = self.decision[max(end - WORD_BITS, 0):end]
        if len(bits) < WORD_BITS:
            bits = np.concatenate([np.zeros(WORD_BITS - len(bits), dtype=bits.dtype), bits])
        return [int(value) for value in bits[0::2]], [int(value) for value in bits[1::2]]

    # ---- decisions -------------------------------------------------------------------------------

    def _codes(self, bit):
        for start, outputs in reversed(self.code_changes):
            if start <= bit:
                return outputs
        return self.code_changes[0][1]

    def _decide(self, stop):
        parameters, offsets = self.parameters, self.offsets
        while self.evaluated < stop:
            bit = self.evaluated

            codes = self._codes(bit)
            asleep = codes.idle or bit < self.wake_until

            # HALF rising joins the spare capacitor to each hold node and shares their charge.
            if codes.half and not self.half:
                self.top = (self.top + SPARE_MV) / 2
                self.bottom = (self.bottom + SPARE_MV) / 2
            self.half = codes.half
            rate = 5 if codes.half else 10

            # detectors, at dark level in reset, and unpowered while asleep
            pad = self.pad_mv[bit]
            if asleep:
                pass
            elif self.reset[bit]:
                self.top = self.bottom = 0.0
            elif not self.hold[bit]:
                attack = self._attack(rate, codes.half)
                if pad > self.top:
                    self.top += attack * (pad - self.top)
                if pad < self.bottom:
                    self.bottom += attack * (pad - self.bottom)
            self.threshold_mv[bit] = (self.top + self.bottom) / 2

            # slicer input, the pre-cursor taken against this bit's threshold
            signal = 0.0
            for index, weight in enumerate(self.cursors[rate]):
                source = bit + 1 - index
                if source >= 0:
                    signal += weight * (self.pad_mv[source] - self.threshold_mv[min(source, bit)])
            # the even slicer's decisions are the ones that reach DE
            own = (offsets.even_mv + self.trim_shift_mv["even"][codes.trime] if (bit - self.read_latency[rate]) % 2 == 0
                   else offsets.odd_mv + self.trim_shift_mv["odd"][codes.trimo])
            chain = parameters.gain * (offsets.pad_mv + self.dac_shift_mv[codes.dac])
            value = signal + chain + own + self.noise_mv * self.rng.standard_normal()
            self.slicer_mv[bit] = value

            # powered down in idle, and not yet awake after it
            self.decision[bit] = 0 if asleep else int(value > 0)
            self.evaluated += 1

    def _attack(self, rate, half):
        """Share of the way to the pad that a detector charges in one bit; HALF doubles its tau."""
        ui_ps = self.parameters.ui_ps * 10 / rate
        return 1.0 - math.exp(-ui_ps / (1e3 * self.parameters.attack_tau_ns * (2 if half else 1)))


def needed_codes(parameters, offsets):
    """Continuous DAC code of each slicer and the trims left by their rounded mean, as the calibration should find
    them with no noise."""
    shifts = dac_shifts(parameters)
    return tuple(inverse_code(shifts, -(offsets.pad_mv + own / parameters.gain))
                 for own in (offsets.even_mv, offsets.odd_mv))


def residual_lsb(parameters, offsets, dac, trim, slicer):
    """Pad-referred offset left at the given codes for one slicer, in DAC steps."""
    own = offsets.even_mv if slicer == "even" else offsets.odd_mv
    left = (offsets.pad_mv + dac_shifts(parameters)[dac]
            + (own + trim_shifts(parameters, slicer)[trim]) / parameters.gain)
    return abs(left) / parameters.dac_step_mv
