import sys

from .full import main

main()
sys.exit(0)
