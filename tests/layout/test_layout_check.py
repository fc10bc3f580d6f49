import os
import random
import shutil
import subprocess
import sys
import tempfile
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
CHECK = os.path.join(ROOT, "sakit", "layout_check.py")
REAL_CELL = os.path.join(ROOT, "build", "gds", "int1_pair.gds")
sys.path.insert(0, os.path.join(ROOT, "tests", "cases"))

import pair_layouts  # noqa: E402

work = None


def setUpModule():
    global work
    work = tempfile.mkdtemp(prefix="layout-check-")


def tearDownModule():
    shutil.rmtree(work, ignore_errors=True)


def kit_layer_file():
    tech = os.path.join(os.environ.get("PDK_ROOT", ""), "ihp-sg13g2", "libs.tech", "klayout", "tech")
    return os.path.join(tech, "sg13g2.lyp")


class Result:
    def __init__(self, process):
        self.code = process.returncode
        self.lines = process.stdout.splitlines()
        self.errors = process.stderr.splitlines()

    def line(self, check):
        found = [line for line in self.lines if line.split(" ", 1)[-1].startswith(check + ":")]
        return found[0] if len(found) == 1 else None

    def __str__(self):
        return "exit %s\n%s\n%s" % (self.code, "\n".join(self.lines), "\n".join(self.errors))


class LayoutCheckCase(unittest.TestCase):
    def folder(self):
        path = os.path.join(work, self.id().rsplit(".", 1)[-1])
        os.makedirs(path, exist_ok=True)
        return path

    def draw(self, **options):
        path = os.path.join(self.folder(), "int1_pair.gds")
        pair_layouts.draw(path, **options)
        return path

    def check(self, *arguments, environment=None):
        process = subprocess.run([sys.executable, CHECK] + list(arguments), capture_output=True, text=True,
                                 env=environment, cwd=ROOT, timeout=300)
        return Result(process)

    def assertVerdicts(self, result, ring, centroid, rows):
        self.assertEqual(result.errors, [], str(result))
        self.assertEqual(len(result.lines), 3, str(result))
        for check, passed in (("guard ring", ring), ("centroid", centroid), ("row dummies", rows)):
            line = result.line(check)
            self.assertIsNotNone(line, str(result))
            self.assertTrue(line.startswith("PASS " if passed else "FAIL "), str(result))
        self.assertEqual(result.code, 0 if ring and centroid and rows else 1, str(result))

    def assertInputError(self, result, key):
        self.assertEqual(result.code, 2, str(result))
        self.assertEqual(result.lines, [], str(result))
        self.assertEqual(len(result.errors), 1, str(result))
        self.assertTrue(result.errors[0].startswith("layout_check: %s = " % key), str(result))


class GuardRing(LayoutCheckCase):
    def test_clean_pair_passes(self):
        result = self.check(self.draw())
        self.assertVerdicts(result, True, True, True)
        self.assertIn("closed around 12 of 12 gates", result.line("guard ring"))

    def test_ntap_gap_of_one_unit_fails(self):
        result = self.check(self.draw(ntap_gap=True))
        self.assertVerdicts(result, False, True, True)
        self.assertIn("ntap ring open", result.line("guard ring"))

    def test_ptap_gap_of_one_unit_fails(self):
        result = self.check(self.draw(ptap_gap=True))
        self.assertVerdicts(result, False, True, True)
        self.assertIn("ptap ring open", result.line("guard ring"))

    def test_gate_outside_rings_fails(self):
        result = self.check(self.draw(stray_gate=True))
        self.assertIn("closed around 12 of 13 gates", result.line("guard ring"))
        self.assertEqual(result.code, 1, str(result))

    def test_inner_ring_closed_outer_open_passes(self):
        result = self.check(self.draw(inner_ring="closed", ntap_gap=True))
        self.assertVerdicts(result, True, True, True)

    def test_outer_ring_closed_inner_open_passes(self):
        result = self.check(self.draw(inner_ring="open"))
        self.assertVerdicts(result, True, True, True)

    def test_both_ntap_rings_open_fails(self):
        result = self.check(self.draw(inner_ring="open", ntap_gap=True))
        self.assertVerdicts(result, False, True, True)

    def test_ptap_island_beside_a_closed_ptap_ring_passes(self):
        self.assertVerdicts(self.check(self.draw(ptap_island=True)), True, True, True)

    def test_ptap_island_beside_an_open_ptap_ring_fails(self):
        result = self.check(self.draw(ptap_island=True, ptap_gap=True))
        self.assertVerdicts(result, False, True, True)
        self.assertIn("ptap ring closed but not around the ntap ring", result.line("guard ring"))

    def test_no_ntap_is_an_error(self):
        self.assertInputError(self.check(self.draw(ntap=False)), "ring")

    def test_no_ptap_is_an_error(self):
        self.assertInputError(self.check(self.draw(ptap=False)), "ring")


class Centroid(LayoutCheckCase):
    def offset(self, dx, dy):
        return self.check(self.draw(shift={"A": (dx, dy)}))

    def test_one_finger_pitch_apart_fails(self):
        result = self.check(self.draw(rows=("DABABD", "DABABD")))
        self.assertVerdicts(result, True, False, True)
        self.assertIn("INP to INN 1200.0 nm", result.line("centroid"))

    def test_just_past_the_limit_fails(self):
        for dx, dy in ((11, 0), (-11, 0), (0, 11), (0, -11)):
            with self.subTest(dx=dx, dy=dy):
                result = self.offset(dx, dy)
                self.assertVerdicts(result, True, False, True)
                self.assertIn("INP to INN 11.0 nm", result.line("centroid"))

    def test_just_inside_the_limit_passes(self):
        for dx, dy in ((9, 0), (-9, 0), (0, 9), (0, -9)):
            with self.subTest(dx=dx, dy=dy):
                self.assertVerdicts(self.offset(dx, dy), True, True, True)

    def test_at_the_limit_passes(self):
        for dx, dy in ((6, 8), (8, 6)):
            with self.subTest(dx=dx, dy=dy):
                result = self.offset(dx, dy)
                self.assertVerdicts(result, True, True, True)
                self.assertIn("INP to INN 10.0 nm", result.line("centroid"))

    def test_unequal_offsets_in_both_orders_fail(self):
        for dx, dy in ((3, 11), (11, 3)):
            with self.subTest(dx=dx, dy=dy):
                result = self.offset(dx, dy)
                self.assertVerdicts(result, True, False, True)
                self.assertIn("INP to INN 11.4 nm", result.line("centroid"))

    def test_gates_are_weighted_by_area(self):
        cases = (
            {(0, 1): 0.26},
            {(0, 2): 0.26},
            {(0, 1): 0.26, (1, 2): 0.26},
            {(0, 1): 0.26, (0, 4): 0.26},
        )
        for lengths in cases:
            with self.subTest(lengths=lengths):
                result = self.check(self.draw(lengths=lengths))
                self.assertVerdicts(result, True, False, True)

    def test_input_without_gates_fails(self):
        for rows, name in ((("DBBBBD", "DBBBBD"), "INP"), (("DAAAAD", "DAAAAD"), "INN")):
            with self.subTest(name=name):
                result = self.check(self.draw(rows=rows))
                self.assertVerdicts(result, True, False, True)
                self.assertIn("no gate on %s" % name, result.line("centroid"))

    def test_equal_weights_keep_the_centroid(self):
        longer = {(0, 1): 0.26, (0, 4): 0.26, (1, 2): 0.26, (1, 3): 0.26}
        self.assertVerdicts(self.check(self.draw(lengths=longer)), True, True, True)


class RowDummies(LayoutCheckCase):
    def test_each_missing_end_dummy_fails(self):
        cases = (
            ((".ABBAD", "DBAABD"), "row 1 left end on INP"),
            (("DABBA.", "DBAABD"), "row 1 right end on INP"),
            (("DABBAD", ".BAABD"), "row 2 left end on INN"),
            (("DABBAD", "DBAAB."), "row 2 right end on INN"),
        )
        for rows, miss in cases:
            with self.subTest(rows=rows):
                result = self.check(self.draw(rows=rows))
                self.assertVerdicts(result, True, True, False)
                line = result.line("row dummies")
                self.assertIn(miss, line)
                self.assertEqual(line.count(" end on "), 1, line)

    def test_misses_in_both_rows_are_all_named(self):
        for rows in ((".ABBAD", "DBAAB."), ("DABBA.", ".BAABD")):
            with self.subTest(rows=rows):
                line = self.check(self.draw(rows=rows)).line("row dummies")
                self.assertEqual(line.count(" end on "), 2, line)
                self.assertIn("row 1", line)
                self.assertIn("row 2", line)


class Inputs(LayoutCheckCase):
    def test_missing_gds(self):
        self.assertInputError(self.check(os.path.join(self.folder(), "int1_pair.gds")), "gds")

    def test_garbage_gds(self):
        path = os.path.join(self.folder(), "int1_pair.gds")
        generator = random.Random(7)
        with open(path, "wb") as stream:
            stream.write(bytes(generator.randrange(256) for _ in range(4096)))
        self.assertInputError(self.check(path), "gds")

    def test_truncated_gds(self):
        path = self.draw()
        with open(path, "rb") as stream:
            data = stream.read()
        with open(path, "wb") as stream:
            stream.write(data[:len(data) // 2])
        self.assertInputError(self.check(path), "gds")

    def test_text_that_is_not_gds(self):
        path = os.path.join(self.folder(), "int1_pair.gds")
        with open(path, "w") as stream:
            stream.write("DS 1 1 1;\n9 int1_pair;\nDF;\nE\n")
        self.assertInputError(self.check(path), "gds")

    def test_missing_top_cell(self):
        self.assertInputError(self.check("--cell", "int1_ota", self.draw()), "cell")

    def test_default_cell_follows_the_file_name(self):
        path = self.draw()
        other = os.path.join(os.path.dirname(path), "other.gds")
        os.rename(path, other)
        self.assertInputError(self.check(other), "cell")
        self.assertVerdicts(self.check("--cell", "int1_pair", other), True, True, True)

    def test_missing_labels(self):
        for name in ("INP", "INN"):
            with self.subTest(name=name):
                result = self.check(self.draw(labels={name: "missing"}))
                self.assertInputError(result, "label")
                self.assertIn(name, result.errors[0])

    def test_label_in_a_subcell_only(self):
        result = self.check(self.draw(labels={"INP": "subcell"}))
        self.assertInputError(result, "label")
        self.assertIn("INP", result.errors[0])

    def test_label_off_metal(self):
        result = self.check(self.draw(labels={"INN": "offmetal"}))
        self.assertInputError(result, "label")
        self.assertIn("INN", result.errors[0])

    def test_inputs_on_one_net(self):
        self.assertInputError(self.check(self.draw(labels={"INN": "on INP"})), "label")

    def test_no_gates(self):
        self.assertInputError(self.check(self.draw(rows=("......", "......"))), "gates")

    def layer_file(self, old, new):
        with open(kit_layer_file()) as stream:
            text = stream.read()
        self.assertIn(old, text)
        path = os.path.join(self.folder(), "layers.lyp")
        with open(path, "w") as stream:
            stream.write(text.replace(old, new, 1))
        return path

    def test_kit_layer_file_passes(self):
        self.assertVerdicts(self.check("--layers", kit_layer_file(), self.draw()), True, True, True)

    def test_unparsed_layer(self):
        layers = self.layer_file("<source>10/0</source>", "<source>10/x</source>")
        result = self.check("--layers", layers, self.draw())
        self.assertInputError(result, "layer")
        self.assertIn("Metal2.drawing", result.errors[0])

    def test_layer_missing_from_the_table(self):
        layers = self.layer_file("<name>Metal2.text</name>", "<name>Metal2.words</name>")
        result = self.check("--layers", layers, self.draw())
        self.assertInputError(result, "layer")
        self.assertIn("Metal2.text", result.errors[0])

    def test_garbled_layer_file(self):
        layers = self.layer_file("</layer-properties>", "</layer-propert")
        self.assertInputError(self.check("--layers", layers, self.draw()), "layers")

    def test_missing_layer_file(self):
        layers = os.path.join(self.folder(), "none.lyp")
        self.assertInputError(self.check("--layers", layers, self.draw()), "layers")

    def test_unknown_kit(self):
        self.assertInputError(self.check("--kit", "nokit", self.draw()), "kit")

    def test_pdk_root_unset(self):
        environment = dict(os.environ)
        environment.pop("PDK_ROOT", None)
        self.assertInputError(self.check(self.draw(), environment=environment), "PDK_ROOT")

    def test_unknown_option(self):
        self.assertInputError(self.check("--tolerance", "20", self.draw()), "option")

    def test_no_gds_given(self):
        self.assertInputError(self.check(), "gds")


class RealCell(LayoutCheckCase):
    def setUp(self):
        if not os.path.isfile(REAL_CELL):
            self.fail("build/gds/int1_pair.gds is missing (run make first)")

    def test_int1_pair_passes(self):
        self.assertVerdicts(self.check(REAL_CELL), True, True, True)

    def test_int1_pair_with_a_cut_ring_fails(self):
        for ring in ("ntap", "ptap"):
            with self.subTest(ring=ring):
                path = os.path.join(self.folder(), "%s.gds" % ring)
                pair_layouts.cut_ring(REAL_CELL, path, ring)
                result = self.check("--cell", "int1_pair", path)
                self.assertVerdicts(result, False, True, True)
                self.assertIn("%s ring open" % ring, result.line("guard ring"))


if __name__ == "__main__":
    unittest.main()
