"""Nodal equations of one half of the Etaq channel"""

import numpy as np

from etaq import measure

from .params import CODES, DEVICE_KEYS, ModelError

DEFAULT_CODE = 8

# Nodes of the half channel; supplies, gate lines and code lines are AC ground
# in is M1n's gate behind the 50 ohm source, first and second are the biquad outputs, x1 and x2 their x nodes,
# gate is M2n's gate behind the rhigh divider, out is the buffer output.
NODES = ("in", "first", "x1", "gate", "second", "x2", "out")

# M1's source behind its degeneration resistor, in a half that has one
SOURCES = {"n": "source1", "p": "source2"}
GROUND = None


def sweep():
    """The frequencies of the trim bench, 100 a decade from 1 MHz to 3 GHz."""
    return 1e6 * 10 ** (np.arange(int(100 * np.log10(3e9 / 1e6)) + 1) / 100)


BOLTZMANN = 1.380649e-23


def _solved(matrix, vector):
    """x of matrix x = vector over every batch index, or ModelError for singular equations."""
    try:
        return np.linalg.solve(matrix, vector[..., None])[..., 0]
    except np.linalg.LinAlgError as error:
        raise ModelError(f"the nodal equations are singular: {error}") from None


class Network:
    """Nodal admittance matrix over a batch of frequencies (and samples).

    With a temperature, every conductance, bank loss and transistor also leaves a noise current source between
    its two nodes: 4 k T G for a conductance, and sid + sfl / f for a transistor's channel.
    """

    def __init__(self, omega, nodes=NODES, temperature_c=None):
        self.omega = np.asarray(omega, dtype=float)
        self.nodes = tuple(nodes)
        self.index = {name: number for number, name in enumerate(self.nodes)}
        size = len(self.nodes)
        self.y = np.zeros(self.omega.shape + (size, size), dtype=complex)
        self.four_kt = None if temperature_c is None else 4 * BOLTZMANN * (temperature_c + 273.15)
        self.noise = []

    def noise_source(self, a, b, density, name):
        """A noise current between a and b, density in A2/Hz; kept only when the network has a temperature."""
        if self.four_kt is not None:
            self.noise.append((name, a, b, np.broadcast_to(np.asarray(density, dtype=float), self.omega.shape)))

    def thermal(self, a, b, siemens, name):
        """Thermal noise of a conductance; a negative part, which a pi equivalent can hold, adds none."""
        if self.four_kt is not None:
            self.noise_source(a, b, self.four_kt * np.maximum(siemens, 0.0), name)

    def _at(self, node):
        return GROUND if node is GROUND else self.index[node]

    def entry(self, row, column, value):
        row, column = self._at(row), self._at(column)
        if row is not GROUND and column is not GROUND:
            self.y[..., row, column] += value

    def admittance(self, a, b, value):
        """Two-terminal admittance between a and b."""
        self.entry(a, a, value)
        self.entry(b, b, value)
        self.entry(a, b, -value)
        self.entry(b, a, -value)

    def capacitor(self, a, b, farads):
        self.admittance(a, b, 1j * self.omega * farads)

    def conductance(self, a, b, siemens, name=None):
        self.admittance(a, b, siemens + 0 * self.omega)
        if name:
            self.thermal(a, b, siemens + 0 * self.omega, name)

    def bank(self, a, b, branch, at, name=None):
        """Capacitance with a loss that grows with the square of frequency, as a switch's series resistance gives
        below its pole. The loss is the conductance measured at the angular frequency `at`."""
        loss = branch["g"] * (self.omega / at) ** 2
        self.admittance(a, b, 1j * self.omega * branch["c"] + loss)
        if name:
            self.thermal(a, b, loss, name)

    def coupling(self, source, into, branch, at):
        """The antisymmetric part of a measured two-port: current into `into` for the voltage at `source`,
        and the opposite current into `source` for the voltage at `into`."""
        value = 1j * self.omega * branch["c"] + branch["g"] * (self.omega / at) ** 2
        self.entry(into, source, value)
        self.entry(source, into, -value)

    def mosfet(self, op, d, g, s, b, name=None):
        """PSP small signal: drain current gm vgs + gds vds + gmb vbs, and the charge matrix dQ/dV.

        PSP's intrinsic cXY = -dQX/dVY leave out the overlap and junction parts, which are added here.
        """
        terminals = (d, g, s, b)
        conductance = [
            [op["gds"], op["gm"], -(op["gm"] + op["gds"] + op["gmb"]), op["gmb"]],
            [0, 0, 0, 0],
            [-op["gds"], -op["gm"], op["gm"] + op["gds"] + op["gmb"], -op["gmb"]],
            [0, 0, 0, 0],
        ]
        overlap_d, overlap_s, junction_d, junction_s = op["cgdol"], op["cgsol"], op["cjd"], op["cjs"]
        charge = [
            [op["cdd"] + overlap_d + junction_d, -op["cdg"] - overlap_d, -op["cds"], -op["cdb"] - junction_d],
            [-op["cgd"] - overlap_d, op["cgg"] + overlap_d + overlap_s, -op["cgs"] - overlap_s, -op["cgb"]],
            [-op["csd"], -op["csg"] - overlap_s, op["css"] + overlap_s + junction_s, -op["csb"] - junction_s],
            [-op["cbd"] - junction_d, -op["cbg"], -op["cbs"] - junction_s, op["cbb"] + junction_d + junction_s],
        ]
        s_omega = 1j * self.omega
        for row, into in enumerate(terminals):
            for column, at in enumerate(terminals):
                self.entry(into, at, conductance[row][column] + s_omega * charge[row][column])
        if name:
            self.noise_source(d, s, op["sid"] + op["sfl"] / (self.omega / (2 * np.pi)), name)

    def transimpedances(self, node):
        """Z(node, k) for every node k: the voltage at `node` for 1 A injected at k, from one adjoint solve."""
        vector = np.zeros(self.y.shape[:-1], dtype=complex)
        vector[..., self.index[node]] = 1.0
        return _solved(np.swapaxes(self.y, -1, -2), vector)

    def noise_at(self, node):
        """{source: density in V2/Hz at `node`} of every noise source, each |Z(node, a) - Z(node, b)|^2 times its current."""
        z = self.transimpedances(node)
        zero = np.zeros(self.omega.shape)

        def at(terminal):
            return zero if terminal is GROUND else z[..., self.index[terminal]]

        found = {}
        for name, a, b, density in self.noise:
            found[name] = found.get(name, 0.0) + np.abs(at(a) - at(b)) ** 2 * density
        return found

    def solve(self, currents):
        """Node voltages for currents injected into the nodes, {node: current}."""
        vector = np.zeros(self.y.shape[:-1], dtype=complex)
        for node, current in currents.items():
            vector[..., self.index[node]] = current
        voltages = _solved(self.y, vector)
        return {node: voltages[..., number] for number, node in enumerate(self.nodes)}


def degeneration(params, biquad):
    """The degeneration resistor of one biquad's follower, or None where M1's source sits on the output."""
    return params.get("degeneration", {}).get(biquad)


def channel_nodes(params):
    return NODES + tuple(node for biquad, node in SOURCES.items() if degeneration(params, biquad))


def _resistor(network, branch, source, out, name):
    """The degeneration resistor with each end's own capacitance to the substrate."""
    network.conductance(source, out, branch["g"], name)
    network.capacitor(source, out, branch["c_across"])
    network.capacitor(source, GROUND, branch["c_source"])
    network.capacitor(out, GROUND, branch["c_out"])


def check_code(code):
    if code not in range(CODES):
        raise ModelError(f"code {code} is not a trim code")


# Blocks

def ssf_n(network, params, code=None, x="x1", out="first", into="in", gate="gate", source=SOURCES["n"]):
    """biquad_n's half: M1n follower, M2n fed from x through the rhigh divider, M3n and M4n sources.

    Without a code, only the transistors, the divider and any degeneration are stamped, as removed from the
    bank measurement.
    """
    devices, divider, resistor = params["devices"], params["divider"], degeneration(params, "n")
    if resistor:
        network.mosfet(devices["m1n"], x, into, source, GROUND, "m1n")
        _resistor(network, resistor, source, out, "degeneration_n")
    else:
        network.mosfet(devices["m1n"], x, into, out, GROUND, "m1n")
    network.mosfet(devices["m2n"], out, gate, GROUND, GROUND, "m2n")
    network.mosfet(devices["m3n"], x, GROUND, GROUND, GROUND, "m3n")
    network.mosfet(devices["m4n"], out, GROUND, GROUND, GROUND, "m4n")

    # Divider, with each rhigh end's own capacitance to the substrate
    network.conductance(x, gate, divider["g_shift"], "divider")
    network.conductance(gate, GROUND, divider["g_bottom"], "divider")
    network.capacitor(x, gate, divider["c_bypass"])
    network.capacitor(x, GROUND, divider["c_shift_x"])
    network.capacitor(gate, GROUND, divider["c_shift_gate"] + divider["c_bottom_gate"])

    if code is not None:
        banks, at = params["banks"]["n"], 2 * np.pi * params["frequency_hz"]
        network.bank(out, GROUND, banks["c1"][code], at, "banks_n")
        network.bank(x, out, banks["c2"][code], at, "banks_n")
        network.bank(x, GROUND, banks["x"][code], at, "banks_n")
        network.coupling(x, out, banks["coupling"][code], at)


def ssf_p(network, params, code=None, x="x2", out="second", into="first", source=SOURCES["p"]):
    """biquad_p's half: M1p follower with its body on its source, M2p, M3p and M4p, and the banks.

    Without a code, only the transistors and any degeneration are stamped, as removed from the core's
    measurement.
    """
    devices = params["devices"]
    resistor = degeneration(params, "p")
    if resistor:
        network.mosfet(devices["m1p"], x, into, source, source, "m1p")
        _resistor(network, resistor, source, out, "degeneration_p")
    else:
        network.mosfet(devices["m1p"], x, into, out, out, "m1p")
    network.mosfet(devices["m2p"], out, x, GROUND, GROUND, "m2p")
    network.mosfet(devices["m3p"], x, GROUND, GROUND, GROUND, "m3p")
    network.mosfet(devices["m4p"], out, GROUND, GROUND, GROUND, "m4p")

    if code is not None:
        banks, at = params["banks"]["p"], 2 * np.pi * params["frequency_hz"]
        network.bank(out, GROUND, banks["c1"][code], at, "banks_p")
        network.bank(out, x, banks["c2"][code], at, "banks_p")
        network.bank(out, GROUND, banks["c2_out"][code], at, "banks_p")
        network.bank(x, GROUND, banks["c2_x"][code], at, "banks_p")
        network.coupling(x, out, banks["coupling"][code], at)


def buffer(network, params, into="second", out="out", devices_only=False):
    """Follower with its body on its source in the isolated p-well, the sink, the rest of the buffer as measured
    (well, switch and wiring) and the load."""
    devices = params["devices"]
    network.mosfet(devices["follower"], GROUND, into, out, out, "follower")
    network.mosfet(devices["sink"], out, GROUND, GROUND, GROUND, "sink")
    if devices_only:
        return
    branches = params["buffer"]
    network.admittance(into, out, branches["across"]["g"] + 1j * network.omega * branches["across"]["c"])
    network.admittance(into, GROUND, branches["in"]["g"] + 1j * network.omega * branches["in"]["c"])
    network.admittance(out, GROUND, branches["out"]["g"] + 1j * network.omega * branches["out"]["c"])
    network.capacitor(out, GROUND, params["load_f"])


def half_channel(params, code, frequency, noisy=False):
    check_code(code)
    temperature = params["temperature_c"] if noisy else None
    network = Network(2 * np.pi * np.asarray(frequency, dtype=float), nodes=channel_nodes(params), temperature_c=temperature)
    network.conductance("in", GROUND, 1 / params["source_ohm"], "source")
    ssf_n(network, params, code)
    ssf_p(network, params, code)
    buffer(network, params)
    for node, farads in params["wire_f"].items():
        network.capacitor(node, GROUND, farads)
    return network


def voltages(params, code, frequency):
    """Node voltages for 1 V behind the source resistance."""
    network = half_channel(params, code, frequency)
    return network.solve({"in": 1 / params["source_ohm"]})


def response(params, code, frequency):
    """Output over the source voltage of one half, which equals the differential gain."""
    return voltages(params, code, frequency)["out"]


def responses(params, frequency=None):
    frequency = sweep() if frequency is None else np.asarray(frequency)
    return {code: (frequency, response(params, code, frequency)) for code in range(CODES)}


def _reduced(network, ports):
    """Admittance at the first `ports` nodes of a network with its other nodes eliminated."""
    y = network.y
    outer, inner = y[..., :ports, :ports], y[..., ports:, ports:]
    if inner.shape[-1] == 0:
        return outer
    return outer - y[..., :ports, ports:] @ np.linalg.inv(inner) @ y[..., ports:, :ports]


def ssf_n_two_port(params, frequency):
    """Admittance of ssf_n's own devices at (x, out), input grounded and M2n's gate node (and M1n's source
    behind its degeneration) eliminated."""
    inner = ("gate", SOURCES["n"]) if degeneration(params, "n") else ("gate",)
    network = Network(2 * np.pi * np.asarray(frequency, dtype=float), nodes=("x1", "first") + inner)
    ssf_n(network, params, into=GROUND)
    return _reduced(network, 2)


def ssf_p_two_port(params, frequency):
    """Admittance of ssf_p's own devices at (x', out), input grounded and M1p's source behind its degeneration
    eliminated."""
    inner = (SOURCES["p"],) if degeneration(params, "p") else ()
    network = Network(2 * np.pi * np.asarray(frequency, dtype=float), nodes=("x2", "second") + inner)
    ssf_p(network, params, into=GROUND)
    return _reduced(network, 2)


def buffer_two_port(params, frequency):
    """Admittance of the buffer's follower and sink at (in, out)."""
    network = Network(2 * np.pi * np.asarray(frequency, dtype=float), nodes=("second", "out"))
    buffer(network, params, devices_only=True)
    return network.y


def noise_grid(start=1e6, stop=150e6, per_decade=200):
    count = int(round(per_decade * np.log10(stop / start))) + 1
    return np.logspace(np.log10(start), np.log10(stop), count)


def noise_densities(params, code=DEFAULT_CODE, frequency=None):
    """{source: differential output noise density in V2/Hz}.

    The two halves' sources are independent and alike, so the differential density is twice one half's.
    The bias lines, the reference and the common-mode source are common to both halves and cancel.
    """
    frequency = noise_grid() if frequency is None else np.asarray(frequency, dtype=float)
    network = half_channel(params, code, frequency, noisy=True)
    return {name: 2 * density for name, density in network.noise_at("out").items()}


def integrated_uvrms(frequency, density):
    """Square root of the density integrated by the trapezoid rule, in uV rms."""
    frequency, density = np.asarray(frequency, dtype=float), np.asarray(density, dtype=float)
    if frequency.shape != density.shape or len(frequency) < 2 or np.any(np.diff(frequency) <= 0):
        raise ModelError("noise needs a rising frequency grid and one density per frequency")
    if np.any(density < 0) or not np.all(np.isfinite(density)):
        raise ModelError("a noise density is negative or not finite")
    return float(np.sqrt(np.sum(np.diff(frequency) * (density[1:] + density[:-1]) / 2)) * 1e6)


def noise(params, code=DEFAULT_CODE):
    """Integrated differential output noise from 1 to 150 MHz in uV rms, in all and by source."""
    frequency = noise_grid()
    found = noise_densities(params, code, frequency)
    total = integrated_uvrms(frequency, sum(found.values()))
    return total, {name: integrated_uvrms(frequency, density) for name, density in found.items()}


# Closed form

def divider_ratio(params):
    divider = params["divider"]
    return divider["g_shift"] / (divider["g_shift"] + divider["g_bottom"])


def degenerated(gm, gmb, resistor):
    """gm and gmb of a follower seen through its degeneration resistor, each over 1 + (gm + gmb) Rs."""
    if not resistor:
        return gm, gmb
    scale = 1 + (gm + gmb) / resistor["g"]
    return gm / scale, gmb / scale


def biquad_figures(gm1, gm2, c1, c2):
    """omega0 and Q of an SSF biquad from nodal analysis, with the specification's Q beside them.

    gm1 is the follower's gm with its body effect added (gm1').
    """
    omega0 = np.sqrt(gm1 * gm2 / (c1 * c2))
    return {"omega0": omega0, "q": np.sqrt(gm1 * c1 / (gm2 * c2)), "q_spec": 0.5 * np.sqrt(c1 / c2)}


def closed_form_inputs(params, code=DEFAULT_CODE):
    """(gm1, gmb1, gm2, C1, C2) of each biquad at one code.

    biquad_n's follower has its body on ground, and its M2 is driven through the divider, so gm2 is M2n's gm
    times the divider ratio. biquad_p's follower has its body on its source, so it has no gmb. C1 is the
    bank from the output to ground and C2 the bank from x to the output, each with its wiring. A degenerated
    follower's gm and gmb are each divided by 1 + gm1' Rs; with its body on its source, M1p's gmb is 0 either way.
    """
    check_code(code)
    devices, banks = params["devices"], params["banks"]
    gm1n, gmb1n = degenerated(devices["m1n"]["gm"], devices["m1n"]["gmb"], degeneration(params, "n"))
    gm1p, _ = degenerated(devices["m1p"]["gm"], 0.0, degeneration(params, "p"))
    return {
        "n": (
            gm1n,
            gmb1n,
            devices["m2n"]["gm"] * divider_ratio(params),
            banks["n"]["c1"][code]["c"],
            banks["n"]["c2"][code]["c"],
        ),
        "p": (
            gm1p,
            0.0,
            devices["m2p"]["gm"],
            banks["p"]["c1"][code]["c"] + banks["p"]["c2_out"][code]["c"],
            banks["p"]["c2"][code]["c"],
        ),
    }


def closed_form(params, code=DEFAULT_CODE):
    """omega0, Q and the specification's Q of both biquads at one code, with gm1' = gm1 + gmb1."""
    return {
        biquad: biquad_figures(gm1 + gmb1, gm2, c1, c2)
        for biquad, (gm1, gmb1, gm2, c1, c2) in closed_form_inputs(params, code).items()
    }


def ideal_device(gm, gmb=0.0):
    """Operating point of a device with transconductances alone."""
    op = dict.fromkeys(DEVICE_KEYS, 0.0)
    op.update(gm=gm, gmb=gmb)
    return op


def ideal_ssf(gm1, gmb1, gm2, c1, c2, frequency, degeneration_ohm=0.0):
    """Output over input of an SSF with ideal devices and its two capacitors, from the nodal equations.

    M1's body is on ground, so a follower with its body on its source takes gmb1 = 0. M2's gate sits on x.
    With a degeneration resistance, M1's source sits on its own node behind it.
    """
    nodes = ("in", "out", "x") + (("source",) if degeneration_ohm else ())
    network = Network(2 * np.pi * np.asarray(frequency, dtype=float), nodes=nodes)
    network.conductance("in", GROUND, 1.0)
    if degeneration_ohm:
        network.mosfet(ideal_device(gm1, gmb1), "x", "in", "source", GROUND)
        network.conductance("source", "out", 1 / degeneration_ohm)
    else:
        network.mosfet(ideal_device(gm1, gmb1), "x", "in", "out", GROUND)
    network.mosfet(ideal_device(gm2), "out", "x", GROUND, GROUND)
    network.capacitor("out", GROUND, c1)
    network.capacitor("x", "out", c2)
    nodes = network.solve({"in": 1.0})
    return nodes["out"] / nodes["in"]


def fit_biquad(frequency, transfer):
    """omega0, Q and the low-frequency gain of a response of the form k / (1 + s/(omega0 Q) + s^2/omega0^2)."""
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    inverse = 1 / np.asarray(transfer)
    basis = np.stack([np.ones_like(s), s, s**2], axis=1)
    scale = np.array([1.0, 1 / s.imag.max(), 1 / s.imag.max() ** 2])
    solution, *_ = np.linalg.lstsq(basis * scale, inverse, rcond=None)
    b0, b1, b2 = (solution * scale).real
    if not (b0 > 0 and b1 > 0 and b2 > 0):
        raise ModelError("the response is not a low-pass biquad")
    return {"omega0": float(np.sqrt(b0 / b2)), "q": float(np.sqrt(b0 * b2) / b1), "gain": float(1 / b0)}


def ideal_sections(params, code=DEFAULT_CODE, frequency=None):
    """Both biquads from the nodal equations with ideal devices and the bank capacitances of the closed form."""
    frequency = sweep() if frequency is None else frequency
    found = {}
    for biquad, values in closed_form_inputs(params, code).items():
        found[biquad] = fit_biquad(frequency, ideal_ssf(*values, frequency=frequency))
    return found


def section_f0_q(frequency, transfer):
    """f0 where the phase crosses -90 degrees and Q as the gain there over the low-frequency gain, as the block benches take them."""
    frequency, transfer = np.asarray(frequency), np.asarray(transfer)
    phase = np.degrees(np.unwrap(np.angle(transfer / transfer[0])))
    below = np.nonzero(phase <= -90)[0]
    if not len(below) or below[0] == 0:
        raise ModelError("the section's phase never reaches -90 degrees within the sweep")
    index = below[0]
    fraction = (phase[index - 1] + 90) / (phase[index - 1] - phase[index])
    f0 = float(np.exp(np.log(frequency[index - 1]) + fraction * np.log(frequency[index] / frequency[index - 1])))
    return f0, measure.magnitude_at(frequency, transfer, f0) / abs(transfer[0])


def sections(params, code=DEFAULT_CODE, frequency=None):
    """f0 and Q of each biquad as the nodal equations give them, each section loaded by the next."""
    frequency = sweep() if frequency is None else frequency
    nodes = voltages(params, code, frequency)
    return {
        "n": section_f0_q(frequency, nodes["first"] / nodes["in"]),
        "p": section_f0_q(frequency, nodes["second"] / nodes["first"]),
    }


# Figures

def bandwidths(found):
    return {code: measure.bandwidth_hz(*pair) for code, pair in found.items()}


def bw_error_pct(model, transistors):
    """Largest |model - transistors| / transistors over the codes, in percent."""
    if not model or set(model) != set(transistors):
        raise ModelError("the model and the transistors must cover the same codes")
    errors = []
    for code in model:
        if not transistors[code] > 0 or not np.isfinite(model[code]):
            raise ModelError(f"code {code} has no usable bandwidth")
        errors.append(abs(model[code] - transistors[code]) / transistors[code] * 100)
    return float(max(errors))


def ripple_db(frequency, transfer, reference=10e6):
    """Peaking above the reference gain (measure.peaking_db) and droop below it within the -3 dB band, both in dB
    and both at least 0.

    The droop is taken up to the band's last maximum, so the roll-off into the -3 dB point does not count.
    """
    peaking = measure.peaking_db(frequency, transfer, reference)
    edge = measure.bandwidth_hz(frequency, transfer, reference)
    level = measure.magnitude_at(frequency, transfer, reference)
    frequency = np.asarray(frequency)
    decibels = 20 * np.log10(np.abs(np.asarray(transfer)) / level)
    band = frequency <= edge
    last = int(np.argmax(np.where(band, decibels, -np.inf)))
    droop = max(0.0, float(-decibels[: last + 1].min()))
    return peaking, droop


def section_peaking(params, code, frequency=None):
    """Peaking over the 10 MHz gain of biquad_n (first over in), biquad_p (second over first), each loaded by the
    next stage, and of the channel, in dB."""
    frequency = sweep() if frequency is None else np.asarray(frequency)
    nodes = voltages(params, code, frequency)
    return {
        "n": measure.peaking_db(frequency, nodes["first"] / nodes["in"]),
        "p": measure.peaking_db(frequency, nodes["second"] / nodes["first"]),
        "channel": measure.peaking_db(frequency, nodes["out"]),
    }


def image_rejection_db(frequency, transfer, tone=150e6, image=600e6):
    """How much further the 600 MHz image of a 150 MHz tone falls below the tone at the output than at the
    source, in dB: 20 log10 (|H(150 MHz)| / |H(600 MHz)|), as the DAC transient's function row takes it."""
    return 20 * np.log10(measure.magnitude_at(frequency, transfer, tone) / measure.magnitude_at(frequency, transfer, image))


def figures(found, transistors=None):
    """Model figures over all codes, and the agreement with the transistors' bandwidths where given."""
    model = bandwidths(found)
    ripples = [ripple_db(*pair) for pair in found.values()]
    results = {
        "peaking_worst_db": max(peak for peak, _ in ripples),
        "droop_db": max(droop for _, droop in ripples),
        "atten_least_db": min(measure.attenuation_db(*pair) for pair in found.values()),
        "image_rejection_least_db": min(image_rejection_db(*pair) for pair in found.values()),
        "image_rejection_code8_db": image_rejection_db(*found[DEFAULT_CODE]),
        "gain_db": 20 * np.log10(measure.magnitude_at(*found[DEFAULT_CODE], 10e6)),
    }
    for code in (DEFAULT_CODE, 0, 15):
        results[f"bw_code{code}_mhz"] = model[code] / 1e6
    if transistors is not None:
        results["bw_error_pct"] = bw_error_pct(model, transistors)
        for code in (DEFAULT_CODE, 0, 15):
            results[f"bw_transistor_code{code}_mhz"] = transistors[code] / 1e6
    return results, model
