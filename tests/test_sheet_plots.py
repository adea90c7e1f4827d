import os

import numpy as np
import pytest

from prasubharmonic import sheet_plots


def write(path, text):
    os.makedirs(os.path.dirname(path), exist_ok=True)
    with open(path, "w") as handle:
        handle.write(text)


def test_spurs_skip_the_if_in_either_order():
    frequencies = np.array([12.5e6, 25e6, 37.5e6, 50e6, 62.5e6])
    rising = np.array([-90.0, -20.0, -80.0, -60.0, -70.0])
    picked = sheet_plots.largest_spurs(frequencies, rising)
    assert [frequencies[i] for i in picked] == [50e6, 62.5e6, 37.5e6]
    picked = sheet_plots.largest_spurs(frequencies[::-1], rising[::-1])
    assert [frequencies[::-1][i] for i in picked] == [50e6, 62.5e6, 37.5e6]


def test_log_figures_keep_the_last_value(tmp_path):
    path = tmp_path / "run.log"
    path.write_text("cg_db = 1.5\nlevel               =  2e-9\nnot a figure\ncg_db = 2.5\nname = word\n")
    values = sheet_plots.read_log_figures(str(path))
    assert values == {"cg_db": 2.5, "level": 2e-9}


def test_noise_sweep_reads_nv(tmp_path):
    rows = "".join(f" {f:.6e} {2e-9 * (1 + i):.6e} {8.0:.3f}\n" for i, f in enumerate(np.logspace(6, 9, 31)))
    write(str(tmp_path / "spec/ifamp_noise/tt/ifamp_noise_sweep.txt"), " frequency en_sweep gain_sweep\n" + rows)
    frequency, density = sheet_plots.noise_sweep(str(tmp_path), "tt")
    assert frequency[0] == pytest.approx(1e6)
    assert density[0] == pytest.approx(2.0)
    assert density[-1] == pytest.approx(62.0)


@pytest.mark.parametrize("text", [
    "",
    " frequency gain_sweep\n 1e6 8\n",
    " frequency en_sweep gain_sweep\n" + " 1e6 nan 8\n" * 12,
    " frequency en_sweep gain_sweep\n" + " 1e6 -1e-9 8\n" * 12,
    " frequency en_sweep gain_sweep\n 1e6 2e-9\n",
])
def test_noise_sweep_refuses_bad_files(tmp_path, text):
    write(str(tmp_path / "spec/ifamp_noise/tt/ifamp_noise_sweep.txt"), text)
    with pytest.raises(sheet_plots.RunError):
        sheet_plots.noise_sweep(str(tmp_path), "tt")


def test_noise_sweep_missing_file(tmp_path):
    with pytest.raises(sheet_plots.RunError):
        sheet_plots.noise_sweep(str(tmp_path), "tt")


def test_drawn_view(tmp_path):
    path = str(tmp_path / "spec/mixer/tt/cells.spice")
    write(path, "* lo_splitter, extracted by Magic\n* mixer_core, extracted by Magic\n* if_amplifier\n")
    assert sheet_plots.drawn_view(str(tmp_path), "tt") == "extracted"
    write(path, "* lo_splitter\n* mixer_core\n")
    assert sheet_plots.drawn_view(str(tmp_path), "tt") == "schematic"
    write(path, "* lo_splitter\n* mixer_core, extracted by Magic\n")
    with pytest.raises(sheet_plots.RunError):
        sheet_plots.drawn_view(str(tmp_path), "tt")
