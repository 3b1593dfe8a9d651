import math

import numpy as np
import pytest

from sizing import lookup, sweep, tables

VTH = 0.45
GAIN = 400e-6
WIDTH = 5.0


def square_law(vgs):
    """Saturated square-law device: Id = k/2 Vov^2, so gm/ID = 2/Vov."""
    overdrive = vgs - VTH
    ids = GAIN / 2 * overdrive ** 2
    gm = GAIN * overdrive
    return ids, gm


def square_law_table(l_um=0.15, vds=0.9):
    vgs = np.round(np.arange(VTH + 0.05, 1.8001, 0.01), 6)
    ids, gm = square_law(vgs)
    derived = tables.derive(vgs, vds, l_um, WIDTH, ids, gm, 0.05 * gm, np.full_like(vgs, 10e-15),
                            np.full_like(vgs, VTH), vgs - VTH)
    return derived


def stacked(*parts):
    return {name: np.concatenate([part[name] for part in parts]) for name in tables.DEVICE_COLUMNS}


def test_derive_gm_id_and_ft():
    ids, gm = square_law(np.array([VTH + 0.2]))
    cgg = np.array([20e-15])
    row = tables.derive(np.array([-0.65]), -0.9, 0.15, WIDTH, -ids, -gm, gm / 50, cgg,
                        np.array([-VTH]), np.array([-0.2]))
    assert row["gm_id_per_v"][0] == pytest.approx(10.0)
    assert row["id_ua_per_um"][0] == pytest.approx(GAIN / 2 * 0.04 / WIDTH * 1e6)
    assert row["ft_ghz"][0] == pytest.approx(GAIN * 0.2 / (2 * math.pi * 20e-15) / 1e9)
    assert row["cgg_ff_per_um"][0] == pytest.approx(4.0)
    assert row["gm_gds"][0] == pytest.approx(50.0)
    assert row["vgs_v"][0] == pytest.approx(0.65)
    assert row["vds_v"][0] == pytest.approx(0.9)


def test_derive_rejects_zero_current():
    with pytest.raises(tables.TableError):
        tables.derive(np.array([0.5]), 0.9, 0.15, WIDTH, np.array([0.0]), np.array([1e-6]),
                      np.array([1e-7]), np.array([1e-15]), np.array([0.4]), np.array([0.1]))


def test_lookup_square_law_point():
    point = tables.at_gm_id(square_law_table(), 0.15, 0.9, 10.0)
    assert point["vgs_v"] == pytest.approx(VTH + 0.2, abs=1e-3)
    assert point["id_ua_per_um"] == pytest.approx(GAIN / 2 * 0.04 / WIDTH * 1e6, rel=0.01)
    assert point["ft_ghz"] == pytest.approx(GAIN * 0.2 / (2 * math.pi * 10e-15) / 1e9, rel=0.01)


def test_lookup_picks_length_and_vds():
    table = stacked(square_law_table(0.15, 0.9), square_law_table(0.5, 0.9), square_law_table(0.15, 0.3))
    table["id_ua_per_um"][table["l_um"] == 0.5] *= 3
    table["id_ua_per_um"][table["vds_v"] == 0.3] *= 7
    base = tables.at_gm_id(table, 0.15, 0.9, 8.0)["id_ua_per_um"]
    assert tables.at_gm_id(table, 0.5, 0.9, 8.0)["id_ua_per_um"] == pytest.approx(3 * base)
    assert tables.at_gm_id(table, 0.15, 0.3, 8.0)["id_ua_per_um"] == pytest.approx(7 * base)
    with pytest.raises(LookupError):
        tables.at_gm_id(table, 0.25, 0.9, 8.0)
    with pytest.raises(LookupError):
        tables.at_gm_id(table, 0.15, 0.6, 8.0)


def test_lookup_takes_highest_gate_voltage_crossing():
    table = square_law_table()
    hump = table["vgs_v"] < VTH + 0.1
    table["gm_id_per_v"][hump] = 5.0
    point = tables.at_gm_id(table, 0.15, 0.9, 5.0)
    assert point["vgs_v"] == pytest.approx(VTH + 0.4, abs=1e-3)


def test_lookup_out_of_range():
    with pytest.raises(LookupError):
        tables.at_gm_id(square_law_table(), 0.15, 0.9, 60.0)
    with pytest.raises(LookupError):
        tables.at_gm_id(square_law_table(), 0.15, 0.9, 0.5)


def write_device(folder, device, corner, table):
    rows = np.column_stack([table[name] for name in tables.DEVICE_COLUMNS]).tolist()
    tables.write_table(tables.device_path(folder, device, corner), tables.DEVICE_COLUMNS, rows)


def test_table_round_trip(tmp_path):
    write_device(tmp_path, "nfet_01v8", "tt", square_law_table())
    table = tables.read_device_table(tables.device_path(tmp_path, "nfet_01v8", "tt"))
    assert tables.at_gm_id(table, 0.15, 0.9, 10.0)["vgs_v"] == pytest.approx(VTH + 0.2, abs=1e-3)


@pytest.mark.parametrize("text", [
    "",
    "l_um,vds_v\n0.15,0.9\n",
    ",".join(tables.DEVICE_COLUMNS) + "\n",
    ",".join(tables.DEVICE_COLUMNS) + "\n" + ",".join(["1"] * 10) + "\n",
    ",".join(tables.DEVICE_COLUMNS) + "\n" + ",".join(["1"] * 10 + ["x"]) + "\n",
    ",".join(tables.DEVICE_COLUMNS) + "\n" + ",".join(["1"] * 10 + ["nan"]) + "\n",
])
def test_garbled_table_raises(tmp_path, text):
    path = tmp_path / "nfet_01v8_tt.csv"
    path.write_text(text)
    with pytest.raises(tables.TableError):
        tables.read_device_table(path)


def test_missing_table_raises(tmp_path):
    with pytest.raises(tables.TableError):
        tables.read_device_table(tmp_path / "nfet_01v8_tt.csv")
    with pytest.raises(tables.TableError):
        tables.read_delay_table(tmp_path / "delay_tt.csv")


def test_lookup_command(tmp_path, capsys):
    write_device(tmp_path, "nfet_01v8_lvt", "tt", square_law_table())
    assert lookup.main(["nfet_01v8_lvt", "tt", "--l", "0.15", "--gm-id", "10", "--tables", str(tmp_path)]) == 0
    printed = dict(line.strip().split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    assert float(printed["vgs_v"]) == pytest.approx(VTH + 0.2, abs=1e-3)


@pytest.mark.parametrize("arguments, message", [
    (["nfet_01v8_lvt", "nokit", "--l", "0.15", "--gm-id", "10"], "no corner nokit"),
    (["nfet_07v7", "tt", "--l", "0.15", "--gm-id", "10"], "no device nfet_07v7"),
    (["pfet_01v8", "tt", "--l", "0.15", "--gm-id", "10"], "no table"),
    (["delay", "nokit", "--wn", "1", "--ratio", "2"], "no corner nokit"),
    (["delay", "tt", "--wn", "1", "--ratio", "2"], "no table"),
])
def test_lookup_command_refuses(tmp_path, capsys, arguments, message):
    write_device(tmp_path, "nfet_01v8_lvt", "tt", square_law_table())
    assert lookup.main(arguments + ["--tables", str(tmp_path)]) == 1
    assert message in capsys.readouterr().err


def ramp(time, start, length, vdd, rising):
    level = np.clip((time - start) / length, 0, 1) * vdd
    return level if rising else vdd - level


def test_cell_delays_known_edges():
    vdd = 1.8
    time = np.arange(0, 2e-9, 1e-12)
    wave_in = np.where(time < 1e-9, ramp(time, 200e-12, 50e-12, vdd, True),
                       ramp(time, 1200e-12, 100e-12, vdd, False))
    wave_out = np.where(time < 1e-9, ramp(time, 240e-12, 40e-12, vdd, False),
                        ramp(time, 1270e-12, 80e-12, vdd, True))
    timing = tables.cell_delays(time, wave_in, wave_out, vdd)
    assert timing["tphl_ps"] == pytest.approx(35.0, abs=0.1)
    assert timing["tplh_ps"] == pytest.approx(60.0, abs=0.1)
    assert timing["in_rise_ps"] == pytest.approx(30.0, abs=0.1)
    assert timing["in_fall_ps"] == pytest.approx(60.0, abs=0.1)
    assert timing["out_fall_ps"] == pytest.approx(24.0, abs=0.1)
    assert timing["out_rise_ps"] == pytest.approx(48.0, abs=0.1)


def test_cell_delays_needs_an_inverting_output():
    vdd = 1.8
    time = np.arange(0, 2e-9, 1e-12)
    wave_in = np.where(time < 1e-9, ramp(time, 200e-12, 50e-12, vdd, True),
                       ramp(time, 1200e-12, 50e-12, vdd, False))
    with pytest.raises(tables.TableError):
        tables.cell_delays(time, wave_in, wave_in.copy() * 0, vdd)


def test_crossing_garbled_input():
    with pytest.raises(tables.TableError):
        tables.crossing([0.0], [0.0], 0.9, True)
    with pytest.raises(tables.TableError):
        tables.crossing([0.0, 1.0, 2.0], [0.0, 1.0], 0.9, True)


def test_delay_rows(tmp_path):
    rows = [["inv", 1, 2, 2, 30, 31, 20, 21, 22, 23], ["nand2_a", 1, 2, 2, 40, 41, 20, 21, 22, 23],
            ["inv", 2, 2, 4, 25, 26, 20, 21, 22, 23]]
    path = tables.delay_path(tmp_path, "tt")
    tables.write_table(path, tables.DELAY_COLUMNS, rows)
    table = tables.read_delay_table(path)
    assert [row["tphl_ps"] for row in tables.delay_rows(table, 1, 2)] == [30, 40]
    assert tables.delay_rows(table, 2, 2, "inv")[0]["tplh_ps"] == 26
    with pytest.raises(LookupError):
        tables.delay_rows(table, 0.5, 2)
    with pytest.raises(LookupError):
        tables.delay_rows(table, 2, 2, "nand2_a")


def slope_case(scale):
    vgs = np.round(np.arange(0.5, 1.8001, 0.01), 6)
    ids, gm = square_law(vgs)
    return tables.derive(vgs, 0.9, 0.15, WIDTH, ids, gm * scale, gm, np.full_like(vgs, 1e-15), vgs, vgs)


def test_slope_check_reports_worst_in_both_orders():
    near = slope_case(1.0)
    far = slope_case(1.25)
    assert sweep.check_slope(near, "near") == pytest.approx(0.0, abs=0.01)
    assert sweep.check_slope(far, "far") == pytest.approx(0.2, abs=0.01)
    first = dict(near)
    first["gm_id_per_v"] = np.where(np.arange(near["vgs_v"].size) < 40, far["gm_id_per_v"], near["gm_id_per_v"])
    last = dict(near)
    last["gm_id_per_v"] = np.where(np.arange(near["vgs_v"].size) >= 90, far["gm_id_per_v"], near["gm_id_per_v"])
    assert sweep.check_slope(first, "first") == pytest.approx(0.2, abs=0.01)
    assert sweep.check_slope(last, "last") == pytest.approx(0.2, abs=0.01)


def test_slope_check_catches_a_misread_vector():
    with pytest.raises(RuntimeError):
        sweep.check_slope(slope_case(2.0), "double")


def test_wrdata_reader(tmp_path):
    path = tmp_path / "sweep.txt"
    path.write_text(" v-sweep a b\n 0 1 2\n 0.01 3 4\n")
    scale, columns = sweep.read_wrdata(path, ["a", "b"])
    assert scale.tolist() == [0, 0.01]
    assert columns["b"].tolist() == [2, 4]
    with pytest.raises(RuntimeError):
        sweep.read_wrdata(path, ["b", "a"])
    with pytest.raises(RuntimeError):
        sweep.read_wrdata(tmp_path / "missing.txt", ["a", "b"])
    path.write_text(" v-sweep a b\n 0 1 2\n 0.01 3\n")
    with pytest.raises(RuntimeError):
        sweep.read_wrdata(path, ["a", "b"])


def test_device_deck_sweeps_pfet_negative():
    deck = sweep.device_deck("pfet_01v8", "ss", 0.3)
    assert "vdrain d 0 -0.3" in deck
    assert "dc vgate 0 -1.71 -0.01" in deck
    assert deck.count("sky130_fd_pr__pfet_01v8 w=5") == len(tables.LENGTHS_UM)
    assert "ad=1.45 as=1.45 pd=10.58 ps=10.58" in deck


def test_failed_ngspice_run_raises(tmp_path):
    deck = "broken deck\nvsource a 0 1\nxmissing a 0 nokit_cell\n.control\nop\n.endc\n.end\n"
    with pytest.raises(RuntimeError):
        sweep.run_ngspice(deck, tmp_path / "run")
