import sys

sys.exit("no such device: nokit_pfet")
