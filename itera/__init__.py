class IteraError(Exception):
    """A failure with a one-line reason for the user."""
