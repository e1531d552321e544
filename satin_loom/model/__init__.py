"""Behavioural model of the second-order tri-level loop."""


class ModelError(ValueError):
    """A model input that cannot be used, or a figure that cannot be computed."""


class ProofError(ModelError):
    """The ideal loop fails one of its proofs, so none of its figures may be used."""
