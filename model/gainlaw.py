"""The channel's gain law and input noise, composed from block runs at one corner."""

import math
from dataclasses import dataclass, field, replace
from pathlib import Path

import numpy as np
from scipy.interpolate import PchipInterpolator, RegularGridInterpolator
from scipy.optimize import brentq, curve_fit

CONTROL_POINTS = (-0.5, -0.25, 0.0, 0.25, 0.5)  # VCTL - VMID, V
NOISE_BAND = (1e3, 1e6)                          # Hz


class ModelError(ValueError):
    pass


def _no_departure(value):
    return np.zeros_like(np.asarray(value, dtype=float))


def _within(name, value, low, high):
    value = np.asarray(value, dtype=float)
    if np.any(value < low) or np.any(value > high):
        raise ModelError(f"{name} {value.min():.4g} to {value.max():.4g} leaves the block run's "
                         f"range {low:.4g} to {high:.4g}")


# BLOCK RESULTS

def read_vectors(path, count):
    """Read a wrdata file of `count` vectors on one scale; return the scale and each vector."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise ModelError(f"cannot read {path}: {error.strerror}")

    rows = []
    for number, line in enumerate(lines, 1):
        text = line.strip()
        if not text:
            continue
        fields = text.split()
        if len(fields) != 2 * count:
            raise ModelError(f"{path}:{number}: expected {2 * count} columns, got {len(fields)}: {text!r}")
        try:
            values = [float(item) for item in fields]
        except ValueError:
            raise ModelError(f"{path}:{number}: not a number: {text!r}")
        if not all(math.isfinite(item) for item in values):
            raise ModelError(f"{path}:{number}: not a finite number: {text!r}")
        if any(values[2 * index] != values[0] for index in range(count)):
            raise ModelError(f"{path}:{number}: the vectors do not share one scale: {text!r}")
        rows.append(values)

    if len(rows) < 2:
        raise ModelError(f"{path}: {len(rows)} points, a sweep needs more")
    table = np.array(rows)
    return [table[:, 0]] + [table[:, 2 * index + 1] for index in range(count)]


# VI_CTRL
# In weak inversion the degenerated pair obeys
#   n·RD·Ib·x + 2·n·UT·artanh(x) = VCTL - VMID - offset,   x = (IP - IX)/(IP + IX)

@dataclass
class ControlLaw:
    n_rd_ib: float                 # V
    two_n_ut: float                # V
    offset: float = 0.0            # V
    current_sum: float = 1e-6      # IP + IX at mid control, A
    departure: object = _no_departure  # measured x less the law's, against VCTL - VMID
    sum_ratio: object = None       # IP + IX against its mid-control value
    span: tuple = (-0.6, 0.6)

    def ideal_x(self, control):
        def solve(value):
            residual = lambda x: self.n_rd_ib * x + self.two_n_ut * math.atanh(x) - (value - self.offset)
            return brentq(residual, -1 + 1e-12, 1 - 1e-12, xtol=1e-14)
        return np.vectorize(solve, otypes=[float])(control)

    def x(self, control):
        _within("VCTL - VMID", control, *self.span)
        return self.ideal_x(control) + self.departure(control)

    def scale(self, control):
        return np.ones_like(np.asarray(control, dtype=float)) if self.sum_ratio is None else self.sum_ratio(control)

    @classmethod
    def from_run(cls, control, ip, ix):
        x = (ip - ix) / (ip + ix)
        if np.any(np.abs(x) >= 1):
            raise ModelError("vi_ctrl: one of IP and IX is not positive")
        design = np.column_stack([x, np.arctanh(x), np.ones_like(x)])
        (n_rd_ib, two_n_ut, offset), *_ = np.linalg.lstsq(design, control, rcond=None)
        current_sum = float(np.interp(0.0, control, ip + ix))
        law = cls(n_rd_ib, two_n_ut, offset, current_sum, span=(control.min(), control.max()))
        law.departure = PchipInterpolator(control, x - law.ideal_x(control))
        law.sum_ratio = PchipInterpolator(control, (ip + ix) / current_sum)
        return law

    def refit(self, control, ip, ix):
        """Another run of the block, as new parameters on this law's departure."""
        other = ControlLaw.from_run(control, ip, ix)
        return replace(self, n_rd_ib=other.n_rd_ib, two_n_ut=other.two_n_ut, offset=other.offset,
                       current_sum=other.current_sum)

    def parameters(self):
        return {"n_rd_ib": self.n_rd_ib, "two_n_ut": self.two_n_ut, "offset": self.offset}


# PEXP_CORE
#   VEXP = VS·(1 + x - x0)/(1 - x + x0) + offset, with the measured departure against x and the current scale
# x0 is the core's own zero, where the converter and its replica cross.

CORE_FIT_SPAN = 0.6  # |x| over which VS, x0 and the offset are fitted


def _pseudo_exponential(x, vs, zero, offset):
    return vs * (1 + x - zero) / (1 - x + zero) + offset


@dataclass
class CoreLaw:
    vs: float                        # V
    zero: float = 0.0
    offset: float = 0.0              # V
    departure: object = None         # VEXP over the law, less one, against (x, scale)
    x_span: tuple = (-0.7, 0.7)

    def vexp(self, x, scale=1.0):
        _within("x", x, *self.x_span)
        x = np.asarray(x, dtype=float)
        ideal = _pseudo_exponential(x, self.vs, self.zero, self.offset)
        if self.departure is None:
            return ideal
        points = np.column_stack([np.ravel(item) for item in np.broadcast_arrays(x, scale)])
        return ideal * (1 + self.departure(points).reshape(x.shape))

    @staticmethod
    def _fit(x, vexp, start):
        used = np.abs(x) <= CORE_FIT_SPAN
        try:
            (vs, zero, offset), _ = curve_fit(_pseudo_exponential, x[used], vexp[used], p0=start)
        except RuntimeError as error:
            raise ModelError(f"pexp_core: the law does not fit the run: {error}")
        if vs <= 0:
            raise ModelError(f"pexp_core: VEXP does not rise with x (VS {vs:.3g} V)")
        return float(vs), float(zero), float(offset)

    @classmethod
    def from_run(cls, x, scales, vexp):
        """x along rows, one row of VEXP for each current scale."""
        centre = int(np.argmin(np.abs(scales - 1.0)))
        vs, zero, offset = cls._fit(x, vexp[centre], (np.interp(0.0, x, vexp[centre]), 0.0, 0.0))
        ideal = _pseudo_exponential(x, vs, zero, offset)
        departure = RegularGridInterpolator((x, scales), (vexp / ideal - 1).T, method="linear")
        return cls(vs, zero, offset, departure, (x.min(), x.max()))

    def refit(self, x, scales, vexp):
        centre = int(np.argmin(np.abs(scales - 1.0)))
        bare = vexp[centre] / (1 + self.departure(np.column_stack([x, np.ones_like(x)])))
        vs, zero, offset = self._fit(x, bare, (self.vs, self.zero, self.offset))
        return replace(self, vs=vs, zero=zero, offset=offset)

    def parameters(self):
        return {"vs": self.vs, "zero": self.zero, "offset": self.offset}


# VI_TAIL
#   IE = (VEXP - offset)/(RT + Rtrim(t)), and the tail copy IT = copy·IE
# The block run holds the string at t = 0, so the fitted resistance is RT + Rtrim(0), and a
# moved code changes Rtrim alone.

@dataclass
class TailLaw:
    rt: float                       # Ohm, above RTB
    offset: float = 0.0             # V
    rtrim: float = 0.0              # Ohm, the string below RTB at the code in use
    departure: object = _no_departure   # IE over the law, less one, against VEXP
    copy: object = None             # IT/IE against VEXP
    copy_scale: float = 1.0
    span: tuple = (0.0, 10.0)

    def ie(self, vexp):
        _within("VEXP", vexp, *self.span)
        return (np.asarray(vexp) - self.offset) / (self.rt + self.rtrim) * (1 + self.departure(vexp))

    def it(self, vexp):
        ratio = 1.0 if self.copy is None else self.copy(vexp)
        return self.ie(vexp) * ratio * self.copy_scale

    @staticmethod
    def _split(slope, intercept, rtrim):
        if slope <= 0:
            raise ModelError("vi_tail: IE does not rise with VEXP")
        if rtrim >= 1 / slope:
            raise ModelError(f"vi_tail: Rtrim(0) of {rtrim:.4g} Ohm is not below the fitted "
                             f"RT + Rtrim(0) of {1 / slope:.4g} Ohm")
        return 1 / slope - rtrim, -intercept / slope

    @classmethod
    def from_run(cls, vexp, ie, it, rtrim=0.0):
        rt, offset = cls._split(*np.polyfit(vexp, ie, 1), rtrim)
        law = cls(rt, offset, rtrim, span=(vexp.min(), vexp.max()))
        law.departure = PchipInterpolator(vexp, ie / ((vexp - offset) / (rt + rtrim)) - 1)
        law.copy = PchipInterpolator(vexp, it / ie)
        return law

    def refit(self, vexp, ie, it, rtrim=0.0):
        rt, offset = self._split(*np.polyfit(vexp, ie / (1 + self.departure(vexp)), 1), rtrim)
        copy_scale = float(np.mean(it / ie / self.copy(vexp)))
        return replace(self, rt=rt, offset=offset, rtrim=rtrim, copy_scale=copy_scale)

    def parameters(self):
        return {"rt": self.rt, "offset": self.offset, "rtrim": self.rtrim, "copy_scale": self.copy_scale}


def read_line(reader_current, reader_voltage, line_voltage, name):
    """The current that a line carries, read through a copy of its diode."""
    order = np.argsort(reader_voltage)
    voltage, current = reader_voltage[order], reader_current[order]
    if np.any(np.diff(voltage) <= 0):
        raise ModelError(f"{name} reader: the diode voltage is not monotonic")
    _within(f"{name} line voltage", line_voltage, voltage[0], voltage[-1])
    return np.exp(np.interp(line_voltage, voltage, np.log(current)))


# TRIM_DAC
#   Rtrim(t) = (31 - t)·unit + the on-resistance of the bypass switches + the foot, as measured
#   at each code

@dataclass
class TrimLaw:
    codes: np.ndarray
    resistance: np.ndarray          # Ohm

    def rtrim(self, code):
        found = np.flatnonzero(self.codes == code)
        if found.size != 1:
            raise ModelError(f"trim_dac: code {code} is not in the block run")
        return float(self.resistance[found[0]])

    @classmethod
    def from_run(cls, codes, resistance):
        if np.any(codes != np.round(codes)) or np.unique(codes).size != codes.size:
            raise ModelError("trim_dac: the codes are not distinct integers")
        order = np.argsort(codes)
        codes, resistance = codes[order].astype(int), resistance[order]
        if np.any(resistance <= 0) or np.any(np.diff(resistance) >= 0):
            raise ModelError("trim_dac: the string's resistance does not fall as the code rises")
        return cls(codes, resistance)


# GAIN_CELL
#   gain = IT/(2·IL)/(1 + κ·IE), with the measured departure
# IL is the loads' current as the pair sees it, scaled by the loads' and the pair's
# gm/ID. κ is the growth of the loads' current with IE when the tail and source
# copies differ, zero in the nominal run.

@dataclass
class CellLaw:
    load_current: float               # A
    copy_slope: float = 0.0           # 1/A
    departure: object = _no_departure     # gain over the law, less one, against log IE
    level: object = None              # GP and GN level against log IE, V
    span: tuple = (0.0, 1.0)

    def gain(self, ie, it=None):
        it = ie if it is None else it
        _within("IE", ie, *self.span)
        ie = np.asarray(ie, dtype=float)
        ideal = np.asarray(it) / (2 * self.load_current) / (1 + self.copy_slope * ie)
        return ideal * (1 + self.departure(np.log(ie)))

    def output_level(self, ie):
        _within("IE", ie, *self.span)
        return np.zeros_like(np.asarray(ie, dtype=float)) if self.level is None else self.level(np.log(ie))

    @classmethod
    def from_run(cls, ie, gain, level):
        if np.any(gain <= 0):
            raise ModelError("gain_cell: the gain is not positive over the sweep")
        load_current = float(np.exp(np.mean(np.log(ie / (2 * gain)))))
        law = cls(load_current, span=(ie.min(), ie.max()))
        law.departure = PchipInterpolator(np.log(ie), gain / (ie / (2 * load_current)) - 1)
        law.level = PchipInterpolator(np.log(ie), level)
        return law

    def refit(self, ie, gain, level):
        if np.any(gain <= 0):
            raise ModelError("gain_cell: the gain is not positive over the sweep")
        bare = gain / (1 + self.departure(np.log(ie)))
        model = lambda current, load, slope: current / (2 * load) / (1 + slope * current)
        (load_current, copy_slope), _ = curve_fit(model, ie, bare, p0=(self.load_current, 0.0))
        return replace(self, load_current=float(load_current), copy_slope=float(copy_slope))

    def parameters(self):
        return {"load_current": self.load_current, "copy_slope": self.copy_slope}


# OUT_BUF
#   follower gain against its input level

@dataclass
class BufferLaw:
    gain_at: object = None
    scale: float = 1.0
    span: tuple = (0.0, 10.0)

    def gain(self, level):
        _within("buffer input level", level, *self.span)
        level = np.asarray(level, dtype=float)
        return self.scale * (np.ones_like(level) if self.gain_at is None else self.gain_at(level))

    @classmethod
    def from_run(cls, level, gain):
        if np.any(gain <= 0):
            raise ModelError("out_buf: the gain is not positive over the sweep")
        return cls(PchipInterpolator(level, gain), span=(level.min(), level.max()))

    def refit(self, level, gain):
        return replace(self, scale=float(np.mean(gain / self.gain_at(level))))

    def parameters(self):
        return {"scale": self.scale}


# CHANNEL

@dataclass
class Channel:
    control: ControlLaw
    core: CoreLaw
    tail: TailLaw
    cell: CellLaw
    buffer: BufferLaw
    noise: dict = field(default_factory=dict)

    def currents(self, control):
        x = self.control.x(control)
        vexp = self.core.vexp(x, self.control.scale(control))
        return x, vexp, self.tail.ie(vexp), self.tail.it(vexp)

    def at_code(self, trim, code):
        """The same channel with the string at another code, Rtrim being all that moves."""
        return replace(self, tail=replace(self.tail, rtrim=trim.rtrim(code)))

    def gain_db(self, control):
        _, _, ie, it = self.currents(control)
        level = self.cell.output_level(ie)
        return 20 * np.log10(self.cell.gain(ie, it) * self.buffer.gain(level))

    def input_noise_uvrms(self):
        """Input-referred noise over the band at maximum gain, from the blocks' densities."""
        try:
            frequency = self.noise["frequency"]
            cell_input = self.noise["cell_input"]
            cell_gain = self.noise["cell_gain"]
            buffer_output = self.noise["buffer_output"]
            buffer_gain = self.noise["buffer_gain"]
        except KeyError as missing:
            raise ModelError(f"no {missing.args[0]} noise result")
        density = cell_input ** 2 + (buffer_output / (cell_gain * buffer_gain)) ** 2
        band = (frequency >= NOISE_BAND[0]) & (frequency <= NOISE_BAND[1])
        return 1e6 * math.sqrt(np.trapezoid(density[band], frequency[band]))


def worst_difference(model_db, channel_db):
    """Largest distance between two gain curves taken at the same points, in dB."""
    model_db = np.asarray(model_db, dtype=float)
    channel_db = np.asarray(channel_db, dtype=float)
    if model_db.shape != channel_db.shape or model_db.size == 0:
        raise ModelError(f"{model_db.size} model points against {channel_db.size} channel points")
    if not (np.all(np.isfinite(model_db)) and np.all(np.isfinite(channel_db))):
        raise ModelError("a gain is not a finite number")
    return float(np.max(np.abs(model_db - channel_db)))


# FROM A FOLDER OF BLOCK RUNS
# Each reader returns a block's sweep as the arguments of its law's from_run and refit.

CORE_SCALES = (0.9, 1.0, 1.1)  # the second sweep of the pexp_core block run


def read_control(folder):
    control, ip, ix, _ = read_vectors(Path(folder) / "vi_ctrl.txt", 3)
    return control, ip, ix


def read_nbias(folder):
    """NBIAS from vi_ctrl's master, at mid control."""
    control, _, _, nbias = read_vectors(Path(folder) / "vi_ctrl.txt", 3)
    return float(np.interp(0.0, control, nbias))


def read_core(folder):
    x, vexp, _ = read_vectors(Path(folder) / "pexp_core.txt", 2)
    count = len(CORE_SCALES)
    if x.size % count:
        raise ModelError(f"pexp_core.txt: {x.size} points do not make {count} sweeps")
    rows = x.size // count
    if np.any(x.reshape(count, rows) != x[:rows]):
        raise ModelError("pexp_core.txt: the sweeps do not share one x grid")
    return x[:rows], np.array(CORE_SCALES), vexp.reshape(count, rows)


def read_tail_lines(folder):
    """VEXP, IE and IT of the vi_tail run, with the string at t = 0."""
    folder = Path(folder)
    vexp, psrc, ntail = read_vectors(folder / "vi_tail.txt", 2)
    psrc_current, psrc_reader = read_vectors(folder / "psrc_reader.txt", 1)
    ntail_current, ntail_reader = read_vectors(folder / "ntail_reader.txt", 1)
    ie = read_line(psrc_current, psrc_reader, psrc, "PSRC")
    it = read_line(ntail_current, ntail_reader, ntail, "NTAIL")
    return vexp, ie, it


def read_tail(folder):
    return (*read_tail_lines(folder), trim_from_folder(folder).rtrim(0))


def trim_from_folder(folder):
    return TrimLaw.from_run(*read_vectors(Path(folder) / "trim_dac.txt", 1))


def read_cell(folder):
    return read_vectors(Path(folder) / "gain_cell.txt", 2)


def read_buffer(folder):
    return read_vectors(Path(folder) / "out_buf.txt", 1)


BLOCKS = {
    "control": (ControlLaw, read_control),
    "core": (CoreLaw, read_core),
    "tail": (TailLaw, read_tail),
    "cell": (CellLaw, read_cell),
    "buffer": (BufferLaw, read_buffer),
}


def law_from_folder(block, folder, nominal=None):
    """A block's law from its run; with a nominal law, that law's departure with the run's parameters."""
    law, reader = BLOCKS[block]
    data = reader(folder)
    return law.from_run(*data) if nominal is None else nominal.refit(*data)


def channel_from_folder(folder, nominal=None):
    laws = {block: law_from_folder(block, folder, nominal and getattr(nominal, block)) for block in BLOCKS}
    return Channel(**laws)


def noise_from_folder(folder):
    folder = Path(folder)
    frequency, cell_input = read_vectors(folder / "gain_cell_noise.txt", 1)
    results = {"frequency": frequency, "cell_input": cell_input}
    for name, key in (("gain_cell_response.txt", "cell_gain"), ("out_buf_noise.txt", "buffer_output"),
                      ("out_buf_response.txt", "buffer_gain")):
        other, values = read_vectors(folder / name, 1)
        if other.shape != frequency.shape or np.any(np.abs(other / frequency - 1) > 1e-6):
            raise ModelError(f"{name}: its frequencies differ from gain_cell_noise.txt")
        results[key] = values
    return results
