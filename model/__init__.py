"""Phase-noise and amplitude model of the KAIVO VCO core."""


class ModelError(Exception):
    pass
