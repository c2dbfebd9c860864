#!/bin/bash
set -euo pipefail
output=${1:-build/cosim/sapsyn_mash.vvp}
shift || true
exec "${PYTHON:-.venv/bin/python}" "$(dirname "$0")/build.py" --output "$output" "$@"
