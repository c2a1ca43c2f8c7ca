class MeasurementError(ValueError):
    """A figure that can't be taken from the data it was given."""


class WrdataError(MeasurementError):
    """A wrdata file that is missing or can't be read."""

    def __init__(self, path, message, line=None):
        self.path = str(path)
        self.line = line
        where = self.path if line is None else f"{self.path}, line {line}"
        super().__init__(f"{where}: {message}")
