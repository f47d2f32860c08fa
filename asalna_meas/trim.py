"""Bias trim for one corner and mismatch sample, as a signoff command bench."""

import math
import sys
from pathlib import Path

from . import cli
from .bias import CODE_MAX, CODE_NOMINAL, IC_TARGET, correctable_range
from .errors import MeasError
from .spice import environment, existing, number, run

READ_TEMP = 27.0
READ_VDD = 2.5
CELLS = ("cells/asalna.spice", "cells/input_ladder.spice", "cells/coil.spice")
# Q1's current is the mean of the vcc1 pin's (less the cascode's base current) and the
# emitter coil's (plus Q1's base current), since device names do not survive extraction.
EMITTER_COIL = "i(l.xdut.xle.lcoil)"
Q1_CURRENT = f"(i(vread) + {EMITTER_COIL})/2"

# The benches' reference loses the 1 Mohm's current to ground (49.2 uA reaches the pin).
# The pin reference comes from vcc with 1 Mohm across it and is sized so that 50.0 uA
# reaches the pin at 2.5 V with the pin near 0.75 V; it then rises by 1 uA a volt with vcc.
REFERENCES = {
    "bench": "* reference current, ramped with the supply\niref 0 iref pwl(0 0 1u 50u)\nrref iref 0 1meg",
    "pin": "* reference current from vcc, 50 uA into the pin at 2.5 V\niref vcc iref pwl(0 0 1u 48.25u)\nrref vcc iref 1meg",
}

# readings must settle to this between the two halves of the last microsecond
SETTLED = 2e-3
# both runs draw the same sample, so their readings may differ only by print rounding
REPEATED = 1e-6

DECK = """\
* asalna trim, {title}
.include "{header}"
.include "{netlist}"
{cells}
.param code={code}
.param bit3={{floor(code/8)}}
.param bit2={{floor(code/4)-2*floor(code/8)}}
.param bit1={{floor(code/2)-2*floor(code/4)}}
.param bit0={{code-2*floor(code/2)}}

xdut rf_in rf_out vcc vcc1 0 iref trim3 trim2 trim1 trim0 asalna

* source and mixer load
rsource rf_in 0 50
rload rf_out 0 100
cload rf_out 0 150f

* supply, with the stage-1 pin read through its own source
vsupply vcc 0 pwl(0 0 1u {{vdd}})
vread vcc vcc1 0

{reference}

* trim pins, ramped with the supply
vtrim3 drive3 0 pwl(0 0 1u {{vdd*bit3}})
rtrim3 drive3 trim3 1k
vtrim2 drive2 0 pwl(0 0 1u {{vdd*bit2}})
rtrim2 drive2 trim2 1k
vtrim1 drive1 0 pwl(0 0 1u {{vdd*bit1}})
rtrim1 drive1 trim1 1k
vtrim0 drive0 0 pwl(0 0 1u {{vdd*bit0}})
rtrim0 drive0 trim0 1k

.options method=gear reltol=1e-4

.control
set num_threads=1
set numdgt=10
echo "* {title}" > {results}
{steps}
.endc
.end
"""

# Old plots are destroyed before each transient, because a measure on a run that
# failed would otherwise read the previous one. reset drops the save list, so it
# follows reset.
STEP = """
alterparam vdd={vdd}
alterparam code={code}
reset
option temp={temp}
destroy all
save i(vread) {coil}
tran 10n 6u 0 20n
meas tran {name}_early avg i(vread) from=5u to=5.5u
meas tran {name}_read avg i(vread) from=5.5u to=6u
let q1_ic = {q1_current}
meas tran {name}_ic_early avg q1_ic from=5u to=5.5u
meas tran {name}_ic avg q1_ic from=5.5u to=6u
print {name}_early {name}_read {name}_ic_early {name}_ic >> {results}
"""

def pick_code(reading):
    """Code that brings a code-6 reading to the target, with I_set in proportion to 32 + code."""
    if not reading > 0:
        raise MeasError(f"reading of {reading:g} A is not a positive current")
    ideal = (32 + CODE_NOMINAL) * IC_TARGET / reading - 32
    return min(CODE_MAX, max(0, math.floor(ideal + 0.5)))


def read_margin(reading):
    """Reading error and its margin to the correctable range, both in percent of the target.

    The margin is negative for a reading that no code corrects.
    """
    if not reading > 0:
        raise MeasError(f"reading of {reading:g} A is not a positive current")
    error = reading / IC_TARGET - 1
    low, high = correctable_range()
    return error * 100, min(error - low, high - error) * 100


def deck_text(title, header, netlist, cells, steps, results, reference="bench"):
    return DECK.format(
        title=title,
        header=header,
        netlist=netlist,
        cells="\n".join(f'.include "{path}"' for path in cells),
        reference=REFERENCES[reference],
        code=CODE_NOMINAL,
        results=results,
        steps="".join(
            STEP.format(
                name=name,
                temp=temp,
                vdd=vdd,
                code=code,
                coil=EMITTER_COIL,
                q1_current=Q1_CURRENT,
                results=results,
            )
            for name, temp, vdd, code in steps
        ),
    )


def read_results(path, names):
    if not path.is_file():
        raise MeasError(f"{path}: not written, so the simulation stopped early")
    values = {}
    for line in path.read_text(errors="replace").splitlines()[1:]:
        name, _, value = line.partition("=")
        try:
            values[name.strip()] = float(value)
        except ValueError:
            raise MeasError(f"{path}: {line.strip()!r} is not a value (failed measure?)") from None
    for name in names:
        for key in (f"{name}_early", f"{name}_read", f"{name}_ic_early", f"{name}_ic"):
            if key not in values or not math.isfinite(values[key]):
                raise MeasError(f"{path}: no finite {key}")
        for late, early in ((f"{name}_read", f"{name}_early"), (f"{name}_ic", f"{name}_ic_early")):
            if abs(values[late] - values[early]) > SETTLED * abs(values[late]):
                raise MeasError(f"{path}: {late} moved from {values[early]:.6g} to {values[late]:.6g} A, not settled")
    return values


def simulate(folder, stem, title, paths, steps, reference):
    results = f"{stem}_results.txt"
    (folder / results).unlink(missing_ok=True)
    run(folder, stem, deck_text(title, *paths, steps, results, reference))
    return read_results(folder / results, [name for name, *_ in steps])


def reduce(argv):
    parser = cli.Parser(prog="asalna_meas.trim", description="trim one corner and mismatch sample")
    parser.add_argument("--cells", nargs="+", default=list(CELLS), help="cell files above the netlist's leaves")
    parser.add_argument("--reference", choices=sorted(REFERENCES), default="bench", help="how iref is fed")
    arguments = parser.parse_args(argv)

    header = existing(environment("SIGNOFF_HEADER"))
    netlist = existing(environment("SIGNOFF_NETLIST"))
    folder = Path(environment("SIGNOFF_DIR")).resolve()
    if not folder.is_dir():
        raise MeasError(f"{folder}: run folder not found")
    temp = number("SIGNOFF_TEMP")
    vdd = number("SIGNOFF_VDD")
    paths = (header, netlist, [existing(path) for path in arguments.cells])

    # reading at 27 C and 2.5 V with the nominal code
    first = simulate(
        folder, "trim_read", "reading", paths, [("read", READ_TEMP, READ_VDD, CODE_NOMINAL)], arguments.reference
    )
    reading = first["read_read"]
    code = pick_code(reading)

    # same sample again, then the corner with both codes
    steps = [
        ("repeat", READ_TEMP, READ_VDD, CODE_NOMINAL),
        ("untrimmed", temp, vdd, CODE_NOMINAL),
        ("trimmed", temp, vdd, code),
    ]
    second = simulate(folder, "trim_check", "check", paths, steps, arguments.reference)
    if abs(second["repeat_read"] - reading) > REPEATED * abs(reading):
        raise MeasError(
            f"second run read {second['repeat_read']:.9g} A against {reading:.9g} A, so it drew another mismatch sample"
        )

    error, margin = read_margin(reading)
    return {
        "ic_error_pct": abs(second["trimmed_ic"] - IC_TARGET) / IC_TARGET * 100,
        "ic_untrimmed_pct": abs(second["untrimmed_ic"] - IC_TARGET) / IC_TARGET * 100,
        "trim_code": code,
        "ic_read_ma": reading * 1e3,
        "ic_read_error_pct": error,
        "read_margin_pct": margin,
    }


if __name__ == "__main__":
    sys.exit(cli.main("asalna_meas.trim", reduce))
