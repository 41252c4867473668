#!/bin/sh
# Stands in for a signoff extract that fails.
echo "magic: no such cell $3" >&2
exit 1
