import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))
import netlist  # noqa: E402
import rawfile  # noqa: E402
import stress  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")


def write_raw(path, vectors, binary=True):
    names = list(vectors)
    points = len(vectors[names[0]])
    header = [
        "Title: test", "Date: today", "Plotname: Transient Analysis", "Flags: real",
        f"No. Variables: {len(names)}", f"No. Points: {points}", "Variables:",
    ]
    for index, name in enumerate(names):
        kind = "time" if name == "time" else "voltage"
        header.append(f"\t{index}\t{name}\t{kind}")
    table = np.column_stack([vectors[n] for n in names])
    with open(path, "wb") as handle:
        if binary:
            handle.write(("\n".join(header) + "\nBinary:\n").encode())
            handle.write(table.astype("<f8").tobytes())
        else:
            handle.write(("\n".join(header) + "\nValues:\n").encode())
            for row_index, row in enumerate(table):
                handle.write(f" {row_index}".encode())
                for value in row:
                    handle.write(f"\t{value:.9e}\n".encode())


def test_flatten_names_devices():
    found = list(netlist.devices(os.path.join(CASES, "stress_top.sp"), stress.HV_MODELS))
    names = {name: nets for name, _, nets in found}
    assert names["xdut.xa.xm1"] == ["out", "xdut.mid", "0", "0"]
    assert names["xdut.xb.xm1"] == ["vdd", "xdut.mid", "out", "out"]
    assert len(found) == 3


@pytest.mark.parametrize("binary", [True, False])
def test_known_worst_pair(tmp_path, binary):
    time = np.linspace(0, 1e-6, 11)
    base = {
        "time": time,
        "out": np.full(11, 1.0),
        "xdut.mid": np.full(11, 0.5),
        "vdd": np.full(11, 2.5),
        "xdut.g": np.full(11, 0.2),
    }
    base["out"][6] = -0.9
    raw = tmp_path / "run.raw"
    write_raw(raw, base, binary)
    vectors = rawfile.read(raw)
    found = list(netlist.devices(os.path.join(CASES, "stress_top.sp"), stress.HV_MODELS))
    volts, device = stress.worst_stress(vectors, found)
    assert volts == pytest.approx(3.4)
    assert device == "xdut.xb.xm1"


def test_order_does_not_matter(tmp_path):
    time = np.linspace(0, 1e-6, 5)
    vectors = {"time": time, "out": np.full(5, 1.0), "xdut.mid": np.full(5, 0.5), "vdd": np.full(5, 2.5),
               "xdut.g": np.full(5, 0.2)}
    found = list(netlist.devices(os.path.join(CASES, "stress_top.sp"), stress.HV_MODELS))
    forward = stress.worst_stress(vectors, found)
    backward = stress.worst_stress(vectors, list(reversed(found)))
    assert forward == backward
    assert forward[0] == pytest.approx(2.3)
    assert forward[1] == "xdut.xc.xm2"


def test_missing_node_fails(tmp_path):
    time = np.linspace(0, 1e-6, 5)
    vectors = {"time": time, "out": np.zeros(5)}
    found = list(netlist.devices(os.path.join(CASES, "stress_top.sp"), stress.HV_MODELS))
    with pytest.raises(rawfile.RawError):
        stress.worst_stress(vectors, found)


def test_garbled_raw_fails(tmp_path):
    raw = tmp_path / "run.raw"
    raw.write_bytes(b"Title: x\nNo. Variables: 2\nNo. Points: 3\nVariables:\n\t0\ttime\ttime\nBinary:\n\x00\x01")
    with pytest.raises(rawfile.RawError):
        rawfile.read(raw)


def test_missing_raw_fails(tmp_path):
    with pytest.raises(rawfile.RawError):
        rawfile.read(tmp_path / "none.raw")


def test_port_count_mismatch_fails(tmp_path):
    deck = tmp_path / "bad.sp"
    deck.write_text("bad\n.subckt cell a b\nxm1 a b a a sg13_hv_nmos w=1u l=1u\n.ends\nx1 n1 cell\n.end\n")
    with pytest.raises(netlist.NetlistError):
        list(netlist.devices(deck, stress.HV_MODELS))


def test_main_prints_figure(tmp_path, capsys):
    time = np.linspace(0, 1e-6, 5)
    vectors = {"time": time, "out": np.full(5, 1.0), "xdut.mid": np.full(5, 0.5), "vdd": np.full(5, 2.5),
               "xdut.g": np.full(5, 0.2)}
    raw = tmp_path / "run.raw"
    write_raw(raw, vectors)
    assert stress.main(["--deck", os.path.join(CASES, "stress_top.sp"), "--raw", str(raw)]) == 0
    assert "stress_v = 2.3000" in capsys.readouterr().out
    assert stress.main(["--deck", os.path.join(CASES, "stress_top.sp"), "--raw", str(tmp_path / "x.raw")]) == 1


def test_saved_names_in_v_form():
    time = np.linspace(0, 1e-6, 5)
    vectors = {"time": time, "v(out)": np.full(5, 1.0), "v(xdut.mid)": np.full(5, 0.5), "v(vdd)": np.full(5, 2.5),
               "v(xdut.g)": np.full(5, 0.2)}
    found = list(netlist.devices(os.path.join(CASES, "stress_top.sp"), stress.HV_MODELS))
    assert stress.worst_stress(vectors, found) == (pytest.approx(2.3), "xdut.xc.xm2")
