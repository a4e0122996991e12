"""The lemur-quad command."""

import sys

COMMANDS = {"netlist": "lemur_quad.netlist", "gds": "lemur_quad.layout", "lut": "lemur_quad.lut",
            "replica": "lemur_quad.replica", "match": "lemur_quad.lmatch", "size": "lemur_quad.optimise",
            "prove": "lemur_quad.prove", "check": "lemur_quad.layout.check",
            "package": "lemur_quad.package", "size-vco": "lemur_quad.vco_sizing"}


def main(argv=None):
    argv = list(sys.argv[1:] if argv is None else argv)
    if not argv or argv[0] not in COMMANDS:
        print(f"usage: lemur-quad {{{','.join(COMMANDS)}}} ...", file=sys.stderr)
        return 2
    module = __import__(COMMANDS[argv[0]], fromlist=["main"])
    return module.main(argv[1:])


if __name__ == "__main__":
    sys.exit(main())
