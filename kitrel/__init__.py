# ------------------------------------------------------------------------------
# __init__.py  ---  Kitrel measurement and stimulus package
# ------------------------------------------------------------------------------


class MeasurementError(ValueError):
    """Raised when a figure cannot be measured from the data given."""
