"""Statistical-eye model of the lane, from block figures at a corner."""

from bhalane.model.eye import analyse, evaluate, summary, training_view
from bhalane.model.figures import FigureError
from bhalane.model.training import write as write_training_view
from bhalane.model.waveform import pad_eye, pad_waveform

__all__ = ["analyse", "evaluate", "summary", "training_view", "write_training_view", "pad_eye",
           "pad_waveform", "FigureError"]
