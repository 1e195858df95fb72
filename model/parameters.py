import dataclasses
import math
import numbers


class ParameterError(ValueError):
    pass


@dataclasses.dataclass(frozen=True)
class Corner:
    """Block figures of one corner, as block simulations give them.

    Slew rates are per side, one for a rising and one for a falling output, because the folded
    cascode's top sources and sinks differ. Swings are differential peak output ranges. Noise
    densities are differential and referred to the OTA's input, the white part and the flicker part
    at 1 kHz, both from .noise in the integrating phase. The first integrator's offset and chopped
    residual are referred to the converter's input and may have either sign.
    """

    ota1_gain_db: float
    ota1_ugf_mhz: float
    ota1_beta: float
    ota1_slew_up_v_per_us: float
    ota1_slew_down_v_per_us: float
    ota1_swing_v: float
    ota1_white_nv: float
    ota1_flicker_nv_1khz: float
    ota1_offset_mv: float
    ota1_chopped_mv: float
    ota2_gain_db: float
    ota2_ugf_mhz: float
    ota2_beta: float
    ota2_slew_up_v_per_us: float
    ota2_slew_down_v_per_us: float
    ota2_swing_v: float
    ota2_white_nv: float
    ota2_flicker_nv_1khz: float
    comparator_threshold_uv: float
    temperature_c: float
    window_ns: float
    reference_v: float

    @classmethod
    def names(cls):
        return [field.name for field in dataclasses.fields(cls)]

    @classmethod
    def from_figures(cls, figures):
        if not isinstance(figures, dict):
            raise ParameterError(f"parameters must be a table of figures, not {type(figures).__name__}")
        missing = [name for name in cls.names() if name not in figures]
        unknown = sorted(name for name in figures if name not in cls.names())
        if missing:
            raise ParameterError("missing " + ", ".join(missing))
        if unknown:
            raise ParameterError("unknown " + ", ".join(map(str, unknown)))

        values = {}
        for name in cls.names():
            value = figures[name]
            # bool is a number to Python, and a quoted figure is a garbled one
            if isinstance(value, bool) or not isinstance(value, numbers.Real):
                raise ParameterError(f"{name} is not a number: {value!r}")
            value = float(value)
            if not math.isfinite(value):
                raise ParameterError(f"{name} is not finite: {value!r}")
            values[name] = value
        corner = cls(**values)
        corner.check()
        return corner

    SIGNED = ("ota1_offset_mv", "ota1_chopped_mv", "comparator_threshold_uv", "temperature_c")

    def check(self):
        positive = [name for name in self.names()
                    if name not in self.SIGNED and not name.endswith(("_nv", "_nv_1khz"))]
        for name in positive:
            if getattr(self, name) <= 0:
                raise ParameterError(f"{name} must be positive, not {getattr(self, name)}")
        for name in ("ota1_white_nv", "ota1_flicker_nv_1khz", "ota2_white_nv", "ota2_flicker_nv_1khz"):
            if getattr(self, name) < 0:
                raise ParameterError(f"{name} must not be negative, not {getattr(self, name)}")
        for name in ("ota1_beta", "ota2_beta"):
            if getattr(self, name) >= 1:
                raise ParameterError(f"{name} must be below 1, not {getattr(self, name)}")
        if self.temperature_c <= -273.15:
            raise ParameterError(f"temperature_c below absolute zero: {self.temperature_c}")

    def figures(self):
        return dataclasses.asdict(self)
