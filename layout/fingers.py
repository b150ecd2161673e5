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


def merge_subcircuit(lines):
    """One subcircuit with parallel fingers of equal length merged, in groups
    of at most MOST_FINGERS, and fingers shorted on drain, gate and source
    dropped. Everything else is kept as it is."""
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
        if len(pins) != 4:
            raise NetlistError(f"{name}: a MOS needs four pins")
        drain, gate, source, body = pins
        if drain == gate == source:
            continue
        try:
            values = {key: float(parameters[key]) for key in (*SUMMED, "l")}
        except (KeyError, ValueError):
            raise NetlistError(f"{name}: missing or unreadable w, l, ad, as, pd or ps") from None
        values["nf"] = float(parameters.get("nf", 1))

        # drain and source in a fixed order, with their areas
        if drain > source:
            drain, source = source, drain
            values["ad"], values["as"] = values["as"], values["ad"]
            values["pd"], values["ps"] = values["ps"], values["pd"]
        key = (model, drain, gate, source, body, parameters["l"])
        groups.setdefault(key, []).append(values)

    merged = []
    for (model, drain, gate, source, body, length), fingers in groups.items():
        for start in range(0, len(fingers), MOST_FINGERS):
            chunk = fingers[start:start + MOST_FINGERS]
            total = {key: sum(finger[key] for finger in chunk) for key in (*SUMMED, "nf")}
            merged.append(
                f"Xf{len(merged)} {drain} {gate} {source} {body} {model} "
                f"w={total['w']:.6g} l={length} nf={total['nf']:.0f} "
                f"ad={total['ad']:.6g} as={total['as']:.6g} "
                f"pd={total['pd']:.6g} ps={total['ps']:.6g}")

    if not kept or not kept[-1].lower().startswith(".ends"):
        raise NetlistError("subcircuit without .ends")
    return kept[:-1] + merged + kept[-1:]


def merge(text):
    """The whole netlist with every subcircuit merged."""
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
                result += merge_subcircuit(body)
                body = None
        else:
            result.append(line)
    if body is not None:
        raise NetlistError("subcircuit without .ends")
    if not any(line.lower().startswith(".subckt") for line in result):
        raise NetlistError("no subcircuit")
    return "\n".join(result) + "\n"


def main(source, target):
    source = Path(source)
    if not source.is_file():
        raise NetlistError(f"no extracted netlist {source}")
    target = Path(target)
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(merge(source.read_text()))


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: fingers.py EXTRACTED MERGED")
    try:
        main(*sys.argv[1:])
    except NetlistError as error:
        sys.exit(f"fingers: {error}")
