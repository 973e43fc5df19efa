"""Record reader tests on synthetic waveforms"""

import numpy as np
import pytest

from ennsar3b import metrics, raw, record
from ennsar3b.converter import ideal_code

VDD, PERIOD, FIRST = 1.2, 1 / 150e6, 1e-9
EDGES = 20
TRACK_DELAY = 1.0e-9


def square(time, starts, width, rise=50e-12):
    wave = np.zeros_like(time)
    for start in starts:
        wave = np.maximum(wave, np.clip((time - start) / rise, 0, 1) * np.clip((start + width + rise - time) / rise, 0, 1))
    return VDD * wave


def synthetic(code_lag=1, late_timeout=()):
    time = np.arange(0, FIRST + (EDGES + 0.5) * PERIOD, 2e-12)
    rises = FIRST + PERIOD * np.arange(EDGES) - 25e-12
    vd = 0.7 * np.sin(2 * np.pi * 31 / 64 * (time - FIRST) / PERIOD + 0.1)
    codes = ideal_code(0.7 * np.sin(2 * np.pi * 31 / 64 * np.arange(EDGES) + 0.1))
    vectors = {"time": time, "v(clk)": square(time, rises, PERIOD / 2 - 50e-12),
               "v(srcp)": 0.6 + vd / 2, "v(srcn)": 0.6 - vd / 2}

    # Track edge 1.0 ns after each falling clk edge, high until the next aperture
    vectors["v(xadc.trk)"] = square(time, rises + PERIOD / 2 - 50e-12 + TRACK_DELAY, PERIOD / 2 - TRACK_DELAY + 0.3e-9)

    # Codes change 0.3 ns after the edge that follows their sample
    bits = np.zeros((time.size, 6))
    valid = np.zeros(time.size)
    for n in range(EDGES - code_lag):
        when = time >= FIRST + (n + code_lag) * PERIOD + 0.3e-9
        bits[when] = (codes[n] >> np.arange(6)) & 1
        valid[when] = 1.0
    for bit in range(6):
        vectors[f"v(code{bit})"] = VDD * bits[:, bit]
    vectors["v(valid)"] = VDD * valid

    # Two decisions a conversion, the second 1.9 ns after the edge
    starts = FIRST + PERIOD * np.arange(EDGES)
    done_one = [start + (1.8e-9 if index in late_timeout else 0.8e-9) for index, start in enumerate(starts)]
    vectors["v(xadc.done)"] = np.maximum(square(time, done_one, 0.3e-9), square(time, starts + 2.0e-9, 1.0e-9))
    vectors["v(xadc.tmo1)"] = square(time, starts + 1.6e-9, 1.0e-9)
    for k in range(1, 8):
        outn = VDD - square(time, starts + 0.6e-9, 0.3e-9) - square(time, starts + (1.85e-9 + k * 0.01e-9), 1.0e-9)
        vectors[f"v(xadc.outn{k})"] = outn
        vectors[f"v(xadc.outp{k})"] = np.full(time.size, VDD)
    return vectors, codes


def test_conversions_read_codes_of_their_own_edge():
    vectors, codes = synthetic()
    items = record.conversions(vectors, VDD, 3, 16, plates=False)
    assert [item.code for item in items] == codes[3:19].tolist()
    assert metrics.code_error_lsb([i.code for i in items], [i.differential for i in items]) == 0
    assert all(item.converted for item in items)


def test_conversions_catch_codes_one_edge_late():
    vectors, _ = synthetic(code_lag=2)
    items = record.conversions(vectors, VDD, 3, 16, plates=False)
    assert metrics.code_error_lsb([i.code for i in items], [i.differential for i in items]) > 4


def test_timeout_before_first_done_is_not_converted():
    vectors, _ = synthetic(late_timeout=(5, 9))
    items = record.conversions(vectors, VDD, 3, 16, plates=False)
    assert sum(item.converted for item in items) == 14


def test_margin_from_last_decision():
    vectors, _ = synthetic()
    items = record.conversions(vectors, VDD, 3, 16, plates=False)
    margin = metrics.margin_ns([i.end for i in items], [i.last_decision for i in items], [i.settled for i in items])
    # The track edge starts 75 ps short of half a period plus its delay after the clk crossing,
    # and it and the last output both cross half their swing 25 ps into their edges
    expected = PERIOD / 2 - 75e-12 + TRACK_DELAY - (1.85e-9 + 7 * 0.01e-9)
    assert margin == pytest.approx(expected * 1e9, abs=0.01)


def plated(late_plate=False):
    vectors, codes = synthetic()
    time = vectors["time"]
    starts = FIRST + PERIOD * np.arange(EDGES)

    # c2 high from 1.0 ns after the edge, and ck of cycle 2 from 1.2 ns until it falls at 2.225 ns
    vectors["v(xadc.c2)"] = square(time, starts + 1.0e-9, 1.5e-9)
    vectors["v(xadc.ck)"] = np.maximum(square(time, starts + 0.3e-9, 0.45e-9), square(time, starts + 1.2e-9, 1.0e-9))

    # A plate steps 1.0 ns after each edge and holds from 1.5 ns, or creeps on with 0.5 ns when late
    for name in record.plate_names():
        vectors[f"v({name})"] = np.full(time.size, 0.2)
    if late_plate:
        since = time - starts[np.clip(np.searchsorted(starts, time) - 1, 0, EDGES - 1)] - 1.0e-9
        vectors["v(xadc.bp1_0)"] = 0.2 + 0.1 * np.where(since > 0, 1 - np.exp(-since / 0.5e-9), 0)
    else:
        vectors["v(xadc.bp1_0)"] = 0.2 + 0.1 * square(time, starts + 1.0e-9, 0.5e-9, rise=1e-12) / VDD

    # The comparators' reset kicks a plate by 10 mV 0.1 ns after ck falls
    vectors["v(xadc.bn1_0)"] = 0.2 + 0.01 * square(time, starts + 2.3e-9, 0.2e-9, rise=1e-12) / VDD
    return vectors


def test_settling_stops_where_cycle_two_ends():
    items = record.conversions(plated(), VDD, 3, 16)
    for item in items:
        assert item.settled - item.edge == pytest.approx(1.5e-9, abs=5e-12)


def test_plate_still_moving_at_the_end_of_cycle_two_counts():
    # ck falls 2.225 ns after the edge, and the plate stays within LSB/8 of its level there
    # from 1.0 + 0.5 ln(1 / (e^-2.43 + LSB/8 / 0.1)) = 2.063 ns
    items = record.conversions(plated(late_plate=True), VDD, 3, 16)
    for item in items:
        assert item.settled - item.edge == pytest.approx(2.063e-9, abs=5e-12)


def test_short_record_fails():
    vectors, _ = synthetic()
    with pytest.raises(metrics.RecordError):
        record.conversions(vectors, VDD, 3, 30, plates=False)


def test_missing_vector_fails():
    for name in ("v(xadc.tmo1)", "v(xadc.trk)"):
        vectors, _ = synthetic()
        del vectors[name]
        with pytest.raises(raw.RawError):
            record.conversions(vectors, VDD, 3, 16, plates=False)


def write_raw(path, names, values, binary=True, points=None):
    header = ["Title: test", "Date: none", "Plotname: Transient Analysis", "Flags: real",
              f"No. Variables: {len(names)}", f"No. Points: {points or values.shape[0]}", "Variables:"]
    header += [f"\t{index}\t{name}\t{'time' if index == 0 else 'voltage'}" for index, name in enumerate(names)]
    if binary:
        path.write_bytes(("\n".join(header) + "\nBinary:\n").encode() + values.astype("<f8").tobytes())
    else:
        rows = [f"{index}\t" + "\n\t".join(f"{value:.9e}" for value in row) for index, row in enumerate(values)]
        path.write_text("\n".join(header) + "\nValues:\n" + "\n".join(rows) + "\n")


def test_raw_reader_binary_and_ascii(tmp_path):
    values = np.column_stack([np.linspace(0, 1e-9, 5), np.arange(5.0), -np.arange(5.0)])
    for binary in (True, False):
        path = tmp_path / f"run{binary}.raw"
        write_raw(path, ["time", "v(a)", "i(vdd)"], values, binary)
        vectors = raw.read(path)
        assert np.allclose(raw.voltage(vectors, "a"), np.arange(5.0))
        assert np.allclose(raw.current(vectors, "vdd"), -np.arange(5.0))


def test_raw_reader_rejects_bad_files(tmp_path):
    with pytest.raises(raw.RawError):
        raw.read(tmp_path / "absent.raw")
    garbled = tmp_path / "garbled.raw"
    garbled.write_text("Title: x\nthis is not a raw file\n")
    with pytest.raises(raw.RawError):
        raw.read(garbled)
    short = tmp_path / "short.raw"
    write_raw(short, ["time", "v(a)"], np.ones((4, 2)), points=8)
    with pytest.raises(raw.RawError):
        raw.read(short)
