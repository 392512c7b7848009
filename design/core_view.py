"""CFOA core probes on the schematic or the extracted view"""

import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LEAVES = {"xamp": ROOT / "build/xschem/cfoa.spice", "xcomp": ROOT / "build/xschem/offset_comp.spice"}
CORE = ROOT / "spice/cfoa_core.spice"
EXTRACTED = ROOT / "build/extracted/cfoa_core.spice"
PROBE = re.compile(r"@n\.(\w+)\.(xamp|xcomp)\.(x\w+)\.n(sg13_hv_[np]mos)\[(\w+)\]")


def read_cells(path):
    cells = {}
    cell = None
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        key = words[0].lower()
        if key == ".subckt":
            cell = words[1]
            cells[cell] = {"ports": words[2:], "devices": []}
        elif key == ".ends":
            cell = None
        elif cell and key.startswith("x"):
            nodes = [word for word in words[1:] if "=" not in word]
            params = dict(word.lower().split("=", 1) for word in words[1:] if "=" in word)
            cells[cell]["devices"].append((words[0], nodes[:-1], nodes[-1], params))
    return cells


def um(text):
    scale = {"u": 1.0, "n": 1e-3, "m": 1e3}
    return float(text[:-1]) * scale[text[-1]] if text[-1] in scale else float(text) * 1e6


def schematic_devices():
    """MOS devices of cfoa and offset_comp as (instance, name, model, nets in the core, finger width, length)"""
    core = read_cells(CORE)["cfoa_core"]
    devices = []
    for instance, nodes, cell, _ in core["devices"]:
        leaf = read_cells(LEAVES[instance.lower()])[cell]
        ports = dict(zip(leaf["ports"], nodes))
        for name, nets, model, params in leaf["devices"]:
            if not model.startswith("sg13_hv_"):
                continue
            mapped = [ports.get(net, f"{instance.lower()}_{net.lower()}") for net in nets]
            width = um(params["w"]) / int(params.get("ng", "1"))
            devices.append((instance.lower(), name, model, mapped, round(width, 3), round(um(params["l"]), 3)))
    return devices


def extracted_fingers():
    cells = read_cells(EXTRACTED)
    fingers = []
    for name, nets, model, params in cells["cfoa_core"]["devices"]:
        if model.startswith("sg13_hv_"):
            fingers.append((name.lower(), model, nets, round(um(params["w"]), 3), round(um(params["l"]), 3)))
    return fingers


def instances(view):
    """schematic device (instance, name) to its model and its device paths inside one cfoa_core"""
    devices = schematic_devices()
    models = {(instance, name.lower()): model for instance, name, model, *_ in devices}
    if view == "schematic":
        return {device: (model, [f"{device[0]}.{device[1]}"]) for device, model in models.items()}

    # match every finger by model, length, gate, body and the unordered drain and source, since the
    # layout draws some devices in more units than fingers
    def key(model, nets, width, length):
        drain, gate, source, body = (net.lower() for net in nets)
        return model, length, gate, body, frozenset((drain, source))

    # devices in parallel (MEA2A and MEA2B) share one list of fingers
    signatures = {(instance, name.lower()): key(model, nets, width, length)
                  for instance, name, model, nets, width, length in devices}
    found = {signature: [] for signature in signatures.values()}
    for name, model, nets, width, length in extracted_fingers():
        signature = key(model, nets, width, length)
        if signature in found:
            found[signature].append(name)
    missing = [f"{instance}.{name}" for (instance, name), signature in signatures.items() if not found[signature]]
    if missing:
        raise SystemExit(f"core_view: no extracted finger for {' '.join(missing)}")
    return {device: (models[device], found[signature]) for device, signature in signatures.items()}


def rewrite(deck, view):
    """map every @n.<core>.<leaf>.<device>.<model>[param] of a deck onto the view"""
    table = instances(view)

    def vectors(match):
        core, leaf, device, model, param = match.groups()
        return [f"@n.{core}.{path}.n{model}[{param}]" for path in table[(leaf, device)][1]]

    lines = []
    for line in Path(deck).read_text().splitlines():
        if line.lower().startswith("save"):
            line = PROBE.sub(lambda match: " ".join(vectors(match)), line)
        else:
            line = PROBE.sub(lambda match: "(" + " + ".join(f"abs({v})" for v in vectors(match)) + ")", line)
        lines.append(line)
    return "\n".join(lines) + "\n"


def margins(view, core="xu"):
    """Vds - Vdsat of every device, the least over its fingers"""
    lines = []
    for (leaf, name), (model, paths) in instances(view).items():
        label = f"{'cfoa' if leaf == 'xamp' else 'offset_comp'}.{name[1:].upper()}"
        variable = f"m_{leaf}_{name}"
        for index, path in enumerate(paths):
            vector = f"@n.{core}.{path}.n{model}"
            value = f"abs({vector}[vds]) - {vector}[vdss]"
            if index == 0:
                lines.append(f"let {variable} = {value}")
            else:
                lines.append(f"let finger = {value}")
                lines.append(f"if finger < {variable}")
                lines.append(f"let {variable} = finger")
                lines.append("end")
        lines.append(f"echo margin {label} $&{variable}")
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    command, view = sys.argv[1], sys.argv[2]
    if command == "margins":
        sys.stdout.write(margins(view))
    elif command == "rewrite":
        sys.stdout.write(rewrite(sys.argv[3], view))
    else:
        raise SystemExit(f"core_view: unknown command {command}")
