#!/bin/sh
echo "Circuit: resistive divider"
echo "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000"
kill -KILL $$
