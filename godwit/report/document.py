from .checks import checks, clamped, starved, thin_margins
from .crossings import crossings
from .design import (bias_potentials, devices, header, input_window, narrow_fingers, output_range, pass_device,
                     quiescent_and_area)
from .loop import compensation, divider, output_noise
from .runs import against_first_cut, against_run

SECTIONS = (header, devices, narrow_fingers, pass_device, input_window, output_range, bias_potentials, output_noise, divider,
            compensation, crossings, quiescent_and_area, checks, thin_margins, starved, clamped, against_run,
            against_first_cut)


def document(sizings):
    """The text of the sizing report, the gm/ID path beside the square-law path."""
    return "\n".join(line for section in SECTIONS for line in section(sizings))
