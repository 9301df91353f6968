import sys

# exits cleanly and writes nothing
sys.exit(0)
