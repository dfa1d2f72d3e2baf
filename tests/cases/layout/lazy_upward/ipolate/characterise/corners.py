def main():
    from ..cli import Parser
    return Parser
