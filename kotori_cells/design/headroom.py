# ==============================================================================
# headroom.py    headroom of stacked devices on an extracted netlist
# ==============================================================================

import re
from pathlib import Path

MOS = re.compile(r"^(X\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sg13_lv_[np]mos)\b", re.IGNORECASE)
VALUE = re.compile(r"^\s*headroom_(\w+?)__(x\S+)\s*=\s*(\S+)\s*$", re.IGNORECASE)


class HeadroomError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Devices of the extracted netlist
# ------------------------------------------------------------------------------

def base_net(name):
    """The net of one piece of an extracted net: Magic names the pieces NET__..."""
    return name.split("__", 1)[0].lower()


def extracted_devices(text, cell="capsense_amp"):
    """(instance, kind, d, g, s) of every MOS device inside the cell's .subckt, nets as base nets."""
    lines = text.splitlines()
    starts = [index for index, line in enumerate(lines) if line.lower().split()[:2] == [".subckt", cell]]
    if len(starts) != 1:
        raise HeadroomError(f"the netlist holds {len(starts)} .subckt {cell}, expected 1")
    found = []
    for line in lines[starts[0] + 1:]:
        if line.lower().startswith(".ends"):
            return found
        match = MOS.match(line)
        if match:
            instance, drain, gate, source, _, model = match.groups()
            found.append((instance.lower(), model.lower()[-4:], base_net(drain), base_net(gate), base_net(source)))
    raise HeadroomError(f".subckt {cell} has no .ends")


def extracted_net(part, local):
    """Name that Magic gives a net of a cell: the stage net of a port, else the cell's own net under its instance."""
    if local in part.primitive.ports:
        return part.nets[local].lower()
    return f"x{part.instance}_{local}".lower()


def roles(parts, names):
    """Flat device name to (kind, gate, {drain, source}, fingers) in extracted net names, for the given names."""
    found = {}
    for part in parts:
        devices = getattr(part.primitive, "devices", None)
        if devices is None:
            continue
        for device in devices():
            label = part.devices.get(device.name)
            if label in names:
                terminals = {extracted_net(part, device.d), extracted_net(part, device.s)}
                found[label] = (part.primitive.kind, extracted_net(part, device.g), terminals, device.ng * device.m)
    missing = sorted(set(names) - set(found))
    if missing:
        raise HeadroomError(f"no drawn device is named {', '.join(missing)}")
    return found


def match(devices, wanted):
    """Flat device name to the extracted instances of it; each must match exactly its finger count."""
    found = {}
    for label, (kind, gate, terminals, fingers) in wanted.items():
        hits = [instance for instance, model, drain, gate_net, source in devices
                if model == kind and gate_net == gate and {drain, source} == terminals]
        if len(hits) != fingers:
            raise HeadroomError(f"{label}: {len(hits)} extracted fingers on gate {gate} between "
                                f"{' and '.join(sorted(terminals))}, expected {fingers}")
        found[label] = hits
    return found


# ------------------------------------------------------------------------------
# Deck and output
# ------------------------------------------------------------------------------

def control_lines(matched):
    """One printed headroom in mV for each extracted finger, named headroom_DEVICE__INSTANCE."""
    lines = []
    for label, instances in matched.items():
        for instance in instances:
            model = "nsg13_lv_nmos" if label.startswith("mn") else "nsg13_lv_pmos"
            path = f"@n.xdut.{instance}.{model}"
            lines.append(f"let headroom_{label}__{instance} = (abs({path}[vds]) - abs({path}[vdss])) * 1e3")
            lines.append(f"print headroom_{label}__{instance}")
    return lines


def least(output, matched):
    """Least headroom in mV of each device over its fingers; every finger must print exactly once."""
    values = {}
    for line in output.splitlines():
        found = VALUE.match(line)
        if not found:
            continue
        label, instance, text = found.groups()
        try:
            value = float(text)
        except ValueError:
            raise HeadroomError(f"unparsed headroom line: {line.strip()!r}") from None
        key = (label.lower(), instance.lower())
        if key in values:
            raise HeadroomError(f"headroom of {label} {instance} printed twice")
        values[key] = value
    result = {}
    for label, instances in matched.items():
        missing = [instance for instance in instances if (label, instance) not in values]
        if missing:
            raise HeadroomError(f"no headroom printed for {label} finger {missing[0]}")
        result[label] = min(values[label, instance] for instance in instances)
    extra = sorted(key for key in values if key[0] not in matched or key[1] not in matched[key[0]])
    if extra:
        raise HeadroomError(f"headroom printed for a finger not asked for: {extra[0]}")
    return result


def netlist_text(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise HeadroomError(f"cannot read the extracted netlist {path}: {error.strerror}") from None

