#!/usr/bin/env python3
# numpy check of the SQNR in code streams from sakit loop --codes

import math
import re
import sys

import numpy

LIMIT_DB = 0.5
MINIMUM_BAND_BINS = 8
INTEGER = re.compile(r"[+-]?[0-9]+")

USAGE = """usage: sqnr_check.py --osr N --levels L FILE [FILE ...]

  --osr N     oversampling ratio, an integer of 2 or more
  --levels L  quantizer levels, an integer of 2 or more (codes run 0..L-1)
"""


class InputError(Exception):
    pass


def parse_arguments(arguments):
    settings = {"osr": None, "levels": None}
    files = []
    while arguments:
        word, arguments = arguments[0], arguments[1:]
        if word in ("-h", "--help"):
            sys.stdout.write(USAGE)
            sys.exit(0)
        name, equals, value = word.partition("=")
        if name in ("--osr", "--levels"):
            if not equals:
                if not arguments:
                    raise InputError("%s: needs a value" % name)
                value, arguments = arguments[0], arguments[1:]
            settings[name[2:]] = parse_setting(name, value)
        elif word.startswith("-") and word != "-":
            raise InputError("%s: unknown option (try --help)" % word)
        else:
            files.append(word)

    for name in ("osr", "levels"):
        if settings[name] is None:
            raise InputError("--%s: not given" % name)
    if not files:
        raise InputError("no code files given")
    return settings, files


def parse_setting(name, value):
    if not re.fullmatch(r"[0-9]+", value) or int(value) < 2:
        raise InputError("%s = %s: must be an integer of 2 or more" % (name, value))
    return int(value)


# Code stream

def read_stream(path, levels):
    try:
        with open(path, encoding="utf-8") as stream:
            lines = stream.read().splitlines()
    except FileNotFoundError:
        raise InputError("not found")
    except (OSError, UnicodeDecodeError) as error:
        raise InputError("not readable (%s)" % " ".join(str(error).split()))

    reported = []
    codes = []
    for number, line in enumerate(lines, 1):
        text = line.strip()
        if not text:
            continue
        if text.startswith("#"):
            words = text[1:].split()
            if words and words[0] == "sqnr_db":
                reported.append((number, words[1:]))
            continue
        if not INTEGER.fullmatch(text):
            raise InputError("line %d: code '%s' is not an integer" % (number, text[:40]))
        code = int(text)
        if not 0 <= code < levels:
            raise InputError("line %d: code %d outside 0..%d" % (number, code, levels - 1))
        codes.append(code)

    if len(reported) != 1:
        raise InputError("needs one '# sqnr_db' line, has %d" % len(reported))
    number, words = reported[0]
    try:
        if len(words) != 1:
            raise ValueError
        sakit_db = float(words[0])
    except ValueError:
        raise InputError("line %d: sqnr_db value '%s' is not a number" % (number, " ".join(words)))
    if not math.isfinite(sakit_db):
        raise InputError("line %d: sqnr_db value %s is not finite" % (number, words[0]))

    count = len(codes)
    if count == 0 or count & (count - 1):
        raise InputError("%d codes, not a power of two" % count)
    return numpy.array(codes, dtype=float), sakit_db


# SQNR

def spectrum(codes, levels):
    values = (2.0 * codes - (levels - 1)) / (levels - 1)
    count = len(values)
    window = 0.5 * (1.0 - numpy.cos(2.0 * numpy.pi * numpy.arange(count) / count))
    return numpy.abs(numpy.fft.rfft(window * values)) ** 2


def band_sqnr(power, osr):
    count = 2 * (len(power) - 1)
    edge = count // (2 * osr)
    if edge + 1 < MINIMUM_BAND_BINS:
        raise InputError("%d codes give %d in-band bins at OSR %d, need %d"
                         % (count, edge + 1, osr, MINIMUM_BAND_BINS))

    tone = 2 + int(numpy.argmax(power[2:edge + 1]))
    if edge - tone < 2:
        raise InputError("tone at bin %d is within 2 bins of the band edge (bin %d)" % (tone, edge))

    lobe = numpy.zeros(edge + 1, dtype=bool)
    lobe[tone - 1:tone + 2] = True
    signal = power[:edge + 1][lobe].sum()
    noise = power[:edge + 1][~lobe].sum()
    with numpy.errstate(divide="ignore", invalid="ignore"):
        sqnr_db = 10.0 * numpy.log10(signal / noise)
    if not numpy.isfinite(sqnr_db):
        raise InputError("numpy SQNR is %s (signal %.3g, noise %.3g)" % (sqnr_db, signal, noise))
    return float(sqnr_db), tone


def check_file(path, settings):
    codes, sakit_db = read_stream(path, settings["levels"])
    numpy_db, _ = band_sqnr(spectrum(codes, settings["levels"]), settings["osr"])

    # Allow for rounding in the difference itself, so that exactly 0.5 dB passes.
    difference = abs(numpy_db - sakit_db)
    agree = difference <= LIMIT_DB + 1e-9
    print("%s: numpy %.2f dB, sakit %.2f dB, difference %.2f dB, %s"
          % (path, numpy_db, sakit_db, difference, "agree" if agree else "differ"))
    return agree


def main(arguments):
    try:
        settings, files = parse_arguments(arguments)
    except InputError as error:
        print("sqnr_check: %s" % error, file=sys.stderr)
        return 1

    # Carry on past a bad file to report every file, but any failure sets the exit.
    passed = True
    for path in files:
        try:
            passed = check_file(path, settings) and passed
        except InputError as error:
            print("%s: %s" % (path, error))
            passed = False
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
