#------------------------------------------------------------------------------
# __init__.py   inicasc measurements of ngspice bench output
#------------------------------------------------------------------------------


class MeasurementError(ValueError):
    """A figure cannot be measured from the data given."""
