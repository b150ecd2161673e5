# ----------------------------------------------------------------------------
# fingers.py  -  merge extracted MOS fingers into multi-finger devices
# ----------------------------------------------------------------------------
import sys
from pathlib import Path

MOS = ("sky130_fd_pr__nfet_", "sky130_fd_pr__pfet_")
SUMMED = ("w", "ad", "as", "pd", "ps")
MOST_FINGERS = 64


class NetlistError(RuntimeError):
    """The extracted netlist cannot be read."""


def parse_device(line):
    """Instance name, pins, model and parameters of an X line."""
    words = line.split()
    models = [index for index, word in enumerate(words) if word.startswith("sky130_fd_pr__")]
    if len(models) != 1:
        raise NetlistError(f"no single kit model in: {line}")
    index = models[0]
    try:
        parameters = dict(word.split("=", 1) for word in words[index + 1:])
    except ValueError:
        raise NetlistError(f"unreadable parameter in: {line}") from None
    return words[0], words[1:index], words[index], parameters


def group_key(name, pins, model, length):
    """Model, pins with drain and source in a fixed order, and length, and
    whether drain and source were exchanged to get there."""
    if len(pins) != 4:
        raise NetlistError(f"{name}: a MOS needs four pins")
    drain, gate, source, body = pins
    try:
        length = round(float(length), 6)
    except ValueError:
        raise NetlistError(f"{name}: unreadable length") from None
    turned = drain > source
    if turned:
        drain, source = source, drain
    return (model, drain, gate, source, body, length), turned


def schematic_devices(text, cell):
    """{group key: [(instance, fingers)]} for the kit MOS of the cell's own
    subcircuit in a schematic, in the order written."""
    devices = {}
    inside = False
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            inside = len(words) > 1 and words[1] == cell
        elif words[0].lower() == ".ends":
            inside = False
        elif inside and words[0][:1] in ("X", "x") and any(word.startswith(MOS) for word in words):
            name, pins, model, parameters = parse_device(line)
            key, _ = group_key(name, pins, model, parameters.get("l", "nan"))
            devices.setdefault(key, []).append((name, round(float(parameters.get("nf", 1)))))
    return devices


def merge_subcircuit(lines, schematic=None):
    """One subcircuit with parallel fingers of equal length merged and fingers
    shorted on drain, gate and source dropped. Fingers that match devices of
    the schematic on model, pins and length, finger for finger, take those
    devices' names and finger counts, so that the schematic's probes reach
    them. Others merge in groups of at most MOST_FINGERS. Everything else is
    kept as it is."""
    kept = []
    groups = {}
    for line in lines:
        if not line[:1] in ("X", "x"):
            kept.append(line)
            continue
        name, pins, model, parameters = parse_device(line)
        if not model.startswith(MOS):
            kept.append(line)
            continue
        key, turned = group_key(name, pins, model, parameters.get("l", "nan"))
        if key[1] == key[2] == key[3]:
            continue
        try:
            values = {item: float(parameters[item]) for item in SUMMED}
        except (KeyError, ValueError):
            raise NetlistError(f"{name}: missing or unreadable w, ad, as, pd or ps") from None
        values["nf"] = float(parameters.get("nf", 1))
        if turned:
            values["ad"], values["as"] = values["as"], values["ad"]
            values["pd"], values["ps"] = values["ps"], values["pd"]
        groups.setdefault(key, []).append((values, parameters["l"]))

    merged = []
    for key, fingers in groups.items():
        model, drain, gate, source, body, _ = key
        named = (schematic or {}).get(key, [])
        if named and sum(count for _, count in named) == len(fingers):
            chunks, start = [], 0
            for name, count in named:
                chunks.append((name, fingers[start:start + count]))
                start += count
        else:
            chunks = [(f"Xf{len(merged)}_{start}", fingers[start:start + MOST_FINGERS])
                      for start in range(0, len(fingers), MOST_FINGERS)]
        for name, chunk in chunks:
            total = {item: sum(values[item] for values, _ in chunk) for item in (*SUMMED, "nf")}
            merged.append(
                f"{name} {drain} {gate} {source} {body} {model} "
                f"w={total['w']:.6g} l={chunk[0][1]} nf={total['nf']:.0f} "
                f"ad={total['ad']:.6g} as={total['as']:.6g} "
                f"pd={total['pd']:.6g} ps={total['ps']:.6g}")

    if not kept or not kept[-1].lower().startswith(".ends"):
        raise NetlistError("subcircuit without .ends")
    return kept[:-1] + merged + kept[-1:]


def merge(text, schematic_text=""):
    """The whole netlist with every subcircuit merged, named after the
    schematic where it matches."""
    lines = text.splitlines()
    result = []
    body = None
    for line in lines:
        if line.lower().startswith(".subckt"):
            if body is not None:
                raise NetlistError("nested .subckt")
            body = [line]
        elif body is not None:
            body.append(line)
            if line.lower().startswith(".ends"):
                cell = body[0].split()[1] if len(body[0].split()) > 1 else ""
                result += merge_subcircuit(body, schematic_devices(schematic_text, cell))
                body = None
        else:
            result.append(line)
    if body is not None:
        raise NetlistError("subcircuit without .ends")
    if not any(line.lower().startswith(".subckt") for line in result):
        raise NetlistError("no subcircuit")
    return "\n".join(result) + "\n"


def main(source, schematic, target):
    source, schematic = Path(source), Path(schematic)
    for path in (source, schematic):
        if not path.is_file():
            raise NetlistError(f"no netlist {path}")
    target = Path(target)
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(merge(source.read_text(), schematic.read_text()))


if __name__ == "__main__":
    if len(sys.argv) != 4:
        sys.exit("usage: fingers.py EXTRACTED SCHEMATIC MERGED")
    try:
        main(*sys.argv[1:])
    except NetlistError as error:
        sys.exit(f"fingers: {error}")
