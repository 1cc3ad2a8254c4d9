import pytest

import pdcurrent_bench as bench


def raw_text(names, rows):
    lines = ["Title: pdcurrent", "Plotname: Transient Analysis", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {len(rows)}", "Variables:"]
    lines += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    lines.append("Values:")
    for point, row in enumerate(rows):
        lines.append(f" {point}\t{row[0]:.6e}")
        lines += [f"\t{value:.6e}" for value in row[1:]]
    return "\n".join(lines) + "\n"


NAMES = ["time", "v(vdd)", "v(xdut.xptat.net1)", "v(xdut.xoscp.vc)", "i(vdd)", "v(xdut.x1.xm1.m0#dbody)"]


def write(tmp_path, name, rows, names=NAMES):
    path = tmp_path / name
    path.write_text(raw_text(names, rows))
    return path


def test_last_point_is_read(tmp_path):
    path = write(tmp_path, "a.raw", [[0, 1.8, 0.0, 1.2, -1e-9, 0.0], [1e-6, 1.8, 0.25, 1.19, -2e-9, 0.1]])
    state = bench.read_raw(path)
    assert state["v(xdut.xptat.net1)"] == pytest.approx(0.25)
    assert state["v(xdut.xoscp.vc)"] == pytest.approx(1.19)


def test_only_inner_nodes_count(tmp_path):
    state = bench.read_raw(write(tmp_path, "a.raw", [[0, 1.8, 0.1, 1.2, 0, 0]]))
    assert bench.inner_nodes(state) == ["xdut.xoscp.vc", "xdut.xptat.net1"]


@pytest.mark.parametrize("first, second", [(0.0, 0.06), (0.06, 0.0)])
def test_a_node_apart_by_more_than_50_mv_counts_either_way(tmp_path, first, second):
    low = bench.read_raw(write(tmp_path, "low.raw", [[0, 1.8, first, 1.2, 0, 0]]))
    high = bench.read_raw(write(tmp_path, "high.raw", [[0, 1.8, second, 1.2, 0, 0]]))
    assert bench.differing(low, high) == ["xdut.xptat.net1"]


def test_nodes_within_50_mv_are_defined(tmp_path):
    low = bench.read_raw(write(tmp_path, "low.raw", [[0, 1.8, 0.0, 1.2, 0, 0]]))
    high = bench.read_raw(write(tmp_path, "high.raw", [[0, 1.8, 0.04, 1.16, 0, 0]]))
    assert bench.differing(low, high) == []


def test_truncated_raw_fails(tmp_path):
    path = write(tmp_path, "a.raw", [[0, 1.8, 0.1, 1.2, 0, 0], [1e-6, 1.8, 0.1, 1.2, 0, 0]])
    path.write_text(path.read_text().rsplit("\n", 3)[0])
    with pytest.raises(bench.BenchError):
        bench.read_raw(path)


def test_garbled_raw_fails(tmp_path):
    path = write(tmp_path, "a.raw", [[0, 1.8, 0.1, 1.2, 0, 0]])
    path.write_text(path.read_text().replace("1.200000e+00", "1.2x0"))
    with pytest.raises(bench.BenchError):
        bench.read_raw(path)


def test_missing_header_fails(tmp_path):
    path = tmp_path / "a.raw"
    path.write_text("Values:\n 0\t0\n")
    with pytest.raises(bench.BenchError):
        bench.read_raw(path)


def test_runs_with_no_inner_node_fail(tmp_path):
    names = ["time", "v(vdd)"]
    low = bench.read_raw(write(tmp_path, "low.raw", [[0, 1.8]], names))
    with pytest.raises(bench.BenchError):
        bench.differing(low, low)
