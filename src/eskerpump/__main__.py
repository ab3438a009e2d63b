"""eskerpump entry point"""

from eskerpump.cli import main

raise SystemExit(main())
