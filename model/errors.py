class ModelError(Exception):
    """A block result that is missing, garbled or out of range."""
