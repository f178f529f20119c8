# ------------------------------------------------------------------------------
# netlist.py  loop cuts in a copy of a cell netlist
# ------------------------------------------------------------------------------
import re

MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")


class NetlistError(ValueError):
    pass


def join_continuations(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def _subckt_span(lines, subckt):
    start = end = None
    for index, line in enumerate(lines):
        words = line.split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1 and words[1].lower() == subckt.lower():
            start = index
        elif keyword == ".ends" and start is not None and end is None and index > start:
            end = index
            break
    if start is None or end is None:
        raise NetlistError(f"subcircuit {subckt} not found")
    return start, end


def _nodes_and_model(words):
    """Split an X line into (nodes, model, parameters)."""
    plain = [word for word in words[1:] if "=" not in word]
    parameters = [word for word in words[1:] if "=" in word]
    if len(plain) < 2:
        raise NetlistError(f"instance {words[0]} has no nodes")
    return plain[:-1], plain[-1], parameters


def _mos_devices(lines, start, end):
    """Index, words, nodes, model and parameters of each four-terminal MOS line of a span."""
    for index in range(start + 1, end):
        words = lines[index].split()
        if not words or not words[0].lower().startswith("x"):
            continue
        nodes, model, parameters = _nodes_and_model(words)
        if model.lower() in MOS_MODELS and len(nodes) == 4:
            yield index, words, nodes, model, parameters


def injection_lines(drive, load):
    """Series voltage and shunt current injection between two halves of a net."""
    return [
        f"vloop_probe {load} {drive} dc 0 ac {{loop_vac}}",
        f"iloop_probe 0 {load} dc 0 ac {{loop_iac}}",
    ]


def cut_gate(text, subckt, net):
    """Move the one MOS gate on net to net_load and insert the injection pair."""
    lines = join_continuations(text)
    start, end = _subckt_span(lines, subckt)
    load = f"{net}_load"
    hits = 0
    for index, words, nodes, model, parameters in _mos_devices(lines, start, end):
        if nodes[1] == net:
            nodes[1] = load
            lines[index] = " ".join([words[0], *nodes, model, *parameters])
            hits += 1
    if hits != 1:
        raise NetlistError(f"{subckt}: expected one gate on {net}, found {hits}")
    lines[end:end] = injection_lines(net, load)
    return "\n".join(lines) + "\n"


def cut_terminal(text, subckt, instance, position, net=None):
    """Move terminal number position of instance to a new net and insert the injection pair.

    In a flat extraction the instance has no line of its own: its devices are
    those with a net named instance_*, and each of their drains and sources on
    net (the instance's terminal at position) moves to the new net.
    """
    lines = join_continuations(text)
    start, end = _subckt_span(lines, subckt)
    for index in range(start + 1, end):
        words = lines[index].split()
        if words and words[0].lower() == instance.lower():
            nodes, model, parameters = _nodes_and_model(words)
            if position >= len(nodes):
                raise NetlistError(f"{instance} has no terminal {position}")
            net = nodes[position]
            drive = f"{net}_drive"
            nodes[position] = drive
            lines[index] = " ".join([words[0], *nodes, model, *parameters])
            lines[end:end] = injection_lines(drive, net)
            return "\n".join(lines) + "\n"
    if net is None:
        raise NetlistError(f"{subckt}: instance {instance} not found")
    prefix = f"{instance.lower()}_"
    drive = f"{net}_drive"
    hits = 0
    for index, words, nodes, model, parameters in _mos_devices(lines, start, end):
        if not any(node.lower().startswith(prefix) for node in nodes):
            continue
        moved = False
        for terminal in (0, 2):
            if nodes[terminal] == net:
                nodes[terminal] = drive
                moved = True
        if moved:
            lines[index] = " ".join([words[0], *nodes, model, *parameters])
            hits += 1
    if hits == 0:
        raise NetlistError(f"{subckt}: instance {instance} not found, and no device of it drives {net}")
    lines[end:end] = injection_lines(drive, net)
    return "\n".join(lines) + "\n"


def set_header(text, temp=None, vdd=None):
    """Replace the .temp and vdd lines of a signoff header."""
    lines = []
    for line in text.splitlines():
        lowered = line.strip().lower()
        if temp is not None and lowered.startswith(".temp"):
            line = f".temp {temp:g}"
        elif vdd is not None and re.match(r"\.param\s+vdd\s*=", lowered):
            line = f".param vdd={vdd:g}"
        lines.append(line)
    return "\n".join(lines) + "\n"
