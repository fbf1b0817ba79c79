"""Edge noise of switching stages"""

import math
import re

import numpy as np

RAILS = ("vdd", "vss", "0", "avdd", "avss", "gnd")
ROLL_OFF = 0.01


class EdgeError(ValueError):
    """An input of the edge-noise estimate is missing or unreadable."""


# Netlist

def subckt(text, cell):
    """Ports and body lines of one .subckt, continuation lines joined and comments dropped."""
    lines, joined = text.splitlines(), []
    for line in lines:
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)
    inside, ports, body = False, None, []
    for line in joined:
        words = line.split("$")[0].split()
        if not words or words[0].startswith("*"):
            continue
        head = words[0].lower()
        if head == ".subckt" and len(words) > 1 and words[1].lower() == cell.lower():
            inside, ports = True, [word.lower() for word in words[2:] if "=" not in word]
        elif inside and head == ".ends":
            return ports, body
        elif inside:
            body.append(" ".join(words))
    raise EdgeError(f"no complete .subckt {cell}")


def elements(body):
    """(name, kind, nodes) of each device, resistor and capacitor; devices give drain, gate, source, bulk."""
    parts = []
    for line in body:
        words = line.split()
        kind = words[0][0].lower()
        if kind == "n" and len(words) >= 6:
            parts.append((words[0].lower(), "device", [word.lower() for word in words[1:5]]))
        elif kind in "rc" and len(words) >= 4:
            parts.append((words[0].lower(), "resistor" if kind == "r" else "capacitor", [words[1].lower(), words[2].lower()]))
        elif kind == "x":
            raise EdgeError(f"nested instance {words[0]} is not supported")
    if not parts:
        raise EdgeError("no elements in the subcircuit")
    return parts


def internal_nodes(ports, body):
    nodes = []
    for _, _, connections in elements(body):
        for node in connections:
            if node not in ports and node not in RAILS and node not in nodes:
                nodes.append(node)
    return nodes


def open_subckt(text, cell, name):
    """The subcircuit under a new name, with every internal node added to its ports."""
    ports, body = subckt(text, cell)
    nodes = internal_nodes(ports, body)
    return ports + nodes, "\n".join([f".subckt {name} {' '.join(ports + nodes)}"] + body + [f".ends {name}"])


def channel_nodes(body, node, rails=RAILS):
    """Nodes reached from `node` through device channels and resistors, rails excluded."""
    node = node.lower()
    links = []
    for _, kind, connections in elements(body):
        if kind == "device":
            links.append((connections[0], connections[2]))
        elif kind == "resistor":
            links.append(tuple(connections))
    found, frontier = {node}, [node]
    while frontier:
        current = frontier.pop()
        for first, second in links:
            for here, there in ((first, second), (second, first)):
                if here == current and there not in found and there not in rails:
                    found.add(there)
                    frontier.append(there)
    return found


def filter_resistors(text, cell="bias", port="pico"):
    """Resistors of the filter on a port: the chain of resistors from the port through nodes that carry nothing else.

    A chain stops at a node that holds a device, and wire capacitors do not count as devices.
    """
    ports, body = subckt(text, cell)
    port = port.lower()
    if port not in ports:
        raise EdgeError(f"{cell} has no port {port}")
    parts = elements(body)
    resistors = {name: nodes for name, kind, nodes in parts if kind == "resistor"}
    devices = {node for _, kind, nodes in parts if kind == "device" for node in nodes}
    found, frontier = [], [port]
    seen = {port}
    while frontier:
        current = frontier.pop()
        for name, nodes in resistors.items():
            if current in nodes and name not in found:
                found.append(name)
                other = nodes[1] if nodes[0] == current else nodes[0]
                if other not in seen and other not in devices and other not in RAILS and other not in ports:
                    seen.add(other)
                    frontier.append(other)
    if not found:
        raise EdgeError(f"no filter resistor on {cell} port {port}")
    return sorted(found)


# Waveforms

def crossing_slew(time, value, level, rising, before, within):
    """Time and slew (V/s, positive) of the last crossing in one direction at or before `before`.

    The crossing must lie within `within` seconds of `before`. The slew is the slope of the
    sample interval that holds the crossing.
    """
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.shape != value.shape or time.size < 2:
        raise EdgeError("time and value must be equal-length arrays of two or more points")
    above = value > level
    index = np.nonzero((~above[:-1] & above[1:]) if rising else (above[:-1] & ~above[1:]))[0]
    t0, t1, v0, v1 = time[index], time[index + 1], value[index], value[index + 1]
    when = t0 + (level - v0) * (t1 - t0) / (v1 - v0)
    pick = np.nonzero((when <= before) & (when >= before - within))[0]
    if pick.size == 0:
        raise EdgeError(f"no {'rising' if rising else 'falling'} crossing of {level:.3g} V within "
                        f"{within * 1e12:.0f} ps before {before * 1e9:.4f} ns")
    last = pick[-1]
    slew = (v1[last] - v0[last]) / (t1[last] - t0[last])
    if (slew > 0) != rising or slew == 0:
        raise EdgeError("crossing slope has the wrong sign")
    return float(when[last]), float(abs(slew))


# Spectra

def top_slope(frequencies, psd):
    """Log-log slope of a spectrum over its top decade."""
    top = frequencies >= frequencies[-1] / 10
    if np.count_nonzero(top) < 2 or psd[-1] <= 0:
        return 0.0
    return float(np.polyfit(np.log10(frequencies[top]), np.log10(np.maximum(psd[top], 1e-300)), 1)[0])


def checked(frequencies, psd):
    frequencies = np.asarray(frequencies, dtype=float)
    psd = np.asarray(psd, dtype=float)
    if frequencies.shape != psd.shape or frequencies.size < 3 or np.any(np.diff(frequencies) <= 0):
        raise EdgeError("a noise spectrum needs three or more rising frequencies")
    if frequencies[0] <= 0 or not np.all(np.isfinite(psd)) or np.any(psd < 0):
        raise EdgeError("a noise spectrum must be finite and not negative")
    return frequencies, psd


def voltage_rms(frequencies, psd):
    """rms (V) of a one-sided PSD (V^2/Hz) over its sweep and the 1/f^2 tail above it.

    The spectrum must fall at least as 1/f^1.5 over its top decade, and the tail must stay
    under a tenth of the total.
    """
    frequencies, psd = checked(frequencies, psd)
    area = float(np.trapezoid(psd * frequencies, np.log(frequencies)))
    if area <= 0:
        raise EdgeError("a noise spectrum holds no noise")
    tail = psd[-1] * frequencies[-1]
    if tail > ROLL_OFF * area and top_slope(frequencies, psd) > -1.5:
        raise EdgeError("the noise spectrum has not rolled off at the top of its sweep")
    if tail > 10 * ROLL_OFF * area:
        raise EdgeError("the noise spectrum holds over a tenth of its noise above its sweep")
    return math.sqrt(area + tail)


def folded(frequencies, psd, f_sample, at):
    """One-sided PSD of the sequence that samples a one-sided PSD at f_sample, at the frequencies `at`.

    S(f) = sum over every k of S1(|f - k f_sample|); S1 is interpolated on log axes, flat below
    its sweep, and its 1/f^2 tail above the sweep adds 2 S1(top) top / f_sample.
    """
    frequencies, psd = checked(frequencies, psd)
    voltage_rms(frequencies, psd)
    if f_sample <= 0:
        raise EdgeError("the sample rate must be positive")
    at = np.asarray(at, dtype=float)
    top = frequencies[-1]
    count = int(top / f_sample) + 1
    offsets = np.concatenate(([0.0], np.repeat(np.arange(1, count + 1) * f_sample, 2)))
    signs = np.concatenate(([1.0], np.tile([-1.0, 1.0], count)))
    points = np.abs(offsets[:, None] + signs[:, None] * at[None, :])
    inside = points <= top
    clipped = np.clip(points, frequencies[0], top)
    values = np.exp(np.interp(np.log(clipped), np.log(frequencies), np.log(np.maximum(psd, 1e-300))))
    total = np.where(inside, values, 0.0).sum(axis=0)
    return total + 2 * psd[-1] * top / f_sample


def edge_timing(frequencies, psd, slew, f_sample, at):
    """One-sided PSD (s^2/Hz) of an edge's timing error, and its rms (s) over all frequencies."""
    if slew <= 0:
        raise EdgeError("the slew must be positive")
    return folded(frequencies, psd, f_sample, at) / slew ** 2, voltage_rms(frequencies, psd) / slew


def stage_noise(devices, owner):
    """Voltage PSD at the switching node from the devices of one block instance, by name prefix."""
    total = None
    for name, psd in devices.items():
        if name.split(".")[1:2] == [owner]:
            total = psd if total is None else total + psd
    if total is None:
        raise EdgeError(f"no device of {owner} in the noise spectrum")
    return total


def node_name(name):
    """A node name safe to use inside source and element names."""
    return re.sub(r"[^a-z0-9_]", "_", name.lower())
