"""Sizing of the OTA macro from the kits' own models."""


class SizingError(ValueError):
    """A sizing input that is missing or cannot be read, or a figure that cannot be computed."""
