#!/usr/bin/env bash
# Installs what the build and the tests use and is not on this machine yet.
set -euo pipefail
cd "$(dirname "$0")/.."
python=${PYTHON:-python3}

# Debian packages, by command
declare -A packages=([make]=make [patch]=patch [rsync]=rsync [tclsh]=tcl [iverilog]=iverilog [vvp]=iverilog)
missing=()
for command in "${!packages[@]}"; do
  command -v "$command" >/dev/null 2>&1 || missing+=("${packages[$command]}")
done
if [ ${#missing[@]} -gt 0 ]; then
  apt-get update -qq
  DEBIAN_FRONTEND=noninteractive apt-get install -y -qq "${missing[@]}"
fi

# EDA tools of the machine image
for command in magic netgen klayout ngspice yosys openroad sta signoff; do
  if ! command -v "$command" >/dev/null 2>&1; then
    echo "install: $command is not on PATH; the library needs the machine's EDA tools" >&2
    exit 1
  fi
done
if [ -z "${PDK_ROOT:-}" ] || [ ! -d "$PDK_ROOT/ihp-sg13g2" ]; then
  echo "install: the ihp-sg13g2 kit is not under \$PDK_ROOT" >&2
  exit 1
fi
if [ -z "${FLOW_HOME:-}" ] || [ ! -d "$FLOW_HOME/platforms/ihp-sg13g2" ]; then
  echo "install: OpenROAD-flow-scripts with the ihp-sg13g2 platform is not under \$FLOW_HOME" >&2
  exit 1
fi

# Python packages
if ! "$python" -c 'import pytest, yaml, klayout.db, matplotlib' >/dev/null 2>&1; then
  "$python" -m pip install --quiet --disable-pip-version-check -r requirements.txt
fi
"$python" -c 'import pytest, yaml, klayout.db, matplotlib'
echo "install: tools and Python packages are in place"
