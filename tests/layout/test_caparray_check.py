import math
import os
import re
import subprocess
import unittest

import checking
from checking import ROOT, kit_layer_file

import caparray_layouts  # noqa: E402
import caparray_planted  # noqa: E402
import pair_layouts  # noqa: E402

SIZES = os.path.join(ROOT, "tests", "cases", "int1_first_cut.tcl")
real_cell = {}


def setUpModule():
    checking.CheckCase.scratch = checking.make_scratch("caparray-check-")


def tearDownModule():
    checking.remove_scratch(checking.CheckCase.scratch)


# The real cell is planned and drawn once, at test time, so that it follows
# the current planner and sizes rather than whatever build/ holds.
def sakit(step, *arguments):
    environment = dict(os.environ, PDK="ihp-sg13g2")
    command = [os.path.join(ROOT, "bin", "sakit"), step] + list(arguments)
    try:
        process = subprocess.run(command, capture_output=True, text=True, env=environment, cwd=ROOT, timeout=600)
    except (OSError, subprocess.TimeoutExpired) as error:
        return "sakit %s: %s" % (step, error)
    text = (process.stdout + process.stderr).strip().splitlines()
    if process.returncode != 0:
        return "sakit %s exit %d: %s" % (step, process.returncode, text[-1] if text else "")
    return None


def draw_real_cell():
    if not real_cell:
        out = os.path.join(checking.CheckCase.scratch, "real")
        real_cell["path"] = os.path.join(out, "gds", "int1_caparray.gds")
        real_cell["plan"] = os.path.join(out, "plan", "int1_caparray.tsv")
        real_cell["error"] = (sakit("plan", "--sizes", SIZES, "--out", out, "int1_caparray")
                              or sakit("layout", "--sizes", SIZES, "--plan", os.path.join(out, "plan"),
                                       "--out", out, "int1_caparray"))
        for name, step in (("plan", "plan"), ("path", "layout")):
            if real_cell["error"] is None and not os.path.isfile(real_cell[name]):
                real_cell["error"] = "sakit %s wrote no %s" % (step, real_cell[name])
    return real_cell["path"], real_cell["plan"], real_cell["error"]


class CaparrayResult(checking.Result):
    def distances(self):
        line = self.line("centroid") or ""
        return {name: float(value) for name, value in re.findall(r"(Cs|DAC|Ci) ([0-9.]+) nm", line)}


class CaparrayCheckCase(checking.CheckCase):
    program = "caparray_check"
    result_class = CaparrayResult

    def draw(self, name="int1_caparray.gds", **options):
        path = os.path.join(self.folder(), name)
        caparray_layouts.draw(path, **options)
        return path

    # Without a plan verdict the check must print no plan line
    def assertVerdicts(self, result, centroid, ring, plan=None):
        self.assertEqual(result.errors, [], str(result))
        verdicts = (("centroid", centroid), ("dummy ring", ring)) + ((("plan", plan),) if plan is not None else ())
        self.assertEqual(len(result.lines), len(verdicts), str(result))
        for check, passed in verdicts:
            line = result.line(check)
            self.assertIsNotNone(line, str(result))
            if passed is not None:
                self.assertTrue(line.startswith("PASS " if passed else "FAIL "), str(result))
        self.assertEqual(result.code, 0 if all(passed for _, passed in verdicts) else 1, str(result))


def with_row(rows, number, row):
    rows = list(rows)
    rows[number] = row
    return tuple(rows)


class CleanArray(CaparrayCheckCase):
    def test_clean_array_passes(self):
        result = self.check(self.draw())
        self.assertVerdicts(result, True, True)
        self.assertEqual(result.line("centroid"), "PASS centroid: Cs 0.0 nm, DAC 0.0 nm, Ci 0.0 nm from the "
                                                  "array centre, limit 10 nm (5, 4 and 6 units)")
        self.assertIn("closed around 15 active units, 20 dummies on VSS, 7 x 5 grid", result.line("dummy ring"))

    def test_floating_ring_dummies_fail(self):
        rows = tuple(row.replace("R", "X") for row in caparray_layouts.CLEAN_ROWS)
        result = self.check(self.draw(rows=rows))
        self.assertVerdicts(result, True, False)
        self.assertIn("dummy at column 1, row 1 (0.000, 0.000 um) is on no labelled net, not VSS, 20 of 20 dummies",
                      result.line("dummy ring"))

    def test_one_floating_dummy_fails(self):
        rows = with_row(caparray_layouts.CLEAN_ROWS, 4, "R R  R  X  R  R R")
        result = self.check(self.draw(rows=rows))
        self.assertVerdicts(result, True, False)
        self.assertIn("dummy at column 4, row 5", result.line("dummy ring"))
        self.assertIn("1 of 20 dummies untied", result.line("dummy ring"))


class Centroid(CaparrayCheckCase):
    CS = (1, 1)
    CI = (2, 1)
    DAC = (3, 1)

    def shifted(self, shift):
        return self.check(self.draw(shift=shift))

    def test_cs_just_past_the_limit_fails(self):
        for dx, dy in ((55, 0), (-55, 0), (0, 55), (0, -55)):
            with self.subTest(dx=dx, dy=dy):
                result = self.shifted({self.CS: (dx, dy)})
                self.assertVerdicts(result, False, True)
                self.assertEqual(result.distances(), {"Cs": 11.0, "DAC": 0.0, "Ci": 0.0})

    def test_cs_just_inside_the_limit_passes(self):
        for dx, dy in ((45, 0), (-45, 0), (0, 45), (0, -45)):
            with self.subTest(dx=dx, dy=dy):
                result = self.shifted({self.CS: (dx, dy)})
                self.assertVerdicts(result, True, True)
                self.assertEqual(result.distances()["Cs"], 9.0)

    def test_at_the_limit_passes(self):
        for dx, dy in ((50, 0), (30, 40), (-40, -30)):
            with self.subTest(dx=dx, dy=dy):
                result = self.shifted({self.CS: (dx, dy)})
                self.assertVerdicts(result, True, True)
                self.assertEqual(result.distances()["Cs"], 10.0)

    def test_dac_past_and_inside_the_limit(self):
        for shift, passed, distance in ((44, False, 11.0), (-44, False, 11.0), (36, True, 9.0)):
            with self.subTest(shift=shift):
                result = self.shifted({self.DAC: (0, shift)})
                self.assertVerdicts(result, passed, True)
                self.assertEqual(result.distances(), {"Cs": 0.0, "DAC": distance, "Ci": 0.0})

    def test_ci_past_and_inside_the_limit(self):
        for shift, passed, distance in ((66, False, 11.0), (54, True, 9.0)):
            with self.subTest(shift=shift):
                result = self.shifted({self.CI: (shift, 0)})
                self.assertVerdicts(result, passed, True)
                self.assertEqual(result.distances(), {"Cs": 0.0, "DAC": 0.0, "Ci": distance})

    def test_cs_worse_than_ci_fails(self):
        result = self.shifted({self.CS: (55, 0), self.CI: (18, 0)})
        self.assertVerdicts(result, False, True)
        self.assertEqual(result.distances(), {"Cs": 11.0, "DAC": 0.0, "Ci": 3.0})

    def test_ci_worse_than_cs_fails(self):
        result = self.shifted({self.CS: (15, 0), self.CI: (66, 0)})
        self.assertVerdicts(result, False, True)
        self.assertEqual(result.distances(), {"Cs": 3.0, "DAC": 0.0, "Ci": 11.0})

    def test_unequal_offsets_inside_the_limit_pass_in_both_orders(self):
        for shift, distances in (({self.CS: (45, 0), self.CI: (18, 0)}, {"Cs": 9.0, "DAC": 0.0, "Ci": 3.0}),
                                 ({self.CS: (15, 0), self.CI: (54, 0)}, {"Cs": 3.0, "DAC": 0.0, "Ci": 9.0})):
            with self.subTest(shift=shift):
                result = self.shifted(shift)
                self.assertVerdicts(result, True, True)
                self.assertEqual(result.distances(), distances)

    def test_offset_matches_shift_over_count(self):
        shift = 61.0
        count = sum(row.split().count("I") for row in caparray_layouts.CLEAN_ROWS)
        result = self.shifted({self.CI: (int(shift), 0)})
        self.assertVerdicts(result, False, True)
        self.assertLessEqual(abs(result.distances()["Ci"] - shift / count), 0.1, str(result))

    def test_units_are_weighted_by_area(self):
        # An enlarged Cs unit keeps its centre, so only area weighting moves Cs
        size = 5.5
        path = os.path.join(self.folder(), "int1_caparray.gds")
        pitches = caparray_layouts.draw(path, sizes={self.CS: size})
        result = self.check(path)
        self.assertVerdicts(result, False, True)
        normal = caparray_layouts.MIM_SIZE ** 2
        cs_count = 5
        reach = math.hypot(2 * pitches["pitch_x"], 1 * pitches["pitch_y"]) * 1000.0
        expected = (size ** 2 - normal) * reach / (size ** 2 + (cs_count - 1) * normal)
        self.assertLessEqual(abs(result.distances()["Cs"] - expected), 0.1, "%s\nexpected %.2f" % (result, expected))


class DummyRing(CaparrayCheckCase):
    def test_missing_corner_dummy_fails(self):
        cases = (
            (0, ". R  R  R  R  R R", "Cs unit at column 2, row 2", "lower left"),
            (4, "R R  R  R  R  R .", "Cs unit at column 6, row 4", "upper right"),
        )
        for number, row, unit, side in cases:
            with self.subTest(row=row):
                result = self.check(self.draw(rows=with_row(caparray_layouts.CLEAN_ROWS, number, row)))
                self.assertVerdicts(result, True, False)
                self.assertIn("%s " % unit, result.line("dummy ring"))
                self.assertIn("has no unit to its %s, 1 of 15 active units exposed" % side, result.line("dummy ring"))

    def test_missing_edge_dummy_fails(self):
        rows = with_row(caparray_layouts.CLEAN_ROWS, 0, "R R  R  .  R  R R")
        result = self.check(self.draw(rows=rows))
        self.assertVerdicts(result, True, False)
        self.assertIn("Ci unit at column 3, row 2 ", result.line("dummy ring"))
        self.assertIn("has no unit to its lower right, 3 of 15 active units exposed", result.line("dummy ring"))

    def test_missing_side_dummy_fails(self):
        rows = with_row(caparray_layouts.CLEAN_ROWS, 2, ".  I  D1 S  D2 I R")
        result = self.check(self.draw(rows=rows))
        self.assertVerdicts(result, True, False)
        self.assertIn("Cs unit at column 2, row 2 ", result.line("dummy ring"))
        self.assertIn("has no unit to its upper left, 3 of 15 active units exposed", result.line("dummy ring"))

    def test_units_outside_the_ring_fail(self):
        rows = (
            ". . R R  R  R  R  R R . .",
            ". . R S  I  D0 I  S R . .",
            "S . R I  D1 S  D2 I R . S",
            ". . R S  I  D3 I  S R . .",
            ". . R R  R  R  R  R R . .",
        )
        result = self.check(self.draw(rows=rows))
        self.assertVerdicts(result, True, False)
        self.assertIn("Cs unit at column 1, row 3 ", result.line("dummy ring"))
        self.assertIn("has no unit to its lower left, 2 of 17 active units exposed", result.line("dummy ring"))

    def test_hole_in_the_core_fails(self):
        rows = with_row(caparray_layouts.CLEAN_ROWS, 2, "R I  D1 .  D2 I R")
        result = self.check(self.draw(rows=rows))
        self.assertVerdicts(result, True, False)
        self.assertIn("8 of 14 active units exposed", result.line("dummy ring"))


class Plan(CaparrayCheckCase):
    def plan(self, text, name="plan.tsv"):
        path = os.path.join(self.folder(), name)
        with open(path, "w") as stream:
            stream.write(text)
        return path

    # An array drawn, with the pitches its plan needs
    def drawn(self, rows=caparray_layouts.CLEAN_ROWS):
        path = os.path.join(self.folder(), "int1_caparray.gds")
        pitches = caparray_layouts.draw(path, rows=rows)
        return path, pitches["pitch_x"], pitches["pitch_y"]

    # The clean array and a plan with the replacements made
    def planned(self, replacements=(), rows=caparray_layouts.CLEAN_ROWS, **options):
        gds, pitch_x, pitch_y = self.drawn()
        text = caparray_layouts.plan_text(pitch_x, pitch_y, rows=rows, **options)
        for old, new in replacements:
            self.assertEqual(text.count(old), 1, old)
            text = text.replace(old, new)
        return self.check("--plan", self.plan(text), gds)

    def test_matching_plan_passes(self):
        for reverse in (False, True):
            with self.subTest(reverse=reverse):
                result = self.planned(reverse=reverse)
                self.assertVerdicts(result, True, True, True)
                self.assertEqual(result.line("plan"), "PASS plan: 7 x 5 grid at 8.000 x 11.000 um, "
                                                      "35 units on their planned nets")

    def test_swapped_units_fail_at_the_first_cell(self):
        cases = (
            ((("unit\t1\t1\tCs\tBS", "unit\t1\t1\tCi\tBI"), ("unit\t1\t2\tCi\tBI", "unit\t1\t2\tCs\tBS")),
             "row 1, column 1 is on BS in the GDS, BI in the plan, 2 of 35 units differ"),
            ((("unit\t3\t3\tDAC\tBD3", "unit\t3\t3\tCi\tBI"), ("unit\t2\t5\tCi\tBI", "unit\t2\t5\tDAC\tBD3")),
             "row 2, column 5 is on BI in the GDS, BD3 in the plan, 2 of 35 units differ"),
            ((("unit\t2\t2\tDAC\tBD1", "unit\t2\t2\tDAC\tBD2"), ("unit\t2\t4\tDAC\tBD2", "unit\t2\t4\tDAC\tBD1")),
             "row 2, column 2 is on BD1 in the GDS, BD2 in the plan, 2 of 35 units differ"),
        )
        for replacements, text in cases:
            for reverse in (False, True):
                with self.subTest(text=text, reverse=reverse):
                    result = self.planned(replacements, reverse=reverse)
                    self.assertVerdicts(result, True, True, False)
                    self.assertEqual(result.line("plan"), "FAIL plan: " + text)

    def test_pitch_just_past_the_limit_fails(self):
        cases = (
            ("value\tpitch_x\t8\n", "value\tpitch_x\t8.002\n", "plan 8.002 x 11.000 um (off by 2.0 and 0.0 nm"),
            ("value\tpitch_x\t8\n", "value\tpitch_x\t7.998\n", "plan 7.998 x 11.000 um (off by 2.0 and 0.0 nm"),
            ("value\tpitch_y\t11\n", "value\tpitch_y\t11.002\n", "plan 8.000 x 11.002 um (off by 0.0 and 2.0 nm"),
            ("value\tpitch_y\t11\n", "value\tpitch_y\t10.998\n", "plan 8.000 x 10.998 um (off by 0.0 and 2.0 nm"),
        )
        for old, new, text in cases:
            with self.subTest(new=new):
                result = self.planned([(old, new)])
                self.assertVerdicts(result, True, True, False)
                self.assertEqual(result.line("plan"), "FAIL plan: pitch 8.000 x 11.000 um, %s, limit 1 nm)" % text)

    def test_pitch_at_the_limit_passes(self):
        for old, new in (("pitch_x\t8\n", "pitch_x\t8.001\n"), ("pitch_x\t8\n", "pitch_x\t7.999\n"),
                         ("pitch_y\t11\n", "pitch_y\t11.001\n"), ("pitch_y\t11\n", "pitch_y\t10.999\n")):
            with self.subTest(new=new):
                self.assertVerdicts(self.planned([(old, new)]), True, True, True)

    def test_grid_of_another_size_fails(self):
        clean = caparray_layouts.CLEAN_ROWS
        narrow = tuple(" ".join(row.split()[:5] + row.split()[6:]) for row in clean)
        wide = tuple(" ".join(row.split()[:6] + row.split()[5:]) for row in clean)
        low = clean[:2] + clean[3:]
        for rows, size in ((narrow, "6 x 5"), (wide, "8 x 5"), (low, "7 x 4")):
            with self.subTest(size=size):
                result = self.planned(rows=rows)
                self.assertVerdicts(result, True, True, False)
                self.assertEqual(result.line("plan"), "FAIL plan: GDS grid 7 x 5, plan %s "
                                                      "(columns x rows, ring included)" % size)

    def test_gds_unit_off_its_plan_fails(self):
        cases = (
            (with_row(caparray_layouts.CLEAN_ROWS, 4, "R R  R  X  R  R R"),
             "row 4, column 3 is on no labelled net in the GDS, VSS in the plan, 1 of 35 units differ"),
            (with_row(caparray_layouts.CLEAN_ROWS, 0, "R R  R  .  R  R R"),
             "row 0, column 3 is empty in the GDS, VSS in the plan, 1 of 35 units differ"),
        )
        for rows, text in cases:
            with self.subTest(text=text):
                gds, pitch_x, pitch_y = self.drawn(rows)
                plan = self.plan(caparray_layouts.plan_text(pitch_x, pitch_y))
                result = self.check("--plan", plan, gds)
                self.assertVerdicts(result, True, False, False)
                self.assertEqual(result.line("plan"), "FAIL plan: " + text)

    def test_garbled_plan_is_an_error(self):
        cases = (
            ("value\tcolumns\t7\n", "value\tcolumns\t07\n", "value columns", "07"),
            ("value\tpitch_x\t8\n", "value\tpitch_x\t0x10\n", "value pitch_x", "0x10"),
            ("unit\t2\t0\t", "unit\t08\t0\t", "unit row", "08"),
            ("size\tcs\t5\n", "size\tcs\t5.0\n", "size cs", "5.0"),
            ("offset\tdac\t0.000000\t0.000000", "offset\tdac\t0.000000\t.5", "offset dac dy", ".5"),
            ("track\t1\t", "frame\t1\ntrack\t1\t", "record", "frame"),
            ("cell\tint1_caparray\n", "cell\tint1_pair\n", "cell", "int1_pair"),
            ("value\tpitch_y\t11\n", "", "value pitch_y", "(missing)"),
            ("value\tpitch_y\t11\n", "value\tpitch_y\t11\t12\n", "value", "pitch_y 11 12"),
            ("unit\t0\t0\tring\tVSS\n", "unit\t0\t0\tring\n", "unit", "0 0 ring"),
            ("unit\t4\t6\tring\tVSS\n", "", "unit 4 6", "(missing)"),
            ("unit\t1\t1\tCs\tBS\n", "unit\t1\t1\tCs\tBI\n", "unit net", "BI"),
            ("unit\t1\t1\tCs\tBS\n", "unit\t1\t1\tring\tVSS\n", "unit group", "ring"),
            ("track\t3\tBS\tBD0\tBD3\n", "", "track 3", "(missing)"),
            ("rule\tplate_margin\t0.6\n", "", "rule", "(missing)"),
            ("cell\tint1_caparray\n", "", "cell", "(missing)"),
        )
        for old, new, key, value in cases:
            with self.subTest(key=key, value=value):
                self.assertInputError(self.planned([(old, new)]), key, value)

    def test_plan_without_unit_lines_is_an_error(self):
        gds, pitch_x, pitch_y = self.drawn()
        text = caparray_layouts.plan_text(pitch_x, pitch_y)
        kept = "".join(line for line in text.splitlines(True) if not line.startswith("unit\t"))
        self.assertInputError(self.check("--plan", self.plan(kept), gds), "unit", "(missing)")

    def test_records_out_of_order_are_an_error(self):
        gds, pitch_x, pitch_y = self.drawn()
        lines = caparray_layouts.plan_text(pitch_x, pitch_y).splitlines(True)
        moved = [line for line in lines if line.startswith("value\tcolumns")]
        lines = [line for line in lines if line not in moved] + moved
        self.assertInputError(self.check("--plan", self.plan("".join(lines)), gds), "record", "value")

    def test_empty_plan_is_an_error(self):
        self.assertInputError(self.check("--plan", self.plan(""), self.draw()), "cell", "(missing)")

    def test_missing_plan_is_an_error(self):
        plan = os.path.join(self.folder(), "none.tsv")
        self.assertInputError(self.check("--plan", plan, self.draw()), "plan", plan)

    def test_plan_that_is_a_folder_is_an_error(self):
        self.assertInputError(self.check("--plan", self.folder(), self.draw()), "plan", self.folder())

    def test_plan_option_without_a_value_is_an_error(self):
        self.assertInputError(self.check(self.draw(), "--plan"), "option", "--plan")


class Inputs(checking.FileInputs, CaparrayCheckCase):
    cell = "int1_caparray"
    other_cell = "int1_pair"

    def draw_other(self, path):
        pair_layouts.draw(path)

    def test_no_mim(self):
        self.assertInputError(self.check(self.draw(mim=False)), "mim", "0")

    def test_missing_groups(self):
        cases = (
            ("Cs", [row.replace("S", "F") for row in caparray_layouts.CLEAN_ROWS]),
            ("Ci", [row.replace("I", "F") for row in caparray_layouts.CLEAN_ROWS]),
            ("DAC", [re.sub(r"D[0-9]", "F ", row) for row in caparray_layouts.CLEAN_ROWS]),
        )
        for group, rows in cases:
            with self.subTest(group=group):
                self.assertInputError(self.check(self.draw(rows=rows)), "group", group)

    def test_missing_bs_label(self):
        self.assertInputError(self.check(self.draw(labels={"BS": "missing"})), "group", "Cs")

    def test_label_off_metal(self):
        for net in ("BS", "BD2", "VSS"):
            with self.subTest(net=net):
                self.assertInputError(self.check(self.draw(labels={net: "offmetal"})), "label", net)

    def test_two_nets_under_one_label(self):
        self.assertInputError(self.check(self.draw(labels={"BI": "on BS"})), "label", "BS")

    def test_missing_top_cell(self):
        self.assertInputError(self.check("--cell", "int1_pair", self.draw()), "cell", "int1_pair")

    def test_kit_layer_file_passes(self):
        self.assertVerdicts(self.check("--layers", kit_layer_file(), self.draw()), True, True)

    def test_layers_missing_from_the_table(self):
        for name in ("MIM.drawing", "TopMetal1.text", "Via4.drawing"):
            with self.subTest(name=name):
                layers = self.layer_file("<name>%s</name>" % name, "<name>%s.gone</name>" % name)
                self.assertInputError(self.check("--layers", layers, self.draw()), "layer", name)

    def test_unparsed_layer(self):
        layers = self.layer_file("<source>36/0</source>", "<source>36/x</source>")
        self.assertInputError(self.check("--layers", layers, self.draw()), "layer", "MIM.drawing")


class RealCell(CaparrayCheckCase):
    def setUp(self):
        self.path, self.plan, error = draw_real_cell()
        if error:
            self.fail(error)

    def test_int1_caparray_passes(self):
        result = self.check("--plan", self.plan, self.path)
        self.assertVerdicts(result, True, True, True)
        self.assertIn("(15, 15 and 23 units)", result.line("centroid"))
        self.assertIn("closed around 53 active units", result.line("dummy ring"))
        self.assertIn("plan: 13 x 7 grid at ", result.line("plan"))
        self.assertIn(", 91 units on their planned nets", result.line("plan"))

    def test_missing_ring_dummy_fails(self):
        path = os.path.join(self.folder(), "drop.gds")
        caparray_planted.drop_ring_dummy(self.path, path)
        result = self.check("--plan", self.plan, "--cell", "int1_caparray", path)
        self.assertVerdicts(result, True, False, False)
        self.assertIn(" active units exposed", result.line("dummy ring"))
        self.assertRegex(result.line("plan"), r"^FAIL plan: row 0, column [0-9]+ is empty in the GDS, VSS in the plan, "
                                              r"1 of 91 units differ$")

    def test_cs_and_ci_exchanged_fails(self):
        base = self.check(self.path).distances()
        path = os.path.join(self.folder(), "swap.gds")
        cs_unit, ci_unit = caparray_planted.swap_cs_and_ci(self.path, path)
        result = self.check("--plan", self.plan, "--cell", "int1_caparray", path)
        self.assertVerdicts(result, False, True, False)
        self.assertIn("(15, 15 and 23 units)", result.line("centroid"))

        # The lower of the two units is the first cell that differs
        first = "on BI in the GDS, BS" if cs_unit.y < ci_unit.y else "on BS in the GDS, BI"
        self.assertIn(" is %s in the plan, 2 of 91 units differ" % first, result.line("plan"))

        # Each group moves by the exchange distance over its own count
        step = cs_unit.distance(ci_unit) * 1000.0
        for name, count in (("Cs", 15), ("Ci", 23)):
            moved = result.distances()[name]
            self.assertLessEqual(abs(moved - step / count), base[name] + 0.1, "%s: %s" % (name, result))
        self.assertEqual(result.distances()["DAC"], base["DAC"], str(result))


if __name__ == "__main__":
    unittest.main()
