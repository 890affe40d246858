# ----------------------------------------------------------------------
# generator  schematic to double- or single-height layout
# ----------------------------------------------------------------------


class BuildError(Exception):
    """A build step that could not finish: the message names the cell and the step."""
