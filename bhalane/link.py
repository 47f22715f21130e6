"""Link training at one corner: block figures, the model, and the logic trained on it."""

from pathlib import Path

from bhalane import comparator_figures, driver_figures, model, package_figures, sampling_map
from bhalane import training
from bhalane.model import figures as model_figures
from bhalane.model import training as model_training


def block_figures(corner, folder):
    """Transistor figures the model takes, each from its own bench in its own folder."""
    folder = Path(folder)
    return {
        "driver": driver_figures.measure(corner, folder / "driver"),
        "package": package_figures.measure(corner, folder / "package"),
        "comparator": comparator_figures.measure(corner, folder / "comparator"),
        "sampling": sampling_map.measure(corner, folder / "sampling"),
    }


def train(corner, folder):
    """Measures the blocks, builds the model and trains the RTL on it.

    Returns the figures, the model's summary and what the logic found.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    figures = block_figures(corner, folder)

    analyses = model.analyse(figures, corner)
    results = model.summary(analyses)

    width = analyses["width"]
    view = model_training.view(corner, width.setup.source_text,
                               model_figures.comparator(figures), width.error_probability)
    view_path = model.write_training_view(folder / "training_view.json", view)
    found = training.train(view_path, folder / "logic")
    return figures, results, found
