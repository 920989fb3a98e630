"""The bring-up code (sw/) and the case files of the logic and bring-up benches: known-answer tests.

- sw/yl_regs.h against rtl/yl_regs.sv, both read as text: every address, the ID, every writable mask, and every
  field's place as the RTL's read mux and write decode give it (each field of the header is in the RTL at the same
  bits, and each signal of the RTL's read mux is a field of the header); the sequencer's state codes and DIVN's range
  against rtl/yl_seq.sv and the write check. The comparison itself is tested on a header with one field moved.
- The case files: a missing file, an unknown key or kind, a bad or missing value, a repeated key, a file with no case
  fail the bench (exit 1, a message naming the file, no figure).
- The benches' judgement: a case that expects the wrong outcome (a lock on a DCO that cannot reach the target, a
  no-band failure on one that can) is a failure of the bench's figure, in both orders.

The benches are built with `make -C model logic bringup` (build/model/; 11 s of CPU over the model's build that
tests/test_model.py makes, measured) if they are not there or are stale; the tests then take 1.4 s.
"""

import os
import pathlib
import re
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
HEADER = ROOT / "sw" / "yl_regs.h"
RTL = ROOT / "rtl" / "yl_regs.sv"
SEQ = ROOT / "rtl" / "yl_seq.sv"
OUT = pathlib.Path(os.environ.get("YL_MODEL_OUT", ROOT / "build" / "model"))  # the model's build folder
LOGIC = OUT / "yl_logic"
BRINGUP = OUT / "yl_bringup"

# the RTL's signal for each field of the header: (read mux signal, written register); None where there is none
FIELDS = {
    ("CTRL", "ENABLE"): ("en_q", "en_q"),
    ("CTRL", "START"): (None, "start_q"),
    ("CTRL", "MANUAL"): ("manual_q", "manual_q"),
    ("CTRL", "SDM_EN"): ("sdm_en_q", "sdm_en_q"),
    ("CTRL", "AUTO_RELOCK"): ("relock_q", "relock_q"),
    ("DIVN", "N"): ("n_q", "n_q"),
    ("STATUS", "LOCKED"): ("lock_i", None),
    ("STATUS", "CAL_DONE"): ("cal_done_i", None),
    ("STATUS", "CAL_FAIL"): ("cal_fail_i", None),
    ("STATUS", "LOL"): ("lol_i", "lol_clr_q"),
    ("STATUS", "TRK_LIMIT"): ("trk_limit_i", None),
    ("STATUS", "STATE"): ("state_i", None),
    ("CODES", "FINE"): ("f_i", "fine_q"),
    ("CODES", "BAND"): ("b_i", "band_q"),
    ("CODES", "RANGE"): ("r_i", "range_q"),
    ("CODES", "TRK"): ("t_i", "trk_q"),
    ("GAIN", "KP"): ("kp_q", "kp_q"),
    ("GAIN", "KI"): ("ki_q", "ki_q"),
    ("PHOFF", "PHOFF"): ("phoff_q", "phoff_q"),
    ("LOCKCFG", "LOCK_TOL"): ("lock_tol_q", "lock_tol_q"),
    ("LOCKCFG", "LOCK_CYC"): ("lock_cyc_q", "lock_cyc_q"),
    ("LOCKCFG", "LOL_TOL"): ("lol_tol_q", "lol_tol_q"),
    ("LOCKCFG", "LOL_CYC"): ("lol_cyc_q", "lol_cyc_q"),
    ("INTEG", "FRAC"): ("frac_q", "frac_q"),
    ("INTEG", "SDM_ACC"): ("acc_q", "acc_q"),
    ("SETTLE", "SETTLE"): ("settle_q", "settle_q"),
    ("TRKSTEP", "TRKSTEP"): ("trkstep_q", "trkstep_q"),
    ("CALCFG", "FLLK"): ("fllk_q", "fllk_q"),
    ("GMEAS", "G"): ("g_i", None),
    ("OBS", "E"): ("e_i", None),
    ("OBS", "E_VALID"): ("e_valid_i", None),
    ("INTEG_RD", "INTEG"): ("integ_i", None),
}
STATES = {"IDLE": "StIdle", "LOCKED": "StLocked", "LOST": "StLost", "FAIL": "StFail"}


# ---- reading the two files ------------------------------------------------------------------------------------

def read_header(text):
    """#define NAME VALUE of the header (numbers only) -> {NAME: int}"""
    defs = {}
    for m in re.finditer(r"^#define\s+(YL_\w+)\s+(0x[0-9A-Fa-f]+|\d+)u?\b", text, re.M):
        defs[m.group(1)] = int(m.group(2), 0)
    return defs


def rtl_widths(text):
    """signal -> width, from the module's parameters, ports and declarations"""
    params = {m.group(1): int(m.group(2)) for m in re.finditer(r"parameter\s+int\s+unsigned\s+(\w+)\s*=\s*(\d+)", text)}
    widths = {}

    def width(rng):
        if not rng:
            return 1
        hi, lo = rng[1:-1].split(":")
        return eval(hi, {}, dict(params)) - eval(lo, {}, dict(params)) + 1

    for m in re.finditer(r"\b(?:input|output)\s+logic\s+(?:signed\s+)?(\[[^\]]+\])?\s*(\w+)", text):
        widths[m.group(2)] = width(m.group(1))
    for m in re.finditer(r"^\s*logic\s+(?:signed\s+)?(\[[^\]]+\])?\s*([\w\s,]+?)\s*;", text, re.M):
        for name in re.split(r"[\s,]+", m.group(2).strip()):
            widths[name] = width(m.group(1))
    return params, widths


def concat_fields(concat, widths):
    """{a, b, 2'd0, c} -> {signal: (shift, width)}, LSB at the right"""
    parts = [p.strip() for p in concat.split(",")]
    out, pos = {}, 0
    for p in reversed(parts):
        m = re.fullmatch(r"(\d+)'[dbh][0-9A-Fa-f_]+", p)
        if m:
            pos += int(m.group(1))
            continue
        assert re.fullmatch(r"\w+", p), f"read mux element {p!r}"
        out[p] = (pos, widths[p])
        pos += widths[p]
    assert pos == 32, f"read mux {concat!r} is {pos} bits"
    return out


def rtl_map(text):
    """addresses, writable masks, the ID, and per register the read and write places of its signals"""
    params, widths = rtl_widths(text)
    addr = {m.group(1): int(m.group(2), 16) for m in re.finditer(r"\bA_(\w+)\s*=\s*8'h([0-9A-Fa-f]+)", text)}
    wmask = {m.group(1): int(m.group(2).replace("_", ""), 16)
             for m in re.finditer(r"\bW_(\w+)\s*=\s*32'h([0-9A-Fa-f_]+)", text)}
    ident = int(re.search(r"\bID\s*=\s*32'h([0-9A-Fa-f_]+)", text).group(1).replace("_", ""), 16)

    reads = {}
    for m in re.finditer(r"\bA_(\w+):\s*prdata_o\s*=\s*(?:\w+\s*\?\s*)?\{([^}]*)\}", text):
        reads[m.group(1)] = concat_fields(m.group(2), widths)
    for m in re.finditer(r"\bA_(\w+):\s*prdata_o\s*=\s*(\w+);", text):  # a constant register (ID)
        reads[m.group(1)] = {}

    # write decode: the block under `if (wr)`, split at its labels
    block = text[text.index("if (wr) begin"):]
    block = block[:block.index("endcase")]
    aliases = {m.group(1): m.group(2) for m in re.finditer(r"assign\s+(\w+)\s*=\s*pwdata_i\[([^\]]+)\];", text)}
    writes = {}
    for m in re.finditer(r"\bA_(\w+):(.*?)(?=\bA_\w+:|default:|$)", block, re.S):
        got = {}
        for a in re.finditer(r"(\w+)\s*<=\s*(?:pwdata_i\[([^\]]+)\]|(\w+));", m.group(2)):
            rng = a.group(2) or aliases.get(a.group(3))
            assert rng, f"write of {a.group(1)} from {a.group(3)}"
            hi, _, lo = rng.partition(":")
            hi_v = eval(hi, {}, dict(params))
            lo_v = eval(lo, {}, dict(params)) if lo else hi_v
            got[a.group(1)] = (lo_v, hi_v - lo_v + 1)
        writes[m.group(1)] = got
    # the one-cycle pulses: start_q and lol_clr_q (wr && address && bits)
    for m in re.finditer(r"(\w+)\s*<=\s*wr\s*&&\s*\(paddr_i\s*==\s*A_(\w+)\)\s*&&\s*pwdata_i\[(\d+)\]", text):
        writes.setdefault(m.group(2), {})[m.group(1)] = (int(m.group(3)), 1)
    return {"addr": addr, "wmask": wmask, "id": ident, "reads": reads, "writes": writes}


def compare(header_text, rtl_text, seq_text):
    """the header against the RTL: a list of mismatches (empty when the header is the RTL's)"""
    h = read_header(header_text)
    r = rtl_map(rtl_text)
    bad = []
    regs = set(r["addr"])
    missing = sorted(reg for reg in regs if "YL_" + reg not in h)
    if missing:
        bad.append(f"registers missing from the header: {missing}")
    for reg, a in r["addr"].items():
        if h.get("YL_" + reg) != a:
            bad.append(f"{reg}: address {h.get('YL_' + reg)} against the RTL's {a:#x}")
        if h.get(f"YL_{reg}_WMASK") != r["wmask"].get(reg, 0):
            bad.append(f"{reg}: writable mask {h.get(f'YL_{reg}_WMASK')} against the RTL's {r['wmask'].get(reg, 0):#x}")
    if h.get("YL_ID_VALUE") != r["id"]:
        bad.append(f"ID {h.get('YL_ID_VALUE')} against the RTL's {r['id']:#x}")

    # every field of the header is in FIELDS, and in the RTL at its bits
    fields = set()
    for n in h:
        if n.endswith("_SHIFT"):
            stem = n[3:-6]
            reg = max((g for g in regs if stem.startswith(g + "_")), key=len, default=None)
            if reg is None:
                bad.append(f"{n}: no register")
                continue
            fields.add((reg, stem[len(reg) + 1:]))
    if fields != set(FIELDS):
        bad.append(f"fields: header has {sorted(fields - set(FIELDS))} more, {sorted(set(FIELDS) - fields)} fewer")
    for (reg, fld), (rsig, wsig) in FIELDS.items():
        shift, mask = h.get(f"YL_{reg}_{fld}_SHIFT"), h.get(f"YL_{reg}_{fld}_MASK")
        if shift is None or mask is None:
            continue
        width = bin(mask).count("1")
        if mask != ((1 << width) - 1) << shift:
            bad.append(f"{reg}.{fld}: mask {mask:#x} is not {width} bits from {shift}")
        for sig, where in ((rsig, r["reads"].get(reg, {})), (wsig, r["writes"].get(reg, {}))):
            if sig is None:
                continue
            if sig not in where:
                bad.append(f"{reg}.{fld}: {sig} not at {reg} in the RTL")
            elif where[sig] != (shift, width):
                bad.append(f"{reg}.{fld}: bits {shift}+{width} against the RTL's {sig} at {where[sig]}")
        if reg in r["wmask"] and wsig is not None and (mask & ~r["wmask"][reg]):
            bad.append(f"{reg}.{fld}: written but outside W_{reg}")
    # every signal of the RTL's read mux is a field of the header
    read_sigs = {(reg, sig) for reg, d in r["reads"].items() for sig in d}
    named = {(reg, rs) for (reg, _), (rs, _) in FIELDS.items() if rs}
    if read_sigs != named:
        bad.append(f"read mux: {sorted(read_sigs - named)} in the RTL only, {sorted(named - read_sigs)} in FIELDS only")

    for name, st in STATES.items():
        m = re.search(rf"\b{st}\s*=\s*4'd(\d+)", seq_text)
        if not m or h.get("YL_STATE_" + name) != int(m.group(1)):
            bad.append(f"state {name}: {h.get('YL_STATE_' + name)} against yl_seq's {m and m.group(1)}")
    m = re.search(r"\(n_new < 5'd(\d+)\) \|\| \(n_new > 5'd(\d+)\)", rtl_text)
    if not m or (h.get("YL_DIVN_MIN"), h.get("YL_DIVN_MAX")) != (int(m.group(1)), int(m.group(2))):
        bad.append("DIVN's range")
    return bad


def test_header_matches_rtl():
    assert compare(HEADER.read_text(), RTL.read_text(), SEQ.read_text()) == []


@pytest.mark.parametrize("edit", [
    ("#define YL_CODES_BAND_SHIFT        8", "#define YL_CODES_BAND_SHIFT        9"),     # a field moved
    ("#define YL_STATUS_LOL_MASK         0x00000008u", "#define YL_STATUS_LOL_MASK         0x00000004u"),
    ("#define YL_GMEAS     0x30u", "#define YL_GMEAS     0x34u"),                          # an address
    ("#define YL_LOCKCFG_WMASK           0x0F3F7F0Fu", "#define YL_LOCKCFG_WMASK           0x0F3F7F1Fu"),
    ("#define YL_STATE_FAIL    12u", "#define YL_STATE_FAIL    11u"),
])
def test_compare_catches_a_wrong_header(edit):
    text = HEADER.read_text()
    assert edit[0] in text
    assert compare(text.replace(edit[0], edit[1]), RTL.read_text(), SEQ.read_text()) != []


def test_compare_catches_a_moved_rtl_field():
    rtl = RTL.read_text()
    old = "A_CODES:    prdata_o = {13'd0, t_i, 2'd0, r_i, b_i, 1'b0, f_i};"
    assert old in rtl
    moved = rtl.replace(old, "A_CODES:    prdata_o = {13'd0, t_i, 1'd0, r_i, b_i, 2'b0, f_i};")
    assert compare(HEADER.read_text(), moved, SEQ.read_text()) != []


# ---- the benches ------------------------------------------------------------------------------------------------

@pytest.fixture(scope="module")
def built():
    proc = subprocess.run(["make", "-C", str(ROOT / "model"), f"OUT={OUT}", "logic", "bringup"], capture_output=True,
                          text=True, timeout=600)
    assert proc.returncode == 0, proc.stdout[-3000:] + proc.stderr[-3000:]
    assert LOGIC.exists() and BRINGUP.exists()


def run(binary, *files):
    return subprocess.run([str(binary), "--root", str(ROOT)] + [str(f) for f in files], capture_output=True,
                          text=True, timeout=120)


def figure(out, name):
    m = re.search(rf"^{re.escape(name)} = (\d+)$", out, re.M)
    assert m, out
    return int(m.group(1))


LOGIC_OK = "plant tt params=model/params/tt.txt\ncase c cold n=20\n"
BRINGUP_OK = "case c params=model/params/tt.txt n=20 expect=lock\n"


@pytest.mark.parametrize("text, says", [
    (None, "cannot be read"),
    ("", "no plant line"),
    ("plant tt params=model/params/tt.txt\n", "no case"),
    ("case c cold n=20\n", "before the plant"),
    ("plant tt params=model/params/nope.txt\ncase c cold n=20\n", "cannot be read"),
    (LOGIC_OK + "case d cold n=20 kdko=0.6\n", "kdko"),
    (LOGIC_OK + "case d colt n=20\n", "unknown kind"),
    (LOGIC_OK + "case d cold n=2O\n", "bad value"),
    (LOGIC_OK + "case d cold n=19\n", "even"),
    (LOGIC_OK + "case d cold n=20 n=18\n", "repeated"),
    (LOGIC_OK + "case d no_band n=20\n", "needs 'table'"),
    (LOGIC_OK + "case d relock n=20 jump=-1.1\n", "positive"),
    (LOGIC_OK + "case c cold n=16\n", "repeated"),
    (LOGIC_OK + "cold d n=20\n", "expected"),
])
def test_logic_garbled_case_file_fails(built, tmp_path, text, says):
    f = tmp_path / "logic_x.txt"
    if text is not None:
        f.write_text(text)
    proc = run(LOGIC, f)
    assert proc.returncode == 1
    assert str(f) in proc.stderr and says in proc.stderr, proc.stderr
    assert "cases =" not in proc.stdout


@pytest.mark.parametrize("text, says", [
    (None, "cannot be read"),
    ("# nothing\n", "holds no case"),
    ("case c params=model/params/tt.txt n=20\n", "needs params, n and expect"),
    ("case c params=model/params/tt.txt n=20 expect=locked\n", "bad value"),
    ("case c params=model/params/tt.txt n=2O expect=lock\n", "bad value"),
    ("case c params=model/params/tt.txt n=20 expect=lock tabel=0.3\n", "unknown key"),
    ("case c params=model/params/tt.txt n=20 expect=lock n=16\n", "repeated"),
    ("case c params=model/params/tt.txt n=20 expect=cal_fail jump=1.1\n", "need expect=lock"),
    ("kase c params=model/params/tt.txt n=20 expect=lock\n", "expected 'case"),
    ("case c params=model/params/tt.txt n=20 expect=lock after=cal_fail\n", "after needs jump"),
])
def test_bringup_garbled_case_file_fails(built, tmp_path, text, says):
    f = tmp_path / "bringup_x.txt"
    if text is not None:
        f.write_text(text)
    proc = run(BRINGUP, f)
    assert proc.returncode == 1
    assert str(f) in proc.stderr and says in proc.stderr, proc.stderr
    assert "cases =" not in proc.stdout


def test_bringup_missing_parameter_file_fails(built, tmp_path):
    f = tmp_path / "bringup_x.txt"
    f.write_text("case c params=model/params/nope.txt n=20 expect=lock\n")
    proc = run(BRINGUP, f)
    assert proc.returncode == 1 and "nope.txt" in proc.stderr
    assert "cases =" not in proc.stdout


def test_logic_bench_judges_both_ways(built, tmp_path):
    """a reachable plant passes as a lock and fails as no-band; an unreachable one the other way round"""
    f = tmp_path / "logic_x.txt"
    f.write_text("plant tt params=model/params/tt.txt\n"
                 "case lock_ok   cold n=20\n"
                 "case lock_bad  cold n=20 table=0.3\n"
                 "case fail_ok   no_band n=20 table=0.3\n"
                 "case fail_bad  no_band n=20 table=1\n")
    proc = run(LOGIC, f)
    assert proc.returncode == 0, proc.stderr
    lines = {m.group(1): m.group(2) for m in re.finditer(r"^logic case tt\.(\w+)\s+(ok|FAIL)", proc.stdout, re.M)}
    assert lines == {"lock_ok": "ok", "lock_bad": "FAIL", "fail_ok": "ok", "fail_bad": "FAIL"}, proc.stdout
    assert figure(proc.stdout, "cases") == 4 and figure(proc.stdout, "failures") == 2


def test_bringup_bench_judges_both_ways(built, tmp_path):
    """the bring-up code locks a reachable plant and reports FAIL on an unreachable one; the opposite expectations
    are failures of the figure, and a listed miss counts apart"""
    f = tmp_path / "bringup_x.txt"
    f.write_text("case lock_ok   params=model/params/tt.txt n=16 expect=lock\n"
                 "case lock_bad  params=model/params/tt.txt n=16 expect=lock table=0.3\n"
                 "case fail_ok   params=model/params/tt.txt n=20 expect=cal_fail table=0.3\n"
                 "case fail_bad  params=model/params/tt.txt n=20 expect=cal_fail\n"
                 "case fail_miss params=model/params/tt.txt n=20 expect=cal_fail miss=a-pending-row\n")
    proc = run(BRINGUP, f)
    assert proc.returncode == 0, proc.stderr
    lines = {m.group(1): m.group(2) for m in re.finditer(r"^bringup case (\w+)\s+(ok|FAIL|MISS)", proc.stdout, re.M)}
    assert lines == {"lock_ok": "ok", "lock_bad": "FAIL", "fail_ok": "ok", "fail_bad": "FAIL",
                     "fail_miss": "MISS"}, proc.stdout
    assert figure(proc.stdout, "cases") == 5
    assert figure(proc.stdout, "failures") == 2
    assert figure(proc.stdout, "listed_misses") == 1
