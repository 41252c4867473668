#!/usr/bin/env bash
# Runs one stage of make test and prints its elapsed time.
set -u
stage=$1
shift
echo "== stage $stage"
start=$(date +%s)
"$@"
status=$?
echo "== stage $stage: $(( $(date +%s) - start )) s, exit $status"
exit $status
