import pytest

from wanfive import model, model_bench, ngspice

SUPPLY = 1.2


def flat(value_of):
    """One curve a supply over the model's supplies, from value_of(supply, x) on x = 0 to 1.4 V."""
    levels = [index * 0.01 for index in range(141)]
    return {supply: (levels, [value_of(supply, level) for level in levels]) for supply in model.SUPPLIES}


def parameters(lowv=0, cell_amps=20e-6, drive=lambda supply: 100e-6 * supply):
    """Known parameters: a constant replica cell current, drive in proportion to the supply, an RBL
    detector that trips at half the supply, a dip to 0.75 VDD and a transfer curve with a trip at 0.4 VDD."""
    return model.Parameters(
        supply=SUPPLY, lowv=lowv, sequencer_ns=0.6, wordline_ns=0.4, latch_ns=0.5, mode_gate_ns=0.0,
        rbl_farad=20e-15, trip_share=0.5, dip_share=0.75,
        drive=(model.SUPPLIES, [drive(supply) for supply in model.SUPPLIES]),
        detector=(model.SUPPLIES, [0.5 * supply for supply in model.SUPPLIES]),
        cell=flat(lambda supply, level: cell_amps),
        transfer=flat(lambda supply, q: 0.4 * supply - q),
        drivers={code: (0.6 + 0.025 * code, 10e3) for code in model.CODES},
        load=(5e-6, 0.55),
    )


def write_table(path, header, rows):
    path.write_text(" ".join(header) + "\n" + "".join(" ".join(f"{value:.6e}" for value in row) + "\n" for row in rows))
    return path


# KNOWN ANSWERS

def test_crossing_of_a_synthetic_ramp():
    time = [0.0, 1e-9, 2e-9, 3e-9]
    level = [0.9, 0.9, -0.3, -0.3]
    assert model.zero_crossing(time, level) == pytest.approx(1.75e-9)
    assert model.zero_crossing(time, [-value for value in level]) == pytest.approx(1.75e-9)


def test_downward_scan_finds_the_upper_crossing():
    q = [0.0, 0.2, 0.4, 0.6, 0.8, 1.0]
    current = [-1.0, 1.0, 1.0, 1.0, -1.0, -1.0]
    assert model.zero_crossing(q, current) == pytest.approx(0.1)
    assert model.zero_crossing(q, current, downward=True) == pytest.approx(0.7)


def test_margin_of_known_curves():
    params = parameters()
    # dip at 0.75 VDD, trip at 0.4 VDD
    assert model.trip_point(params, SUPPLY) == pytest.approx(0.4 * SUPPLY)
    assert model.read_margin(params, SUPPLY) == pytest.approx(0.35 * SUPPLY, abs=1e-9)
    assert model.read_margin(params, 0.95) == pytest.approx(0.35 * 0.95, abs=1e-9)


def test_trip_between_swept_supplies():
    params = parameters()
    params.transfer = flat(lambda supply, q: (0.3 if supply < 1.0 else 0.5) - q)
    assert model.trip_point(params, 0.98) == pytest.approx(0.3)
    assert model.trip_point(params, 1.0) == pytest.approx(0.5)
    assert model.trip_point(params, 1.01) == pytest.approx(0.5)


def test_replica_is_charge_over_current():
    params = parameters(lowv=1)
    # C (V - V_trip) / (N I) = 20 fF * 0.6 V / (2 * 20 uA) = 0.3 ns
    assert model.replica_ns(params, SUPPLY) == pytest.approx(0.3, rel=1e-6)
    fast = parameters(lowv=0)
    assert model.replica_ns(fast, SUPPLY) == pytest.approx(0.15, rel=1e-6)


def test_fast_cells_that_join_late_slow_the_replica():
    params = parameters(lowv=0)
    params.mode_gate_ns = 0.1
    # 0.1 ns on two cells moves RBL 0.2 V, and the other 0.4 V take 0.1 ns on four
    assert model.replica_ns(params, SUPPLY) == pytest.approx(0.2, rel=5e-3)


def test_gate_delays_hold_when_drive_follows_supply():
    params = parameters()
    assert model.stage_scale(params, 0.9) == pytest.approx(1.0)
    params.drive = (model.SUPPLIES, [100e-6 * supply ** 2 for supply in model.SUPPLIES])
    assert model.stage_scale(params, 0.9) == pytest.approx(1.2 / 0.9)


def test_replica_lag_scales_as_a_gate():
    params = parameters(lowv=1, drive=lambda supply: 100e-6 * supply ** 2)
    params.replica_lag_ns = 0.09
    # 20 fF * 0.45 V / 40 uA = 0.225 ns, and the lag grows by 1.2 / 0.9
    assert model.replica_ns(params, 0.9) == pytest.approx(0.225 + 0.12, rel=1e-6)
    assert model.replica_ns(params, SUPPLY) == pytest.approx(0.3 + 0.09, rel=1e-6)


def test_detector_trip_sets_the_discharge():
    params = parameters(lowv=1)
    params.detector = (model.SUPPLIES, [0.25 * supply for supply in model.SUPPLIES])
    assert model.discharge_ns(params, SUPPLY) == pytest.approx(20e-15 * 0.9 / 40e-6 * 1e9, rel=1e-6)
    params.detector = (model.SUPPLIES, [1.1 * supply for supply in model.SUPPLIES])
    with pytest.raises(model.ModelError):
        model.discharge_ns(params, SUPPLY)


def test_access_is_the_sum_of_its_segments():
    params = parameters(lowv=1)
    segments = model.access_segments(params, SUPPLY)
    assert segments == pytest.approx({"sequencer": 0.6, "wordline": 0.4, "bitline": 0.3, "latch": 0.5})
    assert model.access_ns(params, SUPPLY) == pytest.approx(1.8)


def test_written_level_of_a_known_divider():
    params = parameters()
    # (0.7 * 1.2 + 10k * 5u * 0.55) / (1 + 10k * 5u) = 0.8262 V
    assert model.written_level(params, SUPPLY, 4) == pytest.approx((0.84 + 0.05 * 0.55) / 1.05)


def test_thevenin_and_load_from_lines():
    levels = [0.6 + 0.01 * index for index in range(40)]
    ratio, ohms = model.thevenin(levels, [(0.9 - level) / 12e3 for level in levels], SUPPLY)
    assert ratio == pytest.approx(0.75) and ohms == pytest.approx(12e3)
    conductance, rest = model.cell_load(levels, [4e-6 * (level - 0.5) for level in levels], SUPPLY)
    assert conductance == pytest.approx(4e-6) and rest == pytest.approx(0.5)


# PICKS IN BOTH ORDERS

def test_trim_code_nearest_two_thirds_in_both_orders():
    params = parameters()
    params.load = (0.0, 0.0)
    rising = {code: (0.55 + 0.03 * code, 10e3) for code in model.CODES}
    params.drivers = rising
    # 2/3 is nearest 0.67 (code 4)
    assert model.trim_code(params, 1.0) == 4
    params.drivers = {code: rising[7 - code] for code in model.CODES}
    assert model.trim_code(params, 1.0) == 3


def found_times(read0, read1):
    return {"clock": 1e-9, "wlen": 1.2e-9, "far": 1.6e-9, "fast": 1.7e-9, "done": 1.9e-9, "rbl_level": 0.1, "dip": 0.9,
            "sense": 2.1e-9, "read0": read0, "read1": read1, "rbl_farad": 15e-15}


def device_table(folder, top=1.32):
    """Both devices as I = 100 uA/V2 Vgs Vds, so the pair's I_eff(V) is 100 uA/V2 V2."""
    levels = [index * 0.01 for index in range(round(top / 0.01) + 1)]
    rows = [(drain, gate, 1e-4 * gate * drain, -1e-4 * gate * drain) for gate in levels for drain in levels]
    return write_table(folder / "device.txt", ["v(ds)", "v(gs)", "i(vnsense)", "i(vpsense)"], rows)


def static_tables(folder):
    levels = [index * 0.02 for index in range(67)]
    rows = [(level, supply, -10e-6) for supply in model.SUPPLIES for level in levels]
    write_table(folder / "cell.txt", ["v(drain)", "v(gate)", "i(vdrain)"], rows)
    rows = [(q, supply, max(0.0, supply - 2 * q), max(0.0, supply - 3 * q)) for supply in model.SUPPLIES for q in levels]
    write_table(folder / "transfer.txt", ["v(q)", "v(gate)", "v(read_qb)", "v(detect)"], rows)
    device_table(folder)
    bitline = [0.36 + 0.01 * index for index in range(73)]
    write_table(folder / "load.txt", ["v(load)", "i(vload)"], [(level, -5e-6 * (level - 0.55)) for level in bitline])
    for code in model.CODES:
        write_table(folder / f"driver{code}.txt", ["v(bitline)", "i(vwrite)"],
                    [(level, (0.6 * SUPPLY + 0.03 * code - level) / 10e3) for level in bitline])


def test_latch_takes_the_slower_read_in_both_orders(tmp_path):
    static_tables(tmp_path)
    first = model.from_runs(SUPPLY, 0, found_times(2.9e-9, 2.6e-9), tmp_path)
    second = model.from_runs(SUPPLY, 0, found_times(2.6e-9, 2.9e-9), tmp_path)
    assert first.latch_ns == pytest.approx(0.8) and second.latch_ns == pytest.approx(0.8)
    assert first.sequencer_ns == pytest.approx(0.4) and first.wordline_ns == pytest.approx(0.4)
    assert first.mode_gate_ns == pytest.approx(0.1)
    assert first.drivers[0] == pytest.approx((0.6, 10e3))
    # QB = V - 2Q meets Q at V/3
    assert model.read_margin(first, SUPPLY) == pytest.approx(0.9 - 0.4, abs=1e-6)


def test_replica_lag_is_the_read_run_less_the_discharge(tmp_path):
    static_tables(tmp_path)
    params = model.from_runs(SUPPLY, 1, found_times(2.9e-9, 2.6e-9), tmp_path)
    # detector V - 3Q trips at 0.3 V, so 15 fF * 0.9 V / 20 uA = 0.675 ns, against 0.3 ns in the run
    assert model.on_table(params.detector, SUPPLY) == pytest.approx(0.3, abs=1e-6)
    assert params.replica_lag_ns == pytest.approx(0.3 - 0.675, rel=1e-4)
    assert model.replica_ns(params, SUPPLY) == pytest.approx(0.3, rel=1e-6)
    assert sum(model.access_segments(params, SUPPLY).values()) == pytest.approx(params.block_read_ns)


def test_effective_current_of_known_devices(tmp_path):
    device_table(tmp_path)
    supplies, amps = model.effective_drive(tmp_path)
    assert supplies[0] == 0.9 and supplies[-1] == 1.32
    # (I(V, V/2) + I(V/2, V)) / 2 = 100 uA/V2 V2 for the pair's sum of two equal devices
    assert amps[0] == pytest.approx(2 * 1e-4 * 0.9 ** 2 / 2, rel=1e-6)
    assert amps[-1] == pytest.approx(1e-4 * 1.32 ** 2, rel=1e-6)


def test_effective_current_weighs_both_corners_of_the_sweep_in_either_order(tmp_path):
    levels = [index * 0.01 for index in range(133)]
    for strong, weak in ((3e-4, 1e-4), (1e-4, 3e-4)):
        # NMOS at full gate and half drain, PMOS at half gate and full drain, each in turn the stronger
        rows = [(drain, gate, strong * drain if gate > drain else 0.0, -weak * gate if gate <= drain else 0.0)
                for gate in levels for drain in levels]
        write_table(tmp_path / "device.txt", ["v(ds)", "v(gs)", "i(vnsense)", "i(vpsense)"], rows)
        curves = model.by_supply(model.read_columns(tmp_path / "device.txt", ["v(ds)", "v(gs)", "i(vnsense)", "i(vpsense)"]),
                                 "v(ds)", "i(vnsense)", outer="v(gs)")
        assert model.interpolate(*curves[1.2], 0.6) == pytest.approx(strong * 0.6)
        supplies, amps = model.effective_drive(tmp_path)
        assert amps[supplies.index(1.2)] == pytest.approx((strong * 0.6 + weak * 0.6) / 2, rel=1e-6)


# MISSING AND GARBLED INPUT

def test_truncated_table_fails(tmp_path):
    path = tmp_path / "transfer.txt"
    path.write_text("v(q) v(gate) v(read_qb)\n0.0 0.9 0.9\n0.01 0.9 0.9\n0.02 0.9\n")
    with pytest.raises(model.ModelError):
        model.read_columns(path, ["v(q)", "v(gate)", "v(read_qb)"])


def test_missing_table_fails(tmp_path):
    with pytest.raises(model.ModelError):
        model.read_columns(tmp_path / "cell.txt", ["v(drain)"])


def test_garbled_number_fails(tmp_path):
    path = tmp_path / "load.txt"
    path.write_text("v(load) i(vload)\n0.4 1e-6\n0.5 nan\n0.6 2e-6\n")
    with pytest.raises(model.ModelError):
        model.read_columns(path, ["v(load)", "i(vload)"])


def test_truncated_device_sweep_fails(tmp_path):
    device_table(tmp_path, top=1.0)
    with pytest.raises(model.ModelError):
        model.effective_drive(tmp_path)
    path = device_table(tmp_path)
    path.write_text(path.read_text().rsplit("\n", 2)[0][:-12] + "\n")
    with pytest.raises(model.ModelError):
        model.effective_drive(tmp_path)


def test_supply_outside_the_sweep_fails():
    with pytest.raises(model.ModelError):
        model.access_ns(parameters(), 1.4)


def test_events_out_of_order_fail(tmp_path):
    static_tables(tmp_path)
    found = found_times(2.9e-9, 2.6e-9)
    found["done"] = 1.5e-9
    with pytest.raises(model.ModelError):
        model.from_runs(SUPPLY, 0, found, tmp_path)


def test_curve_has_a_row_a_supply(tmp_path):
    model.write_curve(parameters(lowv=1), tmp_path / "curve.csv")
    lines = (tmp_path / "curve.csv").read_text().splitlines()
    assert lines[0].startswith("supply_v,access_ns")
    assert len(lines) == 1 + len(model.SUPPLIES)
    assert float(lines[1].split(",")[1]) == pytest.approx(1.8 * 0.9 / 0.9, rel=0.2)


# BENCH DECKS

def test_access_deck_takes_the_header_after_its_defaults(monkeypatch, tmp_path):
    (tmp_path / "benches").mkdir()
    (tmp_path / "benches" / "access.sp").write_text(
        "access: title\n.param lowv=0 vlow=0.95\n.include build/sequencer.spice\n.include spice/wanfive_sram.spice\n.end\n")
    monkeypatch.setattr(model_bench, "ROOT", tmp_path)
    lines = model_bench.access_deck("head.spice", "cells.spice").splitlines()
    assert lines[0] == "access: title"
    assert lines[2] == '.include "head.spice"' and lines[3] == '.include "cells.spice"'
    assert f".include {tmp_path}/build/sequencer.spice" in lines


def test_access_deck_without_defaults_fails(monkeypatch, tmp_path):
    (tmp_path / "benches").mkdir()
    (tmp_path / "benches" / "access.sp").write_text("access: title\n.end\n")
    monkeypatch.setattr(model_bench, "ROOT", tmp_path)
    with pytest.raises(ngspice.SimulationError):
        model_bench.access_deck("head.spice", "cells.spice")


def test_block_runs_take_the_other_mode_supply(monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    monkeypatch.setenv("SIGNOFF_VLOW", "0.95")
    monkeypatch.setenv("SIGNOFF_LOWV", "0")
    assert model_bench.supplies() == (0, 1.2, 0.95)
    monkeypatch.setenv("SIGNOFF_LOWV", "1.0")
    assert model_bench.supplies() == (1, 0.95, 1.2)
    monkeypatch.setenv("SIGNOFF_VLOW", "1.2")
    with pytest.raises(model.ModelError):
        model_bench.supplies()
