# BOBLET extracted netlist: fingers joined into devices
#
# usage: $PYTHON_EXE layout/fingers.py EXTRACTED.spice OUT.spice
# Magic writes every gate finger as a MOS of its own, which makes the whole
# circuit three times slower to simulate than its schematic. Fingers that
# share drain, gate, source, bulk, model and length are one device with ng
# fingers: w, ad, as, pd and ps add, and a finger drawn with drain and source
# exchanged adds its areas to the other side. Every other line is copied.
# Each finger's mismatch is drawn for the whole device instead, which has the
# same spread since the kit scales it with 1/sqrt(w l).

import re
import sys

MOS = re.compile(r"sg13_(hv|lv)_(nmos|pmos)$")
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([a-zA-Z]*)$")
SCALE = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
SUMMED = ("w", "ad", "as", "pd", "ps")


def fail(message):
    sys.exit(f"fingers: {message}")


def value(text, where):
    match = NUMBER.match(text)
    if not match or match.group(2).lower() not in SCALE:
        fail(f"{where}: cannot read the value {text!r}")
    return float(match.group(1)) * SCALE[match.group(2).lower()]


def finger(fields, where):
    name, drain, gate, source, bulk, model = fields[:6]
    params = {}
    for item in fields[6:]:
        key, sep, text = item.partition("=")
        if not sep:
            fail(f"{where}: {item!r} is no parameter")
        params[key.lower()] = text
    for key in SUMMED + ("l",):
        if key not in params:
            fail(f"{where}: {name} has no {key}")
    if params.pop("m", "1") != "1" or params.pop("ng", "1") != "1":
        fail(f"{where}: {name} is already a multiple device")
    numbers = {key: value(params.pop(key), where) for key in SUMMED}
    if drain > source:
        drain, source = source, drain
        numbers["ad"], numbers["as"] = numbers["as"], numbers["ad"]
        numbers["pd"], numbers["ps"] = numbers["ps"], numbers["pd"]
    key = (model, drain, gate, source, bulk, tuple(sorted(params.items())))
    return name, key, numbers


def join(lines):
    devices = {}
    order = []
    out = []
    subckt = False
    for number, line in enumerate(lines, 1):
        where = f"line {number}"
        text = line.strip()
        if text.startswith("+"):
            fail(f"{where}: continuation lines are not read")
        fields = text.split()
        if fields and fields[0].lower() == ".subckt":
            subckt = True
        if fields and fields[0].lower() == ".ends":
            for key in order:
                name, fingers, numbers = devices[key]
                model, drain, gate, source, bulk, params = key
                extra = " ".join(f"{k}={v}" for k, v in params)
                sums = " ".join(f"{k}={numbers[k]:.6g}" for k in SUMMED)
                out.append(f"{name} {drain} {gate} {source} {bulk} {model} "
                           f"{sums} ng={fingers} {extra}".rstrip())
            devices.clear()
            order.clear()
            subckt = False
        if (len(fields) >= 6 and fields[0][:1].upper() == "X"
                and MOS.match(fields[5])):
            if not subckt:
                fail(f"{where}: a device outside a subcircuit")
            name, key, numbers = finger(fields, where)
            if key in devices:
                devices[key][1] += 1
                for k in SUMMED:
                    devices[key][2][k] += numbers[k]
            else:
                devices[key] = [name, 1, numbers]
                order.append(key)
            continue
        out.append(line.rstrip("\n"))
    if subckt:
        fail("the subcircuit has no .ends")
    if not any(line.lower().startswith(".ends") for line in out):
        fail("no subcircuit found")
    return out


def main():
    if len(sys.argv) != 3:
        fail("usage: fingers.py EXTRACTED.spice OUT.spice")
    try:
        with open(sys.argv[1]) as handle:
            lines = handle.readlines()
    except OSError as error:
        fail(str(error))
    before = sum(1 for line in lines
                 if len(line.split()) >= 6 and MOS.match(line.split()[5]))
    out = join(lines)
    after = sum(1 for line in out
                if len(line.split()) >= 6 and MOS.match(line.split()[5]))
    with open(sys.argv[2], "w") as handle:
        handle.write(f"* {sys.argv[2]}: written by layout/fingers.py from {sys.argv[1]}\n")
        handle.write("\n".join(out) + "\n")
    print(f"fingers: {before} fingers in {after} devices, {sys.argv[2]}")


main()
