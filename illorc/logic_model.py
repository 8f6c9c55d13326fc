"""Bit-true replica of rtl/illorc_logic.sv, stepped once a drive period (one bit_valid).

Arithmetic follows the RTL exactly.  Timing is kept to the bit: events that
the RTL spreads over a few ck16 cycles inside one bit period happen together
here, and the trim's ref_clk counts are taken from the mean frequency.  One
case is not kept: a new sensor reading moves the target here from the next
bit, and in the RTL 115 to 228 ck16 cycles later, depending on where tcomp's
114-cycle round stands (a round lent to the trim adds up to 97 cycles once a trim).
A loop update, lock count or search step in the seven bits after a reading
can see the old target there.
"""

DECIMATION = 32
SINC_FULL = DECIMATION ** 3
ACC_FRAC = 6
ACC_MAX = 1023 << ACC_FRAC
PRODUCT_SHIFT = 10
PRODUCT_HALF = 1 << (PRODUCT_SHIFT - 1)
FINE_RESET = 1023
SEARCH_ACC = 512 << ACC_FRAC
MASK16 = 0xFFFF
CYCLES_PER_BIT = 32

# tcomp
A1_FRAC = 12
TARGET_FULL = 32768

# the sensor reading's shaping, (exp(b x) - 1) / b with x the reading's distance from the first
# trim point's, b = 2.1: Taylor terms b^(k-1)/k! for k = 1 to 6 in 14 fractional bits
SHAPE_B = 2.1
SHAPE_FRAC = 14
SHAPE_COEFFICIENTS = (16384, 17203, 12042, 6322, 2655, 929)

# sequencer and band search
START_CYCLES = 2047
SEARCH_SETTLE_BITS = 32
SEARCH_COUNT_BITS = 32
SEARCH_WEIGHT_SUM = 272
SEARCH_MARGIN = 512
BAND_BITS = 5

# band step in closed loop: updates held at a clamp that arm it, and the rail's move in
# 1/64 LSB per code of the trim's band step at the bottom and at the top of the range
HELD_UPDATES = 16
STEP_LOW = 58
STEP_HIGH = 80
BAND_LAST = 31

# holdover and lock detection
FREEZE_RUN = 24
HOLDOVER_RUN = 64
QUIET_UPDATES = 8
BLANK_BITS = 32
RETRY_CYCLES = 16383
LOCK_THRESHOLD = 32
LOCK_UPDATES = 8
LOSS_UPDATES = 4

# trim
SHORT_WINDOW = 256
LONG_WINDOW = 1024
CHECK_WINDOW = 4096
SHORT_TARGET = 4096
# the band step's threshold, 0.9% above 16 MHz like band_search's margin (rtl/trim.sv)
BAND_TARGET = 4133
LONG_TARGET = 16384
CHECK_TARGET = 65536
FREQ_TOLERANCE = 64
# 0.9 density counts a ck16 count as 115/128, which truncates like 29491/32768 for offsets within 64
DENSITY_PER_COUNT = 115
DENSITY_PER_COUNT_SHIFT = 7
KI_SCALE = 186414
DENSITY_HALF = 16384
DENSITY_SPAN = 10240
# windows legal at the first trim point that the engine keeps
KEPT_WINDOWS = 2
MU_MIN = 2048
KDCO_CODES = 64
WINDOW_COUNTS = 16
BAND_STEP_MAX = 255
STEP_COUNT_MAX = 2047

# spread
SPREAD_PERIOD_BITS = 16
SPREAD_PEAK = 8
DEPTH_PER_KI = 1843
DEPTH_SHIFT = 9
DEPTH_MAX = 255 << ACC_FRAC
MEAN_OFFSET = 279
LEVEL_MASK = (1 << 18) - 1
LEVEL_SHIFT = 17


def signed16(value):
    value &= MASK16
    return value - (1 << 16) if value & 0x8000 else value


class Decimator:
    """rtl/decimator.sv: sinc3 by 32, modulo 2^16, cleared at every band change.

    mask widens the modulo for the spread's level decimator, which takes 0 to 8 a bit.
    """

    def __init__(self, mask=MASK16):
        self.mask = mask
        self.clear()

    def clear(self):
        self.integ = [0, 0, 0]
        self.delay = [0, 0, 0]
        self.phase = 0
        self.outputs = 0
        self.full = False
        self.cnt = 0

    def push(self, bit):
        """Take one bit; return the count at the end of a window, else None."""
        mask = self.mask
        i1 = (self.integ[0] + bit) & mask
        i2 = (self.integ[1] + i1) & mask
        i3 = (self.integ[2] + i2) & mask
        self.integ = [i1, i2, i3]
        self.phase = (self.phase + 1) % DECIMATION
        if self.phase:
            return None
        comb1 = (i3 - self.delay[0]) & mask
        comb2 = (comb1 - self.delay[1]) & mask
        comb3 = (comb2 - self.delay[2]) & mask
        self.delay = [i3, comb1, comb2]
        self.cnt = comb3
        if self.outputs != 2:
            self.outputs += 1
        else:
            self.full = True
        return comb3


class LoopFilter:
    """rtl/loop_filter.sv: error, K_I product, integrator with 6 fractional bits, holdover copies, dither.

    depth, where given, is the spread's depth in 1/64 LSB while the spread runs:
    the integrator's floor then lies one LSB above its whole LSB.  held is -1, 0
    or +1 after an update that the clamp held at the bottom, nowhere or at the top.
    """

    def __init__(self, acc=FINE_RESET << ACC_FRAC):
        self.sigma = 0
        self.dither = 0
        self.error = 0
        self.held = 0
        self.preset(acc)

    def preset(self, acc):
        """The loop disabled: the integrator and its two copies follow the preset."""
        self.acc = self.acc_last = self.acc_before = int(acc)

    @staticmethod
    def floor(depth=None):
        return 0 if depth is None else ((int(depth) >> ACC_FRAC) + 1) << ACC_FRAC

    def update(self, cnt, target, k_i, full=True, freeze=False, depth=None):
        self.error = int(target) - int(cnt)
        self.held = 0
        if full and not freeze:
            # k_i * error is exact in the serial multiply, and half a unit is added before >>>
            total = self.acc + ((int(k_i) * self.error + PRODUCT_HALF) >> PRODUCT_SHIFT)
            low = self.floor(depth)
            self.held = -1 if total < low else 1 if total > ACC_MAX else 0
            self.acc_before, self.acc_last = self.acc_last, self.acc
            self.acc = min(max(total, low), ACC_MAX)
        return self.code()

    def jump(self, band_step, up, depth=None):
        """A band step: the rail moved by the trim's band step, in all three copies."""
        if up:
            acc = ACC_MAX - STEP_HIGH * int(band_step)
        else:
            acc = self.floor(depth) + STEP_LOW * int(band_step)
        self.preset(acc)

    def restore(self):
        self.acc = self.acc_last = self.acc_before

    def code(self, spread=0):
        return min(max((self.acc >> ACC_FRAC) + int(spread), 0), 1023)

    def strobe(self):
        """One bit strobe: the dither bit is the carry of the sum made at the strobe before."""
        self.dither = self.sigma >> ACC_FRAC
        self.sigma = (self.sigma & 63) + (self.acc & 63)
        return self.dither


class TsenseDecim:
    """rtl/tsense_decim.sv: sinc2 of bit_t, the first reading by 512, then by 2048."""

    MASK = (1 << 24) - 1

    def __init__(self):
        self.integ = [0, 0]
        self.delay = [0, 0]
        self.phase = 0
        self.long_mode = False
        self.second = False
        self.mu_t = 0
        self.valid = False

    def push(self, bit):
        """Take one bit of bit_t; return a new 16-bit reading, else None."""
        sum1 = (self.integ[0] + bit) & self.MASK
        sum2 = (self.integ[1] + sum1) & self.MASK
        last = 2047 if self.long_mode else 511
        if self.phase != last:
            self.integ = [sum1, sum2]
            self.phase += 1
            return None
        comb1 = (self.integ[1] - self.delay[0]) & self.MASK
        comb2 = (comb1 - self.delay[1]) & self.MASK
        self.delay = [self.integ[1], comb1]
        self.phase = 0
        reading = None
        if self.long_mode:
            value = MASK16 if comb2 >> 22 & 1 else comb2 >> 6 & MASK16
        else:
            value = MASK16 if comb2 >> 18 & 1 else comb2 >> 2 & MASK16
        if self.second:
            self.mu_t, self.valid, reading = value, True, value
        if self.second and not self.long_mode:
            self.long_mode, self.second = True, False
            self.integ, self.delay = [0, 0], [0, 0]
        else:
            self.second = True
            self.integ = [sum1, sum2]
        return reading


def shape(delta):
    """rtl/shape.sv: (exp(b x) - 1) / b in the reading's units, x = delta / 2^16, by Horner.

    Each product is formed on magnitudes and truncated, and the result saturates
    at 65535 counts either side.
    """
    delta = int(delta)
    magnitude = min(abs(delta), MASK16)
    acc = SHAPE_COEFFICIENTS[-1]
    for coefficient in reversed(SHAPE_COEFFICIENTS[:-1]):
        term = (magnitude * acc) >> 16
        acc = coefficient - term if delta < 0 else coefficient + term
    shaped = min((magnitude * acc) >> SHAPE_FRAC, MASK16)
    return -shaped if delta < 0 else shaped


def tcomp(a0, a1, mu_t0, mu_t, offset=0):
    """rtl/tcomp.sv: a0 + a1 shape(mu_t - mu_t0) with a1 in 12 fractional bits, clamped to
    0..32768.

    The product is formed on magnitudes, so the slope term rounds towards zero.
    """
    delta = shape(int(mu_t) - int(mu_t0))
    a1 = signed16(a1)
    magnitude = (abs(a1) * abs(delta)) >> A1_FRAC
    slope = -magnitude if (delta < 0) != (a1 < 0) else magnitude
    return min(max(int(a0) + slope + int(offset), 0), TARGET_FULL)


class Spread:
    """rtl/spread.sv: triangular downspread stepped once a bit, its depth 0.05625 k_i LSB.

    step() stands for one bit strobe.  The phase restarts at 0, the top of the
    triangle, whenever the spread is off.  The target offset is the level's
    sinc3, 279 counts at its mean, and changes with the bitstream's counts.
    """

    def __init__(self, k_i):
        self.depth = min((int(k_i) * DEPTH_PER_KI) >> DEPTH_SHIFT, DEPTH_MAX)
        self.phase = 0
        self.decimator = Decimator(LEVEL_MASK)
        self.offset = 0

    def level(self, phase=None):
        phase = self.phase if phase is None else phase
        return SPREAD_PERIOD_BITS - phase if phase > SPREAD_PEAK else phase

    def step(self, enable):
        total = self.decimator.push(self.level())
        if total is not None:
            self.offset = -((total * MEAN_OFFSET) >> LEVEL_SHIFT)
        self.phase = (self.phase + 1) % SPREAD_PERIOD_BITS if enable else 0

    def clear(self):
        self.decimator.clear()
        self.offset = 0

    def value(self, phase=None):
        """Spread in fine LSB, 0 at the top and -depth at the bottom."""
        return -((self.level(phase) * self.depth + 256) >> 9)

    def profile(self):
        return [self.value(phase) for phase in range(SPREAD_PERIOD_BITS)]


class BandSearch:
    """rtl/band_search.sv: five steps on a triangular-weighted 32-bit count after 32 bits of settling.

    A band is fast when the weighted density exceeds the target by half a count of 32.
    The plain count of the last step fails the search where it is saturated, 0 or 32.
    The closed loop's band step (rule()) lives here too, as in the RTL.
    """

    def __init__(self):
        self.state = "idle"
        self.band = 0
        self.result = 0
        self.step_index = 0
        self.bits = 0
        self.ones = 0
        self.weighted = 0
        self.done = False
        self.saturated = False
        self.held = 0
        self.armed = False
        self.up = False

    @property
    def at_end(self):
        return self.band == (0 if self.up else BAND_LAST)

    @property
    def band_end(self):
        """Held long enough, but no band lies beyond: the code stays at its rail."""
        return self.armed and self.at_end

    def rule(self, closed, blocked, applied, held):
        """One bit of the band step; returns True where the band moves.

        held is the loop filter's clamp at an applied update (-1 bottom, +1 top).
        Sixteen held updates arm the step, and the band moves at the next applied
        update whatever its count, because a bitstream that sticks within an
        update is known only 24 bits later.
        """
        if not closed or blocked:
            self.held, self.armed = 0, False
            return False
        if not applied:
            return False
        if self.armed and not self.at_end:
            self.band += -1 if self.up else 1
            self.held, self.armed = 0, False
            return True
        if not held:
            self.held, self.armed = 0, False
        elif (held > 0) != self.up or self.held == 0:
            self.held, self.armed, self.up = 1, False, held > 0
        elif self.held != HELD_UPDATES:
            self.held += 1
            self.armed = self.held == HELD_UPDATES
        return False

    def start(self):
        self.state, self.result, self.step_index, self.bits = "settle", 0, 4, 0
        self.band = 16
        return True

    def push(self, bit, target):
        """One bit; returns True where the band changes."""
        self.done = self.saturated = False
        if self.state == "settle":
            self.bits += 1
            if self.bits == SEARCH_SETTLE_BITS:
                self.state, self.bits, self.ones, self.weighted = "count", 0, 0, 0
            return False
        if self.state != "count":
            return False
        half = SEARCH_COUNT_BITS // 2
        self.weighted += bit * (self.bits + 1 if self.bits < half else SEARCH_COUNT_BITS - self.bits)
        self.bits += 1
        self.ones += bit
        if self.bits < SEARCH_COUNT_BITS:
            return False
        fast = self.weighted * TARGET_FULL > SEARCH_WEIGHT_SUM * (target + SEARCH_MARGIN)
        kept = self.band if fast else self.result
        if self.step_index == 0:
            # a saturated final count puts the ring back in band 0 for the repeat
            self.saturated = self.ones in (0, SEARCH_COUNT_BITS)
            self.state, self.done = "idle", True
            self.band = 0 if self.saturated else kept
        else:
            self.result = kept
            self.band = kept | (1 << (self.step_index - 1))
            self.step_index -= 1
            self.state, self.bits = "settle", 0
        return True


class Holdover:
    """rtl/holdover.sv: run length of the raw bitstream, freeze at 24, holdover at 64.

    The first 32 bits after a band change are left out of the run.
    """

    def __init__(self):
        self.run = 0
        self.last = 0
        self.blank = 0
        self.freeze = False
        self.holdover = False
        self.long_run = False
        self.quiet = 0
        self.freeze_seen = False

    def clear(self):
        self.run = 0
        self.blank = BLANK_BITS

    def push(self, bit, active, update):
        """One bit; returns True where the loop filter must restore its copy."""
        if self.blank:
            self.blank -= 1
            self.run = 0
        elif self.run == 0 or bit != self.last:
            self.run = 1
        elif self.run != 127:
            self.run += 1
        self.last = bit
        restore = False
        # armed in closed loop only, because the search and the trim saturate healthy modulators
        if not active:
            self.freeze = self.holdover = self.long_run = False
            self.quiet = 0
        else:
            if self.run >= FREEZE_RUN:
                self.long_run = True
                if not self.freeze:
                    self.freeze = restore = True
            if self.run >= HOLDOVER_RUN:
                self.holdover = True
            if update:
                quiet_reset = self.long_run or self.run >= FREEZE_RUN or not self.freeze
                self.long_run = self.run >= FREEZE_RUN
                self.quiet = 0 if quiet_reset else self.quiet + 1

        # the release lands one cycle after the eighth quiet update, which lock_detect sees frozen
        self.freeze_seen = self.freeze
        if active and self.freeze and self.quiet == QUIET_UPDATES:
            self.freeze = self.holdover = False
            self.quiet = 0
        return restore


class LockDetect:
    """rtl/lock_detect.sv: lock after 8 counts within 32 of target, lost after 4 beyond."""

    def __init__(self):
        self.under = self.over = 0
        self.locked = False

    def update(self, cnt, target, active):
        """One bit; cnt is None where the bit ends no window.  Inactive clears at once."""
        if not active:
            self.under = self.over = 0
            self.locked = False
            return self.locked
        if cnt is None:
            return self.locked
        if abs(int(cnt) - int(target)) < LOCK_THRESHOLD:
            self.over = 0
            if self.under == LOCK_UPDATES - 1:
                self.locked = True
            self.under = min(self.under + 1, LOCK_UPDATES)
        else:
            self.under = 0
            if self.over == LOSS_UPDATES - 1:
                self.locked = False
            self.over = min(self.over + 1, LOSS_UPDATES)
        return self.locked


class Logic:
    """rtl/illorc_logic.sv in auto mode with the trim loaded: the cold start and the loop.

    batch, where given, maps mu_t to counts added to tcomp's target.  It stands
    for a batch polynomial, which the RTL does not have.  spread sets the
    control register's spread bit, which acts while the loop is enabled.
    band_step is the trim's band step in fine codes.  steps lists the band
    steps of the closed loop as (bit, band before, band after).
    """

    def __init__(self, phase_sel, k_i, a0, a1, mu_t0, batch=None, spread=False, band_step=0):
        self.batch = batch
        self.band_step = int(band_step)
        self.steps = []
        self.bits = 0
        self.spread_on = bool(spread)
        self.spread = Spread(k_i)
        self.phase_sel = int(phase_sel)
        self.k_i = int(k_i)
        self.trim = (int(a0), int(a1) & MASK16, int(mu_t0))
        self.state = "start"
        self.timer = 0
        self.band = 0
        self.decimator = Decimator()
        self.filter = LoopFilter(FINE_RESET << ACC_FRAC)
        self.tsense = TsenseDecim()
        self.search = BandSearch()
        self.holdover = Holdover()
        self.lock = LockDetect()
        self.int_rst = False
        self.search_fail = False
        self.retry_timer = 0
        self.target = self._target(0)

    @property
    def loop_en(self):
        return self.state == "loop"

    @property
    def spreading(self):
        return self.spread_on and self.loop_en

    @property
    def fine(self):
        return self.filter.code(self.spread.value() if self.spreading else 0)

    def _target(self, mu_t):
        target = tcomp(*self.trim, mu_t, self.spread.offset)
        if self.batch is not None:
            target = min(max(target + self.batch(mu_t), 0), TARGET_FULL)
        return target

    def _change_band(self, band):
        self.band = band
        self.decimator.clear()
        self.spread.clear()
        self.holdover.clear()
        self.int_rst = True

    def step(self, bit_wb, bit_t):
        """One bit period; returns the dither bit that drives the next period."""
        self.int_rst = False
        self.bits += 1
        # the strobe sees the integrator before this bit's update lands
        dither = self.filter.strobe()
        self.spread.step(self.spreading)

        # a new reading acts from the next bit, and in the RTL within 228 cycles
        self.target = self._target(self.tsense.mu_t)
        self.tsense.push(bit_t)

        # sequencer
        if self.state == "start":
            self.timer += CYCLES_PER_BIT
            if self.timer > START_CYCLES:
                self.state = "temperature"
        elif self.state == "temperature" and self.tsense.valid:
            self.state = "search"
            self.search.start()
            self._change_band(self.search.band)
            self.filter.preset(SEARCH_ACC)
            return dither
        elif self.state == "retry":
            # a failed search waits 16384 cycles in band 0 at code 1023, then repeats
            self.retry_timer += CYCLES_PER_BIT
            if self.retry_timer > RETRY_CYCLES:
                self.state, self.retry_timer = "search", 0
                self.search.start()
                self._change_band(self.search.band)
                self.filter.preset(SEARCH_ACC)
                self.lock.update(None, self.target, False)
                return dither

        # band search, decimator, holdover and loop filter on this bit
        searching = self.state == "search"
        changed = self.search.push(bit_wb, self.target)
        cnt = self.decimator.push(bit_wb)
        update = cnt is not None
        restore = self.holdover.push(bit_wb, self.loop_en, update)
        depth = self.spread.depth if self.spreading else None
        applied = False
        if not self.loop_en:
            self.filter.preset(SEARCH_ACC if searching else FINE_RESET << ACC_FRAC)
        elif restore:
            self.filter.restore()
        elif update:
            self.filter.update(cnt, self.target, self.k_i, self.decimator.full,
                               self.holdover.freeze, depth)
            applied = self.decimator.full and not self.holdover.freeze
        self.lock.update(cnt, self.target,
                         self.loop_en and self.decimator.full and not self.holdover.freeze_seen)

        # band step, blocked by the freeze and holdover
        up = self.search.up
        if self.search.rule(self.loop_en, self.holdover.freeze or self.holdover.holdover, applied,
                            self.filter.held if applied else 0):
            self.steps.append((self.bits, self.band, self.search.band))
            self.filter.jump(self.band_step, up, depth)
            self._change_band(self.search.band)
            self.lock.update(None, self.target, False)
        if changed:
            self._change_band(self.search.band)
            if self.search.done:
                self.search_fail = self.search.saturated
                self.state = "retry" if self.search.saturated else "loop"
                self.filter.preset(FINE_RESET << ACC_FRAC if self.search_fail else SEARCH_ACC)
        return dither


def trim_band_step(cycles_at, band, acc, freq_offset):
    """rtl/trim.sv NEIGHBOUR: the count's step to the band that differs in the lowest bit,
    at the found code over the long window, against the found code's 16384 plus a quarter
    of the check's offset."""
    offset = ((int(freq_offset) + 128) & 0xFF) - 128
    step = abs(cycles_at(band ^ 1, acc, LONG_WINDOW) - (LONG_TARGET + (offset >> 2)))
    return min(step, STEP_COUNT_MAX)


def trim_result(first, second):
    """rtl/trim.sv FINISH, SLOPE, SHIFT and GAIN: the trim registers from the two points.

    Each point holds 'densities' (one a phase_sel, as trim_window_density
    gives them), 'mu_t', 'kdco_delta' and 'step_count' (trim_band_step).  Only
    the first two windows legal at the first point are kept, and only they are
    scored at the second.  a1 is the density step over the shaped reading's
    step, so tcomp's line passes through both points.  band_step is the second
    point's step count in fine codes.  Returns phase_sel, k_i, a0, a1, mu_t0 and
    band_step, or raises ValueError where the engine sets cal_fail.
    """
    kept = [k for k in range(32)
            if abs(first["densities"][k] - DENSITY_HALF) <= DENSITY_SPAN][:KEPT_WINDOWS]
    best_score, best = MASK16, None
    for phase_sel in kept:
        d1, d2 = first["densities"][phase_sel], second["densities"][phase_sel]
        score = max(abs(d2 - DENSITY_HALF), abs(d1 - DENSITY_HALF))
        if score < best_score:
            best_score, best = score, (phase_sel, d1, d2)
    mu_distance = abs(second["mu_t"] - first["mu_t"])
    shaped_distance = abs(shape(second["mu_t"] - first["mu_t"]))
    if best is None or best_score > DENSITY_SPAN:
        raise ValueError("trim: no phase_sel gives a density within 0.1875 to 0.8125 at both points")
    if mu_distance < MU_MIN:
        raise ValueError("trim: the two points are too close in temperature")
    phase_sel, d1, d2 = best
    negative = (d2 < d1) != (second["mu_t"] < first["mu_t"])
    quotient = (abs(d2 - d1) << A1_FRAC) // shaped_distance
    if quotient > 32767:
        a1 = 0x8001 if negative else 0x7FFF
    else:
        a1 = (-quotient) & MASK16 if negative else quotient
    denominator = ((first["kdco_delta"] + second["kdco_delta"]) >> 1) & MASK16
    if denominator == 0:
        raise ValueError("trim: K_DCO count is zero")
    k_i = min(KI_SCALE // denominator, MASK16)
    band_step = min((second["step_count"] << ACC_FRAC) // denominator, BAND_STEP_MAX)
    return dict(phase_sel=phase_sel, k_i=k_i, a0=d1, a1=a1, mu_t0=first["mu_t"], band_step=band_step)


def trim_band_and_code(cycles_at):
    """rtl/trim.sv BAND, FINE and CHECK: band and code with fraction locked to 16 MHz by counting.

    cycles_at(band, acc, window) gives the ck16 cycles counted over window
    ref_clk periods.  Returns band, acc and the check count's offset from
    65536, or raises ValueError where the engine sets cal_fail.
    """
    band, bit_index = 16, 4
    while True:
        fast = cycles_at(band, SEARCH_ACC, SHORT_WINDOW) > BAND_TARGET
        weight = 1 << bit_index
        if bit_index == 0:
            band = band if fast else band & ~1
            break
        band = (band if fast else band & ~weight) | (weight >> 1)
        bit_index -= 1

    acc, bit_index, long_window = 0x8000, 15, False
    while True:
        window = LONG_WINDOW if long_window else SHORT_WINDOW
        goal = LONG_TARGET if long_window else SHORT_TARGET
        fast = cycles_at(band, acc, window) > goal
        weight = 1 << bit_index
        kept = acc & ~weight if fast else acc
        if bit_index == 4:
            acc = kept | 0x0008
            break
        acc = kept | (weight >> 1)
        long_window = bit_index <= 6
        bit_index -= 1
    offset = cycles_at(band, acc, CHECK_WINDOW) - CHECK_TARGET
    if abs(offset) > FREQ_TOLERANCE:
        raise ValueError(f"trim: 16 MHz is out of reach (band {band}, check count offset {offset})")
    return band, acc, offset


def trim_kdco(cycles_at, band, acc):
    """rtl/trim.sv KDCO_LOW and KDCO_HIGH: counts at two codes 64 apart around the found code."""
    code = acc >> ACC_FRAC
    low = 0 if code < 32 else 959 if code > 991 else code - 32
    count_low = cycles_at(band, low << ACC_FRAC, LONG_WINDOW)
    count_high = cycles_at(band, (low + KDCO_CODES) << ACC_FRAC, LONG_WINDOW)
    if count_high <= count_low or count_high - count_low > MASK16:
        raise ValueError("trim: the fine code does not raise the count")
    return count_high - count_low


def trim_window_density(counts, freq_offset):
    """rtl/trim.sv WINDOW: one window pair's density from its full counts after a clear.

    The first full count is skipped.  Two counts decide whether the window is
    legal, and sixteen measure a legal one.  The mean is referred to exactly
    16 MHz by the check count's offset, at 0.9 density counts a ck16 count.
    Returns the density and the number of counts used, skipped one included.
    """
    counts = [int(c) for c in counts]
    if len(counts) < 3:
        raise ValueError("trim: a window needs three full counts or more")
    two = (counts[1] + counts[2]) >> 1
    if abs(two - DENSITY_HALF) > DENSITY_SPAN:
        mean, used = two, 3
    else:
        if len(counts) < WINDOW_COUNTS + 1:
            raise ValueError(f"trim: a legal window needs {WINDOW_COUNTS + 1} full counts")
        mean, used = sum(counts[1:WINDOW_COUNTS + 1]) >> 4, WINDOW_COUNTS + 1
    offset = ((int(freq_offset) + 128) & 0xFF) - 128
    corrected = mean - ((offset * DENSITY_PER_COUNT) >> DENSITY_PER_COUNT_SHIFT)
    return min(max(corrected, 0), TARGET_FULL), used
