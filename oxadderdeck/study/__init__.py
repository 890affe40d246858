# ----------------------------------------------------------------------
# study  comparisons of the library with the kit's own cells
# ----------------------------------------------------------------------


class StudyError(Exception):
    pass
