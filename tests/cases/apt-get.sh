#!/bin/sh
echo "$*" >> "$(dirname "$0")/apt-get.calls"
exit 1
