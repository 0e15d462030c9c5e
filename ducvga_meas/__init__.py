class MeasError(Exception):
    """Bad or missing data, for which the post script prints the message and exits non-zero."""
