#!/usr/bin/env bash
# Set-up for a fresh machine: the tools, the kit, the Rust build and the Python test runner.
set -euo pipefail
here=$(cd "$(dirname "$0")/.." && pwd)
source "$here/flow/env.sh"

missing=()
for t in magic netgen klayout ngspice openroad sta yosys iverilog vvp cargo; do
  command -v "$t" >/dev/null 2>&1 || missing+=("$t")
done
if ! ldconfig -p | grep -q libngspice; then missing+=("libngspice"); fi
if [ ${#missing[@]} -gt 0 ]; then
  echo "setup: missing tools: ${missing[*]} (the EDA image provides magic, netgen, klayout, ngspice, openroad, sta, yosys, iverilog)" >&2
  exit 1
fi
"$PYTHON_EXE" -m pytest --version >/dev/null 2>&1 || "$PYTHON_EXE" -m pip install -q pytest
# the tests run on every core (pytest-xdist: `make test` passes -n)
"$PYTHON_EXE" -c "import xdist" >/dev/null 2>&1 || "$PYTHON_EXE" -m pip install -q pytest-xdist
cd "$here" && cargo build --release --locked -q
echo "setup: ok (kit $PDK_ROOT/$PDK)"
