"""Parameters of the loop model at one corner, as the block analyses measure them."""

import hashlib
import json
from dataclasses import asdict, dataclass, field
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
# what a plant file is measured from: the blocks, the drawn front end's generator and the
# fit benches
PLANT_SOURCES = ("blocks/*.sp", "layout/frontend.py", "benches/fit_*.sp")


def sources_digest(root=ROOT):
    """SHA-256 over the plant's source files, each by its path and content."""
    digest = hashlib.sha256()
    files = sorted({path for pattern in PLANT_SOURCES for path in Path(root).glob(pattern)})
    if not files:
        raise ValueError(f"no plant sources under {root}")
    for path in files:
        digest.update(path.relative_to(root).as_posix().encode() + b"\0")
        digest.update(path.read_bytes() + b"\0")
    return digest.hexdigest()


@dataclass
class CornerParams:
    corner: str
    vdd: float
    temp: float
    seed: int | None = None

    # oscillator: ck16 in Hz, freq_hz[i][j] at bands[i] and codes[j], at the corner's
    # vdd and temperature
    bands: list = field(default_factory=list)
    codes: list = field(default_factory=list)
    freq_hz: list = field(default_factory=list)
    # fine curve of the lock band: a grid over the codes and the code of 16 MHz
    lock_band: int | None = None
    fine_codes: list = field(default_factory=list)
    fine_freq_hz: list = field(default_factory=list)
    # frequency at the lock band and code, drift[i][j] at drift_temps[i] and drift_vdds[j],
    # relative to the point at the corner's own temperature and vdd
    drift_temps: list = field(default_factory=list)
    drift_vdds: list = field(default_factory=list)
    drift: list = field(default_factory=list)

    # front end: phase in rad of the current out of vg_p less vg_n against the differential
    # drive, bridge_phase_rad[i][j] at bridge_temps[i] and bridge_freqs_hz[j] (drive frequency)
    bridge_freqs_hz: list = field(default_factory=list)
    bridge_temps: list = field(default_factory=list)
    bridge_phase_rad: list = field(default_factory=list)

    # modulator: density = 0.5 + gain * (phase error in rad) + offset, with the corner's own
    # skew in the offset. mod_recovery_bits counts the frames after a saturation until the
    # first bit that differs from the saturated one, and mod_reset_recovery_bits the frames
    # after int_rst until int2 stays in its settled range.
    mod_gain_per_rad: float = float("nan")
    mod_offset: float = float("nan")
    mod_recovery_bits: float = float("nan")
    mod_reset_recovery_bits: float = float("nan")
    # window pair of the modulator fit, nearest its balance at 500 kHz
    mod_phase_sel: int | None = None

    # temperature sensor: bit_t density over temperature
    sensor_temps: list = field(default_factory=list)
    sensor_density: list = field(default_factory=list)

    # demodulation edge less drive edge in s, mean of rising and falling, skew_s[i][j] at
    # skew_temps[i] and skew_vdds[j]
    skew_temps: list = field(default_factory=list)
    skew_vdds: list = field(default_factory=list)
    skew_s: list = field(default_factory=list)
    # drive output resistance in ohm over the same grid, mean of the high and low drive
    drive_ohm: list = field(default_factory=list)

    # cpu of each analysis in s
    cpu_s: dict = field(default_factory=dict)
    # sources_digest() of the files the parameters were measured from
    sources_digest: str | None = None

    def array(self, name):
        return np.asarray(getattr(self, name), dtype=float)

    def to_json(self, path, generator):
        data = {"generated_by": generator, **asdict(self)}
        Path(path).write_text(json.dumps(data, indent=1) + "\n")

    @classmethod
    def from_json(cls, path):
        data = json.loads(Path(path).read_text())
        data.pop("generated_by", None)
        return cls(**data)
