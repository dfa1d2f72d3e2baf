from .errors import METHODS
