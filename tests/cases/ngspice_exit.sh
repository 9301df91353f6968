#!/bin/sh
echo "Circuit: resistive divider"
echo "half = 1.0"
exit 3
