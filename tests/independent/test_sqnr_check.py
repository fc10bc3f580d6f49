# Tests of the numpy SQNR check

import math
import os
import shutil
import subprocess
import sys
import tempfile
import unittest

import numpy

HERE = os.path.dirname(os.path.abspath(__file__))
CHECK = os.path.join(HERE, "sqnr_check.py")
sys.path.insert(0, HERE)

import sqnr_check  # noqa: E402

work = None


def setUpModule():
    global work
    work = tempfile.mkdtemp(prefix="sqnr-check-")


def tearDownModule():
    shutil.rmtree(work, ignore_errors=True)


# Streams

def tone_codes(count, levels, tones, noise=0.02, seed=1):
    generator = numpy.random.default_rng(seed)
    n = numpy.arange(count)
    values = generator.uniform(-noise, noise, count)
    for tone, amplitude in tones:
        values += amplitude * numpy.cos(2 * numpy.pi * tone * n / count + generator.uniform(0, 2 * numpy.pi))
    codes = numpy.rint((values + 1) / 2 * (levels - 1))
    return [int(code) for code in numpy.clip(codes, 0, levels - 1)]


def square_codes(count, period):
    return [1 if n % period < period // 2 else 0 for n in range(count)]


# Reference SQNR by a plain DFT loop, written out from the definition

def loop_sqnr(codes, levels, osr, tone=None):
    count = len(codes)
    edge = count // (2 * osr)
    windowed = [0.5 * (1 - math.cos(2 * math.pi * n / count)) * (2 * code - (levels - 1)) / (levels - 1)
                for n, code in enumerate(codes)]
    power = []
    for k in range(edge + 1):
        real = imaginary = 0.0
        for n, value in enumerate(windowed):
            angle = 2 * math.pi * (k * n % count) / count
            real += value * math.cos(angle)
            imaginary -= value * math.sin(angle)
        power.append(real * real + imaginary * imaginary)

    if tone is None:
        tone = max(range(2, edge + 1), key=lambda k: power[k])
    signal = power[tone - 1] + power[tone] + power[tone + 1]
    noise = sum(power[k] for k in range(edge + 1) if abs(k - tone) > 1)
    return 10 * math.log10(signal / noise)


class Result:
    def __init__(self, process):
        self.code = process.returncode
        self.lines = process.stdout.splitlines()
        self.errors = process.stderr.splitlines()

    def numpy_db(self, line):
        return float(line.split("numpy ", 1)[1].split(" dB", 1)[0])

    def __str__(self):
        return "exit %s\n%s\n%s" % (self.code, "\n".join(self.lines), "\n".join(self.errors))


class SqnrCheckCase(unittest.TestCase):
    def folder(self):
        path = os.path.join(work, self.id().rsplit(".", 1)[-1])
        os.makedirs(path, exist_ok=True)
        return path

    def write(self, name, codes, sqnr_db, header=None):
        if header is None:
            header = ["# sakit loop: synthetic stream", "# sqnr_db %s" % sqnr_db]
        path = os.path.join(self.folder(), name)
        with open(path, "w") as stream:
            stream.write("\n".join(header + [str(code) for code in codes]) + "\n")
        return path

    def check(self, *arguments):
        process = subprocess.run([sys.executable, CHECK] + list(arguments), capture_output=True, text=True,
                                 timeout=120)
        return Result(process)

    def assertAgree(self, result, *paths):
        self.assertEqual(result.code, 0, str(result))
        self.assertEqual(result.errors, [], str(result))
        self.assertEqual(len(result.lines), len(paths), str(result))
        for line, path in zip(result.lines, paths):
            self.assertTrue(line.startswith(path + ": numpy "), str(result))
            self.assertTrue(line.endswith(", agree"), str(result))

    def assertFileError(self, result, path, words):
        self.assertEqual(result.code, 1, str(result))
        self.assertEqual(result.errors, [], str(result))
        self.assertEqual(len(result.lines), 1, str(result))
        self.assertTrue(result.lines[0].startswith(path + ": "), str(result))
        self.assertIn(words, result.lines[0], str(result))

    def assertUsageError(self, result, words):
        self.assertEqual(result.code, 1, str(result))
        self.assertEqual(result.lines, [], str(result))
        self.assertEqual(len(result.errors), 1, str(result))
        self.assertTrue(result.errors[0].startswith("sqnr_check: "), str(result))
        self.assertIn(words, result.errors[0], str(result))


class KnownValue(SqnrCheckCase):
    def test_square_wave_third_harmonic(self):
        # A 32-sample square wave puts its fundamental on bin 8 and its third harmonic on bin 24, the
        # only other line below bin 32. Their amplitudes go as 1 / sin(pi h / 32).
        expected = 20 * math.log10(math.sin(3 * math.pi / 32) / math.sin(math.pi / 32))
        codes = square_codes(256, 32)
        path = self.write("square.codes", codes, "%.4f" % expected)
        result = self.check("--osr", "4", "--levels", "2", path)
        self.assertAgree(result, path)
        self.assertAlmostEqual(result.numpy_db(result.lines[0]), expected, delta=0.005)

        numpy_db, tone = sqnr_check.band_sqnr(sqnr_check.spectrum(numpy.array(codes, float), 2), 4)
        self.assertEqual(tone, 8)
        self.assertAlmostEqual(numpy_db, expected, places=9)

    def test_square_wave_on_inner_codes(self):
        expected = 20 * math.log10(math.sin(3 * math.pi / 32) / math.sin(math.pi / 32))
        codes = [12 if code else 3 for code in square_codes(256, 32)]
        path = self.write("square.codes", codes, "%.4f" % expected)
        result = self.check("--osr", "4", "--levels", "16", path)
        self.assertAgree(result, path)
        self.assertAlmostEqual(result.numpy_db(result.lines[0]), expected, delta=0.005)

    def test_noisy_tone_against_dft_loop(self):
        codes = tone_codes(256, 16, [(11, 0.7)], noise=0.1, seed=3)
        expected = loop_sqnr(codes, 16, 4)
        path = self.write("tone.codes", codes, "%.4f" % expected)
        result = self.check("--osr", "4", "--levels", "16", path)
        self.assertAgree(result, path)
        self.assertAlmostEqual(result.numpy_db(result.lines[0]), expected, delta=0.005)

        numpy_db, tone = sqnr_check.band_sqnr(sqnr_check.spectrum(numpy.array(codes, float), 16), 4)
        self.assertEqual(tone, 11)
        self.assertAlmostEqual(numpy_db, expected, places=6)

    def test_dc_offset_counts_as_noise(self):
        codes = [min(code + 2, 15) for code in tone_codes(256, 16, [(9, 0.5)], seed=4)]
        expected = loop_sqnr(codes, 16, 4)
        path = self.write("offset.codes", codes, "%.4f" % expected)
        self.assertAgree(self.check("--osr", "4", "--levels", "16", path), path)


class Limit(SqnrCheckCase):
    def run_offset(self, offset):
        codes = tone_codes(256, 16, [(13, 0.6)], noise=0.05, seed=5)
        value = loop_sqnr(codes, 16, 4) + offset
        path = self.write("offset.codes", codes, "%.10f" % value)
        return path, self.check("--osr", "4", "--levels", "16", path)

    def test_within_limit_agrees(self):
        for offset in (0.49, -0.49, 0.5, -0.5):
            with self.subTest(offset=offset):
                path, result = self.run_offset(offset)
                self.assertAgree(result, path)

    def test_beyond_limit_differs(self):
        for offset in (0.51, -0.51):
            with self.subTest(offset=offset):
                path, result = self.run_offset(offset)
                self.assertEqual(result.code, 1, str(result))
                self.assertEqual(len(result.lines), 1, str(result))
                self.assertTrue(result.lines[0].startswith(path + ": numpy "), str(result))
                self.assertTrue(result.lines[0].endswith(", differ"), str(result))


class SeveralFiles(SqnrCheckCase):
    def setUp(self):
        codes = tone_codes(256, 16, [(10, 0.6)], seed=6)
        value = loop_sqnr(codes, 16, 4)
        self.good = self.write("good.codes", codes, "%.4f" % value)
        self.other = self.write("other.codes", codes, "%.4f" % (value + 0.2))
        self.differs = self.write("differs.codes", codes, "%.4f" % (value + 1.0))
        self.broken = self.write("broken.codes", codes + ["7.5"], "%.4f" % value)

    def test_two_good_files_agree(self):
        self.assertAgree(self.check("--osr", "4", "--levels", "16", self.good, self.other), self.good, self.other)

    def test_differing_file_first_or_last_fails(self):
        for order in ((self.differs, self.good), (self.good, self.differs)):
            with self.subTest(order=[os.path.basename(path) for path in order]):
                result = self.check("--osr", "4", "--levels", "16", *order)
                self.assertEqual(result.code, 1, str(result))
                self.assertEqual(len(result.lines), 2, str(result))
                verdicts = dict(line.rsplit(", ", 1) for line in result.lines)
                self.assertEqual(sorted(verdicts.values()), ["agree", "differ"], str(result))
                self.assertTrue(result.lines[order.index(self.differs)].endswith(", differ"), str(result))

    def test_broken_file_first_or_last_fails(self):
        for order in ((self.broken, self.good), (self.good, self.broken)):
            with self.subTest(order=[os.path.basename(path) for path in order]):
                result = self.check("--osr", "4", "--levels", "16", *order)
                self.assertEqual(result.code, 1, str(result))
                self.assertEqual(len(result.lines), 2, str(result))
                self.assertTrue(result.lines[order.index(self.good)].endswith(", agree"), str(result))
                self.assertTrue(result.lines[order.index(self.broken)].startswith(self.broken + ": line "),
                                str(result))


class ToneChoice(SqnrCheckCase):
    def run_pair(self, larger, smaller):
        codes = tone_codes(256, 16, [(larger, 0.55), (smaller, 0.3)], seed=7)
        expected = loop_sqnr(codes, 16, 4, tone=larger)
        wrong = loop_sqnr(codes, 16, 4, tone=smaller)
        self.assertGreater(abs(expected - wrong), 5.0)

        numpy_db, tone = sqnr_check.band_sqnr(sqnr_check.spectrum(numpy.array(codes, float), 16), 4)
        self.assertEqual(tone, larger)
        self.assertAlmostEqual(numpy_db, expected, places=6)

        path = self.write("pair.codes", codes, "%.4f" % expected)
        self.assertAgree(self.check("--osr", "4", "--levels", "16", path), path)

    def test_smaller_tone_below(self):
        self.run_pair(larger=20, smaller=9)

    def test_smaller_tone_above(self):
        self.run_pair(larger=12, smaller=25)


class BadFile(SqnrCheckCase):
    def setUp(self):
        self.codes = tone_codes(256, 16, [(10, 0.6)], seed=8)
        self.value = "%.4f" % loop_sqnr(self.codes, 16, 4)

    def run_file(self, path, osr="4", levels="16"):
        return self.check("--osr", osr, "--levels", levels, path)

    def test_missing_file(self):
        path = os.path.join(self.folder(), "absent.codes")
        self.assertFileError(self.run_file(path), path, "not found")

    def test_folder_instead_of_file(self):
        path = self.folder()
        self.assertFileError(self.run_file(path), path, "not readable")

    def test_bytes_that_are_not_text(self):
        path = os.path.join(self.folder(), "binary.codes")
        with open(path, "wb") as stream:
            stream.write(b"# sqnr_db 80\n\xff\xfe\x00\x01\n")
        self.assertFileError(self.run_file(path), path, "not readable")

    def test_no_sqnr_line(self):
        path = self.write("none.codes", self.codes, None, header=["# sakit loop: synthetic stream"])
        self.assertFileError(self.run_file(path), path, "has 0")

    def test_two_sqnr_lines(self):
        header = ["# sqnr_db %s" % self.value, "# sqnr_db %s" % self.value]
        path = self.write("two.codes", self.codes, None, header=header)
        self.assertFileError(self.run_file(path), path, "has 2")

    def test_unparsable_sqnr_value(self):
        for name, text in (("word", "high"), ("empty", ""), ("unit", "%s dB" % self.value),
                           ("comma", self.value.replace(".", ","))):
            with self.subTest(value=text):
                path = self.write(name + ".codes", self.codes, text)
                self.assertFileError(self.run_file(path), path, "is not a number")

    def test_sqnr_value_not_finite(self):
        for text in ("nan", "inf", "-inf"):
            with self.subTest(value=text):
                path = self.write(text + ".codes", self.codes, text)
                self.assertFileError(self.run_file(path), path, "not finite")

    def test_code_not_an_integer(self):
        for name, text in (("fraction", "7.5"), ("word", "seven"), ("underscore", "1_0"), ("hex", "0x7")):
            with self.subTest(code=text):
                codes = list(self.codes)
                codes[100] = text
                path = self.write(name + ".codes", codes, self.value)
                self.assertFileError(self.run_file(path), path, "line 103: code '%s' is not an integer" % text)

    def test_code_outside_range(self):
        for name, code in (("below", -1), ("above", 16)):
            with self.subTest(code=code):
                codes = list(self.codes)
                codes[-1] = code
                path = self.write(name + ".codes", codes, self.value)
                self.assertFileError(self.run_file(path), path, "code %d outside 0..15" % code)

    def test_code_outside_fewer_levels(self):
        path = self.write("levels.codes", self.codes, self.value)
        self.assertFileError(self.run_file(path, levels="4"), path, "outside 0..3")

    def test_length_not_power_of_two(self):
        for count in (255, 257, 384, 0):
            with self.subTest(count=count):
                path = self.write("length%d.codes" % count, (self.codes * 2)[:count], self.value)
                self.assertFileError(self.run_file(path), path, "%d codes, not a power of two" % count)

    def test_too_few_band_bins(self):
        path = self.write("short.codes", tone_codes(32, 16, [(2, 0.6)]), "10")
        self.assertFileError(self.run_file(path), path, "5 in-band bins")
        path = self.write("narrow.codes", tone_codes(128, 16, [(3, 0.6)]), "10")
        self.assertFileError(self.run_file(path, osr="10"), path, "7 in-band bins")

    def test_eight_band_bins_are_enough(self):
        codes = tone_codes(128, 16, [(4, 0.6)], seed=9)
        path = self.write("eight.codes", codes, "%.4f" % loop_sqnr(codes, 16, 9))
        self.assertAgree(self.run_file(path, osr="9"), path)

    def test_tone_near_band_edge(self):
        for tone in (31, 32):
            with self.subTest(tone=tone):
                path = self.write("edge%d.codes" % tone, tone_codes(256, 16, [(tone, 0.6)]), self.value)
                self.assertFileError(self.run_file(path), path, "tone at bin %d is within 2 bins" % tone)

    def test_tone_two_bins_inside_edge(self):
        codes = tone_codes(256, 16, [(30, 0.6)], seed=10)
        path = self.write("edge30.codes", codes, "%.4f" % loop_sqnr(codes, 16, 4))
        self.assertAgree(self.run_file(path), path)

    def test_silent_stream(self):
        path = self.write("silent.codes", [1] * 256, "80")
        self.assertFileError(self.run_file(path, levels="3"), path, "numpy SQNR is nan")

    def test_zero_noise(self):
        power = numpy.zeros(129)
        power[9:12] = (1.0, 4.0, 1.0)
        with self.assertRaisesRegex(sqnr_check.InputError, "numpy SQNR is inf"):
            sqnr_check.band_sqnr(power, 4)


class BadArguments(SqnrCheckCase):
    def setUp(self):
        codes = tone_codes(256, 16, [(10, 0.6)], seed=11)
        self.path = self.write("good.codes", codes, "%.4f" % loop_sqnr(codes, 16, 4))

    def test_no_files(self):
        self.assertUsageError(self.check("--osr", "4", "--levels", "16"), "no code files given")

    def test_bad_setting(self):
        for name in ("--osr", "--levels"):
            for value in ("1", "0", "-3", "2.5", "x", ""):
                with self.subTest(option=name, value=value):
                    arguments = {"--osr": "4", "--levels": "16"}
                    arguments[name] = value
                    result = self.check("--osr", arguments["--osr"], "--levels", arguments["--levels"], self.path)
                    self.assertUsageError(result, "%s = %s: must be an integer of 2 or more" % (name, value))

    def test_setting_without_value(self):
        for arguments in (("--levels", "16", self.path, "--osr"), ("--osr", "4", self.path, "--levels")):
            with self.subTest(arguments=arguments[-1]):
                self.assertUsageError(self.check(*arguments), "%s: needs a value" % arguments[-1])

    def test_setting_not_given(self):
        self.assertUsageError(self.check("--levels", "16", self.path), "--osr: not given")
        self.assertUsageError(self.check("--osr", "4", self.path), "--levels: not given")

    def test_unknown_option(self):
        self.assertUsageError(self.check("--osr", "4", "--levels", "16", "--order", "2", self.path), "--order")


if __name__ == "__main__":
    unittest.main()
