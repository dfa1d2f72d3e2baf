from .timing import sta
