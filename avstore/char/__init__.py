"""Characterisation with ngspice."""


class CharError(RuntimeError):
    pass
