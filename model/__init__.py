"""Peak-distortion model of the hookback-dq receiver slice."""


class ModelError(Exception):
    pass
