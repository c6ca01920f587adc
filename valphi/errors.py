class ValphiError(Exception):
    """An error that valphi reports in one line and exits on."""


class ConfigError(ValphiError):
    pass


class KitError(ValphiError):
    pass


class SimulationError(ValphiError):
    pass


class CacheError(ValphiError):
    pass


class RangeError(ValphiError):
    pass
