METHODS = ()


def knees():
    from .study import main
    return main
