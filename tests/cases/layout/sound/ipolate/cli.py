from .study import sweep
