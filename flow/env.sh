# Sourced by every flow script: tool environment for an empty HOME, and the kit check.
if [ -z "${CARGO_HOME:-}" ] || [ ! -d "${CARGO_HOME}" ]; then
  home_pw=$(getent passwd "$(id -un)" | cut -d: -f6)
  export RUSTUP_HOME="${RUSTUP_HOME:-$home_pw/.rustup}"
  export CARGO_HOME="$home_pw/.cargo"
  export PATH="$CARGO_HOME/bin:$PATH"
fi
export PYTHON_EXE="${PYTHON_EXE:-python3}"
export PDK="${PDK:-sky130A}"
export TMPDIR=/tmp
if [ -z "${PDK_ROOT:-}" ] || [ ! -f "$PDK_ROOT/$PDK/libs.tech/magic/$PDK.magicrc" ]; then
  echo "nokit: no $PDK kit under PDK_ROOT='${PDK_ROOT:-}' (need \$PDK_ROOT/$PDK/libs.tech/magic/$PDK.magicrc)" >&2
  return 3 2>/dev/null || exit 3
fi
