class MeasurementError(ValueError):
    """Input that a measurement cannot be trusted on."""
