# Tests of the numpy check of the load table, the settling requirements and int1's bench loads

import contextlib
import copy
import io
import math
import os
import shutil
import subprocess
import sys
import tempfile
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
CHECK = os.path.join(HERE, "loads_check.py")
CASES = os.path.join(os.path.dirname(HERE), "cases", "loads_check")
sys.path.insert(0, HERE)

import loads_check  # noqa: E402

work = None


def setUpModule():
    global work
    work = tempfile.mkdtemp(prefix="loads-check-")


def tearDownModule():
    shutil.rmtree(work, ignore_errors=True)


# Capacitors

ALL = ("phase1", "gap1", "phase2", "gap2")
CORNERS = (0.9, 1.0, 1.1)
UNITS = {"int1": {"side_um": 5.95, "farads": 5.405e-14},
         "int2": {"side_um": 4.0, "farads": 2.464e-14},
         "adder": {"side_um": 4.0, "farads": 2.464e-14}}


def built(name, node, group, phases, unit, count):
    return {"name": name, "farads": count * UNITS[unit]["farads"], "kind": "mim", "node": node, "set": group,
            "phases": list(phases), "unit": unit, "count": count}


def plain(name, kind, node, group, phases, farads):
    return {"name": name, "farads": farads, "kind": kind, "node": node, "set": group, "phases": list(phases)}


def int1_capacitors():
    return [
        built("ci", "feedback", "around", ALL, "int1", 23),
        built("cs", "input", "around", ["phase2"], "int1", 15),
        built("dac", "input", "around", ["phase2"], "int1", 15),
        plain("ota_in", "fixed", "input", "ota", ALL, 3.2e-13),
        plain("wiring_in", "fixed", "input", "around", ALL, 2.0e-14),
        plain("ota_out", "fixed", "output", "ota", ALL, 1.5e-13),
        plain("comp", "mim", "output", "ota", ALL, 0.0),
        plain("wiring_ota", "fixed", "output", "ota", ALL, 1.0e-14),
        built("cmfb", "output", "around", ALL, "int1", 2),
        plain("wiring_out", "fixed", "output", "around", ALL, 1.0e-13),
        built("cs_next", "output", "outside", ["phase2", "gap2"], "int2", 17),
        built("feedforward", "output", "outside", ["phase1", "phase2"], "adder", 6),
    ]


def int2_capacitors():
    return [
        built("ci", "feedback", "around", ALL, "int2", 20),
        built("cs", "input", "around", ["phase1"], "int2", 17),
        plain("ota_in", "fixed", "input", "ota", ALL, 1.2e-13),
        plain("wiring_in", "fixed", "input", "around", ALL, 1.5e-14),
        plain("ota_out", "fixed", "output", "ota", ALL, 6.0e-14),
        plain("comp", "mim", "output", "ota", ALL, 2.0e-14),
        plain("wiring_ota", "fixed", "output", "ota", ALL, 8.0e-15),
        built("cmfb", "output", "around", ALL, "int2", 2),
        plain("wiring_out", "fixed", "output", "around", ALL, 6.0e-14),
        built("feedforward", "output", "outside", ["phase1", "phase2"], "adder", 8),
    ]


def capacitor(capacitors, name):
    return next(item for item in capacitors if item["name"] == name)


# Table and requirements, from the definitions

def total(selection, corner):
    return sum(item["farads"] * (corner if item["kind"] == "mim" else 1.0) for item in selection)


def table_rows(capacitors):
    rows = []
    for configuration in ALL:
        live = [item for item in capacitors if configuration in item["phases"]]
        feedback = [item for item in live if item["node"] == "feedback"]
        summing = [item for item in live if item["node"] == "input"]
        output = [item for item in live if item["node"] == "output"]
        for corner in CORNERS:
            cf = total(feedback, corner)
            beta = cf / (cf + total(summing, corner))
            load = total(output, corner) + cf * (1 - beta)
            row = {"configuration": configuration, "role": "hold", "corner": corner,
                   "feedback": [item["name"] for item in feedback], "input": [item["name"] for item in summing]}
            for group in ("ota", "around", "outside"):
                row[group] = [item["name"] for item in output if item["set"] == group]
            row.update({"beta": beta, "cl_f": load, "cl_over_beta_f": load / beta})
            rows.append(row)
    return rows


def lightest(rows):
    return min(rows, key=lambda row: row["cl_f"])


def heaviest(rows):
    return max(rows, key=lambda row: row["cl_over_beta_f"])


def summary(row):
    return {key: row[key] for key in ("configuration", "corner", "beta", "cl_f", "cl_over_beta_f")}


def step_response(step, slew, tau, time):
    slewing = abs(step) / slew - tau
    if slewing <= 0:
        return step * (1 - math.exp(-time / tau))
    if slewing >= time:
        return math.copysign(slew * time, step)
    reached = math.copysign(slew * slewing, step)
    return reached + (step - reached) * (1 - math.exp(-(time - slewing) / tau))


def closed_form_settling(step, slew, tau, error):
    slewing = step / slew - tau
    if slewing <= 0:
        return tau * math.log(1 / error)
    if error * step >= slew * tau:
        return step * (1 - error) / slew
    return slewing + tau * math.log(slew * tau / (error * step))


def requirement(rows, gm_id, loop_tau, row_tau=None):
    worst = heaviest(rows)
    beta, ratio = worst["beta"], worst["cl_over_beta_f"]

    def slew(tau):
        return 2 / (beta * tau * gm_id)

    loop = {"tau_s": loop_tau, "gm_s": ratio / loop_tau, "slew_v_per_s": slew(loop_tau), "window_s": 1e-8,
            "probe_step_v": 0.39, "probe_settled_v": step_response(0.39, slew(loop_tau), loop_tau, 1e-8)}
    result = {"gm_id": gm_id, "beta": beta, "cl_f": worst["cl_f"], "cl_over_beta_f": ratio, "loop": loop}
    records = {"loop": loop}
    if row_tau is not None:
        settle = (closed_form_settling(0.3913, slew(row_tau), row_tau, 0.001)
                  + row_tau * math.log(row_tau / (row_tau - 1.2e-10)))
        result["row"] = records["row"] = {
            "step_v": 0.3913, "error": 0.001, "window_s": settle, "switch_tau_s": 1.2e-10, "tau_s": row_tau,
            "slew_v_per_s": slew(row_tau), "t_settle_s": settle, "gm_s": ratio / row_tau}
    result["governs"] = max(records, key=lambda label: records[label]["gm_s"])
    result["gm_s"] = records[result["governs"]]["gm_s"]
    return result


def make_design(int1=None, int2=None, loop_tau=5.1e-9):
    capacitors = {"int1": int1 or int1_capacitors(), "int2": int2 or int2_capacitors()}
    tables = {}
    for name, items in capacitors.items():
        rows = table_rows(items)
        tables[name] = {"rows": rows, "cl_min": summary(lightest(rows)), "cl_over_beta_max": summary(heaviest(rows))}
    rows = tables["int1"]["rows"]
    return {
        "units": copy.deepcopy(UNITS),
        "capacitors": capacitors,
        "table": tables,
        "requirements": {"int1": requirement(rows, 22, loop_tau, row_tau=1.4e-9),
                         "int2": requirement(tables["int2"]["rows"], 18, 3.0e-9)},
        "wrappers": {"lightest": lightest(rows)["configuration"], "heaviest": heaviest(rows)["configuration"]},
    }


def row_of(design, integrator, configuration, corner):
    return next(row for row in design["table"][integrator]["rows"]
                if row["configuration"] == configuration and row["corner"] == corner)


# Files

def tcl(value, indent=""):
    if isinstance(value, float):
        return "%.10g" % value
    if isinstance(value, int):
        return str(value)
    if isinstance(value, str):
        return value
    inner = indent + "    "
    if isinstance(value, dict):
        parts = ["%s %s" % (key, tcl(item, inner)) for key, item in value.items()]
        nested = any(isinstance(item, dict) or isinstance(item, list) and item and isinstance(item[0], dict)
                     for item in value.values())
    else:
        if len(value) == 1 and isinstance(value[0], str):
            return value[0]
        parts = [tcl(item, inner) for item in value]
        nested = any(isinstance(item, dict) for item in value)
    if not nested:
        return "{%s}" % " ".join(parts)
    return "{\n%s%s}" % ("".join(inner + part + "\n" for part in parts), indent)


def reference_text(design):
    capacitors = {}
    for integrator, items in design["capacitors"].items():
        capacitors[integrator] = {}
        for item in items:
            entry = {key: item[key] for key in ("farads", "kind", "node", "set", "phases")}
            entry["estimate"] = 0 if "unit" in item else 1
            if "unit" in item:
                entry.update(unit=item["unit"], count=item["count"])
            capacitors[integrator][item["name"]] = entry
    top = {"spec": {"fs_hz": 4e7, "osr": 32, "levels": 16}, "units": design["units"], "capacitors": capacitors,
           "table": design["table"], "requirements": design["requirements"]}
    lines = ["# sakit system: reference", ""]
    for key, value in top.items():
        lines.append("%s %s" % (key, tcl(value)))
    return "\n".join(lines) + "\n"


HALF_NODES = {"p": {"feedback": "OUTP INN", "input": "INN VCM", "output": "OUTP VCM"},
              "n": {"feedback": "OUTN INP", "input": "INP VCM", "output": "OUTN VCM"}}


def capacitor_lines(capacitors):
    lines = []
    for item in capacitors:
        for side in ("p", "n"):
            nodes = HALF_NODES[side][item["node"]]
            if "unit" in item:
                size = UNITS[item["unit"]]["side_um"]
                lines.append("XC%s_%s %s cap_cmim w=%gu l=%gu m=%d" % (item["name"], side, nodes, size, size,
                                                                      item["count"]))
            else:
                lines.append("C%s_%s %s %.6g" % (item["name"], side, nodes, item["farads"]))
    return lines


def subckt(name, ports, body):
    return [".subckt %s %s" % (name, ports)] + body + [".ends %s" % name, ""]


def loads_text(design):
    items = design["capacitors"]["int1"]
    lines = ["* int1 loads for the benches, nominal values", ""]
    for configuration in ALL:
        live = [item for item in items if configuration in item["phases"] and item["farads"] > 0]
        outside = [item for item in live if item["set"] == "outside" and item["node"] == "output"]
        beyond = [item for item in live if item["set"] != "ota"]
        lines += subckt("int1_loads_" + configuration, "OUTP OUTN VCM", capacitor_lines(outside))
        lines += subckt("int1_ota_loads_" + configuration, "OUTP OUTN INP INN VCM", capacitor_lines(beyond))
    for pick, configuration in design["wrappers"].items():
        lines += subckt("int1_ota_loads_" + pick, "OUTP OUTN INP INN VCM",
                        ["X1 OUTP OUTN INP INN VCM int1_ota_loads_" + configuration])
        lines += subckt("int1_loads_" + pick, "OUTP OUTN VCM", ["X1 OUTP OUTN VCM int1_loads_" + configuration])
    return "\n".join(lines)


def replace_once(text, old, new):
    if text.count(old) < 1:
        raise AssertionError("'%s' not in the generated file" % old)
    return text.replace(old, new, 1)


class Result:
    def __init__(self, code, output, errors=""):
        self.code = code
        self.lines = output.splitlines()
        self.errors = errors.splitlines()

    def __str__(self):
        return "exit %s\n%s\n%s" % (self.code, "\n".join(self.lines), "\n".join(self.errors))


class LoadsCheckCase(unittest.TestCase):
    def write(self, name, text):
        folder = tempfile.mkdtemp(dir=work)
        path = os.path.join(folder, name)
        with open(path, "w") as stream:
            stream.write(text)
        return path

    def write_pair(self, design=None, reference=None, loads=None):
        design = design or make_design()
        reference_path = self.write("reference.tcl", reference(reference_text(design)) if reference
                                    else reference_text(design))
        loads_path = self.write("int1_loads.spice", loads(loads_text(design)) if loads else loads_text(design))
        return reference_path, loads_path

    def check(self, design=None, reference=None, loads=None):
        output, errors = io.StringIO(), io.StringIO()
        with contextlib.redirect_stdout(output), contextlib.redirect_stderr(errors):
            code = loads_check.main(list(self.write_pair(design, reference, loads)))
        return Result(code, output.getvalue(), errors.getvalue())

    def script(self, *arguments):
        process = subprocess.run([sys.executable, CHECK] + list(arguments), capture_output=True, text=True,
                                 timeout=120)
        return Result(process.returncode, process.stdout, process.stderr)

    def assertPass(self, result):
        self.assertEqual(result.code, 0, str(result))
        self.assertEqual(result.lines[-1], "loads check: PASS", str(result))
        self.assertTrue(all(line.endswith(" ok") for line in result.lines[:-1]), str(result))

    def assertFail(self, result, *words):
        self.assertEqual(result.code, 1, str(result))
        self.assertRegex(result.lines[-1], r"^loads check: FAIL \([0-9]+ problems?\)$", str(result))
        matching = [line for line in result.lines if all(word in line for word in words)]
        self.assertTrue(matching, "no line with %s\n%s" % (words, result))

    def assertInputError(self, result, path, words):
        self.assertEqual(result.code, 2, str(result))
        self.assertEqual(len(result.lines), 2, str(result))
        self.assertTrue(result.lines[0].startswith(path + ": "), str(result))
        self.assertIn(words, result.lines[0], str(result))
        self.assertEqual(result.lines[1], "loads check: FAIL (1 problem)", str(result))


class CleanPair(LoadsCheckCase):
    def test_clean_pair_passes(self):
        result = self.script(*self.write_pair())
        self.assertPass(result)
        self.assertIn("int1 table summary: C_L,min gap1@0.9, largest C_L/beta phase2@1.1 ok", result.lines)
        self.assertIn("int1 requirements: loop, row ok", result.lines)
        self.assertIn("int2 requirements: loop ok", result.lines)
        self.assertIn("int1 wrappers: lightest gap1, heaviest phase2 ok", result.lines)

    def test_builder_picks(self):
        design = make_design()
        self.assertEqual(design["wrappers"], {"lightest": "gap1", "heaviest": "phase2"})
        self.assertEqual(design["requirements"]["int1"]["governs"], "row")
        self.assertEqual(design["requirements"]["int2"]["governs"], "loop")

    def test_trailing_end_and_comments_pass(self):
        result = self.check(loads=lambda text: "* leading comment\n" + text + "  * indented comment\n.end\n")
        self.assertPass(result)

    def test_zero_capacitor_left_out_passes(self):
        items = int1_capacitors() + [plain("spare", "fixed", "output", "around", ALL, 0.0)]
        self.assertPass(self.check(make_design(int1=items)))


class TableValues(LoadsCheckCase):
    def test_factor_two_in_cl_of_one_row(self):
        design = make_design()
        row_of(design, "int1", "gap2", 1.0)["cl_f"] *= 2
        self.assertFail(self.check(design), "int1 table gap2@1:", "cl_f")

    def test_factor_two_in_cl_everywhere(self):
        design = make_design()
        table = design["table"]["int1"]
        for row in table["rows"] + [table["cl_min"], table["cl_over_beta_max"]]:
            row["cl_f"] *= 2
            row["cl_over_beta_f"] *= 2
        result = self.check(design)
        self.assertFail(result, "int1 table phase1@0.9:", "cl_f")
        self.assertFail(result, "int1 table C_L,min:", "cl_f")
        self.assertFail(result, "int1 table largest C_L/beta:", "cl_over_beta_f")

    def test_beta_where_cl_over_beta_belongs(self):
        def in_rows(design):
            for row in design["table"]["int1"]["rows"]:
                row["cl_over_beta_f"] = row["beta"]

        def multiplied(design):
            for row in design["table"]["int1"]["rows"]:
                row["cl_over_beta_f"] = row["cl_f"] * row["beta"]

        def greatest_beta(design):
            rows = design["table"]["int1"]["rows"]
            design["table"]["int1"]["cl_over_beta_max"] = summary(max(rows, key=lambda row: row["beta"]))

        def gm_from_beta(design):
            loop = design["requirements"]["int1"]["loop"]
            loop["gm_s"] = design["requirements"]["int1"]["beta"] / loop["tau_s"]

        cases = ((in_rows, ("int1 table phase2@1.1:", "cl_over_beta_f")),
                 (multiplied, ("int1 table gap1@1:", "cl_over_beta_f")),
                 (greatest_beta, ("int1 table largest C_L/beta:", "row sakit")),
                 (gm_from_beta, ("int1 requirements loop:", "gm_s")))
        for mistake, words in cases:
            with self.subTest(mistake=mistake.__name__):
                design = make_design()
                mistake(design)
                self.assertFail(self.check(design), *words)

    def test_within_limit_passes(self):
        for quantity in ("beta", "cl_f", "cl_over_beta_f"):
            for factor in (1.0009, 0.9991):
                with self.subTest(quantity=quantity, factor=factor):
                    design = make_design()
                    row_of(design, "int1", "phase2", 1.0)[quantity] *= factor
                    self.assertPass(self.check(design))

    def test_beyond_limit_fails(self):
        for quantity in ("beta", "cl_f", "cl_over_beta_f"):
            for factor in (1.0011, 0.9989):
                with self.subTest(quantity=quantity, factor=factor):
                    design = make_design()
                    row_of(design, "int1", "phase2", 1.0)[quantity] *= factor
                    result = self.check(design)
                    self.assertFail(result, "int1 table phase2@1:", quantity + " sakit")
                    self.assertEqual(result.lines[-1], "loads check: FAIL (1 problem)", str(result))

    def test_summary_beyond_limit_fails(self):
        design = make_design()
        design["table"]["int2"]["cl_min"]["cl_f"] *= 1.0011
        self.assertFail(self.check(design), "int2 table C_L,min:", "cl_f")

    def test_capacitor_missing_from_row_list(self):
        design = make_design()
        row_of(design, "int1", "phase2", 0.9)["input"].remove("dac")
        self.assertFail(self.check(design), "int1 table phase2@0.9:", "input sakit {cs ota_in wiring_in}")

    def test_capacitor_in_wrong_row_group(self):
        design = make_design()
        row = row_of(design, "int1", "phase1", 1.1)
        row["around"].remove("cmfb")
        row["ota"].append("cmfb")
        result = self.check(design)
        self.assertFail(result, "int1 table phase1@1.1:", "ota sakit")
        self.assertFail(result, "int1 table phase1@1.1:", "around sakit")

    def test_rows_out_of_order(self):
        design = make_design()
        rows = design["table"]["int1"]["rows"]
        rows[3], rows[6] = rows[6], rows[3]
        self.assertFail(self.check(design), "int1 table: row 4 sakit phase2@0.9, numpy gap1@0.9")

    def test_row_missing(self):
        design = make_design()
        del design["table"]["int2"]["rows"][-1]
        result = self.check(design)
        self.assertFail(result, "int2 table: rows sakit 11, numpy 12")
        self.assertFail(result, "int2 table: row gap2@1.1 missing")

    def test_unit_count_disagrees_with_farads(self):
        design = make_design()
        capacitor(design["capacitors"]["int1"], "ci")["count"] = 22
        self.assertFail(self.check(design), "int1 capacitor ci:", "22 x unit int1")


class Picking(LoadsCheckCase):
    def test_least_and_greatest_in_both_orders(self):
        self.assertEqual(loads_check.least([2.0e-12, 1.0e-12]), 1)
        self.assertEqual(loads_check.least([1.0e-12, 2.0e-12]), 0)
        self.assertEqual(loads_check.greatest([2.0e-12, 1.0e-12]), 0)
        self.assertEqual(loads_check.greatest([1.0e-12, 2.0e-12]), 1)

    def test_tie_takes_first(self):
        self.assertEqual(loads_check.least([3.0, 1.0, 1.0, 2.0]), 1)
        self.assertEqual(loads_check.greatest([1.0, 3.0, 2.0, 3.0]), 1)

    def test_swapped_summary(self):
        design = make_design()
        table = design["table"]["int1"]
        table["cl_min"], table["cl_over_beta_max"] = table["cl_over_beta_max"], table["cl_min"]
        result = self.check(design)
        self.assertFail(result, "C_L,min", "row sakit phase2@1.1, numpy gap1@0.9")
        self.assertFail(result, "largest C_L/beta", "row sakit gap1@0.9, numpy phase2@1.1")

    def test_swapped_wrappers(self):
        design = make_design()
        design["wrappers"] = {"lightest": "phase2", "heaviest": "gap1"}
        result = self.check(design)
        self.assertFail(result, "int1_loads_lightest", "points at int1_loads_phase2")
        self.assertFail(result, "int1_ota_loads_lightest", "points at int1_ota_loads_phase2")
        self.assertFail(result, "int1_loads_heaviest", "points at int1_loads_gap1")
        self.assertFail(result, "int1_ota_loads_heaviest", "points at int1_ota_loads_gap1")

    def test_lightest_after_a_heavier_row(self):
        design = make_design()
        self.assertLess(row_of(design, "int1", "gap1", 0.9)["cl_f"], row_of(design, "int1", "phase1", 0.9)["cl_f"])
        self.assertPass(self.check(design))
        design["table"]["int1"]["cl_min"] = summary(row_of(design, "int1", "phase1", 0.9))
        self.assertFail(self.check(design), "C_L,min", "row sakit phase1@0.9, numpy gap1@0.9")

    def test_lightest_before_a_heavier_row(self):
        items = int1_capacitors()
        capacitor(items, "feedforward")["phases"] = ["gap1", "phase2", "gap2"]
        design = make_design(int1=items)
        self.assertEqual(design["wrappers"]["lightest"], "phase1")
        self.assertPass(self.check(design))
        design["table"]["int1"]["cl_min"] = summary(row_of(design, "int1", "gap1", 0.9))
        self.assertFail(self.check(design), "C_L,min", "row sakit gap1@0.9, numpy phase1@0.9")
        design = make_design(int1=items)
        design["wrappers"]["lightest"] = "gap1"
        self.assertFail(self.check(design), "int1_loads_lightest", "numpy int1_loads_phase1")

    def test_heaviest_before_a_lighter_row(self):
        design = make_design()
        self.assertGreater(row_of(design, "int1", "phase2", 1.1)["cl_over_beta_f"],
                           row_of(design, "int1", "gap2", 1.1)["cl_over_beta_f"])
        design["table"]["int1"]["cl_over_beta_max"] = summary(row_of(design, "int1", "gap2", 1.1))
        self.assertFail(self.check(design), "largest C_L/beta", "row sakit gap2@1.1, numpy phase2@1.1")

    def test_heaviest_after_a_lighter_row(self):
        items = int1_capacitors() + [plain("probe", "fixed", "output", "outside", ["gap2"], 3.0e-12)]
        design = make_design(int1=items)
        self.assertEqual(summary(heaviest(design["table"]["int1"]["rows"]))["corner"], 0.9)
        self.assertEqual(design["wrappers"]["heaviest"], "gap2")
        self.assertPass(self.check(design))
        design["table"]["int1"]["cl_over_beta_max"] = summary(row_of(design, "int1", "phase2", 1.1))
        self.assertFail(self.check(design), "largest C_L/beta", "row sakit phase2@1.1, numpy gap2@0.9")
        design = make_design(int1=items)
        design["wrappers"]["heaviest"] = "phase2"
        self.assertFail(self.check(design), "int1_ota_loads_heaviest", "numpy int1_ota_loads_gap2")

    def test_tie_in_table_takes_first_row(self):
        items = int1_capacitors()
        capacitor(items, "cs_next")["phases"] = ["phase2"]
        design = make_design(int1=items)
        self.assertEqual(row_of(design, "int1", "gap1", 0.9)["cl_f"], row_of(design, "int1", "gap2", 0.9)["cl_f"])
        self.assertEqual(design["wrappers"]["lightest"], "gap1")
        self.assertPass(self.check(design))

        design["table"]["int1"]["cl_min"] = summary(row_of(design, "int1", "gap2", 0.9))
        self.assertFail(self.check(design), "C_L,min", "row sakit gap2@0.9, numpy gap1@0.9")
        design = make_design(int1=items)
        design["wrappers"]["lightest"] = "gap2"
        self.assertFail(self.check(design), "int1_loads_lightest", "points at int1_loads_gap2")

    def test_governing_record_in_both_orders(self):
        for loop_tau, governs, other in ((5.1e-9, "row", "loop"), (1.0e-9, "loop", "row")):
            with self.subTest(governs=governs):
                design = make_design(loop_tau=loop_tau)
                self.assertEqual(design["requirements"]["int1"]["governs"], governs)
                self.assertPass(self.check(design))
                design["requirements"]["int1"]["governs"] = other
                self.assertFail(self.check(design), "int1 requirements:", "governs sakit %s, numpy %s"
                                % (other, governs))


class Loads(LoadsCheckCase):
    def test_ota_capacitor_in_ota_loads(self):
        extra = "Cota_out_p OUTP VCM 1.5e-13\nCota_out_n OUTN VCM 1.5e-13\n.ends int1_ota_loads_phase1"
        result = self.check(loads=lambda text: replace_once(text, ".ends int1_ota_loads_phase1", extra))
        self.assertFail(result, "int1_ota_loads_phase1:", "Cota_out_p", "set ota")
        self.assertFail(result, "int1_ota_loads_phase1:", "Cota_out_n", "set ota")

    def test_around_capacitor_in_loads(self):
        extra = "Cwiring_out_p OUTP VCM 1e-13\nCwiring_out_n OUTN VCM 1e-13\n.ends int1_loads_gap2"
        result = self.check(loads=lambda text: replace_once(text, ".ends int1_loads_gap2", extra))
        self.assertFail(result, "int1_loads_gap2:", "Cwiring_out_p", "set around")

    def test_capacitor_not_connected(self):
        extra = "XCcs_p INN VCM cap_cmim w=5.95u l=5.95u m=15\n.ends int1_ota_loads_gap1"
        result = self.check(loads=lambda text: replace_once(text, ".ends int1_ota_loads_gap1", extra))
        self.assertFail(result, "int1_ota_loads_gap1:", "XCcs_p", "not connected in gap1")

    def test_ci_on_wrong_node(self):
        result = self.check(loads=lambda text: replace_once(text, "XCci_p OUTP INN", "XCci_p OUTP INP"))
        self.assertFail(result, "int1_ota_loads_phase1 XCci_p:", "nodes sakit OUTP INP, numpy OUTP INN")

    def test_wrong_m(self):
        result = self.check(loads=lambda text: replace_once(text, "m=23", "m=22"))
        self.assertFail(result, "int1_ota_loads_phase1 XCci_p:", "m sakit 22, numpy 23")
        self.assertFail(result, "int1_ota_loads_phase1 XCci_p:", "farads sakit")
        self.assertFail(result, "int1_ota_loads_phase1:", "halves of ci differ")

    def test_unknown_unit_size(self):
        result = self.check(loads=lambda text: replace_once(text, "w=5.95u l=5.95u m=23", "w=7u l=7u m=23"))
        self.assertFail(result, "int1_ota_loads_phase1:", "XCci_p w=7u matches no unit")

    def test_width_differs_from_length(self):
        result = self.check(loads=lambda text: replace_once(text, "w=5.95u l=5.95u m=23", "w=5.95u l=4u m=23"))
        self.assertFail(result, "int1_ota_loads_phase1:", "w=5.95u differs from l=4u")

    def test_capacitor_missing(self):
        result = self.check(loads=lambda text: replace_once(text, "XCcs_next_n OUTN VCM cap_cmim w=4u l=4u m=17\n",
                                                             ""))
        self.assertFail(result, "int1_loads_phase2:", "cs_next_n missing")

    def test_halves_differ(self):
        result = self.check(loads=lambda text: replace_once(text, "Cwiring_out_n OUTN VCM 1e-13",
                                                             "Cwiring_out_n OUTN VCM 1.1e-13"))
        self.assertFail(result, "int1_ota_loads_phase1:", "halves of wiring_out differ")

    def test_value_limit(self):
        for value, passes in (("1.0009e-13", True), ("0.9991e-13", True), ("1.0011e-13", False),
                              ("0.9989e-13", False)):
            with self.subTest(value=value):
                result = self.check(loads=lambda text: text.replace("VCM 1e-13", "VCM " + value))
                if passes:
                    self.assertPass(result)
                else:
                    self.assertFail(result, "int1_ota_loads_gap2 Cwiring_out_n:", "farads sakit")

    def test_spice_suffix_value(self):
        self.assertPass(self.check(loads=lambda text: text.replace("VCM 1e-13", "VCM 100f")))

    def test_zero_capacitor_written(self):
        items = int1_capacitors() + [plain("spare", "fixed", "output", "around", ALL, 0.0)]
        extra = "Cspare_p OUTP VCM 0\nCspare_n OUTN VCM 0\n.ends int1_ota_loads_phase2"
        result = self.check(make_design(int1=items),
                            loads=lambda text: replace_once(text, ".ends int1_ota_loads_phase2", extra))
        self.assertFail(result, "int1_ota_loads_phase2:", "Cspare_p", "zero farads")

    def test_plain_capacitor_for_units(self):
        result = self.check(loads=lambda text: replace_once(
            text, "XCcmfb_p OUTP VCM cap_cmim w=5.95u l=5.95u m=2", "Ccmfb_p OUTP VCM 1.081e-13"))
        self.assertFail(result, "int1_ota_loads_phase1 Ccmfb_p:", "plain capacitor")

    def test_wrapper_with_two_instances(self):
        extra = "X1 OUTP OUTN VCM int1_loads_gap1\nX2 OUTP OUTN VCM int1_loads_gap1"
        result = self.check(loads=lambda text: replace_once(text, "X1 OUTP OUTN VCM int1_loads_gap1", extra))
        self.assertFail(result, "int1_loads_lightest:", "holds 2 lines")

    def test_wrapper_missing(self):
        def drop(text):
            start = text.index(".subckt int1_ota_loads_heaviest")
            end = text.index(".ends int1_ota_loads_heaviest") + len(".ends int1_ota_loads_heaviest")
            return text[:start] + text[end:]
        self.assertFail(self.check(loads=drop), "int1_ota_loads_heaviest: missing")

    def test_wrapper_wrong_ports(self):
        result = self.check(loads=lambda text: replace_once(text, "X1 OUTP OUTN INP INN VCM int1_ota_loads_gap1",
                                                             "X1 OUTP OUTN INN INP VCM int1_ota_loads_gap1"))
        self.assertFail(result, "int1_ota_loads_lightest:", "nodes sakit OUTP OUTN INN INP VCM")

    def test_unexpected_subckt(self):
        extra = ".subckt int1_loads_reset OUTP OUTN VCM\n.ends int1_loads_reset\n"
        result = self.check(loads=lambda text: text + extra)
        self.assertFail(result, "int1_loads_reset: subckt not expected")


class Settling(LoadsCheckCase):
    def test_linear_hand_case(self):
        self.assertLess(0.1 / 1e8 - 2e-9, 0)
        expected = 0.1 * (1 - math.exp(-4e-9 / 2e-9))
        self.assertAlmostEqual(expected, 0.1 * (1 - 0.1353352832366127), places=12)
        self.assertAlmostEqual(loads_check.output_step(0.1, 1e8, 2e-9, 4e-9), expected, places=12)
        self.assertAlmostEqual(loads_check.output_step(-0.1, 1e8, 2e-9, 4e-9), -expected, places=12)

    def test_slewing_hand_case(self):
        self.assertAlmostEqual(0.4 / 1e8 - 1e-9, 3e-9, places=20)
        expected = 1e8 * 3e-9 + (0.4 - 1e8 * 3e-9) * (1 - math.exp(-(5e-9 - 3e-9) / 1e-9))
        self.assertAlmostEqual(expected, 0.3 + 0.1 * 0.8646647167633873, places=12)
        self.assertAlmostEqual(loads_check.output_step(0.4, 1e8, 1e-9, 5e-9), expected, places=12)
        self.assertAlmostEqual(loads_check.output_step(-0.4, 1e8, 1e-9, 5e-9), -expected, places=12)

    def test_slewing_only_hand_case(self):
        self.assertAlmostEqual(loads_check.output_step(0.4, 1e8, 1e-9, 2e-9), 1e8 * 2e-9, places=12)
        self.assertAlmostEqual(loads_check.output_step(0.4, 1e8, 1e-9, 3e-9), 1e8 * 3e-9, places=12)

    def test_settling_hand_cases(self):
        self.assertAlmostEqual(loads_check.settling_time(0.1, 1e8, 2e-9, 0.001) / (2e-9 * math.log(1000)), 1,
                               places=9)
        self.assertAlmostEqual(loads_check.settling_time(0.4, 1e8, 1e-9, 0.001) / (3e-9 + 1e-9 * math.log(250)), 1,
                               places=9)
        self.assertAlmostEqual(loads_check.settling_time(0.4, 1e8, 1e-9, 0.5) / ((0.4 - 0.2) / 1e8), 1, places=9)
        self.assertAlmostEqual(loads_check.switch_delay(1e-9, 1e-10), 1e-9 * math.log(1e-9 / 9e-10), places=20)

    def test_settling_against_closed_form(self):
        for step, slew, tau in ((0.3913, 3.6e8, 1.4e-9), (0.05, 3.6e8, 1.4e-9), (0.8, 1e8, 1e-9)):
            with self.subTest(step=step, slew=slew, tau=tau):
                self.assertAlmostEqual(loads_check.settling_time(step, slew, tau, 0.001)
                                       / closed_form_settling(step, slew, tau, 0.001), 1, places=9)

    def test_factor_two_in_tau(self):
        for integrator, label in (("int1", "loop"), ("int1", "row"), ("int2", "loop")):
            with self.subTest(integrator=integrator, record=label):
                design = make_design()
                design["requirements"][integrator][label]["tau_s"] *= 2
                result = self.check(design)
                self.assertFail(result, "%s requirements %s:" % (integrator, label), "gm_s")
                self.assertFail(result, "%s requirements %s:" % (integrator, label), "slew_v_per_s")

    def test_factor_two_in_slew(self):
        for integrator, label in (("int1", "loop"), ("int1", "row"), ("int2", "loop")):
            with self.subTest(integrator=integrator, record=label):
                design = make_design()
                design["requirements"][integrator][label]["slew_v_per_s"] *= 2
                result = self.check(design)
                self.assertFail(result, "%s requirements %s:" % (integrator, label), "slew_v_per_s sakit")
                quantity = "probe_settled_v" if label == "loop" else "t_settle_s"
                self.assertFail(result, "%s requirements %s:" % (integrator, label), quantity)

    def test_settling_time_off(self):
        design = make_design()
        design["requirements"]["int1"]["row"]["t_settle_s"] *= 1.0011
        self.assertFail(self.check(design), "int1 requirements row:", "t_settle_s")
        design = make_design()
        design["requirements"]["int1"]["row"]["t_settle_s"] *= 1.0009
        self.assertPass(self.check(design))

    def test_window_off(self):
        design = make_design()
        design["requirements"]["int1"]["row"]["window_s"] = 1e-8
        self.assertFail(self.check(design), "int1 requirements row:", "window_s")

    def test_probe_off(self):
        design = make_design()
        design["requirements"]["int2"]["loop"]["probe_settled_v"] *= 1.0011
        self.assertFail(self.check(design), "int2 requirements loop:", "probe_settled_v")

    def test_switch_not_faster_than_tau(self):
        design = make_design()
        row = design["requirements"]["int1"]["row"]
        row["switch_tau_s"] = row["tau_s"]
        self.assertFail(self.check(design), "int1 requirements row:", "switch_tau_s", "is not below tau_s")

    def test_requirement_beta_off(self):
        design = make_design()
        design["requirements"]["int2"]["beta"] *= 1.0011
        self.assertFail(self.check(design), "int2 requirements:", "beta sakit")


class BadInput(LoadsCheckCase):
    def test_missing_files(self):
        reference, loads = self.write_pair()
        absent = os.path.join(work, "absent")
        self.assertInputError(self.script(absent + ".tcl", loads), absent + ".tcl", "not found")
        self.assertInputError(self.script(reference, absent + ".spice"), absent + ".spice", "not found")

    def test_both_files_missing(self):
        absent = os.path.join(work, "absent")
        result = self.script(absent + ".tcl", absent + ".spice")
        self.assertEqual(result.code, 2, str(result))
        self.assertEqual(result.lines, [absent + ".tcl: not found", absent + ".spice: not found",
                                        "loads check: FAIL (2 problems)"])

    def test_empty_files(self):
        reference, loads = self.write_pair()
        empty_reference = self.write("empty.tcl", "# nothing yet\n\n")
        empty_loads = self.write("empty.spice", "* nothing yet\n")
        self.assertInputError(self.script(empty_reference, loads), empty_reference, "empty")
        self.assertInputError(self.script(reference, empty_loads), empty_loads, "empty")

    def test_unbalanced_brace(self):
        _, loads = self.write_pair()
        path = os.path.join(CASES, "reference_unbalanced.tcl")
        self.assertInputError(self.script(path, loads), path, "the '{' on line 5 is never closed")

    def test_garbled_tcl(self):
        cases = (("quote", lambda text: replace_once(text, "kind mim", 'kind "mim"'), "'\"' outside a comment"),
                 ("bracket", lambda text: replace_once(text, "farads 5.405e-14", "farads [expr 5.405e-14]"),
                  "'[' outside a comment"),
                 ("close", lambda text: text + "}\n", "'}' without its '{'"),
                 ("glued", lambda text: replace_once(text, "int1 {side_um", "int1{side_um"), "'{' inside a word"),
                 ("number", lambda text: replace_once(text, "side_um 5.95", "side_um 5.95um"), "is not a number"),
                 ("twice", lambda text: replace_once(text, "kind mim", "kind mim kind mim"), "given twice"),
                 ("kind", lambda text: replace_once(text, "kind mim", "kind mom"), "'mom' is not one of"),
                 ("phase", lambda text: replace_once(text, "phases {phase1 gap1", "phases {phase3 gap1"),
                  "'phase3' is not a configuration"),
                 ("unit", lambda text: replace_once(text, "unit int2", "unit int9"), "no unit 'int9'"))
        for name, edit, words in cases:
            with self.subTest(case=name):
                reference, loads = self.write_pair(reference=edit)
                self.assertInputError(self.script(reference, loads), reference, words)

    def test_garbled_spice(self):
        reference, _ = self.write_pair()
        path = os.path.join(CASES, "loads_garbled.spice")
        self.assertInputError(self.script(reference, path), path, "line 4: cannot read")
        cases = (("short", lambda text: replace_once(text, "OUTP VCM 1e-13", "OUTP VCM"), "cannot read"),
                 ("continuation", lambda text: replace_once(text, "m=23", "\n+ m=23"), "cannot read"),
                 ("count", lambda text: replace_once(text, "m=23", "m=23.5"), "m=23.5 is not a count"),
                 ("value", lambda text: replace_once(text, "VCM 1e-13", "VCM 1e-13x"), "is not a number"),
                 ("side", lambda text: replace_once(text, "Cwiring_out_p", "Cwiring_out"), "does not end in _p"),
                 ("ends", lambda text: replace_once(text, ".ends int1_loads_gap1", ".ends"), "does not name"),
                 ("outside", lambda text: "Cstray_p OUTP VCM 1e-15\n" + text, "outside a .subckt"),
                 ("open", lambda text: text + ".subckt int1_loads_extra OUTP OUTN VCM\n", "has no .ends"))
        for name, edit, words in cases:
            with self.subTest(case=name):
                reference, loads = self.write_pair(loads=edit)
                self.assertInputError(self.script(reference, loads), loads, words)

    def test_missing_section(self):
        for section in ("units", "capacitors", "table", "requirements"):
            with self.subTest(section=section):
                result = self.check(reference=lambda text: drop_section(text, section))
                self.assertEqual(result.code, 2, str(result))
                self.assertIn("no '%s' section" % section, result.lines[0], str(result))

    def test_missing_key(self):
        cases = (("row", lambda design: design["requirements"]["int1"].pop("row"),
                  "requirements int1: no key 'row'"),
                 ("cl_min", lambda design: design["table"]["int2"].pop("cl_min"), "table int2: no key 'cl_min'"),
                 ("integrator", lambda design: design["table"].pop("int2"), "table: no key 'int2'"),
                 ("probe", lambda design: design["requirements"]["int2"]["loop"].pop("probe_settled_v"),
                  "requirements int2 loop: no key 'probe_settled_v'"),
                 ("beta", lambda design: design["table"]["int1"]["rows"][5].pop("beta"),
                  "table int1 rows 6: no key 'beta'"))
        for name, edit, words in cases:
            with self.subTest(key=name):
                design = make_design()
                edit(design)
                reference, loads = self.write_pair(design)
                self.assertInputError(self.script(reference, loads), reference, words)

        reference, loads = self.write_pair(reference=lambda text: replace_once(text, "kind mim node feedback",
                                                                               "node feedback"))
        self.assertInputError(self.script(reference, loads), reference, "capacitors int1 ci: no key 'kind'")

    def test_bad_usage(self):
        for arguments in ((), ("only.tcl",), ("a.tcl", "b.spice", "c"), ("--fast", "b.spice")):
            with self.subTest(arguments=arguments):
                result = self.script(*arguments)
                self.assertEqual(result.code, 2, str(result))
                self.assertEqual(result.lines, [], str(result))
                self.assertEqual(len(result.errors), 1, str(result))


def drop_section(text, section):
    lines = text.splitlines()
    start = lines.index(section + " {")
    end = lines.index("}", start)
    return "\n".join(lines[:start] + lines[end + 1:]) + "\n"


if __name__ == "__main__":
    unittest.main()
