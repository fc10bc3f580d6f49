#!/usr/bin/env python3
# numpy check of the integrator load table, the settling requirements and int1's bench loads

import math
import re
import sys

import numpy

TOLERANCE = 1e-3
FARAD_FLOOR = 1e-18
INTEGRATORS = ("int1", "int2")
LOADED = "int1"
CONFIGURATIONS = ("phase1", "gap1", "phase2", "gap2")
CORNERS = (0.9, 1.0, 1.1)
KINDS = ("mim", "fixed")
NODES = ("feedback", "input", "output")
SETS = ("ota", "around", "outside")
GROUPS = ("feedback", "input", "ota", "around", "outside")

NUMBER = re.compile(r"[+-]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][+-]?[0-9]+)?")
COUNT = re.compile(r"[0-9]+")
SPICE_NUMBER = re.compile(r"([+-]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][+-]?[0-9]+)?)(meg|[tgkmunpf])?",
                          re.IGNORECASE)
SCALES = {"": 1.0, "t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
          "f": 1e-15}
TCL_TOKEN = re.compile(r"[{}]|[^\s{}]+")

LOADS_PORTS = ("OUTP", "OUTN", "VCM")
OTA_LOADS_PORTS = ("OUTP", "OUTN", "INP", "INN", "VCM")
HALVES = {
    "p": {"feedback": ("OUTP", "INN"), "input": ("INN", "VCM"), "output": ("OUTP", "VCM")},
    "n": {"feedback": ("OUTN", "INP"), "input": ("INP", "VCM"), "output": ("OUTN", "VCM")},
}
SUMMARY_TITLES = {"lightest": "C_L,min", "heaviest": "largest C_L/beta"}

USAGE = """usage: loads_check.py REFERENCE_TCL LOADS_SPICE

  REFERENCE_TCL  the system result of sakit system (build/system/reference.tcl)
  LOADS_SPICE    int1's bench loads (build/size/int1_loads.spice)
"""


class InputError(Exception):
    pass


def read_text(path):
    try:
        with open(path, encoding="utf-8") as stream:
            return stream.read()
    except FileNotFoundError:
        raise InputError("not found")
    except (OSError, UnicodeDecodeError) as error:
        raise InputError("not readable (%s)" % " ".join(str(error).split()))


# Tcl dict

def tcl_words(text):
    top = []
    stack = [top]
    opened = []
    for number, line in enumerate(text.splitlines(), 1):
        if line.lstrip().startswith("#"):
            continue
        for mark in "\"\\[]":
            if mark in line:
                raise InputError("line %d: '%s' outside a comment" % (number, mark))

        for match in TCL_TOKEN.finditer(line):
            token = match.group()
            start, end = match.span()
            if token == "{":
                if start > 0 and not (line[start - 1].isspace() or line[start - 1] == "{"):
                    raise InputError("line %d: '{' inside a word" % number)
                group = []
                stack[-1].append(group)
                stack.append(group)
                opened.append(number)
            elif token == "}":
                if len(stack) == 1:
                    raise InputError("line %d: '}' without its '{'" % number)
                if end < len(line) and not (line[end].isspace() or line[end] == "}"):
                    raise InputError("line %d: text right after '}'" % number)
                stack.pop()
                opened.pop()
            else:
                stack[-1].append(token)

    if opened:
        raise InputError("the '{' on line %d is never closed" % opened[-1])
    if not top:
        raise InputError("empty, holds no dict")
    return top


class Record:
    def __init__(self, value, where):
        self.where = where
        if isinstance(value, str):
            raise InputError("%s: '%s' where a dict belongs" % (where, value))
        if len(value) % 2:
            raise InputError("%s: odd number of words, not a dict" % where)
        self.items = {}
        for key, item in zip(value[0::2], value[1::2]):
            if not isinstance(key, str):
                raise InputError("%s: a group where a key belongs" % where)
            if key in self.items:
                raise InputError("%s: key '%s' given twice" % (where, key))
            self.items[key] = item

    def at(self, key):
        return ("%s %s" % (self.where, key)).strip()

    def has(self, key):
        return key in self.items

    def get(self, key):
        if key not in self.items:
            if self.where:
                raise InputError("%s: no key '%s'" % (self.where, key))
            raise InputError("no '%s' section" % key)
        return self.items[key]

    def record(self, key):
        return Record(self.get(key), self.at(key))

    def word(self, key):
        value = self.get(key)
        if not isinstance(value, str):
            raise InputError("%s: a group where a word belongs" % self.at(key))
        return value

    def choice(self, key, allowed):
        value = self.word(key)
        if value not in allowed:
            raise InputError("%s: '%s' is not one of %s" % (self.at(key), value, " ".join(allowed)))
        return value

    def number(self, key):
        value = self.word(key)
        if not NUMBER.fullmatch(value) or not math.isfinite(float(value)):
            raise InputError("%s: '%s' is not a number" % (self.at(key), value))
        return float(value)

    def count(self, key):
        value = self.word(key)
        if not COUNT.fullmatch(value):
            raise InputError("%s: '%s' is not a count" % (self.at(key), value))
        return int(value)

    def names(self, key):
        value = self.get(key)
        if isinstance(value, str):
            return [value]
        for item in value:
            if not isinstance(item, str):
                raise InputError("%s: a group inside a list of names" % self.at(key))
        return list(value)

    def records(self, key):
        value = self.get(key)
        if isinstance(value, str):
            raise InputError("%s: '%s' where a list of dicts belongs" % (self.at(key), value))
        return [Record(item, "%s %d" % (self.at(key), index)) for index, item in enumerate(value, 1)]


# Reference result

class Unit:
    def __init__(self, name, record):
        self.name = name
        self.side_um = record.number("side_um")
        self.farads = record.number("farads")
        if self.side_um <= 0 or self.farads <= 0:
            raise InputError("%s: side_um and farads must be positive" % record.where)


class Capacitor:
    def __init__(self, name, record, units):
        self.name = name
        self.farads = record.number("farads")
        self.kind = record.choice("kind", KINDS)
        self.node = record.choice("node", NODES)
        self.set = record.choice("set", SETS)
        self.phases = record.names("phases")
        for phase in self.phases:
            if phase not in CONFIGURATIONS:
                raise InputError("%s: '%s' is not a configuration" % (record.at("phases"), phase))
        if self.farads < 0:
            raise InputError("%s: negative" % record.at("farads"))

        self.unit = None
        self.count = None
        if record.has("unit") or record.has("count"):
            self.unit = units.get(record.word("unit"))
            if self.unit is None:
                raise InputError("%s: no unit '%s' in units" % (record.at("unit"), record.word("unit")))
            self.count = record.count("count")


class Table:
    def __init__(self, record):
        self.rows = []
        for row in record.records("rows"):
            self.rows.append(Row(row))
        self.summary = {"lightest": Row(record.record("cl_min"), lists=False),
                        "heaviest": Row(record.record("cl_over_beta_max"), lists=False)}


class Row:
    def __init__(self, record, lists=True):
        self.where = record.where
        self.configuration = record.word("configuration")
        self.corner = record.number("corner")
        self.beta = record.number("beta")
        self.cl_f = record.number("cl_f")
        self.cl_over_beta_f = record.number("cl_over_beta_f")
        self.groups = {group: record.names(group) for group in GROUPS} if lists else None

    def label(self):
        return row_label(self.configuration, self.corner)


class Requirement:
    TOP = ("gm_id", "beta", "cl_f", "cl_over_beta_f", "gm_s")
    LOOP = ("tau_s", "gm_s", "slew_v_per_s", "window_s", "probe_step_v", "probe_settled_v")
    ROW = ("step_v", "error", "window_s", "switch_tau_s", "tau_s", "slew_v_per_s", "t_settle_s", "gm_s")

    def __init__(self, record, needs_row):
        self.values = {key: record.number(key) for key in self.TOP}
        self.governs = record.word("governs")
        loop = record.record("loop")
        self.records = {"loop": {key: loop.number(key) for key in self.LOOP}}
        if needs_row or record.has("row"):
            row = record.record("row")
            self.records["row"] = {key: row.number(key) for key in self.ROW}


class Reference:
    def __init__(self, text):
        top = Record(tcl_words(text), "")
        units = top.record("units")
        self.units = {name: Unit(name, units.record(name)) for name in units.items}
        capacitors = top.record("capacitors")
        table = top.record("table")
        requirements = top.record("requirements")

        self.capacitors = {}
        self.tables = {}
        self.requirements = {}
        for integrator in INTEGRATORS:
            group = capacitors.record(integrator)
            if not group.items:
                raise InputError("%s: no capacitors" % group.where)
            self.capacitors[integrator] = [Capacitor(name, group.record(name), self.units) for name in group.items]
            self.tables[integrator] = Table(table.record(integrator))
            self.requirements[integrator] = Requirement(requirements.record(integrator), integrator == LOADED)


def row_label(configuration, corner):
    return "%s@%g" % (configuration, corner)


# Configuration table

def least(values):
    return int(numpy.argmin(values))


def greatest(values):
    return int(numpy.argmax(values))


class Integrator:
    def __init__(self, name, capacitors):
        self.name = name
        self.capacitors = capacitors
        farads = numpy.array([capacitor.farads for capacitor in capacitors])
        scaled = numpy.array([capacitor.kind == "mim" for capacitor in capacitors])
        node = numpy.array([capacitor.node for capacitor in capacitors])
        connected = numpy.array([[configuration in capacitor.phases for capacitor in capacitors]
                                 for configuration in CONFIGURATIONS])

        values = numpy.where(scaled, numpy.outer(CORNERS, farads), farads)
        live = connected[:, None, :] * values[None, :, :]
        feedback = live[..., node == "feedback"].sum(axis=-1)
        summing = live[..., node == "input"].sum(axis=-1)
        output = live[..., node == "output"].sum(axis=-1)
        for configuration, total in zip(CONFIGURATIONS, feedback[:, 0]):
            if total <= 0:
                raise InputError("capacitors %s: no feedback capacitance in %s" % (name, configuration))

        beta = feedback / (feedback + summing)
        load = output + feedback * (1.0 - beta)
        self.beta = beta.reshape(-1)
        self.cl = load.reshape(-1)
        self.ratio = self.cl / self.beta
        self.keys = [(configuration, corner) for configuration in CONFIGURATIONS for corner in CORNERS]
        self.labels = [row_label(*key) for key in self.keys]
        self.picks = {"lightest": least(self.cl), "heaviest": greatest(self.ratio)}

    def configuration(self, pick):
        return self.keys[self.picks[pick]][0]

    def groups(self, configuration):
        connected = [capacitor for capacitor in self.capacitors if configuration in capacitor.phases]
        result = {"feedback": [c.name for c in connected if c.node == "feedback"],
                  "input": [c.name for c in connected if c.node == "input"]}
        for group in SETS:
            result[group] = [c.name for c in connected if c.node == "output" and c.set == group]
        return result


# Slewing and settling

def output_step(step, slew, tau, time):
    sign = math.copysign(1.0, step)
    slewing = abs(step) / slew - tau
    if slewing <= 0:
        return step * (1.0 - math.exp(-time / tau))
    if slewing >= time:
        return sign * slew * time
    reached = sign * slew * slewing
    return reached + (step - reached) * (1.0 - math.exp(-(time - slewing) / tau))


def settling_time(step, slew, tau, error):
    target = error * abs(step)

    def remaining(time):
        return abs(step - output_step(step, slew, tau, time))

    high = tau
    while remaining(high) > target:
        high *= 2.0
    low = 0.0
    while high - low > 1e-12 * high:
        middle = 0.5 * (low + high)
        if remaining(middle) > target:
            low = middle
        else:
            high = middle
    return 0.5 * (low + high)


def switch_delay(tau, switch_tau):
    return tau * math.log(tau / (tau - switch_tau))


# Loads file

class Element:
    def __init__(self, kind, name, side, nodes, line, **values):
        self.kind = kind
        self.name = name
        self.side = side
        self.nodes = nodes
        self.line = line
        self.__dict__.update(values)

    def title(self):
        return "%s%s_%s" % ("XC" if self.kind == "cmim" else "C", self.name, self.side)


class Subcircuit:
    def __init__(self, name, ports, line):
        self.name = name
        self.ports = ports
        self.line = line
        self.elements = []


def spice_number(text, where):
    match = SPICE_NUMBER.fullmatch(text)
    if not match:
        raise InputError("%s: '%s' is not a number" % (where, text))
    value = float(match.group(1)) * SCALES[(match.group(2) or "").lower()]
    if not math.isfinite(value):
        raise InputError("%s: '%s' is not finite" % (where, text))
    return value


def split_side(text, where):
    name, underscore, side = text.rpartition("_")
    if not underscore or not name or side not in HALVES:
        raise InputError("%s: '%s' does not end in _p or _n" % (where, text))
    return name, side


def read_element(words, number):
    where = "line %d" % number
    head = words[0]
    if "cap_cmim" in words and not (head.startswith("XC") and len(words) == 7 and words[3] == "cap_cmim"):
        raise InputError("%s: cannot read '%s'" % (where, " ".join(words)[:60]))
    if head.startswith("XC") and "cap_cmim" in words:
        name, side = split_side(head[2:], where)
        parameters = {}
        for item in words[4:]:
            key, equals, value = item.partition("=")
            if not equals or key not in ("w", "l", "m") or key in parameters:
                raise InputError("%s: cannot read parameter '%s'" % (where, item))
            parameters[key] = value
        if not COUNT.fullmatch(parameters["m"]):
            raise InputError("%s: m=%s is not a count" % (where, parameters["m"]))
        return Element("cmim", name, side, tuple(words[1:3]), number,
                       width_um=spice_number(parameters["w"], where) * 1e6,
                       length_um=spice_number(parameters["l"], where) * 1e6,
                       count=int(parameters["m"]))
    if head.startswith("C") and len(words) == 4:
        name, side = split_side(head[1:], where)
        return Element("c", name, side, tuple(words[1:3]), number, farads=spice_number(words[3], where))
    if head.startswith("X") and len(words) >= 3 and not any("=" in item for item in words):
        return Element("x", head, None, tuple(words[1:-1]), number, target=words[-1])
    raise InputError("%s: cannot read '%s'" % (where, " ".join(words)[:60]))


def read_loads(text):
    subcircuits = {}
    current = None
    ended = False
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if ended:
            raise InputError("line %d: text after .end" % number)

        head = words[0]
        if head == ".subckt":
            if current is not None:
                raise InputError("line %d: .subckt inside .subckt %s" % (number, current.name))
            if len(words) < 2:
                raise InputError("line %d: .subckt without a name" % number)
            if words[1] in subcircuits:
                raise InputError("line %d: .subckt %s given twice" % (number, words[1]))
            current = Subcircuit(words[1], tuple(words[2:]), number)
        elif head == ".ends":
            if current is None:
                raise InputError("line %d: .ends without .subckt" % number)
            if words[1:] != [current.name]:
                raise InputError("line %d: .ends does not name .subckt %s" % (number, current.name))
            subcircuits[current.name] = current
            current = None
        elif head == ".end" and len(words) == 1 and current is None:
            ended = True
        elif current is None:
            raise InputError("line %d: '%s' outside a .subckt" % (number, line.strip()[:60]))
        else:
            current.elements.append(read_element(words, number))

    if current is not None:
        raise InputError(".subckt %s on line %d has no .ends" % (current.name, current.line))
    if not subcircuits:
        raise InputError("empty, holds no .subckt")
    return subcircuits


# Comparisons

def differs(sakit, numpy_value, floor=0.0):
    if numpy_value == 0:
        return abs(sakit) > floor
    return abs(sakit - numpy_value) > TOLERANCE * abs(numpy_value)


def compare(problems, where, quantity, sakit, numpy_value, floor=0.0):
    if differs(sakit, numpy_value, floor):
        problems.append("%s: %s sakit %.6g, numpy %.6g" % (where, quantity, sakit, numpy_value))


def check_capacitors(integrator, capacitors):
    problems = []
    for capacitor in capacitors:
        if capacitor.unit is not None:
            where = "%s capacitor %s" % (integrator, capacitor.name)
            expected = capacitor.count * capacitor.unit.farads
            compare(problems, where, "farads (%d x unit %s)" % (capacitor.count, capacitor.unit.name),
                    capacitor.farads, expected, FARAD_FLOOR)
    return problems


def check_table(model, table):
    problems = []
    where = "%s table" % model.name
    given = [row.label() for row in table.rows]
    for position, (sakit, expected) in enumerate(zip(given, model.labels), 1):
        if sakit != expected:
            problems.append("%s: row %d sakit %s, numpy %s" % (where, position, sakit, expected))
            break
    if len(given) != len(model.labels):
        problems.append("%s: rows sakit %d, numpy %d" % (where, len(given), len(model.labels)))

    seen = set()
    for row in table.rows:
        label = row.label()
        if label not in model.labels:
            problems.append("%s: row %s is no configuration and corner" % (where, label))
            continue
        if label in seen:
            problems.append("%s: row %s given twice" % (where, label))
            continue
        seen.add(label)

        index = model.labels.index(label)
        here = "%s %s" % (where, label)
        expected = model.groups(row.configuration)
        for group in GROUPS:
            if sorted(row.groups[group]) != sorted(expected[group]):
                problems.append("%s: %s sakit {%s}, numpy {%s}" % (here, group, " ".join(row.groups[group]),
                                                                   " ".join(sorted(expected[group]))))
        compare(problems, here, "beta", row.beta, model.beta[index])
        compare(problems, here, "cl_f", row.cl_f, model.cl[index], FARAD_FLOOR)
        compare(problems, here, "cl_over_beta_f", row.cl_over_beta_f, model.ratio[index], FARAD_FLOOR)
    for label in model.labels:
        if label not in seen:
            problems.append("%s: row %s missing" % (where, label))
    return problems


def check_summary(model, table):
    problems = []
    for pick, title in SUMMARY_TITLES.items():
        record = table.summary[pick]
        index = model.picks[pick]
        where = "%s table %s" % (model.name, title)
        if record.label() != model.labels[index]:
            problems.append("%s: row sakit %s, numpy %s" % (where, record.label(), model.labels[index]))
        compare(problems, where, "beta", record.beta, model.beta[index])
        compare(problems, where, "cl_f", record.cl_f, model.cl[index], FARAD_FLOOR)
        compare(problems, where, "cl_over_beta_f", record.cl_over_beta_f, model.ratio[index], FARAD_FLOOR)
    return problems


def check_requirements(model, requirement):
    problems = []
    where = "%s requirements" % model.name
    index = model.picks["heaviest"]
    beta, ratio = model.beta[index], model.ratio[index]
    values = requirement.values
    compare(problems, where, "beta", values["beta"], beta)
    compare(problems, where, "cl_f", values["cl_f"], model.cl[index], FARAD_FLOOR)
    compare(problems, where, "cl_over_beta_f", values["cl_over_beta_f"], ratio, FARAD_FLOOR)
    gm_id = values["gm_id"]
    if gm_id <= 0:
        problems.append("%s: gm_id %.6g is not positive" % (where, gm_id))
        return problems

    needed = {}
    for label, record in requirement.records.items():
        here = "%s %s" % (where, label)
        tau = record["tau_s"]
        if tau <= 0:
            problems.append("%s: tau_s %.6g is not positive" % (here, tau))
            continue
        needed[label] = ratio / tau
        compare(problems, here, "gm_s", record["gm_s"], needed[label])
        compare(problems, here, "slew_v_per_s", record["slew_v_per_s"], 2.0 / (beta * tau * gm_id))
        if record["slew_v_per_s"] <= 0 or record["window_s"] <= 0:
            problems.append("%s: slew_v_per_s and window_s must be positive" % here)
            continue

        if label == "loop":
            settled = output_step(record["probe_step_v"], record["slew_v_per_s"], tau, record["window_s"])
            compare(problems, here, "probe_settled_v", record["probe_settled_v"], settled)
        else:
            problems.extend(check_settling(here, record))

    if requirement.governs not in needed:
        problems.append("%s: governs %s names no requirement record" % (where, requirement.governs))
    elif needed:
        strictest = max(needed, key=needed.get)
        if requirement.governs != strictest:
            problems.append("%s: governs sakit %s, numpy %s (the greater gm)" % (where, requirement.governs,
                                                                                strictest))
        compare(problems, where, "gm_s", values["gm_s"], needed[strictest])
    return problems


def check_settling(where, record):
    tau = record["tau_s"]
    step, error, switch_tau = record["step_v"], record["error"], record["switch_tau_s"]
    if step == 0 or not 0 < error < 1:
        return ["%s: step_v %.6g and error %.6g give no settling target" % (where, step, error)]
    if not 0 <= switch_tau < tau:
        return ["%s: switch_tau_s %.6g is not below tau_s %.6g" % (where, switch_tau, tau)]

    total = settling_time(step, record["slew_v_per_s"], tau, error) + switch_delay(tau, switch_tau)
    problems = []
    compare(problems, where, "t_settle_s", record["t_settle_s"], total)
    compare(problems, where, "window_s against the settling time", record["window_s"], total)
    return problems


# Loads subcircuits

def expected_loads(model, configuration, ota):
    expected = {}
    for capacitor in model.capacitors:
        if configuration not in capacitor.phases or capacitor.farads == 0:
            continue
        if capacitor.set == "ota" or not ota and (capacitor.set != "outside" or capacitor.node != "output"):
            continue
        for side, nodes in HALVES.items():
            expected[(capacitor.name, side)] = (capacitor, nodes[capacitor.node])
    return expected


def element_farads(element, units, where, problems):
    if element.kind == "c":
        return element.farads
    if not math.isclose(element.width_um, element.length_um, rel_tol=1e-6):
        problems.append("%s: %s w=%gu differs from l=%gu" % (where, element.title(), element.width_um,
                                                             element.length_um))
        return None
    sizes = {unit.farads for unit in units.values() if math.isclose(unit.side_um, element.width_um, rel_tol=1e-6)}
    if len(sizes) != 1:
        problems.append("%s: %s w=%gu matches %s" % (where, element.title(), element.width_um,
                                                    "no unit" if not sizes else "units of different farads"))
        return None
    return element.count * sizes.pop()


def unexpected_reason(capacitor, configuration, ota):
    if capacitor is None:
        return "no such capacitor of %s" % LOADED
    if configuration not in capacitor.phases:
        return "not connected in %s" % configuration
    if capacitor.farads == 0:
        return "zero farads, to be left out"
    if capacitor.set == "ota" or not ota and capacitor.set == "around":
        return "set %s does not belong here" % capacitor.set
    return "node %s does not belong here" % capacitor.node


def check_subcircuit(name, ports, expected, subcircuit, model, units, configuration, ota):
    if subcircuit is None:
        return ["%s: missing" % name]
    problems = []
    if subcircuit.ports != ports:
        problems.append("%s: ports sakit %s, numpy %s" % (name, " ".join(subcircuit.ports), " ".join(ports)))

    found = {}
    for element in subcircuit.elements:
        if element.kind == "x":
            problems.append("%s: instance %s of %s, only capacitors belong here" % (name, element.name,
                                                                                    element.target))
        elif (element.name, element.side) in found:
            problems.append("%s: %s given twice" % (name, element.title()))
        else:
            found[(element.name, element.side)] = element

    for key, (capacitor, nodes) in expected.items():
        if key not in found:
            problems.append("%s: %s_%s missing (numpy %.6g F, %s)" % (name, key[0], key[1], capacitor.farads,
                                                                     " ".join(nodes)))
    capacitors = {capacitor.name: capacitor for capacitor in model.capacitors}
    values = {}
    for key, element in found.items():
        if key not in expected:
            reason = unexpected_reason(capacitors.get(element.name), configuration, ota)
            problems.append("%s: %s on line %d is unexpected (%s)" % (name, element.title(), element.line, reason))
            continue
        capacitor, nodes = expected[key]
        where = "%s %s" % (name, element.title())
        if sorted(element.nodes) != sorted(nodes):
            problems.append("%s: nodes sakit %s, numpy %s" % (where, " ".join(element.nodes), " ".join(nodes)))

        if capacitor.unit is not None and element.kind != "cmim":
            problems.append("%s: plain capacitor, numpy expects %d units of %s" % (where, capacitor.count,
                                                                                  capacitor.unit.name))
        if capacitor.unit is None and element.kind == "cmim":
            problems.append("%s: cap_cmim, but %s has no unit in the reference" % (where, capacitor.name))
        if capacitor.unit is not None and element.kind == "cmim":
            if element.count != capacitor.count:
                problems.append("%s: m sakit %d, numpy %d" % (where, element.count, capacitor.count))
            if not math.isclose(element.width_um, capacitor.unit.side_um, rel_tol=1e-6):
                problems.append("%s: w sakit %gu, numpy %gu (unit %s)" % (where, element.width_um,
                                                                          capacitor.unit.side_um,
                                                                          capacitor.unit.name))
        farads = element_farads(element, units, name, problems)
        if farads is not None:
            values[key] = farads
            compare(problems, where, "farads", farads, capacitor.farads, FARAD_FLOOR)

    for capacitor in model.capacitors:
        positive, negative = values.get((capacitor.name, "p")), values.get((capacitor.name, "n"))
        if positive is not None and negative is not None and differs(negative, positive, FARAD_FLOOR):
            problems.append("%s: halves of %s differ, _p %.6g F, _n %.6g F" % (name, capacitor.name, positive,
                                                                             negative))
    return problems


def check_wrappers(model, subcircuits):
    problems = []
    for pick, title in SUMMARY_TITLES.items():
        configuration = model.configuration(pick)
        for prefix, ports in (("%s_loads_" % LOADED, LOADS_PORTS), ("%s_ota_loads_" % LOADED, OTA_LOADS_PORTS)):
            name = prefix + pick
            subcircuit = subcircuits.get(name)
            if subcircuit is None:
                problems.append("%s: missing" % name)
                continue
            if subcircuit.ports != ports:
                problems.append("%s: ports sakit %s, numpy %s" % (name, " ".join(subcircuit.ports), " ".join(ports)))
            instances = [element for element in subcircuit.elements if element.kind == "x"]
            if len(subcircuit.elements) != 1 or len(instances) != 1:
                problems.append("%s: holds %d lines, numpy expects one instance" % (name, len(subcircuit.elements)))
                continue
            instance = instances[0]
            if instance.nodes != ports:
                problems.append("%s: %s nodes sakit %s, numpy %s" % (name, instance.name, " ".join(instance.nodes),
                                                                     " ".join(ports)))
            if instance.target != prefix + configuration:
                problems.append("%s: points at %s, numpy %s (%s is %s)" % (
                    name, instance.target, prefix + configuration, title, model.labels[model.picks[pick]]))
    return problems


def check_loads(model, units, subcircuits, ota):
    problems = []
    prefix = "%s_ota_loads_" % LOADED if ota else "%s_loads_" % LOADED
    ports = OTA_LOADS_PORTS if ota else LOADS_PORTS
    for configuration in CONFIGURATIONS:
        name = prefix + configuration
        expected = expected_loads(model, configuration, ota)
        problems.extend(check_subcircuit(name, ports, expected, subcircuits.get(name), model, units, configuration,
                                         ota))
    return problems


def unknown_subcircuits(subcircuits):
    known = {"%s_%s_%s" % (LOADED, kind, suffix) for kind in ("loads", "ota_loads")
             for suffix in CONFIGURATIONS + tuple(SUMMARY_TITLES)}
    return ["%s: subckt not expected in the loads file" % name for name in subcircuits if name not in known]


# Report

def main(arguments):
    if arguments and arguments[0] in ("-h", "--help"):
        sys.stdout.write(USAGE)
        return 0
    if len(arguments) != 2 or any(argument.startswith("-") for argument in arguments):
        print("loads_check: needs REFERENCE_TCL and LOADS_SPICE (try --help)", file=sys.stderr)
        return 2
    reference_path, loads_path = arguments

    # Read both files before giving up, so that one run names every unreadable input.
    unreadable = []
    reference = subcircuits = None
    try:
        reference = Reference(read_text(reference_path))
    except InputError as error:
        unreadable.append("%s: %s" % (reference_path, error))
    try:
        subcircuits = read_loads(read_text(loads_path))
    except InputError as error:
        unreadable.append("%s: %s" % (loads_path, error))
    models = {}
    if reference is not None:
        try:
            for integrator in INTEGRATORS:
                models[integrator] = Integrator(integrator, reference.capacitors[integrator])
        except InputError as error:
            unreadable.append("%s: %s" % (reference_path, error))
    if unreadable:
        for line in unreadable:
            print(line)
        print("loads check: FAIL (%s)" % plural(len(unreadable)))
        return 2

    groups = []
    for integrator in INTEGRATORS:
        model = models[integrator]
        table = reference.tables[integrator]
        requirement = reference.requirements[integrator]
        groups += [
            ("%s capacitors: unit counts ok" % integrator, check_capacitors(integrator, model.capacitors)),
            ("%s table: %d rows ok" % (integrator, len(model.labels)), check_table(model, table)),
            ("%s table summary: C_L,min %s, largest C_L/beta %s ok"
             % (integrator, model.labels[model.picks["lightest"]], model.labels[model.picks["heaviest"]]),
             check_summary(model, table)),
            ("%s requirements: %s ok" % (integrator, ", ".join(requirement.records)),
             check_requirements(model, requirement)),
        ]
    loaded = models[LOADED]
    groups += [
        ("%s_loads: %d configurations ok" % (LOADED, len(CONFIGURATIONS)),
         check_loads(loaded, reference.units, subcircuits, False)),
        ("%s_ota_loads: %d configurations ok" % (LOADED, len(CONFIGURATIONS)),
         check_loads(loaded, reference.units, subcircuits, True)),
        ("%s wrappers: lightest %s, heaviest %s ok"
         % (LOADED, loaded.configuration("lightest"), loaded.configuration("heaviest")),
         check_wrappers(loaded, subcircuits) + unknown_subcircuits(subcircuits)),
    ]

    count = 0
    for passed, problems in groups:
        for line in problems:
            print(line)
        if not problems:
            print(passed)
        count += len(problems)
    if count:
        print("loads check: FAIL (%s)" % plural(count))
        return 1
    print("loads check: PASS")
    return 0


def plural(count):
    return "%d problem%s" % (count, "" if count == 1 else "s")


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
