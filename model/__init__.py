# ==============================================================================
# __init__.py  Frowake receiver model
# ==============================================================================

import sys


def command(main, program, errors=(ValueError, OSError)):
    """Run a command's main, and exit 1 with one line on an expected error."""
    try:
        return main()
    except errors as error:
        print(f"{program} failed: {error}", file=sys.stderr)
        return 1
