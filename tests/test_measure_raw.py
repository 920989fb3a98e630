"""measure.raw: ngspice raw files read in both formats, against known content and against ngspice itself."""

import shutil
import subprocess

import numpy as np
import pytest

from measure.raw import RawError, read_plots, read_raw, write_raw

KNOWN = {
    "time": [0.0, 1e-12, 2.5e-12, 1e-9],
    "v(out)": [0.0, 0.9, 1.8, -0.25],
    "i(vdd)": [-1e-3, -2e-3, 0.0, 3.3e-6],
}


@pytest.fixture(params=["ascii", "binary"])
def known_raw(request, tmp_path):
    path = tmp_path / f"known_{request.param}.raw"
    write_raw(path, KNOWN, binary=request.param == "binary", title="known")
    return path


def test_known_content_reads_back_exactly(known_raw):
    plot = read_raw(known_raw)
    assert plot.names == ("time", "v(out)", "i(vdd)")
    assert plot.kinds == ("time", "voltage", "current")
    assert plot.plotname == "Transient Analysis"
    assert plot.n_points == 4
    for name, values in KNOWN.items():
        np.testing.assert_array_equal(plot[name], values)
    np.testing.assert_array_equal(plot.time, KNOWN["time"])
    np.testing.assert_array_equal(plot["V(OUT)"], KNOWN["v(out)"])  # ngspice lowers names


def test_missing_vector_fails(known_raw):
    plot = read_raw(known_raw)
    assert "v(in)" not in plot
    with pytest.raises(RawError, match="no vector 'v\\(in\\)'"):
        plot.vector("v(in)")


def test_missing_file_fails(tmp_path):
    with pytest.raises(RawError, match="cannot read"):
        read_raw(tmp_path / "absent.raw")


def test_empty_file_fails(tmp_path):
    path = tmp_path / "empty.raw"
    path.write_bytes(b"")
    with pytest.raises(RawError, match="empty"):
        read_raw(path)


def test_truncated_binary_fails(tmp_path):
    path = tmp_path / "cut.raw"
    write_raw(path, KNOWN, binary=True)
    path.write_bytes(path.read_bytes()[:-5])
    with pytest.raises(RawError, match="truncated binary"):
        read_raw(path)


def test_truncated_ascii_fails(tmp_path):
    path = tmp_path / "cut.raw"
    write_raw(path, KNOWN)
    lines = path.read_text().splitlines(keepends=True)
    path.write_text("".join(lines[:-3]))
    with pytest.raises(RawError, match="truncated ascii"):
        read_raw(path)


def test_truncated_header_fails(tmp_path):
    path = tmp_path / "cut.raw"
    write_raw(path, KNOWN, binary=True)
    text = path.read_bytes()
    path.write_bytes(text[:text.index(b"Binary:")])
    with pytest.raises(RawError, match="truncated header"):
        read_raw(path)


def test_extra_binary_bytes_fail(tmp_path):
    # a run that stopped with "No. Points" one short of the data written
    path = tmp_path / "extra.raw"
    write_raw(path, KNOWN, binary=True)
    path.write_bytes(path.read_bytes().replace(b"No. Points: 4", b"No. Points: 3"))
    with pytest.raises(RawError):
        read_raw(path)


@pytest.mark.parametrize("old, new, message", [
    (b"No. Points: 4", b"No. Points: four", "not a count"),
    (b"No. Variables: 3", b"No. Variables: 2", "does not parse"),
    (b"No. Variables: 3", b"No. Variables: 4", "variable line"),
    (b"Flags: real", b"Flags: complex", "complex"),
    (b"Flags: real", b"Flags: rael", "Flags"),
    (b"Plotname:", b"Plot name:", "unknown header"),
    (b"\t1\tv(out)\tvoltage", b"\t2\tv(out)\tvoltage", "variable line 1"),
    (b"\t1\tv(out)\tvoltage", b"\t1\tv(out)", "variable line 1"),
    (b"Title:", b"Title", "does not parse"),
])
def test_garbled_header_fails(tmp_path, old, new, message):
    path = tmp_path / "garbled.raw"
    write_raw(path, KNOWN, binary=True)
    data = path.read_bytes()
    assert old in data
    path.write_bytes(data.replace(old, new, 1))
    with pytest.raises(RawError, match=message):
        read_raw(path)


def test_garbled_ascii_values_fail(tmp_path):
    path = tmp_path / "garbled.raw"
    write_raw(path, KNOWN)
    text = path.read_text()
    path.write_text(text.replace(" 2\t", " 7\t", 1))
    with pytest.raises(RawError, match="numbered 7"):
        read_raw(path)
    path.write_text(text.replace("9.0000000000000002e-01", "9.0000000000000002e-01x", 1))
    with pytest.raises(RawError, match="does not parse"):
        read_raw(path)


def test_plots_chosen_by_name_or_index(tmp_path):
    op, tran = tmp_path / "op.raw", tmp_path / "tran.raw"
    write_raw(op, {"v(vdd)": [1.8], "v(out)": [0.9]}, plotname="Operating Point", binary=True)
    write_raw(tran, KNOWN, binary=True)
    both = tmp_path / "both.raw"
    both.write_bytes(op.read_bytes() + tran.read_bytes())
    assert [p.plotname for p in read_plots(both)] == ["Operating Point", "Transient Analysis"]
    with pytest.raises(RawError, match="holds 2 plots"):
        read_raw(both)
    np.testing.assert_array_equal(read_raw(both, "transient analysis")["v(out)"], KNOWN["v(out)"])
    assert read_raw(both, 0)["v(out)"][0] == 0.9
    with pytest.raises(RawError, match="not time"):
        read_raw(both, 0).time
    with pytest.raises(RawError, match="no plot 2"):
        read_raw(both, 2)
    with pytest.raises(RawError, match="0 plots named"):
        read_raw(both, "AC Analysis")


DECK = """raw format check: a 3 V source into 3 kohm, and a 1 GHz clock through 50 ohm into 10 fF
Vdd vdd 0 DC 3
R1 vdd 0 3k
Vclk clk 0 PULSE(0 1.8 0.2n 50p 50p 450p 1n)
Rs clk out 50
Cl out 0 10f
.tran 10p 3n
.control
set num_threads=1
run
set filetype=ascii
write {ascii} v(vdd) v(out) i(vdd)
set filetype=binary
write {binary} v(vdd) v(out) i(vdd)
.endc
.end
"""


def test_ngspice_raw_files_read_alike(tmp_path):
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not on PATH: this check can't run"
    ascii_raw, binary_raw = tmp_path / "a.raw", tmp_path / "b.raw"
    deck = tmp_path / "check.sp"
    deck.write_text(DECK.format(ascii=ascii_raw, binary=binary_raw))
    subprocess.run([ngspice, "-b", str(deck)], cwd=tmp_path, check=True, capture_output=True, timeout=60)
    a, b = read_raw(ascii_raw), read_raw(binary_raw)
    assert a.names == b.names == ("time", "v(vdd)", "v(out)", "i(vdd)")
    assert a.kinds == ("time", "voltage", "voltage", "current")
    np.testing.assert_allclose(a.values, b.values, rtol=1e-14, atol=1e-20)  # ascii keeps 16 digits
    assert a.time[0] == 0 and a.time[-1] == pytest.approx(3e-9)
    np.testing.assert_allclose(b["v(vdd)"], 3.0)
    np.testing.assert_allclose(b["i(vdd)"], -1e-3, rtol=1e-9)  # delivering: negative
    out = b["v(out)"]
    assert out[b.time < 0.2e-9].max() < 1e-6 and out[(b.time > 0.5e-9) & (b.time < 0.6e-9)].min() > 1.7


BATCH_DECK = """batch raw check: a 3 V source into 3 kohm
Vdd vdd 0 DC 3
R1 vdd 0 3k
{option}
.tran 10p 1n
.end
"""


@pytest.mark.parametrize("option", ["", ".options filetype=ascii"])
def test_ngspice_batch_raw_file(tmp_path, option):
    # ngspice -b -r writes its own layout ("0\t\t<value>" in ascii, a padded point count)
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not on PATH: this check can't run"
    deck, raw = tmp_path / "batch.sp", tmp_path / "batch.raw"
    deck.write_text(BATCH_DECK.format(option=option))
    subprocess.run([ngspice, "-b", "-r", str(raw), str(deck)], cwd=tmp_path, check=True, capture_output=True,
                   timeout=60)
    plot = read_raw(raw)
    assert plot.names == ("time", "v(vdd)", "i(vdd)")
    assert plot.time[-1] == pytest.approx(1e-9)
    np.testing.assert_allclose(plot["v(vdd)"], 3.0)
    np.testing.assert_allclose(plot["i(vdd)"], -1e-3, rtol=1e-9)
