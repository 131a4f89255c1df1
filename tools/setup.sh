#!/usr/bin/env bash
# Sourced by tools/main and tools/check: a virtual environment inside the clone, the tool checks and the run log.
set -euo pipefail
root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
cd "$root"
run_started=$(date +%s%N)

# caches and tool settings stay inside the clone, so an empty HOME works
if [ -z "${HOME:-}" ] || [ ! -d "$HOME" ] || [ ! -w "$HOME" ]; then
    export HOME="$root/build/home"
fi
mkdir -p "$HOME" "$root/build/cache"
export PIP_CACHE_DIR="$root/build/cache/pip"
export MPLCONFIGDIR="$root/build/cache/matplotlib"
export XDG_CACHE_HOME="$root/build/cache"
# Yosys, which signoff runs on the Liberty files, keeps its history under the state folder
export XDG_STATE_HOME="$root/build/state"
export OMP_NUM_THREADS=1
export PDK_ROOT="${PDK_ROOT:-/opt/pdk}"
export PDK="${PDK:-sky130A}"

for tool in ngspice magic sta yosys patch; do
    command -v "$tool" >/dev/null || { echo "setup: $tool is not on PATH" >&2; exit 1; }
done
[ -d "$PDK_ROOT/$PDK" ] || { echo "setup: kit $PDK not found under $PDK_ROOT" >&2; exit 1; }

# Wheels only, at the versions in tools/requirements.txt. liberty-parser has no wheel after 0.0.4, so its
# pure-Python source is packed by setuptools and nothing is compiled. Every pip session, ensurepip's too,
# runs 'rustc --version' for its user agent, and the rustup proxy then writes its settings into HOME, so
# RUSTUP_HOME points into the clone while pip runs.
python=${PYTHON:-python3.11}
command -v "$python" >/dev/null || python=python3
if [ ! -x .venv/bin/python ] || ! .venv/bin/python -c "import ciwirefit, numpy, scipy, spicelib, skrf, klayout.db, liberty, matplotlib, pytest" 2>/dev/null; then
    export RUSTUP_HOME="$root/build/cache/rustup" PIP_CONSTRAINT="$root/tools/requirements.txt"
    "$python" -m venv .venv
    pip=(.venv/bin/python -m pip install --quiet --only-binary :all: --no-binary liberty-parser)
    "${pip[@]}" --upgrade pip==26.3.1
    "${pip[@]}" -r tools/requirements.txt
    "${pip[@]}" --no-deps -e ".[test]" --config-settings editable_mode=compat
    unset RUSTUP_HOME PIP_CONSTRAINT
fi
export PATH="$root/.venv/bin:$PATH"

# run log, read by the stage table of the report
run_log="${CIWIREFIT_BUILD:-$root/build}/run.tsv"

seconds_since() {
    local tenths=$(( ($(date +%s%N) - $1) / 100000000 ))
    printf '%d.%d' $(( tenths / 10 )) $(( tenths % 10 ))
}

begin_run() {
    export CIWIREFIT_RUN="$1"
    mkdir -p "$(dirname "$run_log")"
    printf 'run\t%s\t%s\t%s\n' "$1" "$(( run_started / 1000000000 ))" "$(env -u OMP_NUM_THREADS -u OMP_THREAD_LIMIT nproc)" > "$run_log"
    printf 'step\tsetup\t%s\t%s\n' "$(seconds_since "$run_started")" "tools/setup.sh" >> "$run_log"
}

step() {
    local name=$1 started
    shift
    started=$(date +%s%N)
    "$@"
    printf 'step\t%s\t%s\t%s\n' "$name" "$(seconds_since "$started")" "$*" >> "$run_log"
}
