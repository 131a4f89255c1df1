#!/usr/bin/env bash
# Sourced by tools/main and tools/check: a virtual environment inside the clone, and the tool checks.
set -euo pipefail
root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
cd "$root"

# caches and tool settings stay inside the clone, so an empty HOME works
if [ -z "${HOME:-}" ] || [ ! -d "$HOME" ] || [ ! -w "$HOME" ]; then
    export HOME="$root/build/home"
fi
mkdir -p "$HOME" "$root/build/cache"
export PIP_CACHE_DIR="$root/build/cache/pip"
export MPLCONFIGDIR="$root/build/cache/matplotlib"
export XDG_CACHE_HOME="$root/build/cache"
export OMP_NUM_THREADS=1
export PDK_ROOT="${PDK_ROOT:-/opt/pdk}"
export PDK="${PDK:-sky130A}"

for tool in ngspice magic sta patch; do
    command -v "$tool" >/dev/null || { echo "setup: $tool is not on PATH" >&2; exit 1; }
done
[ -d "$PDK_ROOT/$PDK" ] || { echo "setup: kit $PDK not found under $PDK_ROOT" >&2; exit 1; }

python=${PYTHON:-python3.11}
command -v "$python" >/dev/null || python=python3
if [ ! -x .venv/bin/python ] || ! .venv/bin/python -c "import ciwirefit, numpy, scipy, spicelib, skrf, klayout.db, liberty, matplotlib, pytest" 2>/dev/null; then
    "$python" -m venv .venv
    .venv/bin/python -m pip install --quiet --upgrade pip
    .venv/bin/python -m pip install --quiet -e ".[test]" --config-settings editable_mode=compat
fi
export PATH="$root/.venv/bin:$PATH"
