class SwbusError(Exception):
    """A stage cannot produce its output; the message names what is missing or wrong."""
