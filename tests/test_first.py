import dataclasses
import math
import os
import stat
from pathlib import Path

import pytest

from chrel import design as design_file
from chrel import first
from chrel import shaper as shaper_file
from chrel import spec as spec_file

ROOT = Path(__file__).resolve().parent.parent
SPEC = ROOT / "specs" / "trigger.toml"


@pytest.fixture
def context(tmp_path):
    design = design_file.load(ROOT / "designs" / "trig.toml")
    spec = spec_file.load(SPEC)
    shaper = shaper_file.checked(SPEC)
    return first.Context(design, spec, "tt", "tt", 1.2, 27.0, 0, tmp_path / "build", 1, shaper=shaper)


def write_table(path, names, rows):
    lines = [" ".join(["scale", *names])]
    lines += [" ".join(f"{value:.9e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def fake_simulate(monkeypatch, writer):
    """Replace ngspice with a writer of the files that a run would leave."""

    def simulate(design, run):
        run.folder.mkdir(parents=True, exist_ok=True)
        text = writer(run) or ""
        run.log.write_text(text)
        return text

    monkeypatch.setattr(first, "simulate", simulate)


def edge_rows(t_vin, t_out, vth, vdd=1.2, t_end=40e-9, vin_peak=None, points=4000):
    """VIN ramps through vth at t_vin and OUT steps up at t_out."""
    rows = []
    peak = vth + 0.02 if vin_peak is None else vin_peak
    for index in range(points + 1):
        t = index * t_end / points
        vin = vth - 0.02 + 0.02 * (t / t_vin) if t < t_vin else min(peak, vth + 0.005e9 * (t - t_vin))
        out = 0.0 if t < t_out else vdd
        rows.append((t, vin, vth, out, 0.4, 0.9))
    return rows


# SHAPER
def test_delay_takes_the_shaper_of_the_context(monkeypatch, context):
    context.shaper = dataclasses.replace(context.shaper, rise=2e-9, fall=40e-9)
    params = {}

    def writer(run):
        params[run.folder.name] = run.params

    fake_simulate(monkeypatch, writer)
    first.measure_delay(context)
    amplitude = context.shaper.amplitude(0.040)
    assert amplitude != pytest.approx(shaper_file.checked(SPEC).amplitude(0.040), rel=1e-3)
    for count in (1, 2):
        taken = params[f"{count}pe"]
        assert taken["amp"] == pytest.approx(count * amplitude)
        assert (taken["trise"], taken["tfall"]) == (2e-9, 40e-9)
        assert (taken["rs"], taken["cs"], taken["rf"], taken["cf"]) == pytest.approx((1.5e3, 10e-12, 75e3, 200e-15))
        assert taken["cpole"] == pytest.approx(1 / (2 * math.pi * 1e3 * 1e6))


def test_delay_without_a_shaper_fails(context):
    context.shaper = None
    with pytest.raises(first.RunError, match="needs the shaper"):
        first.measure_delay(context)


def test_main_stops_on_a_shaper_past_its_tolerance(tmp_path, capsys):
    spec = tmp_path / "trigger.toml"
    text = SPEC.read_text()
    assert "cf_ff = 200.0\n" in text
    spec.write_text(text.replace("cf_ff = 200.0\n", "cf_ff = 210.0\n"))
    design = str(ROOT / "designs" / "trig.toml")
    code = first.main(["delay", "--corner", "tt", "--spec", str(spec), "--design", design, "--build", str(tmp_path / "b")])
    assert code == 2
    assert "Rf Cf is 15.75 ns" in capsys.readouterr().err
    assert not (tmp_path / "b").exists()


# LOG AND DATA PARSING
@pytest.mark.parametrize(
    "line",
    [
        'doAnalyses: TRAN:  Timestep too small; time = 2.2e-13: trouble with node "eshaper#branch"',
        "Fatal: Pclm = -0.474481 is not positive.",
        "op simulation(s) aborted",
        "Error: no such vector out",
        "Warning from checkvalid: vector low is not available or has zero length.",
    ],
)
def test_log_failures(line):
    with pytest.raises(first.RunError, match="run.log"):
        first.check_log(f"Circuit: deck\n{line}\nNo. of Data Rows : 12\n", "run.log")


def test_clean_log_passes():
    first.check_log("Note: Compatibility modes selected: hs a\nNo. of Data Rows : 121\n", "run.log")


def test_read_table(tmp_path):
    path = tmp_path / "x.dat"
    write_table(path, ["a", "b"], [(0, 1, 2), (1, 3, 4)])
    table = first.read_table(path, ("a", "b"), "run.log")
    assert table["scale"] == [0, 1]
    assert table["b"] == [2, 4]


@pytest.mark.parametrize(
    "text, message",
    [
        ("scale a b\n0 1 2\n1 x 4\n", "not numeric"),
        ("scale a b\n0 1 2\n1 3\n", "columns"),
        ("scale a\n0 1\n1 3\n", "header"),
        ("scale a b\n0 1 2\n", "fewer than two rows"),
        ("scale a b\n0 1 2\n1 nan 4\n", "not finite"),
    ],
)
def test_garbled_table_fails(tmp_path, text, message):
    path = tmp_path / "x.dat"
    path.write_text(text)
    with pytest.raises(first.RunError, match=message):
        first.read_table(path, ("a", "b"), "run.log")


def test_missing_table_names_the_log(tmp_path):
    with pytest.raises(first.RunError, match="run.log: ngspice wrote no x.dat"):
        first.read_table(tmp_path / "x.dat", ("a",), "run.log")


def test_read_figures_and_need():
    figures = first.read_figures("idd_low_ua = 28.5\nnoise line\nout_low_v = 1.2e-07\n", "run.log")
    assert figures == {"idd_low_ua": 28.5, "out_low_v": 1.2e-07}
    with pytest.raises(first.RunError, match="no figure idd_high_ua"):
        first.need(figures, ["idd_low_ua", "idd_high_ua"], "run.log")


def test_garbled_figure_fails():
    with pytest.raises(first.RunError, match="not a number"):
        first.read_figures("idd_low_ua = 28.5uA\n", "run.log")


# WAVEFORMS
def test_crossings_both_directions():
    scale = [0, 1, 2, 3, 4]
    values = [0, 2, 0, 2, 0]
    assert first.crossings(scale, values, 1, +1) == [0.5, 2.5]
    assert first.crossings(scale, values, 1, -1) == [1.5, 3.5]


def test_value_at_outside_fails():
    assert first.value_at([0, 1], [0, 10], 0.25) == 2.5
    with pytest.raises(ValueError):
        first.value_at([0, 1], [0, 10], 1.5)


def test_delay_figures():
    rows = edge_rows(10e-9, 15e-9, 0.37)
    table = dict(zip(["scale", "vin", "vth", "out", "c", "d"], zip(*rows)))
    found = first.delay_figures({key: list(value) for key, value in table.items()}, 0.37, 1.2, "run.log")
    assert found["td_ns"] == pytest.approx(5.0, abs=0.15)


@pytest.mark.parametrize(
    "rows, message",
    [
        ([(t, v, vth, 0.0, c, d) for t, v, vth, _, c, d in edge_rows(10e-9, 15e-9, 0.37)], "missing edge"),
        ([(t, v, vth, 1.2, c, d) for t, v, vth, _, c, d in edge_rows(10e-9, 15e-9, 0.37)], "high before"),
        (edge_rows(10e-9, 15e-9, 0.37, vin_peak=0.3695), "never crosses"),
    ],
)
def test_delay_failures(rows, message):
    if message == "never crosses":
        rows = [(t, min(v, 0.3695), vth, out, c, d) for t, v, vth, out, c, d in rows]
    table = {key: list(value) for key, value in zip(["scale", "vin", "vth", "out", "c", "d"], zip(*rows))}
    with pytest.raises(first.RunError, match=message):
        first.delay_figures(table, 0.37, 1.2, "run.log")


def ramp_rows(vth, up, down, span=0.1, steps=2000):
    rows, state = [], 0.0
    for index in range(steps + 1):
        share = index / steps
        vin = vth - span + 4 * span * share if share <= 0.5 else vth + span - 4 * span * (share - 0.5)
        if share <= 0.5 and vin >= vth + up:
            state = 1.2
        if share > 0.5 and vin <= vth + down:
            state = 0.0
        rows.append((index * 1e-6, vin, state))
    return rows


def test_trip_figures():
    rows = ramp_rows(0.39, 0.004, -0.002)
    scale, vin, out = (list(column) for column in zip(*rows))
    found = first.trip_figures(scale, out, vin, 0.39, 1.2, "run.log")
    assert found["hyst_mv"] == pytest.approx(6.0, abs=0.25)
    assert found["offset_mv"] == pytest.approx(1.0, abs=0.25)


def test_trip_with_a_second_toggle_fails():
    rows = ramp_rows(0.39, 0.004, -0.002)
    rows[-3:] = [(t, v, 1.2) for t, v, _ in rows[-3:]]
    scale, vin, out = (list(column) for column in zip(*rows))
    with pytest.raises(first.RunError, match="2 times rising"):
        first.trip_figures(scale, out, vin, 0.39, 1.2, "run.log")


def test_trip_without_toggle_fails():
    rows = [(t, v, 0.0) for t, v, _ in ramp_rows(0.39, 0.004, -0.002)]
    scale, vin, out = (list(column) for column in zip(*rows))
    with pytest.raises(first.RunError, match="0 times rising"):
        first.trip_figures(scale, out, vin, 0.39, 1.2, "run.log")


def window_table(low, high):
    vin = [round(index * 0.01 - 0.3, 6) for index in range(151)]
    return {
        "scale": vin,
        "tail": [16e-6 if v < high - 0.1 else 10e-6 for v in vin],
        "m5_vds": [-0.3 if v <= high else -0.1 for v in vin],
        "m5_vdsat": [-0.2] * len(vin),
        "m1_vds": [-0.3 if v >= low else -0.05 for v in vin],
        "m1_vdsat": [-0.1] * len(vin),
        "m2_vds": [-0.3 if v >= low else -0.05 for v in vin],
        "m2_vdsat": [-0.1] * len(vin),
    }


def test_window_edges():
    found = first.window_figures(window_table(0.2, 0.6), "run.log")
    assert found["window_low_v"] == pytest.approx(0.2)
    assert found["window_high_v"] == pytest.approx(0.6)
    assert found["tail90_high_v"] == pytest.approx(0.5)


def test_window_never_saturated_fails():
    table = window_table(0.2, 0.6)
    table["m1_vds"] = [-0.05] * len(table["scale"])
    with pytest.raises(first.RunError, match="never saturated"):
        first.window_figures(table, "run.log")


def test_window_at_the_sweep_end_fails():
    with pytest.raises(first.RunError, match="end of the sweep"):
        first.window_figures(window_table(-0.5, 0.6), "run.log")


# MEASURES WITHOUT NGSPICE
@pytest.mark.parametrize("first_delay, second_delay", [(5e-9, 7e-9), (7e-9, 5e-9)])
def test_delay_takes_the_slower_pulse(monkeypatch, context, first_delay, second_delay):
    delays = {1: first_delay, 2: second_delay}

    def writer(run):
        count = int(run.folder.name[0])
        vth = run.params["vth"]
        write_table(run.folder / "delay.dat", ["vin", "vth", "out", "c", "d"], edge_rows(10e-9, 10e-9 + delays[count], vth))

    fake_simulate(monkeypatch, writer)
    figures, failures = first.measure_delay(context)
    assert not failures
    assert figures["td_od20_ns"] == pytest.approx(7.0, abs=0.15)


def test_delay_missing_edge_is_a_failure_not_a_zero(monkeypatch, context):
    def writer(run):
        rows = [(t, v, vth, 0.0, c, d) for t, v, vth, _, c, d in edge_rows(10e-9, 15e-9, run.params["vth"])]
        write_table(run.folder / "delay.dat", ["vin", "vth", "out", "c", "d"], rows)

    fake_simulate(monkeypatch, writer)
    figures, failures = first.measure_delay(context)
    assert "td_od20_ns" not in figures
    assert len(failures) == 2 and "ngspice.log" in str(failures[0])


def test_delay_over_limit_count(monkeypatch, context):
    context.samples = 2
    context.pulses = (1,)
    delays = {1: 5.99e-9, 2: 6.02e-9}

    def writer(run):
        write_table(
            run.folder / "delay.dat", ["vin", "vth", "out", "c", "d"],
            edge_rows(10e-9, 10e-9 + delays[run.seed], run.params["vth"], t_end=40e-9),
        )

    fake_simulate(monkeypatch, writer)
    figures, failures = first.measure_delay(context)
    assert not failures
    assert figures["td_1pe_od20_over_limit"] == 1
    assert figures["td_1pe_od20_missing"] == 0


def supply_text(idd_low, idd_high, out_high=1.2):
    lines = []
    for state, idd, out in (("low", idd_low, 0.0), ("high", idd_high, out_high), ("farlow", 20, 0.0), ("farhigh", 20, 1.2)):
        lines += [f"idd_{state}_ua = {idd}", f"out_{state}_v = {out}"]
    return "\n".join(lines) + "\n"


@pytest.mark.parametrize("low, high, worst", [(30.0, 31.0, 31.0), (31.0, 30.0, 31.0)])
def test_supply_takes_the_larger_state(monkeypatch, context, low, high, worst):
    fake_simulate(monkeypatch, lambda run: supply_text(low, high))
    figures, failures = first.measure_supply(context)
    assert not failures
    assert figures["idd_ua"] == worst


def test_supply_output_just_short_of_high_fails(monkeypatch, context):
    fake_simulate(monkeypatch, lambda run: supply_text(30, 31, out_high=1.079))
    figures, failures = first.measure_supply(context)
    assert "idd_ua" not in figures
    assert "high state" in str(failures[0])


def test_supply_missing_figure_fails(monkeypatch, context):
    fake_simulate(monkeypatch, lambda run: supply_text(30, 31).replace("idd_high_ua", "idd_hi_ua"))
    figures, failures = first.measure_supply(context)
    assert "no figure idd_high_ua" in str(failures[0])


def test_ramp_statistics(monkeypatch, context):
    context.samples = 3
    trips = {1: (0.004, -0.002), 2: (0.00025, 0.0), 3: (0.003, -0.003)}

    def writer(run):
        rows = ramp_rows(run.params["vth"], *trips[run.seed])
        write_table(run.folder / "ramp.dat", ["vin", "out"], rows)

    fake_simulate(monkeypatch, writer)
    figures, failures = first.measure_ramp(context)
    assert not failures
    assert figures["hyst_none"] == 1
    assert figures["hyst_below_min"] == 1
    assert figures["offset_3sigma_mv"] == pytest.approx(
        abs(figures["offset_mv_mean"]) + 3 * figures["offset_mv_sigma"]
    )
    assert figures["hyst_mv_min"] < figures["hyst_mv_max"]
    # hysteresis of about 6, 0.25 and 6 mV on a ramp drawn in 0.2 mV steps
    assert figures["hyst_mv_mean"] == pytest.approx(4.08, abs=0.4)
    assert figures["hyst_mv_sigma"] == pytest.approx(3.32, abs=0.4)
    assert figures["hyst_3sigma_low_mv"] == pytest.approx(figures["hyst_mv_mean"] - 3 * figures["hyst_mv_sigma"])
    assert figures["hyst_3sigma_high_mv"] == pytest.approx(figures["hyst_mv_mean"] + 3 * figures["hyst_mv_sigma"])


def test_hysteresis_counts_just_past_each_limit(monkeypatch, context):
    context.samples = 4
    halves = {1: 0.00145, 2: 0.00155, 3: 0.00595, 4: 0.00605}  # hysteresis 2.9, 3.1, 11.9, 12.1 mV

    def writer(run):
        half = halves[run.seed]
        write_table(run.folder / "ramp.dat", ["vin", "out"], ramp_rows(run.params["vth"], half, -half, steps=8000))

    fake_simulate(monkeypatch, writer)
    figures, failures = first.measure_ramp(context)
    assert not failures
    assert figures["hyst_below_min"] == 1
    assert figures["hyst_above_max"] == 1


def test_window_margins(monkeypatch, context):
    table = window_table(0.36, 0.6)

    def writer(run):
        names = ["tail", "m5_vds", "m5_vdsat", "m1_vds", "m1_vdsat", "m2_vds", "m2_vdsat", "s", "a"]
        columns = [table["scale"], *[table.get(name, [0.0] * len(table["scale"])) for name in names]]
        write_table(run.folder / "window.dat", names, list(zip(*columns)))

    fake_simulate(monkeypatch, writer)
    figures, failures = first.measure_window(context)
    assert not failures
    assert figures["margin_low_mv"] == pytest.approx(-10.0)
    assert figures["margin_high_mv"] == pytest.approx(170.0)


# DECKS AND NGSPICE
def test_deck_header_and_device_vectors(monkeypatch, context, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    kit = tmp_path / first.LIBRARY
    kit.parent.mkdir(parents=True)
    kit.write_text("* kit\n")
    run = first.Run("window", tmp_path / "run", {"vdd": 1.2}, "tt_mm", 27.0, seed=4)
    text = first.deck_text(context.design, run)
    lines = text.splitlines()
    assert lines[0].startswith("chrel first block")
    assert f".lib {kit} tt_mm" in lines
    assert ".options seed=4" in lines
    assert "@m.xdut.xm5.msky130_fd_pr__pfet_01v8_lvt[id]" in text
    assert "@M5[" not in text


def test_operating_point_deck_prints_every_device(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    kit = tmp_path / first.LIBRARY
    kit.parent.mkdir(parents=True)
    kit.write_text("* kit\n")
    for loaded in (design_file.load(ROOT / "designs" / "trig.toml"),):
        run = first.Run("op", tmp_path / "run", {"vdd": 1.2}, "tt", 27.0)
        lines = first.deck_text(loaded, run).splitlines()
        printed = [line for line in lines if line.startswith("print @m.xdut.")]
        assert len(printed) == len(loaded.devices)
        for name, line in zip(loaded.devices, printed):
            assert line.startswith(f"print {first.device_vector(loaded, name, 'id')} ")
        assert "@EACH" not in "\n".join(lines)


def test_deck_with_unknown_device_fails(monkeypatch, context, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    benches = tmp_path / "benches"
    benches.mkdir()
    (benches / "odd.spice").write_text("title\n.save @M99[id]\n")
    monkeypatch.setattr(first, "BENCHES", benches)
    with pytest.raises(first.RunError, match="no device M99"):
        first.deck_text(context.design, first.Run("odd", tmp_path / "run", {}, "tt", 27.0))


def test_missing_kit_fails(monkeypatch, tmp_path):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(first.RunError, match="PDK_ROOT"):
        first.library()
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(first.RunError, match="no such kit library"):
        first.library()


def fake_ngspice(tmp_path, monkeypatch, body):
    folder = tmp_path / "bin"
    folder.mkdir()
    script = folder / "ngspice"
    script.write_text("#!/bin/sh\n" + body)
    script.chmod(script.stat().st_mode | stat.S_IEXEC)
    monkeypatch.setenv("PATH", f"{folder}{os.pathsep}{os.environ['PATH']}")
    kit = tmp_path / "pdk" / first.LIBRARY
    kit.parent.mkdir(parents=True)
    kit.write_text("* kit\n")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "pdk"))


@pytest.mark.parametrize(
    "body, message",
    [
        ("echo 'run simulation(s) aborted'\nexit 1\n", "status 1"),
        ("echo 'doAnalyses: TRAN:  Timestep too small'\nexit 0\n", "Timestep too small"),
    ],
)
def test_failed_ngspice_names_the_log(tmp_path, monkeypatch, context, body, message):
    fake_ngspice(tmp_path, monkeypatch, body)
    run = first.Run("supply", tmp_path / "run", {"vdd": 1.2}, "tt", 27.0)
    with pytest.raises(first.RunError, match=message) as caught:
        first.simulate(context.design, run)
    assert str(run.log) in str(caught.value)
    assert (run.folder / ".spiceinit").read_text().startswith("set ngbehavior=hsa")


def test_garbled_ngspice_output_fails(tmp_path, monkeypatch, context):
    fake_ngspice(tmp_path, monkeypatch, "echo 'scale v(vin) v(out)' > ramp.dat\necho '0 0.3' >> ramp.dat\nexit 0\n")
    context.root = tmp_path / "build"
    figures, failures = first.measure_ramp(context)
    assert not figures
    assert "ramp.dat" in str(failures[0])


def test_main_exit_codes(tmp_path, monkeypatch, capsys):
    fake_ngspice(tmp_path, monkeypatch, "exit 1\n")
    monkeypatch.chdir(ROOT)
    assert first.main(["supply", "--corner", "nowhere", "--build", str(tmp_path / "b")]) == 2
    assert "unknown corner" in capsys.readouterr().err
    assert first.main(["supply", "--corner", "tt", "--build", str(tmp_path / "b")]) == 1
    assert "ngspice.log" in capsys.readouterr().err
    assert first.main(["supply", "--corner", "tt", "--jobs", "4"]) == 2


# GIVEN NETLIST
def test_given_netlist_in_port_order_is_taken(context, tmp_path):
    path = tmp_path / "extracted.spice"
    path.write_text("* extracted\n.subckt trig VDD VSS VIN VTH IBIAS OUT\n.ends\n")
    assert first.given_netlist(context.design, path).startswith("* extracted")


def test_given_netlist_with_ports_swapped_fails(context, tmp_path):
    path = tmp_path / "extracted.spice"
    path.write_text(".subckt trig VDD VSS VTH VIN IBIAS OUT\n.ends\n")
    with pytest.raises(first.RunError, match="ports in the schematic's order"):
        first.given_netlist(context.design, path)


def test_missing_given_netlist_fails(context, tmp_path):
    with pytest.raises(first.RunError, match="no such netlist"):
        first.given_netlist(context.design, tmp_path / "absent.spice")


def test_missing_given_netlist_fails_the_command(tmp_path, capsys):
    code = first.main(["delay", "--corner", "tt", "--netlist", str(tmp_path / "absent.spice"), "--build", str(tmp_path)])
    assert code == 2
    assert "no such netlist" in capsys.readouterr().err


# WIRING AND THE BLOCK INSTANCE
@pytest.fixture
def following():
    """The project's design under another name, so that the renamed cell shows."""
    return dataclasses.replace(design_file.load(ROOT / "designs" / "trig.toml"), name="trig_wired")


def capacitors(deck):
    """Capacitor lines of a deck on the block's own nodes."""
    return sorted(line for line in deck.splitlines()[1:] if line[:1].upper() == "C" and "xdut." in line.lower())


def netlist_capacitors(text):
    return [line for line in text.splitlines() if line[:1].upper() == "C"]


def test_deck_names_the_block_after_the_design(kit, following, tmp_path):
    text = first.deck_text(following, first.Run("ramp", tmp_path / "run", {}, "tt", 27.0))
    assert "Xdut vdd 0 vin vth ibias out trig_wired" in text.splitlines()
    assert " trig\n" not in text


def test_deck_holds_the_wiring_of_nonzero_nets(kit, following, tmp_path):
    wiring = dict(following.wiring, X=0.0)
    text = first.deck_text(following, first.Run("delay", tmp_path / "run", {}, "tt", 27.0, wiring=wiring))
    expected = [f"Cwire_{net.lower()} xdut.{net.lower()} 0 {value:g}f" for net, value in wiring.items() if value]
    assert capacitors(text) == sorted(expected)
    assert len(expected) == len(following.wiring) - 1
    assert f"Cwire_c xdut.c 0 {following.wiring['C']:g}f" in text


def test_deck_without_wiring_holds_no_capacitor(kit, following, tmp_path):
    text = first.deck_text(following, first.Run("delay", tmp_path / "run", {}, "tt", 27.0))
    assert capacitors(text) == []


@pytest.mark.parametrize(
    "wiring, message",
    [
        ({"OUT": 1.0}, "OUT, which is not an internal net"),
        ({"Q": 1.0}, "Q, which is not an internal net"),
        ({"C": -0.001}, "0 fF or more"),
        ({"C": "9"}, "0 fF or more"),
    ],
)
def test_bad_deck_wiring_fails(kit, following, tmp_path, wiring, message):
    with pytest.raises(first.RunError, match=message):
        first.deck_text(following, first.Run("delay", tmp_path / "run", {}, "tt", 27.0, wiring=wiring))


@pytest.mark.parametrize("lines", ["", "Xdut vdd 0 vin vth ibias out trig\nXdut vdd 0 vin vth ibias out trig\n",
                                   "Xdut vdd 0 vin vth ibias trig\n"])
def test_deck_without_one_block_instance_fails(monkeypatch, kit, context, tmp_path, lines):
    benches = tmp_path / "benches"
    benches.mkdir()
    (benches / "odd.spice").write_text(f"title\n{lines}.end\n")
    monkeypatch.setattr(first, "BENCHES", benches)
    with pytest.raises(first.RunError, match="exactly one line 'Xdut"):
        first.deck_text(context.design, first.Run("odd", tmp_path / "run", {}, "tt", 27.0))


def test_every_deck_has_the_block_instance_after_its_title():
    for path in sorted(first.BENCHES.glob("*.spice")):
        lines = path.read_text().splitlines()
        assert lines[0].startswith("chrel first block"), path.name
        assert "Xdut vdd 0 vin vth ibias out trig" in lines, path.name


def test_context_hands_the_wiring_to_every_run(context):
    context.wiring = {"C": 9.0}
    context.samples = 2
    assert [run.wiring for run in context.runs("delay", {})] == [{"C": 9.0}, {"C": 9.0}]


@pytest.mark.parametrize("wiring", [{}, {"C": 9.0, "D": 8.3}])
def test_block_netlist_never_holds_a_capacitor(tmp_path, monkeypatch, following, wiring):
    fake_ngspice(tmp_path, monkeypatch, "exit 0\n")
    run = first.Run("supply", tmp_path / "run", {"vdd": 1.2}, "tt", 27.0, wiring=wiring)
    first.simulate(following, run)
    assert netlist_capacitors((run.folder / "trig_wired.spice").read_text()) == []
    assert len(capacitors((run.folder / "deck.spice").read_text())) == len(wiring)


def main_deck(tmp_path, options):
    build = tmp_path / "build"
    code = first.main(["supply", "--corner", "tt", "--design", "designs/trig.toml", "--build", str(build), *options])
    assert code == 1  # the fake ngspice prints no figures
    return (build / "supply" / "tt_1.2V_27C" / "deck.spice").read_text()


def test_command_wiring_on_and_off(tmp_path, monkeypatch, capsys, following):
    fake_ngspice(tmp_path, monkeypatch, "exit 0\n")
    monkeypatch.chdir(ROOT)
    assert len(capacitors(main_deck(tmp_path, []))) == len(following.wiring)
    assert capacitors(main_deck(tmp_path, ["--no-wiring"])) == []


def test_extracted_netlist_run_holds_no_wiring(tmp_path, monkeypatch, capsys):
    fake_ngspice(tmp_path, monkeypatch, "exit 0\n")
    monkeypatch.chdir(ROOT)
    extracted = tmp_path / "extracted.spice"
    extracted.write_text("* extracted\n.subckt trig VDD VSS VIN VTH IBIAS OUT\nC0 A VSS 5f\n.ends\n")
    capsys.readouterr()
    assert capacitors(main_deck(tmp_path, ["--netlist", str(extracted)])) == []
    notes = [line for line in capsys.readouterr().err.splitlines() if "wiring" in line]
    assert len(notes) == 1 and "left out" in notes[0]
