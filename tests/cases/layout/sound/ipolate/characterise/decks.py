from ..liberty import read
