import sys

from sorge.cli import main

sys.exit(main())
