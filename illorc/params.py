"""Parameters of the loop model at one corner, as the block analyses measure them."""

import json
from dataclasses import asdict, dataclass, field
from pathlib import Path

import numpy as np


@dataclass
class CornerParams:
    corner: str
    vdd: float
    temp: float
    seed: int | None = None

    # oscillator: ck16 in Hz over band and fine code, at the corner's vdd and temperature
    bands: list = field(default_factory=list)
    codes: list = field(default_factory=list)
    freq_hz: list = field(default_factory=list)
    # fine curve of the lock band, at every code the loop visits
    lock_band: int | None = None
    fine_codes: list = field(default_factory=list)
    fine_freq_hz: list = field(default_factory=list)
    # relative frequency at a fixed band and code over temperature and supply
    drift_temps: list = field(default_factory=list)
    drift_vdds: list = field(default_factory=list)
    drift: list = field(default_factory=list)

    # front end: phase of the bridge's output current in rad, over frequency and temperature
    bridge_freqs_hz: list = field(default_factory=list)
    bridge_temps: list = field(default_factory=list)
    bridge_phase_rad: list = field(default_factory=list)

    # modulator: density = 0.5 + gain * (phase error in rad) + offset, recovery in bits
    mod_gain_per_rad: float = float("nan")
    mod_offset: float = float("nan")
    mod_recovery_bits: float = float("nan")
    mod_reset_recovery_bits: float = float("nan")

    # temperature sensor: bit_t density over temperature
    sensor_temps: list = field(default_factory=list)
    sensor_density: list = field(default_factory=list)

    # drive-to-demodulation skew in s over temperature and supply
    skew_temps: list = field(default_factory=list)
    skew_vdds: list = field(default_factory=list)
    skew_s: list = field(default_factory=list)

    # cpu of each analysis in s
    cpu_s: dict = field(default_factory=dict)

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
