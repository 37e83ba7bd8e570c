"""The plot script's refusals: failed runs, runs not on the extracted cells, missing data and series."""
import importlib.util
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("plots", ROOT / "scripts" / "plots.py")
plots = importlib.util.module_from_spec(spec)
spec.loader.exec_module(plots)

GOOD = "lane0_ua=100.06, worst_dev_pct=0.04761, worst_lane=7"


CELLS = ("kurib_bias", "kurib_buffer", "kurib_core", "kurib_shift")


def lay_runs(base, lines, extracted=CELLS, gradients=(22.0, -22.0)):
    """A signoff sim log of the gradient bench and its run folders, as signoff leaves them.

    extracted lists the cells that the run took from their layouts; the others are schematic.
    """
    base.mkdir(parents=True, exist_ok=True)
    (base / "gradient.log").write_text("\n".join(lines) + "\nNot a sign-off.\n")
    for corner in plots.CORNERS:
        for gradient in gradients:
            folder = base / "gradient" / "spec" / "gradient" / f"{corner}_gradient_mv_{gradient!r}"
            folder.mkdir(parents=True, exist_ok=True)
            marks = [f"* {cell}, extracted by Magic" if cell in extracted else f"* {cell}" for cell in CELLS]
            (folder / "cells.spice").write_text("* The cells of bench gradient\n" + "\n".join(marks) + "\n")


def summary(result=GOOD, skip=None):
    return [f"gradient {c} gradient_mv={g!r}: {result if (c, g) != skip else 'ngspice: Error: timestep too small'}"
            for c in plots.CORNERS for g in (22.0, -22.0)]


def test_good_runs_give_every_folder(tmp_path):
    lay_runs(tmp_path, summary())
    runs = plots.Runs("gradient", 2, (22.0, -22.0), base=tmp_path)
    folders = runs.folders()
    assert sorted(folders) == sorted((c, g) for c in plots.CORNERS for g in (22.0, -22.0))
    assert folders[("tt", -22.0)].name == "tt_gradient_mv_-22.0"


def test_a_failed_run_stops_the_script(tmp_path):
    lay_runs(tmp_path, summary(skip=("ss_1v08_m40", -22.0)))
    with pytest.raises(plots.PlotError, match="ss_1v08_m40 at -22 mV failed: ngspice: Error"):
        plots.Runs("gradient", 2, (22.0, -22.0), base=tmp_path).folders()


def test_a_missing_result_or_log_stops_the_script(tmp_path):
    lay_runs(tmp_path, summary()[:-1])
    with pytest.raises(plots.PlotError, match="0 result lines"):
        plots.Runs("gradient", 2, (22.0, -22.0), base=tmp_path).folders()
    with pytest.raises(plots.PlotError, match="no log"):
        plots.Runs("startup", 2, base=tmp_path).folders()


def test_a_run_on_the_schematic_core_is_refused(tmp_path):
    lay_runs(tmp_path, summary(), extracted=())
    with pytest.raises(plots.PlotError, match="extracted layout"):
        plots.Runs("gradient", 2, (22.0, -22.0), base=tmp_path).folders()


def test_a_run_with_a_schematic_leaf_is_refused(tmp_path):
    lay_runs(tmp_path, summary(), extracted=("kurib_bias", "kurib_core", "kurib_shift"))
    with pytest.raises(plots.PlotError, match="every drawn cell from its extracted layout"):
        plots.Runs("gradient", 2, (22.0, -22.0), base=tmp_path).folders()


def gradient_currents():
    x = np.arange(8)
    return {(c, g): 100.0 + 0.01 * (x - 3.5) ** 2 + k * 0.1 for k, c in enumerate(plots.CORNERS) for g in plots.GRADIENTS_MV}


def test_gradient_plot_takes_the_model_series(tmp_path):
    from matplotlib import image
    path = tmp_path / "gradient.png"
    plots.plot_gradient(gradient_currents(), path, gradient_currents())
    assert path.stat().st_size < plots.MAX_BYTES
    assert image.imread(path).shape[:2] == (420, 640)


def test_gradient_plot_refuses_missing_series(tmp_path):
    currents = gradient_currents()
    model = gradient_currents()
    del model[("tt", 22.0)]
    with pytest.raises(plots.PlotError, match="no model lane currents for tt"):
        plots.plot_gradient(currents, tmp_path / "a.png", model)
    del currents[("ff_1v32_105", -22.0)]
    with pytest.raises(plots.PlotError, match="no lane currents for ff_1v32_105"):
        plots.plot_gradient(currents, tmp_path / "b.png")
    currents = gradient_currents()
    currents[("tt", 22.0)] = np.array([])
    with pytest.raises(plots.PlotError, match="no data"):
        plots.plot_gradient(currents, tmp_path / "c.png")
    assert not list(tmp_path.glob("*.png"))


def test_a_shortened_result_line_is_read():
    assert plots._figures("lane0_ua=100.06, worst_lane=7 and 25 more") == {"lane0_ua": 100.06, "worst_lane": 7.0}
    assert plots._figures("lane0_ua=100.06, ngspice failed and 25 more") is None
