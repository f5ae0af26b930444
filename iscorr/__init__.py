class IscorrError(Exception):
    """A failure that the command reports in one line and exits non-zero on."""
