from .sweep import SAMPLE
