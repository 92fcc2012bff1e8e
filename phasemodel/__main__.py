# ------------------------------------------------------------------------------
# __main__.py      command entry of the phase_model bench
# ------------------------------------------------------------------------------
import sys

from .bench import main

sys.exit(main())
