import dataclasses
import math
import sys

from lna_measure import MeasureError, main, read_text
from lna_measure.detector_law import amplitude

KEYS = (
    "tone_dc_v",
    "rfin_dc_v",
    "det_in_base_v",
    "det_out_base_v",
    "det_in_tone_v",
    "det_out_tone_v",
    "temp_c",
    "s21_5g5_db",
)

# Detector A reads TONE through a divider of eight equal rppd units.
DIVIDER_DB = 20 * math.log10(1 / 8)

# ACCEPT RULES
# The DC ratio runs from 0.0280 (ss_hot) to 0.0379 (ff_cold) over the corners, and the
# window adds 20 % on each side. An open RFIN termination reads near 1.
RATIO_LOW = 0.022
RATIO_HIGH = 0.046
MIN_TONE_DC_V = 0.02
IN_RISE_SHARE = 0.5
OUT_AMPLITUDE_SHARE = 0.5


@dataclasses.dataclass(frozen=True)
class Typical:
    """What the testmode bench reads at the typical corner, from the generated trim file."""

    trim_db: float
    ratio: float
    in_rise_v: float
    out_amplitude_v: float


def typical():
    try:
        from lna_measure import trim
    except ImportError:
        raise MeasureError("no trim file (make it with python3 -m lna_measure.make_trim)") from None
    return Typical(trim.TRIM_DB, trim.TYPICAL_RATIO, trim.TYPICAL_IN_RISE_V, trim.TYPICAL_OUT_AMPLITUDE_V)


def read_readings(path):
    """Lines `key = value` as ngspice's print writes them, each key of KEYS exactly once."""
    readings = {}
    for number, line in enumerate(read_text(path).splitlines(), start=1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 3 or fields[1] != "=":
            raise MeasureError(f"{path}, line {number}: not a `key = value` line: {line.strip()!r}")
        key, _, text = fields
        if key not in KEYS:
            raise MeasureError(f"{path}, line {number}: unknown reading {key!r}")
        if key in readings:
            raise MeasureError(f"{path}, line {number}: {key} given twice")
        try:
            value = float(text)
        except ValueError:
            raise MeasureError(f"{path}, line {number}: {key} is not a number: {text!r}") from None
        if not math.isfinite(value):
            raise MeasureError(f"{path}, line {number}: {key} is not finite: {text!r}")
        readings[key] = value
    missing = [key for key in KEYS if key not in readings]
    if missing:
        raise MeasureError(f"{path}: no reading of {', '.join(missing)}")
    return readings


def injection(ratio):
    """Injection at 5.5 GHz from the DC ratio.

    At DC the RFIN node is loaded by the 50 ohm termination alone, and at 5.5 GHz by the
    termination in parallel with the matched input, 25 ohm. The series resistance of Ratt
    and the switch is the same in both, so the ratio at 5.5 GHz is ratio / (2 - ratio).
    """
    return ratio / (2 - ratio)


@dataclasses.dataclass(frozen=True)
class Part:
    """The readings of one part turned into rises, amplitudes and the DC ratio (None without a DC level)."""

    in_rise_v: float
    out_rise_v: float
    in_amplitude_v: float
    out_amplitude_v: float
    ratio: float | None

    @property
    def raw_estimate_db(self):
        """20 log of the amplitude ratio, referred to RFIN, before the trim; None where it cannot be formed."""
        if self.ratio is None or not 0 < self.ratio < 2 or self.in_amplitude_v <= 0 or self.out_amplitude_v <= 0:
            return None
        gain = 20 * math.log10(self.out_amplitude_v / self.in_amplitude_v)
        return gain + DIVIDER_DB - 20 * math.log10(injection(self.ratio))


def reduce(readings):
    temp_c = readings["temp_c"]
    in_rise = readings["det_in_tone_v"] - readings["det_in_base_v"]
    out_rise = readings["det_out_tone_v"] - readings["det_out_base_v"]
    tone_dc = readings["tone_dc_v"]
    return Part(
        in_rise_v=in_rise,
        out_rise_v=out_rise,
        in_amplitude_v=amplitude(in_rise, temp_c),
        out_amplitude_v=amplitude(out_rise, temp_c),
        ratio=readings["rfin_dc_v"] / tone_dc if tone_dc >= MIN_TONE_DC_V else None,
    )


def evaluate(readings, typical):
    """Figures of one part and the reasons for rejecting it, an empty list for a good part."""
    part = reduce(readings)
    figures, reasons = {}, []

    # DC INJECTION
    if part.ratio is None:
        reasons.append(f"TONE reads {readings['tone_dc_v'] * 1e3:.3g} mV at DC, below {MIN_TONE_DC_V * 1e3:g} mV")
    else:
        figures["injection_ratio"] = part.ratio
        if not RATIO_LOW <= part.ratio <= RATIO_HIGH:
            reasons.append(f"DC injection ratio {part.ratio:.4g} outside {RATIO_LOW:g} to {RATIO_HIGH:g}")

    # DETECTOR RISES
    least_in_rise = IN_RISE_SHARE * typical.in_rise_v
    if part.in_rise_v < least_in_rise:
        reasons.append(f"detector A rises {part.in_rise_v * 1e3:.3g} mV, below {least_in_rise * 1e3:.3g} mV")
    if part.ratio is not None and 0 < part.ratio < 2:
        scale = injection(part.ratio) / injection(typical.ratio)
        least_out_amplitude = OUT_AMPLITUDE_SHARE * typical.out_amplitude_v * scale
        if part.out_amplitude_v < least_out_amplitude:
            reasons.append(
                f"detector B reads {part.out_amplitude_v * 1e3:.3g} mV, below {least_out_amplitude * 1e3:.3g} mV"
                " for the measured injection"
            )

    # ESTIMATE
    # A rejected part still gets its estimate wherever one can be formed.
    if part.raw_estimate_db is not None:
        estimate = part.raw_estimate_db + typical.trim_db
        figures["estimate_db"] = estimate
        figures["gain_error_db"] = abs(estimate - readings["s21_5g5_db"])
    figures["part_rejected"] = int(bool(reasons))
    return figures, reasons


def measure(path):
    figures, reasons = evaluate(read_readings(path), typical())
    for reason in reasons:
        print(f"rejected: {reason}", file=sys.stderr)
    return figures


if __name__ == "__main__":
    sys.exit(main(measure, "readings.txt"))
