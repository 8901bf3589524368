"""python -m skilta"""

from .cli import main

raise SystemExit(main())
