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
