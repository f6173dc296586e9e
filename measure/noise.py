# ==========================================================================
# measure/noise.py
# Device noise contributions from an ngspice raw file
# ==========================================================================

import math
import re
from pathlib import Path
from typing import NamedTuple

import numpy as np

KINDS = ("inoise", "onoise")
# resistor totals are joined by "_", BSIM4 totals by "."
TOTAL_NAME = re.compile(r"^(inoise|onoise)_total(?:([._])(.+))?$")


class Contribution(NamedTuple):
    device: str
    vrms: float
    share_pct: float


def _header_value(lines, number, key):
    if number >= len(lines) or not lines[number].startswith(key):
        raise ValueError(f"expected {key!r} on line {number + 1}")
    return lines[number][len(key):].strip()


def read_raw(path):
    """Vectors of an ngspice ASCII raw file, by name, as arrays."""
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"{path}: no such raw file")
    raw = path.read_bytes()
    if b"\0" in raw or b"Binary:" in raw:
        raise ValueError(f"{path}: binary raw file, set filetype=ascii")
    lines = raw.decode("ascii", errors="replace").splitlines()
    if not lines:
        raise ValueError(f"{path}: empty raw file")

    # ---------------------------------------------------------------- header
    try:
        start = next(number for number, line in enumerate(lines)
                     if line.startswith("Flags:"))
        flags = _header_value(lines, start, "Flags:").split()
        count = int(_header_value(lines, start + 1, "No. Variables:"))
        points = int(_header_value(lines, start + 2, "No. Points:"))
        _header_value(lines, start + 3, "Variables:")
    except (StopIteration, ValueError) as error:
        raise ValueError(f"{path}: not an ngspice ASCII raw file "
                         f"({error})") from None
    if count < 1 or points < 1:
        raise ValueError(f"{path}: {count} vectors of {points} points")
    complex_values = "complex" in flags

    names = []
    for line in lines[start + 4:start + 4 + count]:
        fields = line.split()
        if len(fields) < 3 or fields[0] != str(len(names)):
            raise ValueError(f"{path}: garbled vector list at {line!r}")
        names.append(fields[1])
    if len(names) != count or lines[start + 4 + count:start + 5 + count] \
            != ["Values:"]:
        raise ValueError(f"{path}: vector list is cut short")

    # ---------------------------------------------------------------- values
    tokens = " ".join(lines[start + 5 + count:]).split()
    if len(tokens) != points * (count + 1):
        raise ValueError(f"{path}: {len(tokens)} values, expected "
                         f"{points * (count + 1)} (truncated file?)")
    data = []
    for point in range(points):
        row = tokens[point * (count + 1):(point + 1) * (count + 1)]
        if row[0] != str(point):
            raise ValueError(f"{path}: point {point} is out of order")
        try:
            if complex_values:
                values = [complex(*map(float, token.split(",")))
                          for token in row[1:]]
            else:
                values = [float(token) for token in row[1:]]
        except (TypeError, ValueError):
            raise ValueError(f"{path}: garbled value at point {point}") \
                from None
        if not all(math.isfinite(abs(value)) for value in values):
            raise ValueError(f"{path}: garbled value at point {point}")
        data.append(values)
    columns = np.array(data).T
    return {_bare(name): columns[index] for index, name in enumerate(names)}


def _bare(name):
    if name.startswith("v(") and name.endswith(")"):
        return name[2:-1]
    return name


def noise_totals(vectors, kind="inoise"):
    """Total and per-device integrated noise of a noise2 plot, in Vrms.

    A device's own entries (thermal, flicker, drain resistance and the like)
    are folded into the device, so only whole devices are returned.
    """
    if kind not in KINDS:
        raise ValueError(f"kind must be one of {KINDS}")
    total = None
    entries = {}
    for name, values in vectors.items():
        match = TOTAL_NAME.match(name)
        if not match or match[1] != kind:
            continue
        if values.size != 1:
            raise ValueError(f"{name} is not an integrated total")
        value = float(np.real(values[0]))
        if not value >= 0:
            raise ValueError(f"{name} is negative ({value:g})")
        if match[3] is None:
            total = value
        else:
            entries[match[3]] = value
    if total is None:
        raise ValueError(f"no {kind}_total in the data")

    devices = {}
    for name, value in entries.items():
        parent = re.split(r"[._](?=[^._]+$)", name)[0]
        if parent != name and parent in entries:
            continue
        devices[name] = value
    return total, devices


def contributions(total, devices, count=5):
    """The largest devices, with their share of the total noise power."""
    if not total > 0:
        raise ValueError("total noise is not positive")
    ranked = sorted(devices.items(), key=lambda item: (-item[1], item[0]))
    return [Contribution(device, vrms, 100.0 * (vrms / total) ** 2)
            for device, vrms in ranked[:count]]


def silent_poly(devices):
    """Kit poly resistors whose body makes no noise.

    The kit writes the body of a poly resistor with a voltage-dependent
    value, which ngspice turns into a behavioural source that is silent in
    .noise, so such an instance lists its head ends and no body.
    """
    instances = sorted(name[:-len(".rend1")] for name in devices
                       if name.startswith("r.") and name.endswith(".rend1"))
    return [instance for instance in instances
            if f"{instance}.rbody" not in devices]


def _op_value(op, name):
    if name not in op:
        raise ValueError(f"operating point lacks {name}")
    value = float(np.real(op[name][0]))
    if not math.isfinite(value):
        raise ValueError(f"operating point value {name} is not finite")
    return value


def poly_head_ohm(op, instance, node):
    """Head resistance of a poly resistor whose first end is a known node."""
    current = _op_value(op, f"i(@r.{instance}.rend1[i])")
    if abs(current) < 1e-12:
        raise ValueError(f"reference poly {instance} carries no current")
    return (_op_value(op, node) - _op_value(op, f"{instance}.t1")) / current


def poly_lengths(paths):
    """Model and length of every instance path in a flat set of netlists.

    Subcircuit definitions and the top-level instances are read from the
    files, and each instance path (xdut.xdd.xrf2) is resolved through them
    to the model at its end and that instance's L.
    """
    subcircuits = {None: {}}
    for path in paths:
        path = Path(path)
        if not path.is_file():
            raise FileNotFoundError(f"{path}: no such netlist")
        lines = []
        for line in path.read_text().splitlines():
            if line.startswith("+") and lines:
                lines[-1] += " " + line[1:]
            else:
                lines.append(line)
        current = None
        for line in lines:
            fields = line.split()
            if not fields or fields[0].startswith("*"):
                continue
            keyword = fields[0].lower()
            if keyword == ".subckt":
                if len(fields) < 2:
                    raise ValueError(f"{path}: .subckt without a name")
                current = fields[1].lower()
                subcircuits[current] = {}
            elif keyword == ".ends":
                current = None
            elif keyword.startswith("x"):
                names = [field for field in fields[1:] if "=" not in field]
                if not names:
                    raise ValueError(f"{path}: instance {fields[0]} names no cell")
                parameters = dict(field.lower().split("=", 1)
                                  for field in fields[1:] if "=" in field)
                subcircuits.setdefault(current, {})[keyword] = (
                    names[-1].lower(), parameters)

    def resolve(instance):
        scope = None
        parts = instance.lower().split(".")
        for number, part in enumerate(parts):
            if part not in subcircuits.get(scope, {}):
                raise ValueError(f"instance {instance}: no {part} in "
                                 f"{scope or 'the top level'}")
            cell, parameters = subcircuits[scope][part]
            if number == len(parts) - 1:
                if "l" not in parameters:
                    raise ValueError(f"instance {instance} has no L")
                try:
                    return cell, float(parameters["l"])
                except ValueError:
                    raise ValueError(f"instance {instance}: L "
                                     f"{parameters['l']} is not a plain number") from None
            scope = cell
        raise ValueError(f"instance {instance}: empty path")

    return resolve


def poly_body_ohm(op, path):
    """Body resistance of a kit poly from the operating point, or None
    when the body carries no current.

    A drop below 1 uV is within the solver's voltage tolerance, so such a
    body counts as carrying none.
    """
    current = _op_value(op, f"i(@b.{path}.brbody[i])")
    drop = _op_value(op, f"{path}.t1") - _op_value(op, f"{path}.t2")
    if abs(current) < 1e-15 or abs(drop) < 1e-6:
        return None
    return drop / current


def zero_bias_bodies(op, instances, reference, resolve):
    """Body resistance of each poly instance from a reference body of the
    same model, scaled by length.

    Instances and the reference are written as in the noise data
    (r.xdut.xdd.xrf2.x0), and resolve maps the path of the kit cell
    (xdut.xdd.xrf2) to its model and L.
    """
    def cell_path(instance):
        path = instance[len("r."):] if instance.startswith("r.") else instance
        if "." not in path:
            raise ValueError(f"{instance} is not inside a kit poly cell")
        return path.rsplit(".", 1)[0]

    reference_ohm = poly_body_ohm(op, reference[len("r."):]
                                  if reference.startswith("r.") else reference)
    if reference_ohm is None or not reference_ohm > 0:
        raise ValueError(f"reference poly {reference} gives no body resistance")
    reference_model, reference_length = resolve(cell_path(reference))
    if not reference_length > 0:
        raise ValueError(f"reference poly {reference} has no length")
    bodies = {}
    for instance in instances:
        model, length = resolve(cell_path(instance))
        if model != reference_model:
            raise ValueError(f"poly {instance} is {model}, the reference "
                             f"{reference_model}")
        bodies[instance] = reference_ohm * length / reference_length
    return bodies


def poly_body_noise(devices, op, head_ohm, skip=(), zero_bias=None):
    """Integrated noise of each silent poly body, in Vrms, by instance.

    The head and the body carry one current, so a noise voltage in series
    with either reaches the output the same way. The body's noise power is
    its head's scaled by the ratio of their resistances, taken from the
    operating point. A body without current has no resistance there, so
    zero_bias (instance to ohm) must give it.
    """
    if not head_ohm > 0:
        raise ValueError("head resistance is not positive")
    bodies = {}
    for instance in silent_poly(devices):
        if instance in skip:
            continue
        body_ohm = poly_body_ohm(op, instance[len("r."):])
        if body_ohm is None:
            if zero_bias is None or instance not in zero_bias:
                raise ValueError(f"poly {instance} carries no current, so "
                                 f"its body resistance is unknown")
            body_ohm = zero_bias[instance]
        if not body_ohm > 0:
            raise ValueError(f"poly {instance} has a body of {body_ohm:g} ohm")
        bodies[instance] = devices[f"{instance}.rend1"] * math.sqrt(
            body_ohm / head_ohm)
    return bodies
