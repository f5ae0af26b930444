class IscorrError(Exception):
    """A failure that the command reports in one line before it exits non-zero."""
