# Shared parts of the layout check tests: running the check and reading its lines

import os
import random
import re
import shutil
import subprocess
import sys
import tempfile
import unittest

import klayout.db as db

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
sys.path.insert(0, os.path.join(ROOT, "tests", "cases"))


def kit_layer_file():
    tech = os.path.join(os.environ.get("PDK_ROOT", ""), "ihp-sg13g2", "libs.tech", "klayout", "tech")
    return os.path.join(tech, "sg13g2.lyp")


# Scratch folder of one test module, under build/ so that a run leaves the work tree alone
def make_scratch(prefix):
    scratch = os.path.join(ROOT, "build", "tmp")
    os.makedirs(scratch, exist_ok=True)
    return tempfile.mkdtemp(prefix=prefix, dir=scratch)


def remove_scratch(path):
    shutil.rmtree(path, ignore_errors=True)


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


# A test class names its check (pair_check or caparray_check), which is run from sakit/
class CheckCase(unittest.TestCase):
    scratch = None
    result_class = Result
    program = None

    def folder(self):
        path = os.path.join(self.scratch, self.id().rsplit(".", 1)[-1])
        os.makedirs(path, exist_ok=True)
        return path

    def check(self, *arguments, environment=None):
        check = os.path.join(ROOT, "sakit", self.program + ".py")
        process = subprocess.run([sys.executable, check] + list(arguments), capture_output=True, text=True,
                                 env=environment, cwd=ROOT, timeout=300)
        return self.result_class(process)

    def assertInputError(self, result, key, value=None):
        self.assertEqual(result.code, 2, str(result))
        self.assertEqual(result.lines, [], str(result))
        self.assertEqual(len(result.errors), 1, str(result))
        self.assertRegex(result.errors[0], r"^%s: %s = " % (self.program, re.escape(key)), str(result))
        if value is not None:
            self.assertIn("%s = %s:" % (key, value), result.errors[0], str(result))

    # A copy of the kit's layer file with one piece of text replaced
    def layer_file(self, old, new):
        with open(kit_layer_file()) as stream:
            text = stream.read()
        self.assertIn(old, text)
        path = os.path.join(self.folder(), "layers.lyp")
        with open(path, "w") as stream:
            stream.write(text.replace(old, new, 1))
        return path


# Inputs that every cell's check refuses in the same way; a test class
# names its cell and the other one, and draws a clean layout of each
class FileInputs:
    cell = None
    other_cell = None

    def cell_file(self):
        return os.path.join(self.folder(), "%s.gds" % self.cell)

    def test_missing_gds(self):
        self.assertInputError(self.check(self.cell_file()), "gds")

    def test_garbage_gds(self):
        generator = random.Random(7)
        with open(self.cell_file(), "wb") as stream:
            stream.write(bytes(generator.randrange(256) for _ in range(4096)))
        self.assertInputError(self.check(self.cell_file()), "gds")

    def test_truncated_gds(self):
        path = self.draw()
        with open(path, "rb") as stream:
            data = stream.read()
        with open(path, "wb") as stream:
            stream.write(data[:len(data) // 2])
        self.assertInputError(self.check(path), "gds")

    def test_text_that_is_not_gds(self):
        with open(self.cell_file(), "w") as stream:
            stream.write("DS 1 1 1;\n9 %s;\nDF;\nE\n" % self.cell)
        self.assertInputError(self.check(self.cell_file()), "gds")

    def test_garbled_layer_file(self):
        layers = self.layer_file("</layer-properties>", "</layer-propert")
        self.assertInputError(self.check("--layers", layers, self.draw()), "layers")

    def test_missing_layer_file(self):
        layers = os.path.join(self.folder(), "none.lyp")
        self.assertInputError(self.check("--layers", layers, self.draw()), "layers")

    def test_unknown_kit(self):
        self.assertInputError(self.check("--kit", "nokit", self.draw()), "kit", "nokit")

    def test_pdk_root_unset(self):
        environment = dict(os.environ)
        environment.pop("PDK_ROOT", None)
        self.assertInputError(self.check(self.draw(), environment=environment), "PDK_ROOT")

    def test_unknown_option(self):
        self.assertInputError(self.check("--tolerance", "20", self.draw()), "option")

    def test_no_gds_given(self):
        self.assertInputError(self.check(), "gds")

    def test_other_cell_is_refused(self):
        other = os.path.join(self.folder(), "%s.gds" % self.other_cell)
        self.draw_other(other)
        self.assertInputError(self.check(other), "cell", self.other_cell)
        self.assertInputError(self.check("--cell", self.cell, other), "cell", self.cell)

        # Named for this check's cell, the file still holds the other cell alone
        os.rename(other, self.cell_file())
        self.assertInputError(self.check(self.cell_file()), "cell", self.cell)

    def test_cell_placed_in_another_is_refused(self):
        layout = db.Layout()
        layout.read(self.draw())
        holder = layout.create_cell("holder")
        holder.insert(db.CellInstArray(layout.cell(self.cell).cell_index(), db.Trans()))
        path = os.path.join(self.folder(), "held.gds")
        layout.write(path)
        result = self.check("--cell", self.cell, path)
        self.assertInputError(result, "cell", self.cell)
        self.assertIn("placed inside holder", result.errors[0])
