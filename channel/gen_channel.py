import argparse
import pathlib
import subprocess
import tempfile

import numpy as np
import scipy.optimize
import skrf

SPEED_OF_LIGHT = 299792458.0

# reference impedance, per side
Z0 = 50.0

# board: 45 cm FR-4 stripline, 50 um x 17 um rough copper trace
LENGTH = 0.45              # m
EPS_R = 4.3                # at 1 GHz
TAN_DELTA = 0.025          # at 1 GHz
R_DC = 20.2                # ohm/m, 50 um x 17 um copper
R_SKIN = 207.0             # ohm/m at 1 GHz, rough copper; sets the 10 dB loss
F_REFERENCE = 1e9

# Djordjevic-Sarkar corners of the dielectric, rad/s
OMEGA_LOW = 1e4
OMEGA_HIGH = 1e12

# pads, package, connector
C_PAD = 200e-15            # pad and ESD, each pin
L_ESCAPE = 0.5e-9          # bump, package trace, ball
C_BALL = 0.2e-12           # ball land
L_CONNECTOR = 0.3e-9       # each half of the mid-board connector
C_CONNECTOR = 0.3e-12      # 45 ohm, slightly capacitive

# ladder
SECTIONS = 12                           # per side, half before and half after the connector; more on a longer board
POLES = np.geomspace(5e6, 40e9, 8)      # Hz, R || L corners, shortest L/R 4 ps
F_FIT = np.geomspace(5e6, 20e9, 400)
F_BULK = 20e9                           # the bulk delay is the phase delay here

LOSS_TARGET_DB = 10.0
SPICE_PATH = pathlib.Path(__file__).with_name("channel.spice")


def permittivity(frequency):
    """Complex relative permittivity (Djordjevic-Sarkar), EPS_R and TAN_DELTA at F_REFERENCE."""
    omega = 2 * np.pi * np.asarray(frequency, dtype=float)
    omega_reference = 2 * np.pi * F_REFERENCE
    spread = np.log10((OMEGA_HIGH + 1j * omega_reference) / (OMEGA_LOW + 1j * omega_reference))
    slope = EPS_R * TAN_DELTA / -spread.imag
    eps_infinity = EPS_R - slope * spread.real
    return eps_infinity + slope * np.log10((OMEGA_HIGH + 1j * omega) / (OMEGA_LOW + 1j * omega))


def inductance_per_metre():
    return Z0 * np.sqrt(EPS_R) / SPEED_OF_LIGHT


def capacitance_per_metre(frequency, dielectric=True):
    """Complex C', 50 ohm at F_REFERENCE; its imaginary part is -G' / omega.

    Without dielectric the line keeps C'(F_BULK) at every frequency: no loss, no dispersion,
    the same bulk delay.
    """
    frequency = np.asarray(frequency, dtype=float)
    eps = permittivity(frequency) if dielectric else np.full(frequency.shape, permittivity(F_BULK).real)
    return eps / (Z0 * np.sqrt(EPS_R) * SPEED_OF_LIGHT)


def resistance_per_metre(frequency, r_skin=R_SKIN):
    """Complex R' = R_DC sqrt(1 + j f / f_onset): DC resistance, then r_skin (1 + j) sqrt(f / 1 GHz).

    The imaginary part is the internal inductance; the square-root form keeps it causal.
    """
    onset = F_REFERENCE * R_DC ** 2 / (2 * r_skin ** 2)
    return R_DC * np.sqrt(1 + 1j * np.asarray(frequency, dtype=float) / onset)


def bulk_delay(length=LENGTH):
    return length * np.sqrt(inductance_per_metre() * capacitance_per_metre(F_BULK).real)


def board_line(frequency, length=LENGTH, r_skin=R_SKIN, dielectric=True):
    """The stripline from its RLGC description (scikit-rf), ports referred to 50 ohm."""
    media = skrf.media.DistributedCircuit(
        frequency, z0_port=Z0,
        R=resistance_per_metre(frequency.f, r_skin),
        L=inductance_per_metre(),
        C=capacitance_per_metre(frequency.f, dielectric),
        G=0)
    return media.line(length, unit="m")


def channel_network(frequency, rx_pad=True, r_skin=R_SKIN, length=LENGTH):
    """One side, TX pin to RX pin; with rx_pad the RX pin carries its 200 fF (pad to pad)."""
    port = skrf.media.DefinedGammaZ0(frequency, z0=Z0)
    half = board_line(frequency, length / 2, r_skin)
    escape = port.inductor(L_ESCAPE) ** port.shunt_capacitor(C_BALL)
    connector = port.inductor(L_CONNECTOR) ** port.shunt_capacitor(C_CONNECTOR) ** port.inductor(L_CONNECTOR)
    network = port.shunt_capacitor(C_PAD) ** escape ** half ** connector ** half ** escape.flipped()
    if rx_pad:
        network = network ** port.shunt_capacitor(C_PAD)
    return network


def transfer(frequency_hz, r_skin=R_SKIN, length=LENGTH):
    """SDD21 pad to pad; the two sides are uncoupled, so it is S21 of one side."""
    frequency = skrf.Frequency.from_f(np.atleast_1d(frequency_hz), unit="Hz")
    return channel_network(frequency, r_skin=r_skin, length=length).s[:, 1, 0]


def loss_db(frequency_hz, r_skin=R_SKIN, length=LENGTH):
    return -20 * np.log10(np.abs(transfer(frequency_hz, r_skin, length)))


def dc_transfer(length=LENGTH):
    """S21 at DC: the trace resistance between two 50 ohm ends."""
    return 2 * Z0 / (2 * Z0 + R_DC * length)


def solve_skin_resistance():
    """Skin R at 1 GHz for LOSS_TARGET_DB pad to pad; run once to choose R_SKIN."""
    return scipy.optimize.brentq(lambda r_skin: loss_db(F_REFERENCE, r_skin)[0] - LOSS_TARGET_DB, 1.0, 1000.0)


def length_for_loss(target_db):
    """Board length, m, for target_db of loss at 1 GHz pad to pad; the pads, escapes and connector stay."""
    fixed = loss_db(F_REFERENCE, length=0.0)[0]
    longest = 4 * LENGTH
    if not fixed < target_db < loss_db(F_REFERENCE, length=longest)[0]:
        raise ValueError(f"{target_db} dB at 1 GHz is outside the board's reach "
                         f"({fixed:.2f} dB with no board, {longest * 100:g} cm at most)")
    return scipy.optimize.brentq(lambda length: loss_db(F_REFERENCE, length=length)[0] - target_db,
                                 0.0, longest, xtol=1e-7)


def excess_propagation(frequency_hz, delay, dielectric=True, length=LENGTH):
    """-ln(S21 e^{j w delay}) of the line in 50 ohm: loss and dispersion, bulk delay taken out.

    frequency_hz must be fine enough for the phase to unwrap.
    """
    frequency = skrf.Frequency.from_f(frequency_hz, unit="Hz")
    line = board_line(frequency, length, dielectric=dielectric).s[:, 1, 0] * np.exp(2j * np.pi * frequency_hz * delay)
    return -(np.log(np.abs(line)) + 1j * np.unwrap(np.angle(line)))


def branch_shape(frequency_hz):
    """Impedance of R || L with R = 1 ohm and corner POLES[k], one column a branch."""
    ratio = 1j * np.asarray(frequency_hz, dtype=float)[:, None] / POLES[None, :]
    return ratio / (1 + ratio)


def fit_branches(target):
    """Non-negative R of each R || L branch, and a delay, so that their sum follows target (complex ohm).

    The delay (either sign) moves to the T lines: a cell delay d is the impedance j w d Z0.
    """
    omega = 2 * np.pi * F_FIT
    shape = np.column_stack([branch_shape(F_FIT), 1j * omega * Z0 * 1e-12, -1j * omega * Z0 * 1e-12])
    weight = 1 / np.sqrt(np.abs(target) ** 2 + (0.002 * Z0) ** 2)
    matrix = np.vstack([shape.real * weight[:, None], shape.imag * weight[:, None]])
    vector = np.concatenate([target.real * weight, target.imag * weight])
    solution, _ = scipy.optimize.nnls(matrix, vector)
    return solution[:-2], (solution[-2] - solution[-1]) * 1e-12


class Ladder:
    """Constant-resistance loss cells and the bulk delay of the line.

    A cell is series z and shunt y = z / Z0^2 (y/2 at each end), so it is Z0 at every
    frequency, has no delay of its own and attenuates by theta with z = 2 Z0 sinh(theta / 2).
    z is R0 and R || L branches; y is their duals, series R-C branches. R0 (the trace's
    DC resistance) has no dual, so DC sees no shunt loss; unmatched it acts as R0 / 2.
    """

    def __init__(self, length=LENGTH):
        self.length = length
        # a longer board, more and shorter cells: the error at 5 GHz grows with the cells' count and their loss
        # (at 72 cm, 12 cells were 0.87 dB off scikit-rf, 20 of the bench's length 0.30 dB, 26 cells 0.21 dB).
        # Not faster than length ** 1.5: with 32 cells at 72 cm the lane's operating point failed, with 26 it
        # converged.
        self.sections = max(SECTIONS, 2 * int(np.ceil(SECTIONS / 2 * (length / LENGTH) ** 1.5 - 1e-9)))
        self.delay = bulk_delay(length)
        self.r0 = R_DC * length / self.sections
        total = excess_propagation(F_FIT, self.delay, length=length)
        conductor = excess_propagation(F_FIT, self.delay, dielectric=False, length=length)
        cell_total = 2 * Z0 * np.sinh(total / (2 * self.sections))
        cell_conductor = 2 * Z0 * np.sinh(conductor / (2 * self.sections))
        self.skin, skin_delay = fit_branches(cell_conductor - self.r0 / 2)
        self.dielectric, dielectric_delay = fit_branches(cell_total - cell_conductor)
        self.delay += self.sections * (skin_delay + dielectric_delay)

    def branches(self, dielectric=True):
        """R of each merged R || L branch (skin and dielectric share the corners)."""
        return self.skin + (self.dielectric if dielectric else 0.0)


def _value(number):
    return f"{number:.6g}"


def _shunt(name, node, branch_r, branch_l, share):
    """Shunt duals of the series branches, share of y at this node."""
    lines = []
    for index, (resistance, inductance) in enumerate(zip(branch_r, branch_l)):
        inner = f"{name}_{index + 1}"
        lines.append(f"R{name}_{index + 1} {node} {inner} {_value(Z0 ** 2 / resistance / share)}")
        lines.append(f"C{name}_{index + 1} {inner} vss {_value(share * inductance / Z0 ** 2)}")
    return lines


def _loss_cells(tag, start, ladder, dielectric):
    """Half the ladder's cells from node start; returns lines and the end node."""
    branch_r = ladder.branches(dielectric)
    keep = branch_r > 1e-6 * Z0
    branch_r = branch_r[keep]
    branch_l = branch_r / (2 * np.pi * POLES[keep])
    cells = ladder.sections // 2
    lines = [f"* {cells} loss cells: shunt R-C duals, series R0 and R || L branches"]
    node = start
    for cell in range(cells):
        share = 0.5 if cell == 0 else 1.0
        lines += _shunt(f"{tag}y{cell}", node, branch_r, branch_l, share)
        lines.append(f"R{tag}z{cell}_0 {node} {tag}z{cell}_0 {_value(ladder.r0)}   ; trace DC resistance")
        previous = f"{tag}z{cell}_0"
        for index, (resistance, inductance) in enumerate(zip(branch_r, branch_l)):
            following = f"{tag}z{cell}_{index + 1}"
            lines.append(f"R{tag}z{cell}_{index + 1} {previous} {following} {_value(resistance)}")
            lines.append(f"L{tag}z{cell}_{index + 1} {previous} {following} {_value(inductance)}")
            previous = following
        node = previous
    lines += _shunt(f"{tag}y{cells}", node, branch_r, branch_l, 0.5)
    return lines, node


def side_lines(side, tx, rx, ladder, dielectric=True, delay_scale=1.0):
    """One single-ended side: pad, escape, half line, connector, half line, escape."""
    lines = [
        f"* side {side}",
        f"Cpad_{side} {tx} vss {_value(C_PAD)}   ; TX pad and ESD",
        f"Lesc_{side}_tx {tx} {side}_ball_tx {_value(L_ESCAPE)}   ; package escape: bump, trace, ball",
        f"Cball_{side}_tx {side}_ball_tx vss {_value(C_BALL)}   ; ball land",
    ]
    cells, node = _loss_cells(f"{side}1", f"{side}_ball_tx", ladder, dielectric)
    delay = _value(delay_scale * ladder.delay / 2)
    lines += cells
    lines += [
        f"T{side}1 {node} vss {side}_con_a vss Z0={_value(Z0)} TD={delay} rel=10   ; half the bulk delay",
        f"Lcon_{side}_a {side}_con_a {side}_con_m {_value(L_CONNECTOR)}   ; mid-board connector, 45 ohm",
        f"Ccon_{side} {side}_con_m vss {_value(C_CONNECTOR)}",
        f"Lcon_{side}_b {side}_con_m {side}_con_b {_value(L_CONNECTOR)}",
    ]
    cells, node = _loss_cells(f"{side}2", f"{side}_con_b", ladder, dielectric)
    lines += cells
    lines += [
        f"T{side}2 {node} vss {side}_ball_rx vss Z0={_value(Z0)} TD={delay} rel=10   ; half the bulk delay",
        f"Cball_{side}_rx {side}_ball_rx vss {_value(C_BALL)}   ; ball land",
        f"Lesc_{side}_rx {side}_ball_rx {rx} {_value(L_ESCAPE)}   ; package escape; RX pad is in rx_pad",
    ]
    return lines


def channel_spice(ladder=None, dielectric=True, delay_scale=1.0):
    """Text of channel.spice; the variants (no dielectric, scaled delay) serve the tests."""
    ladder = ladder or Ladder()
    header = [
        "* Generated by channel/gen_channel.py; do not edit, run `python3 channel/gen_channel.py`.",
        "* Bench channel, each side single-ended 50 ohm, sides uncoupled, DC coupled:",
        f"* TX pad {C_PAD * 1e15:g} fF, escape {L_ESCAPE * 1e9:g} nH / {C_BALL * 1e12:g} pF,"
        f" {ladder.length * 100:g} cm FR-4 stripline (eps_r {EPS_R:g}, tan delta {TAN_DELTA:g} at 1 GHz,"
        f" R' {R_DC:g} ohm/m at DC, {R_SKIN:g} ohm/m at 1 GHz by skin effect),",
        f"* connector {L_CONNECTOR * 1e9:g} nH - {C_CONNECTOR * 1e12:g} pF - {L_CONNECTOR * 1e9:g} nH"
        " in the middle, escape at the RX end; the RX pad belongs to rx_pad.",
        f"* Line: {ladder.sections // 2} constant-resistance loss cells then a lossless T line"
        f" of half the bulk delay ({ladder.delay * 1e9:.4f} ns), on each side of the connector.",
        f"* Loss cells: series R0 and R || L branches (skin and dielectric, corners {POLES[0]:.3g}"
        f" to {POLES[-1]:.3g} Hz), shunt R-C duals (R' = Z0^2 / R, C' = L / Z0^2).",
    ]
    if not dielectric:
        header.append("* VARIANT: dielectric branches left out")
    if delay_scale != 1.0:
        header.append(f"* VARIANT: bulk delay scaled by {delay_scale:g}")
    if ladder.length != LENGTH:
        loss = loss_db(F_REFERENCE, length=ladder.length)[0]
        header.append(f"* VARIANT: board {ladder.length * 100:.2f} cm for {loss:.2f} dB at 1 GHz pad to pad"
                      f" (bench channel {LENGTH * 100:g} cm)")
    lines = header + [".subckt channel txp txn rxp rxn vss"]
    lines += side_lines("p", "txp", "rxp", ladder, dielectric, delay_scale)
    lines += side_lines("n", "txn", "rxn", ladder, dielectric, delay_scale)
    lines.append(".ends channel")
    return "\n".join(lines) + "\n"


def pulse_reference(time, start, amplitude=1.0, bit=500e-12, ramp=100e-12, length=LENGTH):
    """RX pin voltage for one trapezoid EMF bit behind 50 ohm, from scikit-rf S21 by inverse FFT.

    ramp is 0-100 % (60 ps 20-80 %), bit is the 50 % width; time must be uniform from 0.
    """
    time = np.asarray(time, dtype=float)
    step = time[1] - time[0]
    if not np.allclose(np.diff(time), step) or time[0] != 0:
        raise ValueError("time must be uniform and start at 0")
    count = 8 * len(time)                      # window 8x the record, so the tail does not wrap
    frequency = np.fft.rfftfreq(count, step)
    emf = (amplitude * bit * np.sinc(frequency * bit) * np.sinc(frequency * ramp)
           * np.exp(-2j * np.pi * frequency * (start + bit / 2)))
    channel = np.empty(len(frequency), dtype=complex)
    channel[0] = dc_transfer(length)
    channel[1:] = transfer(frequency[1:], length=length)
    return np.fft.irfft(emf * channel / 2, count)[: len(time)] / step


def pulse_errors(time, reference, simulated):
    """Peak error (fraction of the reference peak), peak time error (s), RMS error (fraction of peak)."""
    time, reference, simulated = (np.asarray(array, dtype=float) for array in (time, reference, simulated))
    if not (time.shape == reference.shape == simulated.shape) or time.ndim != 1 or len(time) < 3:
        raise ValueError("time, reference and simulated must be 1-D arrays of one length")
    peak = reference.max()
    if peak <= 0:
        raise ValueError("reference has no positive peak")
    peak_error = simulated.max() / peak - 1
    time_error = time[np.argmax(simulated)] - time[np.argmax(reference)]
    rms_error = np.sqrt(np.mean((simulated - reference) ** 2)) / peak
    return peak_error, time_error, rms_error


def run_ngspice(deck, folder):
    """Run one single-threaded ngspice batch job on deck text in folder; returns stdout."""
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    (folder / "deck.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True,
                            timeout=300)
    if result.returncode != 0 or "error" in result.stdout.lower():
        raise RuntimeError(f"ngspice failed in {folder}:\n{result.stdout[-2000:]}\n{result.stderr[-2000:]}")
    return result.stdout


def ac_deck(netlist_path, sweep="dec 20 10meg 5g"):
    """Differential .ac: 50 ohm source and load per side, 200 fF at each RX pin."""
    return f"""channel ac, pad to pad
.include {netlist_path}
Vsp sp 0 dc 0.8 ac 0.5
Vsn sn 0 dc 0.8 ac -0.5
Rsp sp txp 50
Rsn sn txn 50
Xchannel txp txn rxp rxn 0 channel
Cpadp rxp 0 200f
Cpadn rxn 0 200f
Rlp rxp vt 50
Rln rxn vt 50
Vt vt 0 dc 0.8
.ac {sweep}
.control
run
let sdd21 = 2 * (v(rxp) - v(rxn))
wrdata ac.txt real(sdd21) imag(sdd21)
.endc
.end
"""


def ngspice_sdd21(netlist_text, folder, sweep="dec 20 10meg 5g"):
    """SDD21 of a channel netlist from ngspice .ac over sweep; returns (frequency, complex SDD21)."""
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "channel.spice").write_text(netlist_text)
    run_ngspice(ac_deck("channel.spice", sweep), folder)
    table = np.loadtxt(folder / "ac.txt", ndmin=2)
    return table[:, 0], table[:, 1] + 1j * table[:, 3]


def plot_loss(path, folder=None):
    """|SDD21| pad to pad to 5 GHz: scikit-rf line, ngspice ladder points over it."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    with tempfile.TemporaryDirectory() as scratch:
        frequency, sdd21 = ngspice_sdd21(channel_spice(), folder or scratch, "lin 25 200meg 5g")
    smooth = np.linspace(10e6, 5e9, 500)
    figure, axes = plt.subplots(figsize=(6.4, 4.0), dpi=100)
    axes.plot(smooth / 1e9, -loss_db(smooth), label="scikit-rf, RLGC line")
    axes.plot(frequency / 1e9, 20 * np.log10(np.abs(sdd21)), "o", markersize=3,
              label="ngspice, loss cells + T line")
    axes.axvline(1.0, color="grey", linewidth=0.8)
    at_1_ghz = np.interp(1e9, frequency, 20 * np.log10(np.abs(sdd21)))
    axes.annotate(f"1 GHz: {-loss_db(1e9)[0]:.2f} dB scikit-rf, {at_1_ghz:.2f} dB ngspice",
                  (1.0, -loss_db(1e9)[0]), (1.3, -5), arrowprops={"arrowstyle": "->"})
    axes.set_xlim(0, 5)
    axes.set_xlabel("frequency (GHz)")
    axes.set_ylabel("|SDD21| pad to pad (dB)")
    axes.set_title("Bench channel, 45 cm FR-4, 200 fF pads")
    axes.grid(True, linewidth=0.5)
    axes.legend()
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Generate the bench channel model.")
    parser.add_argument("--plot", metavar="PNG", help="plot |SDD21| instead of writing channel.spice")
    parser.add_argument("--output", help="SPICE file to write (default channel/channel.spice)")
    scaled = parser.add_mutually_exclusive_group()
    scaled.add_argument("--loss", type=float, metavar="DB",
                        help="board length for this loss at 1 GHz pad to pad; needs --output")
    scaled.add_argument("--length", type=float, metavar="CM", help="board length in cm; needs --output")
    arguments = parser.parse_args(argv)
    if arguments.loss is None and arguments.length is None:
        length = LENGTH
    elif arguments.plot or arguments.output is None:
        parser.error("a scaled board is written to the file that --output names, and is not plotted")
    elif arguments.length is not None:
        if not 0 < arguments.length <= 400 * LENGTH:
            parser.error(f"--length must lie between 0 and {400 * LENGTH:g} cm")
        length = arguments.length / 100
    else:
        try:
            length = length_for_loss(arguments.loss)
        except ValueError as error:
            parser.error(str(error))
    output = pathlib.Path(arguments.output or SPICE_PATH)
    if length != LENGTH and output.resolve() == SPICE_PATH.resolve():
        parser.error("channel/channel.spice holds the bench channel alone")
    if arguments.plot:
        plot_loss(arguments.plot)
    else:
        output.write_text(channel_spice(Ladder(length)))


if __name__ == "__main__":
    main()
