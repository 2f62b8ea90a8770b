"""Datasheet script"""

import pytest

from conftest import load_script
from tetcap.transfer import calibration_errors

datasheet = load_script("datasheet")

NOMINAL = [10.0, 15.0, 20.0, 25.0, 30.0, 35.0, 40.0, 45.0, 50.0]
GAIN = 0.85


def line(caps, offset=0.3):
    return [GAIN * cap + offset for cap in caps]


def test_straight_line_has_no_inl():
    print("INL: a straight transfer gives zero at every cell")
    profile = datasheet.inl_profile(NOMINAL, line(NOMINAL))
    assert [cap for cap, _ in profile] == NOMINAL
    assert all(abs(value) < 1e-9 for _, value in profile)


def test_known_bow_gives_its_inl():
    print("INL: a bow of +0.6 step at 30 fF and -0.25 step at 20 fF")
    fractions = line(NOMINAL)
    fractions[4] += 0.6
    fractions[2] -= 0.25
    profile = dict(datasheet.inl_profile(NOMINAL, fractions))
    assert profile[30.0] == pytest.approx(0.6, abs=1e-9)
    assert profile[20.0] == pytest.approx(-0.25, abs=1e-9)
    assert profile[45.0] == pytest.approx(0.0, abs=1e-9)


def test_inl_sorts_the_cells():
    print("INL: cells given out of order")
    fractions = line(NOMINAL)
    fractions[4] += 0.5
    profile = datasheet.inl_profile(list(reversed(NOMINAL)), list(reversed(fractions)))
    assert dict(profile)[30.0] == pytest.approx(0.5, abs=1e-9)


def test_calibration_of_an_exact_transfer_reads_back():
    print("calibration: integer codes on a line of 1 code/fF read back exactly")
    codes = [int(cap) for cap in NOMINAL]
    profile = datasheet.calibrated_profile(NOMINAL, codes, NOMINAL)
    assert [row[0] for row in profile] == NOMINAL[1:]
    assert all(abs(row[2]) < 1e-9 for row in profile)


def test_calibration_gives_the_known_error():
    print("calibration: one code low at 35 fF, 2 codes a fF, reads 0.5 fF low")
    codes = [2 * cap for cap in NOMINAL]
    codes[5] -= 1
    profile = {row[0]: row for row in datasheet.calibrated_profile(NOMINAL, codes, NOMINAL)}
    assert profile[35.0][2] == pytest.approx(-0.5, abs=1e-9)
    assert profile[35.0][3] == pytest.approx(-0.5 / 2.0, abs=1e-9)
    assert profile[45.0][2] == pytest.approx(0.0, abs=1e-9)


def test_calibration_agrees_with_the_transfer_module():
    print("calibration: the worst cell matches tetcap.transfer on uneven codes")
    caps = [10.2, 15.4, 20.1, 24.7, 30.3, 35.0, 40.6, 45.2, 50.9]
    codes = [8, 13, 17, 21, 26, 29, 35, 38, 44]
    worst_ff, worst_ratio = calibration_errors(caps, codes, NOMINAL)
    profile = datasheet.calibrated_profile(caps, codes, NOMINAL)
    assert max(abs(row[2]) for row in profile) == pytest.approx(worst_ff, rel=1e-12)
    assert max(abs(row[3]) for row in profile) == pytest.approx(worst_ratio, rel=1e-12)


@pytest.mark.parametrize("value, expected", [(0.4, 0.6), (1.3, -0.3)])
def test_margin_of_a_max_row(value, expected):
    print(f"margin: {value} against at most 1")
    assert datasheet.margin(value, maximum=1.0) == pytest.approx(expected)


@pytest.mark.parametrize("value, expected", [(75.0, 15.0), (52.0, -8.0)])
def test_margin_of_a_min_row(value, expected):
    print(f"margin: {value} against at least 60")
    assert datasheet.margin(value, minimum=60.0) == pytest.approx(expected)


@pytest.mark.parametrize("value, expected", [(22.0, 1.0), (27.0, 2.0), (30.0, -1.0), (20.0, -1.0)])
def test_margin_of_a_window_takes_the_nearer_limit(value, expected):
    print(f"margin: {value} against 21 to 29")
    assert datasheet.margin(value, minimum=21.0, maximum=29.0) == pytest.approx(expected)


# Fake run folder

def write(path, text):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)


def fake_run(folder):
    spec = folder / "spec"
    write(spec / "values.csv", "row,where,value,unit,netlist\n"
                               "inl,tt,0.1044,step,schematic\n"
                               "code_sigma,\"tt, sigma of 5 samples\",0.45,step,schematic\n"
                               "autozero_stability,tt,80.4,deg,schematic\n")

    # Linearity cells with a small bow
    lines = []
    for row, cap in enumerate(NOMINAL):
        fraction = GAIN * cap + 0.4 + (0.1 if row == 4 else 0.0)
        lines += [f"cap_ff_r{row} = {cap}", f"code_frac_r{row} = {fraction:.4f}", f"code_r{row} = {int(fraction)}"]
    write(spec / "linearity" / "tt" / "run.log", "\n".join(lines) + "\n")
    write(spec / "linearity" / "tt" / "cells.spice", ".subckt core mn\n.ends\n.subckt switches mn\n.ends\n")
    write(folder / "netlists" / "core.spice", "* extracted\n")
    write(folder / "netlists" / "switches.spice", "* extracted\n")

    # Model sweep
    sweep = []
    for index in range(81):
        cap = 10.0 + 0.5 * index
        fraction = GAIN * cap + 0.45
        sweep.append(f"measure {index} row 0 col 0 ff {cap:.4f} code {int(fraction)} code_frac {fraction:.4f}")
    write(spec / "model" / "tt" / "sweep24.log", "\n".join(sweep) + "\nmeasured = 81\n")

    # Mismatch samples
    for sample, fraction in enumerate([25.6, 26.1, 26.4, 25.9, 26.8], start=1):
        write(spec / "code30" / f"tt_sample_{sample}" / "run.log", f"code = {int(fraction)}\ncode_frac = {fraction}\n")

    # Start-up waveform in wrdata's pairs of columns
    wave = []
    for step in range(41):
        time = step * 1e-6
        current = 0.9e-9 * min(1.0, step / 12)
        wave.append(f" {time:e}\t{current:e}\t {time:e}\t{0.45 * min(1.0, step / 12):e}\t")
    write(spec / "startup" / "tt" / "startup_wave.txt", "\n".join(wave) + "\n")
    write(spec / "startup" / "tt" / "run.log", "settle_us = 0.37\n")

    # Noise estimate and its terms
    write(spec / "noise" / "tt" / "run.log", "units_step = 0.087\nbias_step = 0.033\ndetector_step = 0.058\n"
                                             "az_sample_step = 0.105\nktc_step = 0.049\ncode_sigma_est = 0.152\n")
    return folder


def test_fake_run_gives_every_plot_and_the_table(tmp_path, capsys):
    print("run: a fake run folder at tt")
    run = fake_run(tmp_path / "run")
    out = tmp_path / "doc"
    assert datasheet.main([str(run), "--out", str(out), "--name", "test run"]) == 0
    for name in ("transfer", "linearity", "histogram", "startup", "noise"):
        path = out / f"{name}.png"
        assert path.is_file() and 0 < path.stat().st_size < 80_000, name
    table = capsys.readouterr().out
    assert "| inl | tt | 0.1044 | step | at most 1 | 0.8956 | transistors, extracted core and switches |" in table
    assert "| code_sigma | tt, sigma of 5 samples | 0.45 | step | at most 1 | 0.55 |" in table
    assert "| autozero_stability | tt | 80.4 | deg | at least 60 | 20.4 |" in table
    assert "| main_typical | tt | not run | code | 21 to 29 | |" in table
    assert "| inl | ss | not run |" in table
    assert "| model_inl | tt | not run | step | at most 1 | | model |" in table


def test_missing_folder_fails(tmp_path, capsys):
    print("run: a folder that does not exist")
    assert datasheet.main([str(tmp_path / "none"), "--out", str(tmp_path / "doc")]) == 1
    assert "no spec/" in capsys.readouterr().err


def test_missing_values_fail(tmp_path, capsys):
    print("run: values.csv removed")
    run = fake_run(tmp_path / "run")
    (run / "spec" / "values.csv").unlink()
    assert datasheet.main([str(run), "--out", str(tmp_path / "doc")]) == 1
    assert "values.csv is missing" in capsys.readouterr().err


@pytest.mark.parametrize("text", [
    "row,where,value\ninl,tt,0.1\n",
    "row,where,value,unit,netlist\ninl,tt,about 0.1,step,schematic\n",
    "row,where,value,unit,netlist\ninl,tt,0.1,step\n",
])
def test_garbled_values_fail(tmp_path, capsys, text):
    print(f"run: garbled values.csv {text.splitlines()[-1]!r}")
    run = fake_run(tmp_path / "run")
    (run / "spec" / "values.csv").write_text(text)
    assert datasheet.main([str(run), "--out", str(tmp_path / "doc")]) == 1
    assert "values.csv" in capsys.readouterr().err


def test_garbled_sweep_line_fails(tmp_path, capsys):
    print("run: a sweep line with a word in place of its code")
    run = fake_run(tmp_path / "run")
    log = run / "spec" / "model" / "tt" / "sweep24.log"
    log.write_text(log.read_text().replace("code 9 ", "code nine ", 1))
    assert datasheet.main([str(run), "--out", str(tmp_path / "doc")]) == 1
    assert "garbled sweep line" in capsys.readouterr().err


def test_garbled_linearity_figure_fails(tmp_path, capsys):
    print("run: a linearity figure that is not a number")
    run = fake_run(tmp_path / "run")
    log = run / "spec" / "linearity" / "tt" / "run.log"
    log.write_text(log.read_text().replace("code_r3 = 21", "code_r3 = 2x1"))
    assert datasheet.main([str(run), "--out", str(tmp_path / "doc")]) == 1
    assert "code_r3" in capsys.readouterr().err


def test_missing_samples_fail(tmp_path, capsys):
    print("run: no mismatch samples")
    run = fake_run(tmp_path / "run")
    for log in (run / "spec" / "code30").glob("*/run.log"):
        log.unlink()
        log.parent.rmdir()
    assert datasheet.main([str(run), "--out", str(tmp_path / "doc")]) == 1
    assert "mismatch samples" in capsys.readouterr().err


def test_garbled_waveform_fails(tmp_path, capsys):
    print("run: a start-up waveform line with a word in it")
    run = fake_run(tmp_path / "run")
    wave = run / "spec" / "startup" / "tt" / "startup_wave.txt"
    lines = wave.read_text().splitlines()
    lines[5] = lines[5].replace("e-10", "e-1O", 1)
    wave.write_text("\n".join(lines) + "\n")
    assert datasheet.main([str(run), "--out", str(tmp_path / "doc")]) == 1
    assert "garbled waveform line" in capsys.readouterr().err


def test_netlist_names_the_extracted_blocks_of_each_bench(tmp_path):
    print("datasheet: each bench names the drawn blocks it simulated extracted")
    run = tmp_path / "run"
    write(run / "netlists" / "core.spice", "* extracted\n")
    write(run / "netlists" / "sense.spice", "* extracted\n")
    write(run / "netlists" / "switches.schematic.spice", "* schematic\n")
    write(run / "spec" / "whole" / "tt" / "cells.spice", ".subckt sense bl\n.ends\n.subckt core mn\n.ends\n"
                                                       ".subckt switches mn\n.ends\n")
    write(run / "spec" / "plate" / "tt" / "cells.spice", ".subckt switches mn\n.ends\n")
    assert datasheet.netlist_of(run, "whole") == "transistors, extracted core and sense"
    assert datasheet.netlist_of(run, "plate") == "transistors, schematic"
