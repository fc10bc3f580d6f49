import os
import unittest

import checking
from checking import ROOT, kit_layer_file

import caparray_layouts  # noqa: E402
import pair_layouts  # noqa: E402

REAL_CELL = os.path.join(ROOT, "build", "gds", "int1_pair.gds")


def setUpModule():
    checking.CheckCase.scratch = checking.make_scratch("pair-check-")


def tearDownModule():
    checking.remove_scratch(checking.CheckCase.scratch)


class PairCheckCase(checking.CheckCase):
    program = "pair_check"

    def draw(self, **options):
        path = os.path.join(self.folder(), "int1_pair.gds")
        pair_layouts.draw(path, **options)
        return path

    def assertVerdicts(self, result, ring, centroid, rows):
        self.assertEqual(result.errors, [], str(result))
        self.assertEqual(len(result.lines), 3, str(result))
        for check, passed in (("guard ring", ring), ("centroid", centroid), ("row dummies", rows)):
            line = result.line(check)
            self.assertIsNotNone(line, str(result))
            self.assertTrue(line.startswith("PASS " if passed else "FAIL "), str(result))
        self.assertEqual(result.code, 0 if ring and centroid and rows else 1, str(result))


class GuardRing(PairCheckCase):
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

    def test_bare_inner_ring_inside_a_tied_ring_passes(self):
        result = self.check(self.draw(inner_ring="bare"))
        self.assertVerdicts(result, True, True, True)
        self.assertIn("contacts on 4 of 4 sides, Metal1 closed, on BODY;", result.line("guard ring"))

    def test_both_ntap_rings_open_fails(self):
        result = self.check(self.draw(inner_ring="open", ntap_gap=True))
        self.assertVerdicts(result, False, True, True)

    def test_ptap_island_beside_a_closed_ptap_ring_passes(self):
        self.assertVerdicts(self.check(self.draw(ptap_island=True)), True, True, True)

    def test_ptap_island_beside_an_open_ptap_ring_fails(self):
        result = self.check(self.draw(ptap_island=True, ptap_gap=True))
        self.assertVerdicts(result, False, True, True)
        self.assertIn("ptap ring closed but not around the ntap ring", result.line("guard ring"))

    def test_bare_ring_fails(self):
        for ring, net in (("ntap", "BODY"), ("ptap", "VSS")):
            with self.subTest(ring=ring):
                result = self.check(self.draw(bare_ring=ring))
                self.assertVerdicts(result, False, True, True)
                self.assertIn("%s ring closed" % ring, result.line("guard ring"))
                self.assertIn("contacts on 0 of 4 sides", result.line("guard ring"))
                self.assertIn("on no labelled net", result.line("guard ring"))

    def test_ring_on_the_other_net_fails(self):
        for ring, text in (("ntap", "on VSS not BODY"), ("ptap", "on BODY not VSS")):
            with self.subTest(ring=ring):
                result = self.check(self.draw(ring_net=ring))
                self.assertVerdicts(result, False, True, True)
                self.assertIn(text, result.line("guard ring"))
                self.assertEqual(result.line("guard ring").count(" not "), 1, str(result))

    def test_ring_metal_cut_fails(self):
        for ring in ("ntap", "ptap"):
            with self.subTest(ring=ring):
                result = self.check(self.draw(metal_gap=ring))
                self.assertVerdicts(result, False, True, True)
                self.assertEqual(result.line("guard ring").count("Metal1 open"), 1, str(result))

    def test_one_side_without_contacts_fails(self):
        for ring in ("ntap", "ptap"):
            for side in ("left", "right", "bottom", "top"):
                with self.subTest(ring=ring, side=side):
                    result = self.check(self.draw(bare_side=(ring, side)))
                    self.assertVerdicts(result, False, True, True)
                    self.assertEqual(result.line("guard ring").count("contacts on 3 of 4 sides"), 1, str(result))

    def test_no_ntap_is_an_error(self):
        self.assertInputError(self.check(self.draw(ntap=False)), "ring")

    def test_no_ptap_is_an_error(self):
        self.assertInputError(self.check(self.draw(ptap=False)), "ring")


class Centroid(PairCheckCase):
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


class RowDummies(PairCheckCase):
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

    def test_each_dummy_terminal_left_floating_fails(self):
        for row, slot in ((0, 0), (1, 5)):
            for terminal in ("gate", "source", "drain"):
                with self.subTest(row=row, slot=slot, terminal=terminal):
                    result = self.check(self.draw(floating=(row, slot, terminal)))
                    self.assertVerdicts(result, True, True, False)
                    line = result.line("row dummies")
                    self.assertIn("row dummies: row %d gate %d %s on no labelled net (" % (row + 1, slot + 1, terminal),
                                  line)

    def test_clean_dummies_are_counted(self):
        line = self.check(self.draw()).line("row dummies")
        self.assertIn("4 dummy gates with gate, source and drain on BODY", line)


class Inputs(checking.FileInputs, PairCheckCase):
    cell = "int1_pair"
    other_cell = "int1_caparray"

    def draw_other(self, path):
        caparray_layouts.draw(path)

    def test_missing_top_cell(self):
        self.assertInputError(self.check("--cell", "int1_ota", self.draw()), "cell")

    def test_default_cell_follows_the_file_name(self):
        path = self.draw()
        other = os.path.join(os.path.dirname(path), "other.gds")
        os.rename(path, other)
        self.assertInputError(self.check(other), "cell")
        self.assertVerdicts(self.check("--cell", "int1_pair", other), True, True, True)

    def test_missing_labels(self):
        for name in ("INP", "INN", "BODY", "VSS"):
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


class RealCell(PairCheckCase):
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

    def planted(self, name, plant, *arguments):
        path = os.path.join(self.folder(), "%s.gds" % name)
        plant(REAL_CELL, path, *arguments)
        return self.check("--cell", "int1_pair", path)

    def test_int1_pair_without_ring_contacts_fails(self):
        for ring in ("ntap", "ptap"):
            with self.subTest(ring=ring):
                result = self.planted(ring, pair_layouts.strip_ring_contacts, ring)
                self.assertVerdicts(result, False, True, True)
                self.assertEqual(result.line("guard ring").count("contacts on 0 of 4 sides"), 1, str(result))

    def test_int1_pair_with_a_floating_dummy_terminal_fails(self):
        for terminal in ("gate", "source", "drain"):
            with self.subTest(terminal=terminal):
                result = self.planted(terminal, pair_layouts.float_dummy_terminal, terminal)
                self.assertVerdicts(result, True, True, False)
                self.assertIn("row 1 gate 1 %s on no labelled net" % terminal, result.line("row dummies"))

    def test_int1_pair_with_ring_labels_exchanged_fails(self):
        result = self.planted("swapped", pair_layouts.swap_ring_labels)
        self.assertVerdicts(result, False, True, False)
        self.assertIn("on VSS not BODY", result.line("guard ring"))
        self.assertIn("on BODY not VSS", result.line("guard ring"))
        self.assertIn("row 1 gate 1 gate on VSS", result.line("row dummies"))


if __name__ == "__main__":
    unittest.main()
