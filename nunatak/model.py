import csv
import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares

from nunatak import measure

LOAD = 1e-12                # each output to ground, the specification's bench
NOISE_BAND = (10e3, 1e6)
FIT_STOP_HZ = 100e6
DRIVE_AMPLITUDE = 0.15      # peak differential, the specification's HD3 point
HD3_HZ = 200e3
TONES_HZ = (200e3, 250e3)
SLOPE_SPAN = 0.01
# Below a few millivolts the third harmonic is lost in the sweep's resolution, and negligible anyway.
SMALLEST_AMPLITUDE = 5e-3
PHASE = np.linspace(0, 2 * np.pi, 256, endpoint=False)

# Ports of the held core: the differential halves (a, b) and the common-mode halves (ca, cb) of node pairs A and B.
PORTS = ("a", "b", "ca", "cb")
COMMON_TERMS = [f"y_{row}_{column}" for row in PORTS for column in PORTS if "c" in row + column]

# Each record is a CSV file with a header line. Complex columns are stored as NAME_re and NAME_im.
RECORDS = {
    "cell": ["frequency", "gm1", "y_aa", "y_ba", "y_ab", "y_bb"],
    "common": ["frequency", *COMMON_TERMS],
    "supply": ["frequency", *PORTS],
    "transfer": ["input", "current"],
    "noise": ["frequency", "a", "b"],
}
COMPLEX = {"gm1", "y_aa", "y_ba", "y_ab", "y_bb", *PORTS, *COMMON_TERMS}
REAL = {("noise", "a"), ("noise", "b")}
CAPACITANCE_PARTS = ("mim", "wiring", "devices")


class RecordError(ValueError):
    pass


# RECORDS

def _header(name):
    header = []
    for column in RECORDS[name]:
        if column in COMPLEX and (name, column) not in REAL:
            header += [f"{column}_re", f"{column}_im"]
        else:
            header.append(column)
    return header


def write_record(folder, name, **columns):
    """One block record, its columns in the order RECORDS gives."""
    if set(columns) != set(RECORDS[name]):
        raise RecordError(f"record {name} needs the columns {RECORDS[name]}, got {sorted(columns)}")
    table = []
    for column in RECORDS[name]:
        values = np.asarray(columns[column])
        if column in COMPLEX and (name, column) not in REAL:
            table += [values.real, values.imag]
        else:
            table.append(values.real)
    np.savetxt(Path(folder) / f"{name}.csv", np.column_stack(table), delimiter=",",
               header=",".join(_header(name)), comments="", fmt="%.10g")


def _lines(folder, name):
    path = Path(folder) / f"{name}.csv"
    try:
        return path, path.read_text().splitlines()
    except OSError as error:
        raise RecordError(f"block record {path} cannot be read: {error.strerror or error}") from None


def read_record(folder, name):
    """Columns of one block record; a missing, short or garbled file raises RecordError naming it."""
    path, lines = _lines(folder, name)
    expected = _header(name)
    if not lines or lines[0].strip().split(",") != expected:
        raise RecordError(f"block record {path}: header {lines[0] if lines else '(empty)'!r}, expected {','.join(expected)}")
    rows = []
    for number, line in enumerate(lines[1:], 2):
        try:
            row = [float(field) for field in line.split(",")]
        except ValueError:
            raise RecordError(f"block record {path}:{number}: cannot read {line.strip()!r}") from None
        if len(row) != len(expected):
            raise RecordError(f"block record {path}:{number}: {len(row)} fields, expected {len(expected)}")
        rows.append(row)
    if len(rows) < 2:
        raise RecordError(f"block record {path}: fewer than two rows")
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise RecordError(f"block record {path}: non-finite number")
    if np.any(np.diff(table[:, 0]) <= 0):
        raise RecordError(f"block record {path}: first column is not strictly increasing")
    columns, index = {}, 0
    for column in RECORDS[name]:
        if column in COMPLEX and (name, column) not in REAL:
            columns[column] = table[:, index] + 1j * table[:, index + 1]
            index += 2
        else:
            columns[column] = table[:, index]
            index += 1
    return columns


def write_capacitance(folder, node_a, node_b):
    """Differential capacitance of each node pair by part, in farads."""
    with open(Path(folder) / "capacitance.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["part", "node_a", "node_b"])
        for part in CAPACITANCE_PARTS:
            writer.writerow([part, f"{node_a[part]:.10g}", f"{node_b[part]:.10g}"])


def read_capacitance(folder):
    path, lines = _lines(folder, "capacitance")
    rows = list(csv.reader(lines))
    if not rows or rows[0] != ["part", "node_a", "node_b"]:
        raise RecordError(f"block record {path}: header {rows[0] if rows else '(empty)'}, expected part,node_a,node_b")
    parts = {}
    for row in rows[1:]:
        try:
            name, node_a, node_b = row
            parts[name] = (float(node_a), float(node_b))
        except ValueError:
            raise RecordError(f"block record {path}: cannot read {','.join(row)!r}") from None
    if sorted(parts) != sorted(CAPACITANCE_PARTS):
        raise RecordError(f"block record {path}: parts {sorted(parts)}, expected {sorted(CAPACITANCE_PARTS)}")
    values = np.array(list(parts.values()))
    if not np.all(np.isfinite(values)) or np.any(values < 0):
        raise RecordError(f"block record {path}: a capacitance is negative or not finite")
    return {name: value for name, value in parts.items()}


def write_conditions(folder, **values):
    (Path(folder) / "conditions.csv").write_text(
        "name,value\n" + "".join(f"{name},{value:.10g}\n" for name, value in values.items()))


def read_conditions(folder):
    path, lines = _lines(folder, "conditions")
    rows = list(csv.reader(lines))
    try:
        values = {name: float(value) for name, value in rows[1:]}
    except ValueError:
        raise RecordError(f"block record {path}: garbled line") from None
    if rows[:1] != [["name", "value"]] or "temperature" not in values or "code" not in values:
        raise RecordError(f"block record {path}: needs the header name,value and rows temperature and code")
    return values


# TRANSCONDUCTOR

@dataclass(frozen=True)
class Transconductor:
    """Gm(f) = gm (1 + jf/zero_hz) / (1 + jf/pole_hz).

    The zero comes from the capacitance across the triode degeneration, the pole from the pair's own nodes.
    """
    gm: float
    zero_hz: float = math.inf
    pole_hz: float = math.inf

    def at(self, freq):
        freq = np.asarray(freq, dtype=float)
        return self.gm * (1 + 1j * freq / self.zero_hz) / (1 + 1j * freq / self.pole_hz)

    @classmethod
    def fit(cls, freq, transfer, stop=FIT_STOP_HZ):
        """Low-frequency gm, then the zero and pole that best match the transfer's shape up to stop."""
        inside = freq <= stop
        freq, transfer = freq[inside], transfer[inside]
        gm = float(transfer[0].real)
        if gm <= 0 or len(freq) < 4:
            raise RecordError(f"a transconductor record reads {gm:.3g} S at {freq[0]:.3g} Hz")
        shape = transfer / gm

        def error(logs):
            model = (1 + 1j * freq / math.exp(logs[0])) / (1 + 1j * freq / math.exp(logs[1]))
            residual = np.log(model / shape)
            return np.concatenate([residual.real, residual.imag])

        starts = [(1e8, 1e9), (3e8, 1e8), (1e7, 2e7), (1e9, 1e10)]
        best = min((least_squares(error, np.log(start)) for start in starts), key=lambda solution: solution.cost)
        zero, pole = np.exp(best.x)
        return cls(gm, float(zero), float(pole))


def mean_transconductor(cells):
    """Gm2 sits on node A with that node's loss, so its cell stands for the mean of the other three."""
    return Transconductor(float(np.mean([cell.gm for cell in cells])),
                          float(np.exp(np.mean([np.log(cell.zero_hz) for cell in cells]))),
                          float(np.exp(np.mean([np.log(cell.pole_hz) for cell in cells]))))


# CELL TRANSFER

@dataclass(frozen=True)
class Transfer:
    """A cell's differential output current against its differential input, from a DC sweep."""
    input: np.ndarray
    current: np.ndarray

    @classmethod
    def cubic_law(cls, gm, cubic, span=1.0, points=4001):
        voltage = np.linspace(-span, span, points)
        return cls(voltage, gm * (voltage + cubic * voltage ** 3))

    @property
    def slope(self):
        """a1, the small-signal gm, from a straight line over the centre of the sweep."""
        inside = np.abs(self.input) <= SLOPE_SPAN
        if np.count_nonzero(inside) < 3:
            raise RecordError(f"the transfer record has fewer than three points within +-{SLOPE_SPAN} V")
        return float(np.polyfit(self.input[inside], self.current[inside], 1)[0])

    def _current(self, voltage):
        if np.max(np.abs(voltage)) > min(-self.input[0], self.input[-1]) * (1 + 1e-9):
            raise RecordError(f"the transfer record covers {self.input[0]:.3g} to {self.input[-1]:.3g} V, "
                              f"asked for a peak of {np.max(np.abs(voltage)):.3g} V")
        return np.interp(voltage, self.input, self.current)

    def cubic(self, amplitude):
        """a3/a1 of the cubic that gives the cell's own third harmonic at this peak input, 4 I3 / (a1 V^3)."""
        amplitude = max(amplitude, SMALLEST_AMPLITUDE)
        current = self._current(amplitude * np.cos(PHASE))
        third = 2 * np.mean(current * np.cos(3 * PHASE))
        return float(4 * third / (self.slope * amplitude ** 3))

    def intermodulation(self, first, second):
        """a3/a1 of the cubic that gives the cell's own product at 2 f1 - f2, I / ((3/4) a1 V1^2 V2)."""
        first, second = max(first, SMALLEST_AMPLITUDE), max(second, SMALLEST_AMPLITUDE)
        one, other = np.meshgrid(PHASE, PHASE, indexing="ij")
        current = self._current(first * np.cos(one) + second * np.cos(other))
        product = 2 * np.mean(current * np.cos(2 * one - other))
        return float(product / (0.75 * self.slope * first ** 2 * second))


# BIQUAD

@dataclass(frozen=True)
class Biquad:
    """The balanced four-transconductor biquad with its losses, node capacitances and error terms.

    Node A:  (s CA + Gm2 + gA) vA + Gm4 vB = Gm1 vin + iA
    Node B:  -Gm3 vA + (s CB + gB) vB = iB
    so H(s) = Gm1 Gm3 / (s^2 CA CB + s (CA gB + CB (Gm2 + gA)) + Gm3 Gm4 + (Gm2 + gA) gB),
    with each Gm(s) carrying its cell's zero and pole.
    """
    gm1: Transconductor
    gm2: Transconductor
    gm3: Transconductor
    gm4: Transconductor
    loss_a: float                 # S, differential
    loss_b: float
    ca: float                     # F, differential
    cb: float
    transfer: "Transfer" = None   # a cell's DC transfer, for its cubic term
    port_frequency: np.ndarray = None
    supply: np.ndarray = None     # A/V, current into each port per volt on vdd, ports as PORTS
    common: np.ndarray = None     # S, 4 x 4 admittance of the ports, of which the common-mode rows and columns are used
    noise_frequency: np.ndarray = None
    noise_a: np.ndarray = None    # A/sqrt(Hz), noise current into node pair A
    noise_b: np.ndarray = None

    # LINEAR RESPONSE

    def admittance(self, freq):
        """Nodal admittance matrix [[Y_AA, Y_AB], [Y_BA, Y_BB]] at each frequency."""
        s = 2j * np.pi * np.asarray(freq, dtype=float)
        matrix = np.empty(s.shape + (2, 2), dtype=complex)
        matrix[..., 0, 0] = s * self.ca + self.gm2.at(freq) + self.loss_a
        matrix[..., 0, 1] = self.gm4.at(freq)
        matrix[..., 1, 0] = -self.gm3.at(freq)
        matrix[..., 1, 1] = s * self.cb + self.loss_b
        return matrix

    def natural_frequency(self):
        """f0 in Hz from the low-frequency terms, w0^2 = (Gm3 Gm4 + (Gm2 + gA) gB) / (CA CB)."""
        damping_a = self.gm2.gm + self.loss_a
        return math.sqrt((self.gm3.gm * self.gm4.gm + damping_a * self.loss_b) / (self.ca * self.cb)) / (2 * math.pi)

    def quality(self):
        """Q = w0 CA CB / (CA gB + CB (Gm2 + gA))."""
        omega = 2 * math.pi * self.natural_frequency()
        return omega * self.ca * self.cb / (self.ca * self.loss_b + self.cb * (self.gm2.gm + self.loss_a))

    def impedance(self, freq):
        """Z = Y^-1, so that [vA, vB] = Z [iA, iB] for currents injected into the node pairs."""
        return np.linalg.inv(self.admittance(freq))

    def nodes(self, freq):
        """Node voltages per volt of differential input, vA and vB."""
        impedance = self.impedance(freq)
        injected = self.gm1.at(freq)
        return impedance[..., 0, 0] * injected, impedance[..., 1, 0] * injected

    def response(self, freq):
        return self.nodes(freq)[1]

    def cutoff(self, freq):
        """f3db, ripple and deviation from the prototype, measured as on the transistors."""
        return measure.response(np.asarray(freq, dtype=float), self.response(freq))

    # DISTORTION

    def inputs(self, amplitude, freq):
        """Input phasor of each cell for a peak differential input amplitude at freq."""
        node_a, node_b = self.nodes(freq)
        return {"gm1": amplitude + 0j, "gm2": amplitude * node_a, "gm3": amplitude * node_a, "gm4": amplitude * node_b}

    def injected_output(self, freq, terms):
        """Output at freq of an extra input term of each cell, carried to its node by the cell's Gm."""
        gm = {name: getattr(self, name).at(freq) for name in terms}
        current_a = gm["gm1"] * terms["gm1"] - gm["gm2"] * terms["gm2"] - gm["gm4"] * terms["gm4"]
        current_b = gm["gm3"] * terms["gm3"]
        impedance = self.impedance(freq)
        return impedance[..., 1, 0] * current_a + impedance[..., 1, 1] * current_b

    def hd3(self, amplitude=DRIVE_AMPLITUDE, freq=HD3_HZ):
        """Third harmonic over fundamental at the output, in dB.

        A cell driven by the phasor P adds (a3/a1) Gm P^3/4 at 3f, with a3/a1 taken at its own amplitude |P|.
        """
        if self.transfer is None:
            raise RecordError("the model has no transfer record")
        phasors = self.inputs(amplitude, freq)
        terms = {name: self.transfer.cubic(abs(p)) * p ** 3 / 4 for name, p in phasors.items()}
        harmonic = self.injected_output(3 * freq, terms)
        return float(20 * np.log10(abs(harmonic) / abs(amplitude * self.response(freq))))

    def im3(self, amplitude=DRIVE_AMPLITUDE, tones=TONES_HZ):
        """Larger third-order intermodulation product over its tone at the output, in dB, each tone at amplitude.

        Tones P1 and P2 at a cell's input add (3/4) (a3/a1) Gm P1^2 conj(P2) at 2 f1 - f2.
        """
        if self.transfer is None:
            raise RecordError("the model has no transfer record")
        products = []
        for first, second in (tones, tones[::-1]):
            one, other = self.inputs(amplitude, first), self.inputs(amplitude, second)
            terms = {name: 3 / 4 * self.transfer.intermodulation(abs(one[name]), abs(other[name]))
                     * one[name] ** 2 * np.conj(other[name]) for name in one}
            product = self.injected_output(2 * first - second, terms)
            products.append(abs(product) / abs(amplitude * self.response(first)))
        return float(20 * np.log10(max(products)))

    # SUPPLY REJECTION

    def rejection(self, freq):
        """Passband gain (at 10 kHz, as the specification reads) over supply-to-output gain, in dB.

        The supply pushes currents J into all four ports. The common-mode rows, with their CMFB, set how far
        each pair's common mode moves, and the mismatched cells turn that swing into differential current:
        [Y_dd Y_dc; Y_cd Y_cc] [v_d; v_c] = J, and the output is v_d of node B.
        """
        if self.port_frequency is None:
            raise RecordError("the model has no supply or common-mode record")
        freq = np.asarray(freq, dtype=float)
        supply = _interpolate_complex(self.port_frequency, self.supply, freq, "supply")
        matrix = _interpolate_complex(self.port_frequency, self.common, freq, "common-mode")
        matrix[..., :2, :2] = self.admittance(freq)
        output = np.linalg.solve(matrix, supply[..., None])[..., 1, 0]
        return 20 * np.log10(abs(self.response(measure.REFERENCE_HZ)) / np.abs(output))

    # NOISE

    def noise_density(self, freq):
        """Input-referred noise density in V/sqrt(Hz).

        The node currents are taken with the bench's source resistors in place, so their noise is in node A's.
        """
        if self.noise_frequency is None:
            raise RecordError("the model has no noise record")
        freq = np.asarray(freq, dtype=float)
        noise_a = _interpolate_log(self.noise_frequency, self.noise_a, freq, "noise")
        noise_b = _interpolate_log(self.noise_frequency, self.noise_b, freq, "noise")
        impedance = self.impedance(freq)
        output = np.abs(impedance[..., 1, 0] * noise_a) ** 2 + np.abs(impedance[..., 1, 1] * noise_b) ** 2
        return np.sqrt(output) / np.abs(self.response(freq))

    def integrated_noise(self, start=NOISE_BAND[0], stop=NOISE_BAND[1], points=400):
        freq = np.logspace(math.log10(start), math.log10(stop), points)
        return float(np.sqrt(np.trapezoid(self.noise_density(freq) ** 2, freq)))


def _inside(scale, at, what):
    if np.min(at) < scale[0] * (1 - 1e-9) or np.max(at) > scale[-1] * (1 + 1e-9):
        raise RecordError(f"the {what} record covers {scale[0]:.3g} to {scale[-1]:.3g} Hz, "
                          f"asked for {np.min(at):.3g} to {np.max(at):.3g} Hz")


def _interpolate_log(scale, values, at, what):
    _inside(scale, at, what)
    return np.exp(np.interp(np.log(at), np.log(scale), np.log(values)))


def _interpolate_complex(scale, values, at, what):
    """Values along the first axis of a record, at the frequencies asked for, linear in log frequency."""
    _inside(scale, at, what)
    position = np.interp(np.log(at), np.log(scale), np.arange(len(scale)))
    low = np.clip(np.floor(position).astype(int), 0, len(scale) - 2)
    weight = (position - low).reshape(position.shape + (1,) * (np.ndim(values) - 1))
    return values[low] * (1 - weight) + values[low + 1] * weight


# PARAMETERS FROM BLOCK RECORDS

def transconductors(cell):
    """Gm1 to Gm4 from a cell record, Gm2 standing for the mean of the other three."""
    freq = cell["frequency"]
    gm1 = Transconductor.fit(freq, cell["gm1"])
    gm3 = Transconductor.fit(freq, -cell["y_ba"])
    gm4 = Transconductor.fit(freq, cell["y_ab"])
    return gm1, mean_transconductor([gm1, gm3, gm4]), gm3, gm4


def from_records(folder):
    """The model at one corner and code, from the block records that the model bench writes."""
    cell = read_record(folder, "cell")
    gm1, gm2, gm3, gm4 = transconductors(cell)
    loss_a = float(cell["y_aa"][0].real) - gm2.gm
    loss_b = float(cell["y_bb"][0].real)
    if loss_a <= 0 or loss_b <= 0:
        raise RecordError(f"node losses of {loss_a:.3g} S and {loss_b:.3g} S are not losses")

    capacitance = read_capacitance(folder)
    ca = sum(capacitance[part][0] for part in CAPACITANCE_PARTS)
    cb = sum(capacitance[part][1] for part in CAPACITANCE_PARTS) + LOAD / 2

    transfer = read_record(folder, "transfer")
    supply = read_record(folder, "supply")
    common = read_record(folder, "common")
    if not np.array_equal(supply["frequency"], common["frequency"]):
        raise RecordError("the supply and common-mode records lie on different frequencies")
    ports = np.zeros((len(common["frequency"]), len(PORTS), len(PORTS)), dtype=complex)
    for row, first in enumerate(PORTS):
        for column, second in enumerate(PORTS):
            if f"y_{first}_{second}" in common:
                ports[:, row, column] = common[f"y_{first}_{second}"]
    noise = read_record(folder, "noise")
    if np.any(noise["a"] <= 0) or np.any(noise["b"] <= 0):
        raise RecordError("the noise record holds a density that is not positive")
    return Biquad(gm1, gm2, gm3, gm4, loss_a, loss_b, ca, cb,
                  transfer=Transfer(transfer["input"], transfer["current"]),
                  port_frequency=supply["frequency"], supply=np.column_stack([supply[port] for port in PORTS]),
                  common=ports,
                  noise_frequency=noise["frequency"], noise_a=noise["a"], noise_b=noise["b"])


def device_capacitance(freq, admittance, transconductor=None):
    """Capacitance of a held node pair with no capacitors left, less the part that Gm2's zero and pole show."""
    imaginary = np.imag(admittance)
    if transconductor is not None:
        imaginary = imaginary - np.imag(transconductor.at(freq))
    return float(imaginary / (2 * np.pi * freq))
