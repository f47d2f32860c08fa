"""The model bench: fit the Verilog-A model to the extracted amplifier at one corner, then run it.

A signoff command bench. In $SIGNOFF_DIR it simulates the transistors (two AC runs for the
bare amplifier's Y-parameters, .noise at three source resistances, and the tone bench's
transient at two input levels), fits the model card, simulates the model in the same deck
forms, and prints the model's rows beside the transistors' figures.
"""

import sys
from pathlib import Path

import numpy as np

from . import cli, fit, twotone
from .bias import check_bias, read_bias
from .datafile import read_table
from .errors import MeasError
from .noise import noise_factor
from .sparam import BAND, magnitude_db, network, read_run
from .spice import environment, existing, number, run
from .tone import tone_phasor, window_samples

CELLS = ("cells/asalna.spice", "cells/input_ladder.spice", "cells/coil.spice")
MODULE = "asalna_lna"
TONE = 6.5e9
SMALL_DBM = -40.0
NOISE_RS = (25.0, 50.0, 100.0)
NF_POINTS = (3.1e9, 6.5e9, 10.6e9)
AC_POINTS = 296
AC_RANGE = (0.5e9, 30e9)
# two-tone sweep on the model: 50 MHz apart, from well below compression to -20 dBm a tone
TWO_TONE_SPACING = 50e6
TWO_TONE_LEVELS = tuple(float(level) for level in np.arange(-70.0, -19.0, 5.0))
# the transistors' two-tone levels for the cubic term, below compression and far above the floor
FIT_LEVELS = (-50.0, -45.0)


def amplitude(dbm, rs=50.0):
    """Peak open-circuit source voltage that makes dbm available from rs."""
    return np.sqrt(8 * rs * 1e-3 * 10 ** (dbm / 10))


# Transistor decks. The amplifier is the top cell with the fixture's supplies and trim pins;
# the mixer's 150 fF is left off for the Y-parameters, so that the model is the bare amplifier.
FIXTURE = """\
.param vdd={vdd}
.param code=6
xdut p1 p2 vcc vcc1 0 iref trim3 trim2 trim1 trim0 asalna
vvcc vcc 0 {{vdd}}
vvcc1 vcc vcc1 0
iiref 0 iref 50u
riref iref 0 1meg
* trim code 6 from the register bank, through 1 kohm
etrim2 t2 0 vcc 0 1
etrim1 t1 0 vcc 0 1
rtrim3 0 trim3 1k
rtrim2 t2 trim2 1k
rtrim1 t1 trim1 1k
rtrim0 0 trim0 1k
"""

# Q1's current from the vcc1 pin and the emitter coil, since device names do not survive extraction
GUARD = """\
op
let q1_ic = (i(vvcc1) + i(l.xdut.xle.lcoil))/2
let x_vref = v(xdut.x) - v(xdut.vref)
echo "q1_ic = $&q1_ic" > bias.txt
echo "x_vref = $&x_vref" >> bias.txt
echo "code = 6" >> bias.txt
"""

# two AC runs from port 1 then port 2 (port 2 at 100 ohm, not counted in the noise), then .noise
AC_DECK = """\
* asalna {what} at {corner}: S-parameters and noise
{includes}
{dut}
vs1 s1 0 dc 0 ac 1
rs1 s1 p1 50
rs2 p2 s2 100 noisy=0
vs2 s2 0 dc 0 ac 0
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
{guard}
save v(s1) v(p1) v(s2) v(p2)
ac lin {points} {start} {stop}
wrdata {prefix}sp1.txt v(s1) v(p1) v(s2) v(p2)
alter @vs1[acmag]=0
alter @vs2[acmag]=1
ac lin {points} {start} {stop}
wrdata {prefix}sp2.txt v(s1) v(p1) v(s2) v(p2)
alter @vs2[acmag]=0
alter @vs1[acmag]=1
{noise}
.endc
.end
"""

NOISE_STEP = """\
save all
alter rs1 = {rs}
noise v(p2) vs1 lin 76 3.1e9 10.6e9
setplot previous
wrdata {prefix}noise_{tag}.txt inoise_spectrum
"""

# the tone bench's deck form: 50 ohm source, mixer load of 100 ohm and 150 fF, 20 ns, last 10 ns read
TONE_DECK = """\
* asalna {what} at {corner}: transducer gain of a 6.5 GHz tone at {level} dBm
{includes}
{dut}
vs1 s1 0 dc 0 sin(0 {small} {freq})
rs1 s1 p1 50
rmixer p2 0 100
cmixer p2 0 150f
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
{guard}
save v(s1) v(p2)
tran 1p 20n 0 1p
linearize v(s1) v(p2)
wrdata {prefix}tone.txt v(s1) v(p2)
.endc
.end
"""

# two tones 50 MHz apart about 6.5 GHz; each level settles for 20 ns, and the last 40 ns hold
# whole cycles of the 25 MHz grid that both tones and their products sit on
TWO_TONE_DECK = """\
* asalna {what} at {corner}: two-tone sweep at 6.5 GHz, tones 50 MHz apart
{includes}
{dut}
vs1 s1 0 dc 0 sin(0 {first_amp} {f1})
vs2 s2 s1 dc 0 sin(0 {first_amp} {f2})
rs1 s2 p1 50
rmixer p2 0 100
cmixer p2 0 150f
{options}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
{guard}
{steps}
.endc
.end
"""

TWO_TONE_STEP = """\
destroy all
alter @vs1[sin] = [ 0 {amp} {f1} ]
alter @vs2[sin] = [ 0 {amp} {f2} ]
save v(p2)
tran 2p 60n 0 2p
linearize v(p2)
wrdata {prefix}twotone_{index}.txt v(p2)
"""

BOLTZMANN = 1.380649e-23
CMIXER = 150e-15


def read_tone(path, window=10e-9):
    """Source and output phasors of the 6.5 GHz tone in one wrdata table."""
    table = read_table(path, [("time", False), ("v(s1)", False), ("v(p2)", False)])
    time = table["time"]
    last = window_samples(path, time, TONE, window)
    source = tone_phasor(time[last], table["v(s1)"][last], TONE)
    output = tone_phasor(time[last], table["v(p2)"][last], TONE)
    if abs(source) == 0 or abs(output) == 0:
        raise MeasError(f"{path}: no 6.5 GHz tone")
    return source, output


def transducer_gain_db(source, output, rs=50.0, rl=100.0):
    """The tone bench's figure: power into the mixer's resistor over the power available from 50 ohm."""
    return 10 * np.log10((abs(output) ** 2 / (2 * rl)) / (abs(source) ** 2 / (8 * rs)))


def read_noise(path):
    table = read_table(path, [("frequency", False), ("inoise_spectrum", False)])
    return table["frequency"], table["inoise_spectrum"]


def nf_db(frequency, spectrum, temp, rs, points):
    factor = noise_factor(spectrum, temp, rs)
    return [10 * np.log10(np.interp(point, frequency, factor)) for point in points]


def with_mixer(y, frequency):
    """Y-parameters with the mixer's 150 fF across port 2, as the sparam bench loads the amplifier."""
    loaded = y.copy()
    loaded[:, 1, 1] = loaded[:, 1, 1] + 2j * np.pi * frequency * CMIXER
    return loaded


def s21_db(y, frequency):
    """S21 in dB with port 1 at 50 ohm and port 2 at 100 ohm, from a Y-matrix."""
    g1, g2 = 1 / 50.0, 1 / 100.0
    y11, y12, y21, y22 = y[:, 0, 0], y[:, 0, 1], y[:, 1, 0], y[:, 1, 1]
    s21 = -2 * y21 * np.sqrt(g1 * g2) / ((g1 + y11) * (g2 + y22) - y12 * y21)
    return magnitude_db(s21)


def flatness(frequency, gain_db):
    band = (frequency >= BAND[0] * (1 - 1e-9)) & (frequency <= BAND[1] * (1 + 1e-9))
    if band.sum() < 10:
        raise MeasError("flatness: fewer than 10 points in the band")
    return float(gain_db[band].max() - gain_db[band].min())


def deck_set(what, corner, includes, dut, guard, prefix, ac_extra, noise, levels, sweep_prefix, options=""):
    """The AC, tone and two-tone decks of one side, transistors or model."""
    ac = AC_DECK.format(
        what=what,
        corner=corner,
        includes=includes,
        dut=dut + ac_extra,
        guard=guard,
        prefix=prefix,
        points=AC_POINTS,
        start=AC_RANGE[0],
        stop=AC_RANGE[1],
        noise=noise,
    )
    tone = TONE_DECK.format(
        what=what,
        corner=corner,
        level=f"{SMALL_DBM:g}",
        includes=includes,
        dut=dut,
        small=amplitude(SMALL_DBM),
        freq=TONE,
        guard=guard,
        prefix=prefix,
    )
    f1, f2 = TONE - TWO_TONE_SPACING / 2, TONE + TWO_TONE_SPACING / 2
    steps = "".join(
        TWO_TONE_STEP.format(amp=amplitude(level), f1=f1, f2=f2, index=index, prefix=sweep_prefix)
        for index, level in enumerate(levels)
    )
    two_tone = TWO_TONE_DECK.format(
        what=what,
        corner=corner,
        includes=includes,
        dut=dut,
        first_amp=amplitude(levels[0]),
        f1=f1,
        f2=f2,
        options=options,
        guard=guard,
        steps=steps,
    )
    return ac, tone, two_tone


def transistor_decks(corner, vdd, header, netlist, cells):
    """The bare amplifier for the Y-parameters, and the tone bench's fixture with its mixer for the tones."""
    includes = "\n".join([f'.include "{header}"', f'.include "{netlist}"'] + [f'.include "{path}"' for path in cells])
    noise = "".join(NOISE_STEP.format(rs=rs, tag=f"{rs:g}", prefix="") for rs in NOISE_RS)
    return deck_set("transistors", corner, includes, FIXTURE.format(vdd=vdd), GUARD, "", "", noise, FIT_LEVELS, "fit_")


def model_decks(corner, temp, osdi, card):
    includes = f'.include "{card}"\n.temp {temp}\n.control\npre_osdi {osdi}\n.endc'
    noise = NOISE_STEP.format(rs=50, tag="50", prefix="model_")
    # the products at the lowest levels of the sweep sit 90 dB below the tones
    return deck_set(
        "model", corner, includes, "nlna p1 p2 0 lna\n", "", "model_", "cmixer p2 0 150f", noise,
        TWO_TONE_LEVELS, "", options=".options reltol=1e-6",
    )


def two_tone_phasors(folder, levels, prefix):
    """Output phasors of the lower tone and of 2 f1 - f2 at each level, from the last 40 ns."""
    f1, f2 = TONE - TWO_TONE_SPACING / 2, TONE + TWO_TONE_SPACING / 2
    fundamental, product = [], []
    for index, _ in enumerate(levels):
        path = folder / f"{prefix}twotone_{index}.txt"
        table = read_table(path, [("time", False), ("v(p2)", False)])
        # the last 40 ns hold whole cycles of both tones and their products (25 MHz grid)
        last = window_samples(path, table["time"], 1 / 40e-9, 40e-9)
        fundamental.append(tone_phasor(table["time"][last], table["v(p2)"][last], f1))
        product.append(tone_phasor(table["time"][last], table["v(p2)"][last], 2 * f1 - f2))
    return np.array(fundamental), np.array(product)


def two_tone_iip3(folder):
    """The model's IIP3 and its sweep in dBm, output powers into the mixer's 100 ohm."""
    fundamental, product = two_tone_phasors(folder, TWO_TONE_LEVELS, "")
    power = lambda phasor: 10 * np.log10(np.maximum(np.abs(phasor), 1e-30) ** 2 / (2 * twotone.RL) / 1e-3)
    return twotone.iip3(TWO_TONE_LEVELS, power(fundamental), power(product)), power(fundamental), power(product)


def reduce(argv):
    parser = cli.Parser(prog="asalna_meas.model", description="fit and run the asalna_lna model at one corner")
    parser.add_argument("--osdi", default="build/asalna_lna.osdi", help="the compiled model (make model)")
    parser.add_argument("--cells", nargs="+", default=list(CELLS), help="cell files above the netlist's leaves")
    arguments = parser.parse_args(argv)

    header = existing(environment("SIGNOFF_HEADER"))
    netlist = existing(environment("SIGNOFF_NETLIST"))
    osdi = existing(arguments.osdi)
    cells = [existing(path) for path in arguments.cells]
    folder = Path(environment("SIGNOFF_DIR")).resolve()
    if not folder.is_dir():
        raise MeasError(f"{folder}: run folder not found")
    corner = environment("SIGNOFF_CORNER")
    temp = number("SIGNOFF_TEMP")
    vdd = number("SIGNOFF_VDD")

    # the transistors
    ac, tone, two_tone = transistor_decks(corner, vdd, header, netlist, cells)
    run(folder, "transistors_ac", ac)
    bias = read_bias(folder)
    check_bias(bias["q1_ic"], bias["code"])
    run(folder, "transistors_tone", tone)
    run(folder, "transistors_twotone", two_tone)

    two_port = network(read_run(folder / "sp1.txt", 1), read_run(folder / "sp2.txt", 2))
    frequency = two_port.f
    y = two_port.y
    two_port.renormalize(50.0)
    two_port.comments = (
        f"asalna at {corner} ({vdd:g} V, {temp:g} C), trim code 6, from the extracted netlist\n"
        "bare amplifier: no mixer load; both ports renormalised to 50 ohm from the 50 and 100 ohm runs"
    )
    two_port.write_touchstone(str(folder / "asalna"))

    source, output = read_tone(folder / "tone.txt")
    transistor_gain = transducer_gain_db(source, output)
    fundamental, product = two_tone_phasors(folder, FIT_LEVELS, "fit_")

    spectra, transistor_nf = {}, None
    for rs in NOISE_RS:
        noise_frequency, spectrum = read_noise(folder / f"noise_{rs:g}.txt")
        spectra[rs] = spectrum**2 - 4 * BOLTZMANN * (temp + 273.15) * rs
        if rs == 50.0:
            transistor_nf = nf_db(noise_frequency, spectrum, temp, rs, NF_POINTS)

    # the fit
    y11 = fit.fit_rational(frequency, y[:, 0, 0], "y11", proportional=True, port=True)
    y21 = fit.fit_rational(frequency, y[:, 1, 0], "y21")
    y22 = fit.fit_rational(frequency, y[:, 1, 1], "y22", proportional=True, port=True)
    node = abs(1 / (1 + 50.0 * y11(np.array([TONE]))[0]))
    a3 = fit.cubic_term([amplitude(level) * node for level in FIT_LEVELS], fundamental, product)
    noise = fit.fit_noise(noise_frequency, spectra)
    card = folder / "asalna_lna.model"
    card.write_text(f"* asalna_lna at {corner}, fitted by asalna_meas.model\n" + fit.model_card("lna", MODULE, y11, y21, y22, a3, noise))

    # the model
    model_ac, model_tone, model_two_tone = model_decks(corner, temp, osdi, card)
    run(folder, "model_ac", model_ac)
    run(folder, "model_tone", model_tone)
    run(folder, "model_twotone", model_two_tone)

    model_port = network(read_run(folder / "model_sp1.txt", 1), read_run(folder / "model_sp2.txt", 2))
    model_s21 = magnitude_db(model_port.s[:, 1, 0])
    model_source, model_output = read_tone(folder / "model_tone.txt")
    model_gain = transducer_gain_db(model_source, model_output)
    model_frequency, model_spectrum = read_noise(folder / "model_noise_50.txt")
    model_nf = nf_db(model_frequency, model_spectrum, temp, 50.0, NF_POINTS)
    iip3, _, _ = two_tone_iip3(folder)

    figures = {
        "gain_error_db": abs(model_gain - transistor_gain),
        "gain_db": transistor_gain,
        "model_gain_db": model_gain,
        "iip3_dbm": iip3,
        "flatness_db": flatness(model_port.f, model_s21),
        "transistor_flatness_db": flatness(frequency, s21_db(with_mixer(y, frequency), frequency)),
        "im3_dbc": 20 * np.log10(abs(product[-1] / fundamental[-1])),
    }
    for point, transistor, model in zip(NF_POINTS, transistor_nf, model_nf):
        tag = f"{point / 1e9:.1f}".replace(".", "g")
        figures[f"nf_{tag}_db"] = transistor
        figures[f"model_nf_{tag}_db"] = model
    figures.update({f"fit_error_{name}": rational.error for name, rational in (("y11", y11), ("y21", y21), ("y22", y22))})
    return figures


if __name__ == "__main__":
    sys.exit(cli.main("asalna_meas.model", reduce))
