from .. import numpy
