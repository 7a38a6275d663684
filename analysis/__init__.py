class AnalysisError(Exception):
    """A figure cannot be computed honestly from the given input."""
