from .characterise import corners
