"""INL and DNL extraction: known ladders, orderings, rejected inputs, the CLI."""
import math
import random
import re

import pytest

from conftest import CASES, run_cli, write_sweep
from haald_lin import SweepError, analyse, inl_dnl, parse_sweep, read_sweep

I0 = 1.0e-6        # A, code-0 current (keep-alive-like offset)
LSB = 2.0e-6       # A, 510 uA / 255
TOL = 1e-9         # LSB; a factor of 2 or a sign is many orders larger


def bow(a, i0=I0, lsb=LSB):
    """I(k) = I0 + k LSB + a k (255 - k): end points exactly on the line."""
    return [i0 + k * lsb + a * k * (255 - k) for k in range(256)]


def binary(eps_by_bit, i0=I0, lsb=LSB):
    """Binary-weighted ladder; bit b weighs 2**b (1 + eps_by_bit.get(b, 0)) LSB."""
    w = [2 ** b * (1 + eps_by_bit.get(b, 0.0)) * lsb for b in range(8)]
    return [i0 + sum(w[b] for b in range(8) if k >> b & 1) for k in range(256)]


# ---------------------------------------------------------------- known ladders

@pytest.mark.parametrize("a_lsb", [0.5 / 16256, 2.0 / 16256, -0.75 / 16256])
def test_bow_exact(a_lsb):
    # INL(k) = a k (255-k) / LSB: largest at k = 127 and 128, where k (255-k) = 16256.
    # DNL(k) = a (k(255-k) - (k-1)(256-k)) / LSB = a (256 - 2k) / LSB:
    # largest |.| at k = 1 (+254 a/LSB) and k = 255 (-254 a/LSB).
    a = a_lsb * LSB
    lin = analyse(bow(a))
    assert lin.lsb == pytest.approx(LSB, rel=1e-12)
    assert lin.inl_lsb == pytest.approx(16256 * abs(a_lsb), abs=TOL)
    assert lin.dnl_lsb == pytest.approx(254 * abs(a_lsb), abs=TOL)
    assert lin.step_min_lsb == pytest.approx(1 - 254 * abs(a_lsb), abs=TOL)
    # signs, per code
    assert lin.inl[128] == pytest.approx(16256 * a_lsb, abs=TOL)
    assert lin.inl[127] == pytest.approx(16256 * a_lsb, abs=TOL)
    assert lin.dnl[1] == pytest.approx(254 * a_lsb, abs=TOL)
    assert lin.dnl[255] == pytest.approx(-254 * a_lsb, abs=TOL)
    assert lin.inl[0] == 0 and lin.inl[255] == pytest.approx(0, abs=TOL)
    for k in (1, 50, 200):
        assert lin.inl[k] == pytest.approx(a_lsb * k * (255 - k), abs=TOL)
        assert lin.dnl[k] == pytest.approx(a_lsb * (256 - 2 * k), abs=TOL)


def test_bow_values_by_hand():
    # a = 2 LSB / 16256: inl_lsb = 2 exactly, dnl_lsb = 508/16256 = 0.03125 exactly
    lin = analyse(bow(2.0 * LSB / 16256))
    assert lin.inl_lsb == pytest.approx(2.0, abs=TOL)
    assert lin.dnl_lsb == pytest.approx(0.03125, abs=TOL)
    assert lin.step_min_lsb == pytest.approx(0.96875, abs=TOL)


def test_perfect_ladder():
    lin = analyse([I0 + k * LSB for k in range(256)])
    assert lin.inl_lsb == pytest.approx(0, abs=TOL)
    assert lin.dnl_lsb == pytest.approx(0, abs=TOL)
    assert lin.step_min_lsb == pytest.approx(1, abs=TOL)


@pytest.mark.parametrize("eps", [-0.01, 0.005])
def test_binary_msb_wrong(eps):
    # MSB weighs 128 (1 + eps), the others exact. Span D = 255 + 128 eps (old LSBs),
    # so LSB' = LSB D / 255. Step 127 -> 128 is (1 + 128 eps) LSB:
    #   DNL(128) = (1 + 128 eps) 255 / D - 1 = 128 254 eps / D      (sign of eps)
    # every other step is one old LSB: DNL = 255 / D - 1 = -128 eps / D
    # INL(127) = -127 128 eps / D, INL(128) = +128 127 eps / D (largest |INL|).
    D = 255 + 128 * eps
    lin = analyse(binary({7: eps}))
    dnl128 = 128 * 254 * eps / D
    assert lin.dnl[128] == pytest.approx(dnl128, abs=TOL)
    assert math.copysign(1, lin.dnl[128]) == math.copysign(1, eps)
    assert lin.dnl_lsb == pytest.approx(abs(dnl128), abs=TOL)
    for k in (1, 2, 64, 127, 129, 255):
        assert lin.dnl[k] == pytest.approx(-128 * eps / D, abs=TOL)
    assert lin.inl[127] == pytest.approx(-127 * 128 * eps / D, abs=TOL)
    assert lin.inl[128] == pytest.approx(128 * 127 * eps / D, abs=TOL)
    assert lin.inl_lsb == pytest.approx(128 * 127 * abs(eps) / D, abs=TOL)
    assert lin.step_min_lsb == pytest.approx(1 + min(dnl128, -128 * eps / D), abs=TOL)


def test_binary_msb_low_is_non_monotonic():
    # eps = -1 %: step 127 -> 128 is 1 - 1.28 = -0.28 old LSB: negative
    lin = analyse(binary({7: -0.01}))
    assert lin.step_min_lsb == pytest.approx(1 + 128 * 254 * -0.01 / 253.72, abs=TOL)
    assert lin.step_min_lsb < 0
    assert lin.dnl.index(min(lin.dnl)) == 128


def test_binary_bit6_high():
    # bit 6 weighs 64 (1 + eps): D = 255 + 64 eps.
    # 63 -> 64 (and 191 -> 192): step 1 + 64 eps -> DNL = (1 + 64 eps) 255 / D - 1 > 0
    # 127 -> 128: bit 6 turns off, step 1 - 64 eps -> DNL = (1 - 64 eps) 255 / D - 1 < 0
    eps = 0.02
    D = 255 + 64 * eps
    lin = analyse(binary({6: eps}))
    up = (1 + 64 * eps) * 255 / D - 1
    down = (1 - 64 * eps) * 255 / D - 1
    assert up > 0 > down
    assert lin.dnl[64] == pytest.approx(up, abs=TOL)
    assert lin.dnl[192] == pytest.approx(up, abs=TOL)
    assert lin.dnl[128] == pytest.approx(down, abs=TOL)
    assert lin.dnl_lsb == pytest.approx(max(abs(up), abs(down)), abs=TOL)


def first_step(d, i0=I0, lsb=LSB):
    """Ideal ladder whose code-0 current sits d LSB above its place."""
    return [i0 + d * lsb] + [i0 + k * lsb for k in range(1, 256)]


def last_step(d, i0=I0, lsb=LSB):
    """Ideal ladder whose code-255 current sits d LSB above its place."""
    return [i0 + k * lsb for k in range(255)] + [i0 + (255 + d) * lsb]


@pytest.mark.parametrize("d", [0.5, 1.24, -0.6])
def test_first_step_only(d):
    # span (255 - d) LSB, so LSB' = LSB (255 - d) / 255
    # DNL(1) = (1 - d) 255 / (255 - d) - 1 = -254 d / (255 - d), every other step d / (255 - d)
    # INL(k) = -d (255 - k) / (255 - d) for k >= 1, largest at k = 1
    lin = analyse(first_step(d))
    dnl1 = -254 * d / (255 - d)
    assert lin.dnl[1] == pytest.approx(dnl1, abs=TOL)
    assert lin.dnl_lsb == pytest.approx(abs(dnl1), abs=TOL)
    for k in (2, 128, 255):
        assert lin.dnl[k] == pytest.approx(d / (255 - d), abs=TOL)
    assert lin.step_min_lsb == pytest.approx(1 + min(dnl1, d / (255 - d)), abs=TOL)
    assert lin.inl[1] == pytest.approx(-d * 254 / (255 - d), abs=TOL)
    assert lin.inl_lsb == pytest.approx(abs(d) * 254 / (255 - d), abs=TOL)


def test_first_step_negative():
    # code 0 carries 1.24 LSB too much, as an output loop that loses its gate at code 0
    lin = analyse(first_step(1.24))
    assert lin.step_min_lsb == pytest.approx(1 - 254 * 1.24 / 253.76, abs=TOL)
    assert lin.step_min_lsb < 0
    assert lin.dnl.index(min(lin.dnl)) == 1


@pytest.mark.parametrize("d", [0.5, -1.3, 0.9])
def test_last_step_only(d):
    # span (255 + d) LSB; DNL(255) = 254 d / (255 + d), every other step -d / (255 + d)
    # INL(k) = -k d / (255 + d) for k <= 254, largest at k = 254; INL(255) = 0
    lin = analyse(last_step(d))
    dnl255 = 254 * d / (255 + d)
    assert lin.dnl[255] == pytest.approx(dnl255, abs=TOL)
    assert lin.dnl_lsb == pytest.approx(abs(dnl255), abs=TOL)
    for k in (1, 128, 254):
        assert lin.dnl[k] == pytest.approx(-d / (255 + d), abs=TOL)
    assert lin.step_min_lsb == pytest.approx(1 + min(dnl255, -d / (255 + d)), abs=TOL)
    assert lin.inl[254] == pytest.approx(-254 * d / (255 + d), abs=TOL)
    assert lin.inl_lsb == pytest.approx(254 * abs(d) / (255 + d), abs=TOL)


def test_last_step_negative():
    lin = analyse(last_step(-1.3))
    assert lin.step_min_lsb == pytest.approx(1 - 254 * 1.3 / 253.7, abs=TOL)
    assert lin.step_min_lsb < 0
    assert lin.dnl.index(min(lin.dnl)) == 255


@pytest.mark.parametrize("shape, d, code", [(first_step, 1.24, 1), (last_step, -1.3, 255)])
def test_end_steps_through_cli_both_orders(tmp_path, shape, d, code):
    cur = shape(d)
    lin = analyse(cur)
    printed = []
    for name, order in (("up", range(256)), ("down", range(255, -1, -1))):
        out = run_cli(write_sweep(tmp_path / (name + ".txt"), cur, order))
        assert out.returncode == 0, out.stderr
        printed.append(parse_cli(out.stdout))
    assert printed[0] == printed[1]
    assert printed[0]["dnl_lsb"] == pytest.approx(abs(lin.dnl[code]), abs=1e-8)
    assert printed[0]["step_min_lsb"] == pytest.approx(1 + lin.dnl[code], abs=1e-8)


def test_inl_dnl_function():
    cur = bow(1.0 * LSB / 16256)
    inl, dnl = inl_dnl(cur)
    assert len(inl) == 256 and len(dnl) == 256
    assert dnl[0] == 0.0
    lin = analyse(cur)
    assert inl == lin.inl and dnl == lin.dnl


# ---------------------------------------------------------------- orderings

def test_order_does_not_matter(tmp_path):
    cur = binary({7: -0.003, 3: 0.02, 0: -0.05})
    orders = {
        "ascending": list(range(256)),
        "descending": list(range(255, -1, -1)),
        "shuffled": random.Random(20261225).sample(range(256), 256),
    }
    results = {}
    for name, order in orders.items():
        p = write_sweep(tmp_path / (name + ".txt"), cur, order)
        lin = analyse(read_sweep(p))
        results[name] = (lin.figures(), lin.inl, lin.dnl)
        out = run_cli(p)
        assert out.returncode == 0, out.stderr
        results[name + "_cli"] = out.stdout
    assert results["ascending"] == results["descending"] == results["shuffled"]
    assert results["ascending_cli"] == results["descending_cli"] == results["shuffled_cli"]


def test_ngspice_style_case():
    # descending, %.8e numbers with tabs, * and # comments, blank lines
    lin = analyse(read_sweep(CASES / "ngspice_bow.txt"))
    assert lin.inl_lsb == pytest.approx(0.25, abs=1e-5)
    assert lin.dnl_lsb == pytest.approx(254 * 0.25 / 16256, abs=1e-5)
    assert lin.step_min_lsb == pytest.approx(1 - 254 * 0.25 / 16256, abs=1e-5)
    assert lin.inl[128] > 0


# ---------------------------------------------------------------- rejected inputs

def expect_reject(path, reason, *words):
    """Python raises a ValueError subclass; the CLI exits non-zero with one line."""
    with pytest.raises(SweepError) as e:
        read_sweep(path)
    assert isinstance(e.value, ValueError)
    assert e.value.reason == reason
    msg = str(e.value)
    for w in words:
        assert w in msg, msg
    out = run_cli(path)
    assert out.returncode != 0
    assert out.stdout == ""
    lines = out.stderr.splitlines()
    assert len(lines) == 1, out.stderr
    assert lines[0].startswith("haald_lin: error: ")
    for w in words:
        assert w in lines[0], lines[0]
    return e.value


def test_truncated_sweep_rejected():
    expect_reject(CASES / "truncated.txt", "missing", "56 of 256 codes missing", "200-255")


def test_garbled_line_rejected():
    e = expect_reject(CASES / "garbled_line.txt", "syntax", "garbled_line.txt:102",
                      "2.03e-04e")
    assert e.line == 102


def test_duplicate_code_rejected():
    e = expect_reject(CASES / "duplicate_code.txt", "duplicate", "code 17 given twice",
                      "first on line 18")
    assert e.line == 61


def test_missing_file_rejected(tmp_path):
    expect_reject(tmp_path / "no_such_sweep.txt", "file", "no_such_sweep.txt",
                  "cannot read")


def test_missing_code_in_middle_rejected(tmp_path):
    cur = bow(0)
    p = write_sweep(tmp_path / "hole.txt", cur, [k for k in range(256) if k not in (7, 8, 9, 77)])
    expect_reject(p, "missing", "4 of 256 codes missing (7-9, 77)")


def test_empty_file_rejected(tmp_path):
    p = tmp_path / "empty.txt"
    p.write_text("# nothing but a comment\n\n")
    expect_reject(p, "missing", "256 of 256 codes missing (0-255)")


def full_with(tmp_path, line_no, text):
    """A valid ascending sweep whose line `line_no` (1-based) is replaced by text."""
    rows = ["%d %.9e" % (k, I0 + k * LSB) for k in range(256)]
    rows[line_no - 1] = text
    p = tmp_path / "case.txt"
    p.write_text("\n".join(rows) + "\n")
    return p


@pytest.mark.parametrize("text, reason, word", [
    ("5", "syntax", "got 1 field"),
    ("5 1e-5 3", "syntax", "got 3 fields"),
    ("5, 1.1e-05", "syntax", "not a number"),
    ("five 1.1e-05", "syntax", "not a number"),
    ("5 1.1e-05A", "syntax", "not a number"),
    ("5.5 1.1e-05", "code", "not an integer"),
    ("256 1.1e-05", "code", "outside 0 to 255"),
    ("-1 1.1e-05", "code", "outside 0 to 255"),
    ("nan 1.1e-05", "code", "not an integer"),
    ("5 nan", "nonfinite", "not finite"),
    ("5 -inf", "nonfinite", "not finite"),
    ("5 Infinity", "nonfinite", "not finite"),
])
def test_bad_line_rejected(tmp_path, text, reason, word):
    e = expect_reject(full_with(tmp_path, 6, text), reason, word, "case.txt:6")
    assert e.line == 6


def test_float_codes_accepted(tmp_path):
    # ngspice writes the swept code as 5.00000000e+00
    p = full_with(tmp_path, 6, "5.00000000e+00 1.1e-05")
    assert read_sweep(p)[5] == pytest.approx(1.1e-05)


@pytest.mark.parametrize("i255", [I0, I0 - LSB])
def test_non_positive_span_rejected(tmp_path, i255):
    p = full_with(tmp_path, 256, "255 %.9e" % i255)
    expect_reject(p, "span", "span", "not positive")


def test_python_callers_get_value_error():
    with pytest.raises(ValueError):
        parse_sweep(["0 1e-6", "1 2e-6"])
    with pytest.raises(ValueError):
        analyse([1e-6] * 255)
    with pytest.raises(ValueError):
        analyse([1e-6] + [float("nan")] + [1e-6 * k for k in range(2, 256)])


# ---------------------------------------------------------------- CLI

FIG_LINE = re.compile(r"^([a-z_]+) = (\S+)$")


def parse_cli(stdout):
    figs = {}
    for line in stdout.splitlines():
        m = FIG_LINE.match(line)
        assert m, "not `name = number`: %r" % line
        figs[m.group(1)] = float(m.group(2))
    return figs


def test_cli_prints_three_figures(tmp_path):
    a_lsb = 2.0 / 16256
    p = write_sweep(tmp_path / "bow.txt", bow(a_lsb * LSB), fmt="%d %.6e\n")
    out = run_cli(p)
    assert out.returncode == 0, out.stderr
    assert out.stderr == ""
    lines = out.stdout.splitlines()
    assert [l.split(" = ")[0] for l in lines] == ["dnl_lsb", "inl_lsb", "step_min_lsb"]
    figs = parse_cli(out.stdout)
    # %.6e input: 6 digits of up to 511 uA is 5e-4 LSB of rounding
    assert figs["inl_lsb"] == pytest.approx(2.0, abs=2e-3)
    assert figs["dnl_lsb"] == pytest.approx(0.03125, abs=2e-3)
    assert figs["step_min_lsb"] == pytest.approx(0.96875, abs=2e-3)


def test_cli_non_monotonic_negative_step(tmp_path):
    p = write_sweep(tmp_path / "msb.txt", binary({7: -0.01}))
    out = run_cli(p)
    assert out.returncode == 0, out.stderr
    figs = parse_cli(out.stdout)
    assert figs["step_min_lsb"] == pytest.approx(1 - 128 * 254 * 0.01 / 253.72, abs=1e-6)
    assert figs["step_min_lsb"] < 0


def test_cli_table(tmp_path):
    cur = binary({7: -0.01})
    p = write_sweep(tmp_path / "msb.txt", cur, list(range(255, -1, -1)))
    table = tmp_path / "table.txt"
    out = run_cli(p, "--table", table)
    assert out.returncode == 0, out.stderr
    rows = [l.split() for l in table.read_text().splitlines() if not l.startswith("#")]
    assert len(rows) == 256
    assert [int(r[0]) for r in rows] == list(range(256))
    lin = analyse(cur)
    for r in rows:
        k = int(r[0])
        assert float(r[1]) == pytest.approx(cur[k], rel=1e-8)
        assert float(r[2]) == pytest.approx(lin.inl[k], abs=1e-8)
        assert float(r[3]) == pytest.approx(lin.dnl[k], abs=1e-8)
    assert float(rows[128][3]) < 0


def test_cli_usage_error():
    out = run_cli()
    assert out.returncode != 0
    assert "usage" in out.stderr
