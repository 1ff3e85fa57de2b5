import pytest

from bench import bias_start


def _table(path, names, rows):
    lines = [" ".join(["time", *names])] + [" ".join(f"{value:.9e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")
    return path


# READINGS

def test_read_state_takes_both_times_and_strips_branches(tmp_path):
    path = _table(tmp_path / "start.txt", ["ibn", "xbias.sref", "vdd#branch"],
                  [[384e-9, 0.41, 0.17, -1e-4], [392e-9, 0.0, 0.0, 0.0], [400e-9, 0.42, 0.18, -2e-4]])
    first, last = bias_start.read_state(path, 384e-9, 400e-9)
    assert first == {"ibn": pytest.approx(0.41), "xbias.sref": pytest.approx(0.17)}
    assert last == {"ibn": pytest.approx(0.42), "xbias.sref": pytest.approx(0.18)}


def test_read_state_fails_when_the_run_stops_short(tmp_path):
    path = _table(tmp_path / "start.txt", ["ibn"], [[384e-9, 0.41], [396e-9, 0.42]])
    with pytest.raises(ValueError):
        bias_start.read_state(path, 384e-9, 400e-9)


def test_read_state_fails_without_a_point_at_the_check(tmp_path):
    path = _table(tmp_path / "start.txt", ["ibn"], [[384.03e-9, 0.41], [400e-9, 0.42]])
    with pytest.raises(ValueError):
        bias_start.read_state(path, 384e-9, 400e-9)


def test_read_state_fails_on_a_garbled_row(tmp_path):
    path = tmp_path / "start.txt"
    path.write_text("time ibn xcp.xn\n3.84e-07 0.41 0.07\n4.0e-07 0.42\n")
    with pytest.raises(ValueError):
        bias_start.read_state(path, 384e-9, 400e-9)


# SETTLING

NODES = {"ibp": 0.24, "ibn": 0.40, "vcasn": 0.33, "vcasp": 0.30, "vrh": 0.50, "vrl": 0.34, "vmid": 0.42, "vc": 0.42, "xbias.refg": 0.34}


def test_steady_state_returns_the_later_reading():
    later = dict(NODES, ibn=0.4003)
    assert bias_start.steady_state(NODES, later)["ibn"] == pytest.approx(0.4003)


def test_steady_state_fails_on_a_node_that_still_moves_either_way():
    for change in (+2e-3, -2e-3):
        with pytest.raises(ValueError, match="xbias.refg"):
            bias_start.steady_state(NODES, dict(NODES, **{"xbias.refg": 0.34 + change}))


def test_steady_state_fails_without_the_bias_outputs():
    partial = {name: value for name, value in NODES.items() if name != "ibn"}
    with pytest.raises(ValueError):
        bias_start.steady_state(partial, partial)


# DECK

def test_icp_sources_follow_the_code_bits():
    lines = bias_start.icp_sources(20, 0.7)
    assert lines == ["VICP0 ICP0 0 0", "VICP1 ICP1 0 0", "VICP2 ICP2 0 0.7",
                     "VICP3 ICP3 0 0", "VICP4 ICP4 0 0.7", "VICP5 ICP5 0 0"]


def test_icp_sources_refuse_a_code_out_of_range():
    with pytest.raises(ValueError):
        bias_start.icp_sources(64, 0.7)


def test_reference_rises_at_one_nanosecond_and_every_period_after():
    words = bias_start.reference_source(0.7, 9e-9).split()
    points = list(zip(map(float, words[0::2]), map(float, words[1::2])))
    rises = [t for (t, v), (_, before) in zip(points[1:], points[:-1]) if v == 0.7 and before == 0.0]
    assert rises == pytest.approx([1.01e-9, 5.01e-9, 9.01e-9])
    assert points[0] == (0.0, 0.0)


def test_deck_reads_whole_periods():
    text = bias_start.deck_text("h.sp", "n.sp", 0.7, 20, cycles=10, check_cycles=2)
    assert "tran 1p 4.000000e-08 3.199800e-08" in text
    assert "Vmark mark 0 pwl(0 0 3.200000e-08 0" in text


# NODES FOR THE LOOP DECK

STATE = {"vdd": 0.7, "ref": 0.0, "refin": 0.0, "xrefbuf.mid": 0.7, "icp2": 0.7, "icpx": 0.1, "ibn": 0.40,
         "xbias.sref": 0.34, "xcp.xn": 0.0, "t3": 0.36, "tail": 0.5, "xladder.tap3": 0.36, "vc": 0.42}


def test_loop_nodes_keep_the_blocks_supply_and_code_but_not_the_reference_buffer():
    found = bias_start.loop_nodes(STATE)
    assert set(found) == {"vdd", "icp2", "ibn", "xbias.sref", "xcp.xn", "vc"}


def test_loop_nodes_put_the_ladder_under_its_instance():
    found = bias_start.loop_nodes(STATE, ladder="xadc")
    assert found["xadc.t3"] == pytest.approx(0.36)
    assert found["xadc.xladder.tap3"] == pytest.approx(0.36)
    assert "xadc.tail" not in found and "t3" not in found
