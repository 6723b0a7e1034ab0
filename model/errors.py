"""Error raised on input the model can't use."""


class ModelError(ValueError):
    pass
