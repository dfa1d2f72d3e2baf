from pathlib import Path

CONFIG = Path("signoff") / "ipolate.toml"


class CheckoutError(RuntimeError):
    pass


# Project files live in the checkout, which every command runs in, never beside the installed package.
def checkout():
    top = Path.cwd()
    if not (top / CONFIG).is_file():
        raise CheckoutError(f"{top} is not the top folder of an ipolate checkout ({CONFIG} is missing); "
                            "run ipolate from there")
    return top


def refusal(error):
    """One line for an error of the package or of a file it reads, or None for a fault in the code."""
    if isinstance(error, OSError):
        name = error.filename or ""
        return f"{name}: {error.strerror}" if name and error.strerror else " ".join(str(error).split())
    if type(error).__module__.split(".")[0] == "ipolate" or isinstance(error, ValueError):
        return " ".join(str(error).split()) or type(error).__name__
    return None
