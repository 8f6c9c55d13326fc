import json
import math
import os
import sys
from dataclasses import replace
from pathlib import Path

import cocotb
from cocotb.triggers import Event, FallingEdge, RisingEdge, Timer
from cocotb.utils import get_sim_time

sys.path[:0] = [str(Path(__file__).resolve().parent), str(Path(__file__).resolve().parents[2])]

import logic_checks as checks  # noqa: E402
from illorc import model  # noqa: E402
from illorc.plant import Plant  # noqa: E402

CONTROL, BAND, FINE, PHASE_SEL, TARGET, K_I, A0, A1, MU_T0, COMMAND = range(10)
MU_T, TARGET_LIVE, FINE_LIVE, CNT, STATUS, KDCO = range(10, 16)
TRIM_FIRST, TRIM_SECOND, TRIM_LOAD = 1, 2, 4
CONTROL_AUTO = 0x1e
CONTROL_SPREAD = 0x20

TRIM_TEMPS = (25.0, 85.0)
LOCK_BY_US = 8000.0
LOCK_PPM = 200.0
TRIM_PPM = 300.0
WINDOW_BITS = 128
RECOVERY_US = 8000.0
SENSOR_SETTLE_US = 16000.0

# The top may stray by half the depth's 5% (250 ppm) and 50 ppm more for the plant's Kmu
# against the 1.7 that the target offset assumes. A window is sixteen triangle periods.
SPREAD_BITS = 256
SPREAD_SETTLE_US = 2000.0
SPREAD_TOP_PPM = 300.0
SPREAD_DEPTH_PCT = (0.95, 1.05)
SPREAD_CODE_LSB = 1.5
KDCO_FACTORS = (1.0, 0.75, 1.25)

# sequencer states as rtl/sequencer.sv encodes them
WAIT_TRIM_STATE = 2
SEARCH_STATE = 3
RETRY_STATE = 7

# search steps of 32 settling and 32 counted bits, and the wait for a flag from a stuck search
SEARCH_STEPS = 5
SETTLE_BITS = 32
COUNT_BITS = 32
SEARCH_CODE = 512
SEARCH_FLAG_US = 2500.0
TOGGLE_BITS = 23
TOGGLE_US = 3000.0
UPDATE_BITS = 32

# band step cases: lock within 20 ms of the disturbance's end, the lock band placed in band 12
RELOCK_US = 20000.0
STEP_BAND = 12
STEP_JUMP_PCT = 0.5
BAND_OFFSETS = (-3, -1, 1, 3)
STUCK_AT_US = 2000.0
HELD_SHORT = 15

# trim states as rtl/trim.sv encodes them, and how far into each the reference stops
REF_LOSS_STEPS = [("BAND", 1, 300.0), ("FINE", 2, 300.0), ("CHECK", 3, 1000.0),
                  ("KDCO_LOW", 4, 300.0), ("KDCO_HIGH", 5, 300.0), ("WINDOW", 6, 2000.0)]
REF_LOSS_WAIT_US = 12000.0


class Harness:
    def __init__(self, dut, plant):
        self.dut = dut
        self.records = []
        self.misses = []
        self.latencies = []
        self.code_steps = 0
        self.stuck = None
        self.pattern = None
        self.pending = None
        self.resets = 0
        self.reset_us = 0.0
        self.watch_spread = False
        self.spread_figures = []
        self.search_steps = []
        self.search_step_at = None
        self.use(plant)

    def use(self, plant, temp_c=None, scale=1.0):
        self.plant = plant
        self.modulator = plant.modulator()
        self.temp = plant.temp_c if temp_c is None else temp_c
        self.scale = scale
        self.freqs = {}

    def move(self, temp_c=None, scale=None):
        self.temp = self.temp if temp_c is None else temp_c
        self.scale = self.scale if scale is None else scale
        self.freqs = {}

    def miss(self, case, text):
        self.misses.append(f"{case}: {text}")

    def frequency(self, band, fine, dither):
        key = (band, fine, dither)
        if key not in self.freqs:
            self.freqs[key] = self.scale * self.plant.ck16_hz(band, fine, float(dither), self.temp)
        return self.freqs[key]

    # plant, one bit each comparator clock
    async def driver(self):
        dut = self.dut
        while True:
            await RisingEdge(dut.cmp_ck)
            word = int(dut.monitor.value)
            phase_sel, band = word >> 27, (word >> 22) & 31
            fine, dither = (word >> 12) & 1023, (word >> 11) & 1
            if word & 15 != self.resets:
                self.resets = word & 15
                self.modulator.reset()

            freq = self.frequency(band, fine, dither)
            bit = self.modulator.bit(freq, phase_sel, self.temp)
            if self.pattern is not None:
                bit = self.pattern()
            dut.bit_wb.value = bit if self.stuck is None else self.stuck
            dut.bit_t.value = self.plant.sensor_bit(self.temp)
            dut.half_period_fs.value = int(round(0.5e15 / freq))

            record = {
                "time_us": get_sim_time("us"), "phase_sel": phase_sel, "band": band,
                "fine": fine, "dither": dither, "freq_hz": freq,
                "locked": (word >> 10) & 1, "holdover": (word >> 9) & 1,
                "cal_fail": (word >> 8) & 1, "freeze": (word >> 7) & 1,
                "loop_en": (word >> 6) & 1, "trim_busy": (word >> 5) & 1,
                "state": int(dut.dut.sequencer_0.state.value),
                "search_fail": int(dut.dut.sequencer_0.search_fail.value),
            }
            if self.watch_spread:
                spread = int(dut.spread_code.value)
                record["spread"] = spread - 1024 if spread & 512 else spread
            # the search holds a step's count through the next step's settling, and a kept
            # last trial leaves the band as it is, so the sequencer's state marks its end
            last = self.records[-1] if self.records else None
            if (last is not None and last["state"] == SEARCH_STATE
                    and (band != last["band"] or record["state"] != SEARCH_STATE)
                    and self.search_step_at != len(self.records) - 1):
                self.search_step_at = len(self.records)
                search = dut.dut.band_search_0
                self.search_steps.append({
                    "band": last["band"], "freq_hz": last["freq_hz"], "phase_sel": last["phase_sel"],
                    "ones": int(search.ones.value),
                    "weighted": int(search.weighted.value) if hasattr(search, "weighted") else None,
                })
            self.records.append(record)

            if self.pending is not None:
                limit, stop, event = self.pending
                if record["time_us"] >= limit or (stop is not None and stop(record)):
                    self.pending = None
                    event.set()

    async def run_for(self, duration_us, stop=None):
        """Run until stop(record) holds or the time passes; returns the last record."""
        event = Event()
        self.pending = (get_sim_time("us") + duration_us, stop, event)
        await event.wait()
        return self.records[-1]

    async def run_bits(self, count):
        """Run for a number of bits; returns the last record."""
        mark = len(self.records)
        return await self.run_for(1e6, lambda r: len(self.records) >= mark + count)

    async def reset(self):
        dut = self.dut
        self.records = []
        dut.rst_n.value = 0
        dut.half_period_fs.value = int(round(0.5e15 / self.frequency(0, 1023, 0)))
        await Timer(300, "ns")
        dut.rst_n.value = 1
        self.reset_us = get_sim_time("us")
        await Timer(300, "ns")

    async def write(self, address, data):
        dut = self.dut
        await FallingEdge(dut.ck16)
        dut.bus_sel.value = 1
        dut.bus_we.value = 1
        dut.bus_addr.value = address
        dut.bus_wdata.value = data & 0xffff
        await FallingEdge(dut.ck16)
        dut.bus_sel.value = 0
        dut.bus_we.value = 0

    async def read(self, address):
        dut = self.dut
        await FallingEdge(dut.ck16)
        dut.bus_sel.value = 1
        dut.bus_we.value = 0
        dut.bus_addr.value = address
        await FallingEdge(dut.ck16)
        dut.bus_sel.value = 0
        await FallingEdge(dut.ck16)
        return int(dut.bus_rdata.value)

    async def load_trim(self, words):
        await self.write(PHASE_SEL, phase_sel_word(words))
        for address, name in [(K_I, "k_i"), (A0, "a0"), (A1, "a1"), (MU_T0, "mu_t0")]:
            await self.write(address, words[name])
        await self.write(COMMAND, TRIM_LOAD)

    async def target_hz(self):
        """Frequency at which the plant gives the density that the logic targets now."""
        target = await self.read(TARGET_LIVE)
        phase_sel = self.records[-1]["phase_sel"]
        return checks.frequency_for(lambda f: self.plant.density(f, phase_sel, self.temp),
                                    target / checks.TARGET_SCALE)

    async def lock_error(self, case, limit_ppm):
        error = checks.mean_error_ppm(self.records[-WINDOW_BITS:], await self.target_hz())
        cocotb.log.info("%s: mean error %+.1f ppm", case, error)
        if abs(error) > limit_ppm:
            self.miss(case, f"mean frequency {error:+.0f} ppm from the target, limit {limit_ppm:.0f} ppm")
        return error

    async def restart_search(self):
        await self.write(COMMAND, TRIM_LOAD)
        await self.run_for(40)
        return await self.run_for(2000, lambda r: r["loop_en"] or r["state"] == RETRY_STATE)


def phase_sel_word(words):
    """Register 0x3 holds phase_sel in bits 4:0 and the band step in bits 15:8."""
    return words["phase_sel"] | words.get("band_step", 0) << 8


def sweep_words(plant, density):
    """Trim words with a flat target at a density, in the window that the trim would choose."""
    words = checks.trim_words(plant, TRIM_TEMPS)
    words.update(a0=int(round(density * checks.TARGET_SCALE)), a1=0)
    return words


def sweep_target_hz(plant, density):
    phase_sel = checks.trim_words(plant, TRIM_TEMPS)["phase_sel"]
    return checks.frequency_for(lambda f: plant.density(f, phase_sel), density)


# cases

async def cold_start(h, name, plant):
    h.use(plant)
    await h.reset()
    await h.load_trim(checks.trim_words(plant, TRIM_TEMPS))
    await h.run_for(h.reset_us + LOCK_BY_US - get_sim_time("us"))
    locks = [r["time_us"] for r in h.records if r["locked"]]
    if not locks:
        h.miss(name, "no lock by 8 ms")
    else:
        cocotb.log.info("%s: locked at %.0f us after reset", name, locks[0] - h.reset_us)
    await h.lock_error(name, LOCK_PPM)
    if any(r["holdover"] or r["freeze"] for r in h.records):
        h.miss(name, "holdover or freeze during a clean start")


def log_search_steps(h, case, target):
    """Trial band, the plant's density as a count, the counts and the decision of each search step."""
    steps, h.search_steps = h.search_steps[-SEARCH_STEPS:], []
    found = h.records[-1]["band"]
    for step, trial in enumerate(steps):
        ideal = COUNT_BITS * h.plant.density(trial["freq_hz"], trial["phase_sel"], h.temp)
        following = steps[step + 1]["band"] if step + 1 < len(steps) else found
        kept = following & trial["band"] == trial["band"]
        weighted = "" if trial["weighted"] is None else f", weighted {trial['weighted']}"
        cocotb.log.info("%s: step %d, band %d, ideal count %.2f against %.2f, count %d%s, %s", case,
                        step, trial["band"], ideal, target / 1024, trial["ones"], weighted,
                        "kept" if kept else "dropped")


async def band_sweep(h, corner, plant, densities=(0.25, 0.5, 0.75)):
    h.use(plant)
    await h.reset()
    h.search_steps = []
    first = True
    for density in densities:
        f_target = sweep_target_hz(plant, density)
        for band in range(32):
            case = f"band sweep at {corner}, band {band} at density {density}"
            scale = f_target / plant.ck16_hz(band, 400)
            h.move(scale=scale)
            words = sweep_words(plant, density)
            if first:
                await h.load_trim(words)
                await h.run_for(4000, lambda r: r["loop_en"] or r["state"] == RETRY_STATE)
                first = False
            else:
                await h.write(A0, words["a0"])
                await h.restart_search()
            log_search_steps(h, case, words["a0"])
            found = h.records[-1]["band"]
            reach = scale * plant.ck16_hz(found, 0) <= f_target <= scale * plant.ck16_hz(found, 1023)
            if h.records[-1]["search_fail"]:
                h.miss(case, f"search_fail set, the search back in band {found}")
            elif not h.records[-1]["loop_en"]:
                h.miss(case, "the search did not end")
            elif not (checks.within_one_band(found, band) and reach):
                h.miss(case, f"search ended on band {found}")


ONSET_STATES = {
    "from reset": lambda r: not r["loop_en"],
    "in lock": lambda r: r["locked"],
    "during the search": lambda r: not r["loop_en"],
    "before lock": lambda r: r["loop_en"] and not r["locked"],
}


async def stuck_case(h, name, state, level, before_us=0.0, flag_us=300.0, hold_us=300.0):
    """Stick bit_wb, measure the flag, hold, release and wait for lock again."""
    case = f"{name}, {state}"
    start = len(h.records)
    if before_us or not h.records:
        await h.run_for(before_us)
    onset = get_sim_time("us")
    onset_fine = h.records[-1]["fine"]
    if not ONSET_STATES[state](h.records[-1]):
        h.miss(case, "the fault did not start in that state")
    h.stuck = level
    await h.run_for(flag_us, lambda r: r["holdover"] or r["search_fail"])
    await h.run_for(hold_us)
    h.stuck = None

    during = h.records[start:]
    enabled = [r["time_us"] for r in during if r["loop_en"]]
    latency = checks.flag_latency_us(during, onset)
    failed = checks.flag_latency_us(during, onset, ("search_fail",))
    if failed < latency:
        # a search that saw the fault ended with search_fail before the loop was enabled
        cocotb.log.info("%s: search_fail %.1f us after the onset", case, failed)
    elif math.isinf(latency):
        # the wait stands in as a lower bound, so the figure fails too
        h.miss(case, "never flagged")
        h.latencies.append(flag_us)
    else:
        h.latencies.append(latency - max(enabled[0] - onset, 0.0) if enabled else latency)
    if any(r["holdover"] and not r["loop_en"] for r in during):
        h.miss(case, "holdover set while the loop was disabled")
    steps = checks.code_steps(during)
    h.code_steps += steps
    frozen = [r["fine"] for r in during if r["holdover"]]
    if frozen and h.records[start]["loop_en"] and abs(frozen[0] - onset_fine) > 1:
        h.miss(case, f"code frozen at {frozen[0]} against {onset_fine} before the fault")

    last = await h.run_for(RECOVERY_US, lambda r: r["locked"] and not r["holdover"])
    if not last["locked"] or last["holdover"]:
        h.miss(case, "no lock after the bitstream recovered")


async def stuck_sweep(h, plant):
    h.use(plant)
    for density in (0.25, 0.5, 0.75):
        f_target = sweep_target_hz(plant, density)
        for level in (0, 1):
            name = f"stuck at {level}, density {density}"
            h.move(scale=f_target / plant.ck16_hz(plant.lock_band, 400))
            await h.reset()
            h.dut.expect_output.value = 1
            await h.load_trim(sweep_words(plant, density))
            await stuck_case(h, name, "from reset", level, flag_us=3500.0)
            await stuck_case(h, name, "in lock", level)

            await h.write(COMMAND, TRIM_LOAD)
            await h.run_for(40)
            await stuck_case(h, name, "during the search", level, before_us=150.0, flag_us=800.0)

            await h.restart_search()
            await stuck_case(h, name, "before lock", level, before_us=80.0)
    h.dut.expect_output.value = 0


async def lock_from_reset(h, case, plant):
    h.use(plant)
    await h.reset()
    await h.load_trim(checks.trim_words(plant, TRIM_TEMPS))
    last = await h.run_for(LOCK_BY_US, lambda r: r["locked"])
    if not last["locked"]:
        h.miss(case, "no lock from reset")
    return last["locked"]


async def search_stuck_case(h, case, level, step):
    """Stick bit_wb from the search's start (step 0) or halfway into the count of a step."""
    start = len(h.records)
    await h.write(COMMAND, TRIM_LOAD)
    last = await h.run_for(40, lambda r: r["state"] == SEARCH_STATE)
    if last["state"] != SEARCH_STATE:
        h.miss(case, "the search did not start")
        return
    if step:
        await h.run_bits((step - 1) * (SETTLE_BITS + COUNT_BITS) + SETTLE_BITS + COUNT_BITS // 2)
    onset = get_sim_time("us")
    mark = len(h.records)
    h.stuck = level
    await h.run_for(SEARCH_FLAG_US, lambda r: r["holdover"] or r["search_fail"])
    flagged = len(h.records) - 1
    await h.run_for(300)
    h.stuck = None

    during = h.records[mark:]
    flag = h.records[flagged]
    if not (flag["holdover"] or flag["search_fail"]):
        h.miss(case, f"never flagged within {SEARCH_FLAG_US:.0f} us")
    else:
        kind = "search_fail" if flag["search_fail"] else "holdover"
        cocotb.log.info("%s: %s %.1f us after the onset, band %d, code %d, last trial band %d",
                        case, kind, flag["time_us"] - onset, flag["band"], flag["fine"],
                        h.records[flagged - 1]["band"])
        frozen = [r["fine"] for r in during if r["holdover"]]
        if frozen and abs(frozen[0] - SEARCH_CODE) > 1:
            h.miss(case, f"code frozen at {frozen[0]}, not at the search's code")
    if any(r["holdover"] and not r["loop_en"] for r in h.records[start:]):
        h.miss(case, "holdover set while the loop was disabled")
    waiting = [r for before, r in zip(during, during[1:])
               if before["state"] == RETRY_STATE and r["state"] == RETRY_STATE]
    if any(r["band"] or r["loop_en"] or r["fine"] != 1023 for r in waiting):
        h.miss(case, "the ring left band 0 at code 1023 while the search waited to repeat")
    h.code_steps += checks.code_steps(during)

    last = await h.run_for(RECOVERY_US, lambda r: r["locked"] and not r["holdover"])
    if not last["locked"] or last["holdover"]:
        h.miss(case, "no lock after the bitstream recovered")


async def search_stuck(h, plant):
    if await lock_from_reset(h, "stuck in the search", plant):
        h.dut.expect_output.value = 1
        for level in (0, 1):
            for step in range(SEARCH_STEPS + 1):
                where = f"in step {step}" if step else "from the start"
                await search_stuck_case(h, f"stuck at {level} in the search, {where}", level, step)
    h.dut.expect_output.value = 0


async def update_positions(h, plant):
    """Stuck at 0 and 1 in lock, with the onset at each bit position of the update frame."""
    if await lock_from_reset(h, "stuck at each update position", plant):
        h.dut.expect_output.value = 1
        first = len(h.latencies)
        for level in (0, 1):
            for position in range(UPDATE_BITS):
                await h.run_bits(UPDATE_BITS + (position - int(h.dut.dut.decimator_0.phase.value))
                                 % UPDATE_BITS)
                await stuck_case(h, f"stuck at {level}, bit {position} of the update", "in lock", level,
                                 hold_us=40.0)
        latencies = h.latencies[first:]
        if latencies:
            cocotb.log.info("stuck at each update position: holdover %.1f to %.1f us after the onset",
                            min(latencies), max(latencies))
    h.dut.expect_output.value = 0


async def toggle_in_lock(h, plant):
    case = f"bitstream toggling every {TOGGLE_BITS} bits in lock"
    if not await lock_from_reset(h, case, plant):
        return
    mark = len(h.records)
    h.pattern = checks.toggling(TOGGLE_BITS)
    await h.run_for(TOGGLE_US)
    h.pattern = None
    during = h.records[mark:]
    cocotb.log.info("%s: holdover in %d bits, freeze in %d, locked at the end %d", case,
                    sum(r["holdover"] for r in during), sum(r["freeze"] for r in during),
                    during[-1]["locked"])
    if any(r["holdover"] for r in during):
        h.miss(case, "holdover set")
    last = await h.run_for(RECOVERY_US, lambda r: r["locked"] and not r["holdover"])
    if not last["locked"]:
        h.miss(case, "no lock after the toggling ended")


class PlantView:
    """A plant with its ring's tuning changed by a factor, every other part kept."""

    def __init__(self, plant, factor):
        self.plant, self.factor = plant, factor

    def __getattr__(self, name):
        return getattr(self.plant, name)


class Scaled(PlantView):
    """The ring at a fixed factor of its own frequency."""

    def ck16_hz(self, band, code, dither_mean=0.0, temp_c=None, vdd=None):
        return self.factor * self.plant.ck16_hz(band, code, dither_mean, temp_c, vdd)


def placed(plant, band=STEP_BAND, code=400):
    """The plant scaled so that 16 MHz lies at a band and code at its own temperature."""
    return Scaled(plant, checks.F_OUT / plant.ck16_hz(band, code))


def log_band_steps(h, case, mark):
    """Frequency before and after every band change with the loop running; returns the jumps in %."""
    jumps = []
    records = h.records[mark:]
    for before, after in zip(records, records[1:]):
        if before["loop_en"] and after["loop_en"] and after["band"] != before["band"]:
            jump = (after["freq_hz"] / before["freq_hz"] - 1) * 100
            jumps.append(jump)
            cocotb.log.info("%s: band step %d to %d at %.1f us, %.4f to %.4f MHz (%+.3f%%)", case,
                            before["band"], after["band"], after["time_us"], before["freq_hz"] / 1e6,
                            after["freq_hz"] / 1e6, jump)
            if abs(jump) >= STEP_JUMP_PCT:
                h.miss(case, f"band step {before['band']} to {after['band']} moved the clock {jump:+.2f}%")
    return jumps


async def relock(h, case, since_us, healthy=True):
    """Lock within 20 ms of the disturbance's end, without freeze or holdover on a healthy stream."""
    mark = len(h.records)
    last = await h.run_for(since_us + RELOCK_US - get_sim_time("us"), lambda r: r["locked"])
    # a holdover still set from the fault is left out, as it clears after 8 quiet updates
    while mark < len(h.records) and (h.records[mark]["freeze"] or h.records[mark]["holdover"]):
        mark += 1
    if not last["locked"]:
        h.miss(case, f"no lock within {RELOCK_US / 1000:.0f} ms, band {last['band']}, code {last['fine']}")
    else:
        cocotb.log.info("%s: locked %.1f us after the disturbance, band %d, code %d", case,
                        last["time_us"] - since_us, last["band"], last["fine"])
    if healthy and any(r["freeze"] or r["holdover"] for r in h.records[mark:]):
        h.miss(case, "freeze or holdover on a healthy bitstream")
    return last["locked"]


def beyond(plant, offset):
    """Ring scale that puts 16 MHz offset band steps beyond the fine range of STEP_BAND, near the
    end of that band's range that the loop reaches last."""
    return plant.ck16_hz(STEP_BAND, 400) / plant.ck16_hz(STEP_BAND + offset, 60 if offset > 0 else 980)


async def enabled_off(h, case, plant, offset):
    """The loop enabled in STEP_BAND with 16 MHz offset band steps beyond its fine range."""
    h.use(plant)
    await h.reset()
    h.dut.expect_output.value = 1
    await h.load_trim(checks.trim_words(plant, TRIM_TEMPS))
    last = await h.run_for(LOCK_BY_US, lambda r: r["loop_en"])
    h.move(scale=beyond(plant, offset))
    mark = len(h.records)
    cocotb.log.info("%s: loop enabled in band %d", case, last["band"])
    await relock(h, case, last["time_us"])
    log_band_steps(h, case, mark)
    await h.run_for(500)
    await h.lock_error(case, LOCK_PPM)
    h.dut.expect_output.value = 0


async def search_released(h, plant, case, into_bits, repeat_bits=None):
    """A bitstream stuck at 0 from a point of the search's last step, back 2 ms after the stuck
    start, or where given that far into a repeated search."""
    h.use(plant)
    await h.reset()
    h.dut.expect_output.value = 1
    await h.load_trim(checks.trim_words(plant, TRIM_TEMPS))
    await h.run_for(LOCK_BY_US, lambda r: r["state"] == SEARCH_STATE)
    await h.run_bits((SEARCH_STEPS - 1) * (SETTLE_BITS + COUNT_BITS) + into_bits)
    h.stuck = 0
    if repeat_bits is None:
        await h.run_for(STUCK_AT_US)
    else:
        await h.run_for(STUCK_AT_US, lambda r: r["state"] == RETRY_STATE)
        await h.run_for(STUCK_AT_US, lambda r: r["state"] == SEARCH_STATE)
        await h.run_bits(repeat_bits)
    h.stuck = None
    release = get_sim_time("us")
    mark = len(h.records)
    last = h.records[-1]
    cocotb.log.info("%s: released in state %d, band %d, search_fail %d", case, last["state"],
                    last["band"], last["search_fail"])
    await relock(h, case, release)
    log_band_steps(h, case, mark)
    if h.records[-1]["locked"]:
        await h.run_for(500)
        await h.lock_error(case, LOCK_PPM)
    h.dut.expect_output.value = 0


async def last_trial_off(h, corner, plant, density):
    """Target 0.14 or 0.86 with the last search trial a full band step slower or faster."""
    case = f"target {density} at {corner}, last trial a band step off"
    # The last trial is always odd. For 0.86 the target sits at code 512 of the even band above
    # it, a full band step slower. For 0.14 it sits at code 470 of the even band below it, which
    # the margin keeps, so the last trial is slower by the band step less the margin.
    band, code = (STEP_BAND, 470) if density < 0.5 else (STEP_BAND + 2, 512)
    h.use(plant)
    await h.reset()
    h.move(scale=sweep_target_hz(plant, density) / plant.ck16_hz(band, code))
    h.search_steps = []
    words = sweep_words(plant, density)
    await h.load_trim(words)
    last = await h.run_for(LOCK_BY_US, lambda r: r["loop_en"] or r["state"] == RETRY_STATE)
    log_search_steps(h, case, words["a0"])
    mark = len(h.records)
    if last["search_fail"] or not last["loop_en"]:
        h.miss(case, f"search_fail set, band {last['band']}")
        return
    await relock(h, case, last["time_us"])
    log_band_steps(h, case, mark)


async def stuck_short(h, plant, level):
    """Stuck at 0 or 1 with the code held at the bottom one update short of arming the step."""
    case = f"stuck at {level} one update short of the band step"
    h.use(plant)
    await h.reset()
    h.dut.expect_output.value = 1
    await h.load_trim(checks.trim_words(plant, TRIM_TEMPS))
    await h.run_for(LOCK_BY_US, lambda r: r["loop_en"])
    h.move(scale=beyond(plant, 1))
    search = h.dut.dut.band_search_0
    last = await h.run_for(RELOCK_US, lambda r: int(search.held.value) == HELD_SHORT)
    if int(search.held.value) != HELD_SHORT:
        h.miss(case, "the code was never held at its rail")
        return
    # the fault starts halfway into the next update, so that update sees half a stuck count
    await h.run_bits(UPDATE_BITS // 2)
    band, code = last["band"], h.records[-1]["fine"]
    onset = get_sim_time("us")
    mark = len(h.records)
    h.stuck = level
    await h.run_for(300.0)
    h.stuck = None
    during = h.records[mark:]
    frozen = [r["fine"] for r in during if r["holdover"]]
    moved = [r["band"] for r in during if r["band"] != band]
    latency = checks.flag_latency_us(during, onset)
    h.latencies.append(latency if math.isfinite(latency) else 300.0)
    cocotb.log.info("%s: band %d, code %d at the onset, holdover %s, code held %s, band %s", case,
                    band, code, any(r["holdover"] for r in during), frozen[:1] or "none",
                    moved[:1] or "unchanged")
    if moved:
        h.miss(case, f"band moved to {moved[0]} during the stuck bitstream")
    if not frozen:
        h.miss(case, "holdover never set")
    if frozen and abs(frozen[0] - code) > 1:
        h.miss(case, f"code frozen at {frozen[0]} against {code} before the fault")
    h.code_steps += checks.code_steps(during)
    mark = len(h.records)
    await relock(h, case, get_sim_time("us"), healthy=False)
    log_band_steps(h, case, mark)
    h.dut.expect_output.value = 0


async def spread_at_end(h, plant, code):
    """The spread on with the lock code near one end of the fine range."""
    case = f"spread with the lock near code {code}"
    h.use(plant)
    await h.reset()
    h.dut.expect_output.value = 1
    await h.write(CONTROL, CONTROL_AUTO | CONTROL_SPREAD)
    await h.load_trim(checks.trim_words(plant, TRIM_TEMPS))
    h.watch_spread = True
    last = await h.run_for(LOCK_BY_US, lambda r: r["loop_en"])
    h.move(scale=plant.ck16_hz(last["band"], 400) / plant.ck16_hz(last["band"], code))
    mark = len(h.records)
    await relock(h, case, last["time_us"])
    await h.run_for(1000)
    h.watch_spread = False
    log_band_steps(h, case, mark)
    locked = [r for r in h.records[mark:] if r["locked"]]
    clipped = sum(r["fine"] == 0 or r["fine"] - r["spread"] > 1023 for r in locked)
    cocotb.log.info("%s: %d bits in lock, %d with the code at 0, band %d, top code %d", case,
                    len(locked), clipped, h.records[-1]["band"],
                    max((r["fine"] - r["spread"] for r in locked), default=-1))
    if clipped:
        h.miss(case, f"code and spread clipped in {clipped} bits of the lock")
    await h.write(CONTROL, CONTROL_AUTO)
    h.dut.expect_output.value = 0


async def band_step_cases(h, plants):
    # from the start of the last count, halfway into the last settling, and released in the
    # third count of a repeat, where the search ends in a band whose range misses 16 MHz
    await search_released(h, plants["tt"], "stuck at 0 from the last count, released 2 ms later",
                          SETTLE_BITS)
    await search_released(h, plants["tt"], "stuck at 0 from the last settling, released 2 ms later",
                          SETTLE_BITS // 2)
    await search_released(h, plants["tt"], "stuck at 0 from the last settling, released in a repeat",
                          SETTLE_BITS // 2, 2 * (SETTLE_BITS + COUNT_BITS) + SETTLE_BITS + COUNT_BITS // 2)
    for corner in ("slow", "fast"):
        plant = placed(plants[corner])
        for offset in BAND_OFFSETS:
            await enabled_off(h, f"loop enabled {abs(offset)} band{'s' * (abs(offset) > 1)} "
                              f"{'fast' if offset < 0 else 'slow'} at {corner}", plant, offset)
        for density in (0.14, 0.86):
            await last_trial_off(h, corner, plant, density)
    tt = placed(plants["tt"])
    for level in (0, 1):
        await stuck_short(h, tt, level)
    for code in (30, 1000):
        await spread_at_end(h, tt, code)


async def out_enable_toggle(h):
    for gap in (3, 7, 11):
        await h.write(CONTROL, CONTROL_AUTO & ~0x04)
        await h.run_for(gap)
        await h.write(CONTROL, CONTROL_AUTO)
        await h.run_for(gap)


async def lock_loss(h, plant):
    case = "lock loss"
    h.use(plant)
    await h.reset()
    await h.load_trim(checks.trim_words(plant, TRIM_TEMPS))
    last = await h.run_for(LOCK_BY_US, lambda r: r["locked"])
    if not last["locked"]:
        h.miss(case, "no lock before the step")
        return
    await h.run_for(500)
    h.move(scale=1.03)
    last = await h.run_for(1000, lambda r: not r["locked"])
    if last["locked"]:
        h.miss(case, "lock kept after a 3% step")
    last = await h.run_for(6000, lambda r: r["locked"])
    if not last["locked"]:
        h.miss(case, "no lock again within 6 ms of the step")
    await h.run_for(1000)
    await h.lock_error(case, LOCK_PPM)
    await out_enable_toggle(h)


async def trim_case(h, case, plant, expected_phase_sel=None):
    h.use(plant, temp_c=TRIM_TEMPS[0])
    await h.reset()
    h.dut.ref_run.value = 1
    await h.run_for(100)
    for command, temp_c in [(TRIM_FIRST, TRIM_TEMPS[0]), (TRIM_SECOND, TRIM_TEMPS[1])]:
        h.move(temp_c=temp_c)
        await h.write(COMMAND, command)
        await h.run_for(40)
        last = await h.run_for(60000, lambda r: not r["trim_busy"])
        if last["trim_busy"] or last["cal_fail"]:
            h.miss(case, f"trim point at {temp_c} C failed")
            h.dut.ref_run.value = 0
            return
    h.dut.ref_run.value = 0

    # the registers take the trim's words in the cycle after trim busy falls
    await h.run_bits(1)
    word = await h.read(PHASE_SEL)
    phase_sel, band_step = word & 31, word >> 8
    regs = h.dut.dut.regs_0
    cocotb.log.info("%s: trim words phase_sel %d, k_i %d, a0 %d, a1 %d, mu_t0 %d, band_step %d", case,
                    phase_sel, int(regs.k_i.value), int(regs.a0.value), int(regs.a1.value),
                    int(regs.mu_t0.value), band_step)
    if not 0 < band_step < 255:
        h.miss(case, f"band step {band_step} codes")
    if expected_phase_sel is not None and phase_sel != expected_phase_sel:
        h.miss(case, f"phase_sel {phase_sel}, expected {expected_phase_sel}")
    last = await h.run_for(LOCK_BY_US, lambda r: r["locked"])
    if not last["locked"]:
        h.miss(case, f"no lock at {TRIM_TEMPS[1]} C after the trim")
        return
    await h.run_for(1000)
    error = checks.mean_error_ppm(h.records[-WINDOW_BITS:], checks.F_OUT)
    cocotb.log.info("%s: %+.1f ppm from 16 MHz at %.0f C, phase_sel %d", case, error, TRIM_TEMPS[1], phase_sel)
    if abs(error) > TRIM_PPM:
        h.miss(case, f"{error:+.0f} ppm from 16 MHz at {TRIM_TEMPS[1]} C")

    # two readings of 2048 bits span the sensor's window, and the loop then follows the target
    h.move(temp_c=TRIM_TEMPS[0])
    await h.run_for(SENSOR_SETTLE_US)
    error = checks.mean_error_ppm(h.records[-WINDOW_BITS:], checks.F_OUT)
    cocotb.log.info("%s: %+.1f ppm from 16 MHz at %.0f C", case, error, TRIM_TEMPS[0])
    if abs(error) > TRIM_PPM:
        h.miss(case, f"{error:+.0f} ppm from 16 MHz at {TRIM_TEMPS[0]} C")


class KdcoScaled(PlantView):
    """The fine-code slope scaled about code 512."""

    def ck16_hz(self, band, code, dither_mean=0.0, temp_c=None, vdd=None):
        centre = self.plant.ck16_hz(band, 512, 0.0, temp_c, vdd)
        return centre * (self.plant.ck16_hz(band, code, dither_mean, temp_c, vdd) / centre) ** self.factor

    def kdco(self, band=None, code=512):
        return self.factor * self.plant.kdco(band, code)


async def spread_case(h, case, plant):
    """Lock without spread, switch it on, and compare whole triangle periods with and without."""
    h.use(plant)
    await h.reset()
    await h.load_trim(checks.trim_words(plant, TRIM_TEMPS))
    last = await h.run_for(LOCK_BY_US, lambda r: r["locked"])
    if not last["locked"]:
        h.miss(case, "no lock before the spread")
        return
    await h.run_for(1000)
    off = h.records[-SPREAD_BITS:]

    h.watch_spread = True
    await h.write(CONTROL, CONTROL_AUTO | CONTROL_SPREAD)
    mark = len(h.records)
    await h.run_for(SPREAD_SETTLE_US)
    on = h.records[-SPREAD_BITS:]
    h.watch_spread = False
    await h.write(CONTROL, CONTROL_AUTO)

    switched = h.records[mark]["time_us"]
    for r in h.records[mark:]:
        if r["freeze"] or not r["locked"]:
            state = "loop frozen" if r["freeze"] else "lock lost"
            h.miss(case, f"{state} {r['time_us'] - switched:.0f} us after the spread was switched on")
            break
    if not any(r["spread"] for r in on) or any(r["spread"] > 0 for r in on):
        h.miss(case, "the code carries no downspread")
        return
    top = [h.frequency(r["band"], r["fine"] - r["spread"], r["dither"]) for r in on]
    levels = model.spread_levels([r["freq_hz"] for r in on], top, [r["freq_hz"] for r in off])
    shift = model.code_shift_lsb([r["fine"] + r["dither"] for r in on], [r["spread"] for r in on],
                                 [r["fine"] + r["dither"] for r in off])
    top_abs = (model.cycle_mean(top) / checks.F_OUT - 1) * 1e6
    cocotb.log.info("%s: top %+.0f ppm from the lock without spread and %+.0f ppm from 16 MHz, "
                    "depth %.3f%%, code shift %+.2f LSB", case, levels["top_ppm"], top_abs,
                    levels["depth_pct"], shift)
    h.spread_figures.append(dict(levels, code_shift_lsb=shift))
    if abs(levels["top_ppm"]) > SPREAD_TOP_PPM:
        h.miss(case, f"top of the spread {levels['top_ppm']:+.0f} ppm from the lock without spread")
    if not SPREAD_DEPTH_PCT[0] <= levels["depth_pct"] <= SPREAD_DEPTH_PCT[1]:
        h.miss(case, f"depth {levels['depth_pct']:.3f}%")
    if abs(shift) > SPREAD_CODE_LSB:
        h.miss(case, f"mean code {shift:+.2f} LSB off the code without spread plus the offset")


async def spread_cold_start(h, plant):
    case = "cold start with the spread on"
    h.use(plant)
    await h.reset()
    await h.write(CONTROL, CONTROL_AUTO | CONTROL_SPREAD)
    await h.load_trim(checks.trim_words(plant, TRIM_TEMPS))
    h.watch_spread = True
    last = await h.run_for(h.reset_us + LOCK_BY_US - get_sim_time("us"), lambda r: r["locked"])
    h.watch_spread = False
    await h.write(CONTROL, CONTROL_AUTO)
    if not last["locked"]:
        h.miss(case, "no lock by 8 ms")
    if not any(r.get("spread") for r in h.records if r["loop_en"]):
        h.miss(case, "no spread once the loop ran")
    if any(r["holdover"] or r["freeze"] for r in h.records):
        h.miss(case, "holdover or freeze during the start")


async def spreads(h, plant):
    await spread_cold_start(h, plant)
    for factor in KDCO_FACTORS:
        await spread_case(h, f"spread with K_DCO x{factor:g}", KdcoScaled(plant, factor))


def straddle_plant(plant):
    """The plant with a phase offset that puts the two trim points on either side of a window edge."""
    for step in range(-400, 401):
        trial = Plant(replace(plant.params, mod_offset=plant.params.mod_offset + step * 1e-3))
        first = [[trial.density(checks.F_OUT, k, t) for k in range(32)] for t in TRIM_TEMPS]
        alone = [checks.best_window(d, d) for d in first]
        common = checks.best_window(*first)
        score = max(abs(first[0][common] - 0.5), abs(first[1][common] - 0.5))
        if alone[0] != alone[1] and score < 0.30:
            return trial, common
    raise ValueError("logic bench: no offset puts the trim points across a window edge")


async def trim_after_power_up(h, plant):
    case = "trim written after power-up"
    h.use(plant)
    await h.reset()
    await h.run_for(3000)
    if any(r["band"] != 0 or r["loop_en"] for r in h.records):
        h.miss(case, "search or loop before the trim was loaded")
    await h.load_trim(checks.trim_words(plant, TRIM_TEMPS))
    last = await h.run_for(5000, lambda r: r["locked"])
    if not last["locked"]:
        h.miss(case, "no lock after the trim was loaded")
        return

    words = checks.trim_words(plant, TRIM_TEMPS)
    words["a0"] += 1600
    mark = len(h.records)
    await h.load_trim(words)
    last = await h.run_for(6000, lambda r: r["locked"] and r["time_us"] > h.records[mark]["time_us"] + 700)
    if not any(r["band"] == 16 for r in h.records[mark:]):
        h.miss(case, "rewriting the trim did not restart the search")
    if not last["locked"]:
        h.miss(case, "no lock after the trim was rewritten")
    await h.run_for(1000)
    await h.lock_error(case, LOCK_PPM)


async def cal_fail_case(h, plant):
    case = "calibration out of reach"
    h.use(plant, scale=0.5)
    await h.reset()
    h.dut.ref_run.value = 1
    await h.write(COMMAND, TRIM_FIRST)
    await h.run_for(40)
    last = await h.run_for(30000, lambda r: not r["trim_busy"])
    h.dut.ref_run.value = 0
    if last["trim_busy"] or not last["cal_fail"]:
        h.miss(case, "cal_fail not set")


def trim_state(h):
    return int(h.dut.dut.trim_0.state.value)


async def ref_loss_case(h, case, words, step=None):
    """Stop ref_clk at the command or inside a step, expect cal_fail and the loop on the stored trim."""
    h.dut.ref_run.value = 0 if step is None else 1
    await h.write(COMMAND, TRIM_FIRST)
    command_us = get_sim_time("us")
    if step is not None:
        name, state, into_us = step
        await h.run_for(30000, lambda r: trim_state(h) == state)
        if trim_state(h) != state:
            h.miss(case, f"the trim never reached {name}")
            h.dut.ref_run.value = 0
            return
        await h.run_for(into_us)
        if trim_state(h) != state:
            h.miss(case, f"the trim left {name} before ref_clk stopped")
        h.dut.ref_run.value = 0
    stop_us = get_sim_time("us")

    mark = len(h.records)
    await h.run_for(40)
    last = await h.run_for(REF_LOSS_WAIT_US, lambda r: not r["trim_busy"])

    # cal_fail follows busy by a cycle, and a command in that cycle would leave it set
    await h.run_for(10)
    fails = [r["time_us"] for r in h.records[mark:] if r["cal_fail"]]
    if last["trim_busy"]:
        h.miss(case, f"trim still busy {last['time_us'] - stop_us:.0f} us after ref_clk stopped")
        return
    if not fails:
        h.miss(case, "trim ended without cal_fail")
        return
    cocotb.log.info("%s: cal_fail %.1f us after ref_clk stopped, %.1f us after the trim command",
                    case, fails[0] - stop_us, fails[0] - command_us)

    mark = len(h.records)
    last = await h.run_for(LOCK_BY_US, lambda r: r["locked"])
    if not any(r["band"] == 16 and r["loop_en"] == 0 for r in h.records[mark:]):
        h.miss(case, "no search after cal_fail")
    if not last["locked"]:
        h.miss(case, "no lock after cal_fail")
        return
    stored = {name: await h.read(address) for address, name in
              [(PHASE_SEL, "phase_sel"), (K_I, "k_i"), (A0, "a0"), (A1, "a1"), (MU_T0, "mu_t0")]}
    expected = dict(words, phase_sel=phase_sel_word(words))
    expected.pop("band_step", None)
    if stored != expected or h.records[-1]["phase_sel"] != words["phase_sel"]:
        h.miss(case, f"loop runs with {stored}, not the stored trim")
    await h.run_for(1000)
    await h.lock_error(case, LOCK_PPM)


async def ref_loss(h, plant):
    words = checks.trim_words(plant, TRIM_TEMPS)
    h.use(plant)

    # without a stored trim the sequencer goes back to waiting for one
    case = "ref_clk absent from the trim command, no stored trim"
    await h.reset()
    await h.write(COMMAND, TRIM_FIRST)
    command_us = get_sim_time("us")
    await h.run_for(40)
    await h.run_for(REF_LOSS_WAIT_US, lambda r: not r["trim_busy"])
    await h.run_for(3000)
    status = await h.read(STATUS)
    last = h.records[-1]
    fails = [r["time_us"] for r in h.records if r["cal_fail"]]
    if not (last["cal_fail"] and not last["trim_busy"]):
        h.miss(case, "trim not ended with cal_fail")
    else:
        cocotb.log.info("%s: cal_fail %.1f us after the trim command", case, fails[0] - command_us)
    if (status >> 8) & 7 != WAIT_TRIM_STATE or last["loop_en"] or last["band"] or last["fine"] != 1023:
        h.miss(case, f"sequencer state {(status >> 8) & 7}, band {last['band']}, code {last['fine']}")

    await h.reset()
    await h.load_trim(words)
    last = await h.run_for(LOCK_BY_US, lambda r: r["locked"])
    if not last["locked"]:
        h.miss("ref_clk loss", "no lock from the stored trim")
        return
    await ref_loss_case(h, "ref_clk absent from the trim command", words)
    for step in REF_LOSS_STEPS:
        await ref_loss_case(h, f"ref_clk stopped in {step[0]}", words, step)
    h.dut.ref_run.value = 0


async def cold_starts(h, plants):
    for corner, plant in plants.items():
        await cold_start(h, f"cold start at {corner}", plant)


async def band_sweeps(h, plants):
    for corner, plant in plants.items():
        await band_sweep(h, corner, plant)


async def search_range(h, plants):
    for corner in ("slow", "fast"):
        await band_sweep(h, corner, plants[corner], densities=(0.14, 0.86))


async def trims(h, plants):
    for corner in ("slow", "fast"):
        await trim_case(h, f"trim at {corner}", plants[corner])
    straddle, common = straddle_plant(plants["tt"])
    await trim_case(h, "trim across a window edge", straddle, expected_phase_sel=common)


@cocotb.test()
async def logic_bench(dut):
    folder = Path(os.environ["LOGIC_PLANT_DIR"])
    plants = {corner: Plant.from_json(folder / f"plant_{corner}.json")
              for corner in ("tt", "slow", "fast")}
    h = Harness(dut, plants["tt"])
    cocotb.start_soon(h.driver())

    only = set(filter(None, os.environ.get("LOGIC_BENCH_ONLY", "").split(",")))
    groups = [
        ("cold", lambda: cold_starts(h, plants)),
        ("loss", lambda: lock_loss(h, plants["tt"])),
        ("power_up", lambda: trim_after_power_up(h, plants["tt"])),
        ("sweep", lambda: band_sweeps(h, plants)),
        ("stuck", lambda: stuck_sweep(h, plants["tt"])),
        ("cal_fail", lambda: cal_fail_case(h, plants["tt"])),
        ("trim", lambda: trims(h, plants)),
        ("spread", lambda: spreads(h, plants["tt"])),
        # after the trims, because the trim figures move with the ref_clk phase at their start
        ("ref_loss", lambda: ref_loss(h, plants["tt"])),
        ("search_stuck", lambda: search_stuck(h, plants["tt"])),
        ("search_range", lambda: search_range(h, plants)),
        ("update_positions", lambda: update_positions(h, plants["tt"])),
        ("toggle", lambda: toggle_in_lock(h, plants["tt"])),
        ("band_step", lambda: band_step_cases(h, plants)),
    ]
    for name, group in groups:
        if not only or name in only:
            await group()

    result = {
        "misses": h.misses,
        "stuck_flag_us": max(h.latencies) if h.latencies else math.inf,
        "holdover_code_steps": h.code_steps,
        "runt_pulses": int(dut.runt_pulses.value) + int(dut.missing_edges.value),
        "spread": h.spread_figures,
    }
    Path(os.environ["LOGIC_BENCH_RESULT"]).write_text(json.dumps(result))
