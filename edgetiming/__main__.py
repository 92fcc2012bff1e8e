# ------------------------------------------------------------------------------
# __main__.py      command entry for the bench figures
# ------------------------------------------------------------------------------
import sys

from .figures import main

sys.exit(main())
