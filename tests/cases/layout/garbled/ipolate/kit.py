from . import (runs
