#!/usr/bin/env bash
# ============================================================================
# setup.sh: installs missing tools from Debian
# ============================================================================
set -euo pipefail

declare -A packages=(
    [make]=make [patch]=patch [tclsh]=tcl [ngspice]=ngspice [xschem]=xschem
    [gnuplot]=gnuplot-nox [python3]=python3 [netgen]=netgen-lvs
    [klayout]=klayout [iverilog]=iverilog
)
missing=()
for tool in "${!packages[@]}"; do
    command -v "$tool" >/dev/null 2>&1 || missing+=("${packages[$tool]}")
done
echo 'package require tcltest' | tclsh >/dev/null 2>&1 || missing+=(tcllib)

if ((${#missing[@]})); then
    if [ "$(id -u)" -ne 0 ]; then
        echo "setup.sh: missing ${missing[*]}, and installing needs root" >&2
        exit 1
    fi
    echo "setup.sh: installing ${missing[*]}"
    apt-get update -qq
    DEBIAN_FRONTEND=noninteractive apt-get install -y -qq "${missing[@]}"
fi

# Neither the sign-off command, Magic nor the process kit comes from a
# registry. Debian 13 has no Magic package.
command -v signoff >/dev/null || { echo "setup.sh: signoff is not installed" >&2; exit 1; }
command -v magic >/dev/null || { echo "setup.sh: magic is not installed" >&2; exit 1; }
[ -n "${PDK_ROOT:-}" ] && [ -d "$PDK_ROOT/sky130A" ] \
    || { echo "setup.sh: PDK_ROOT does not hold sky130A" >&2; exit 1; }

# xschem needs its user folder, which an empty HOME lacks.
mkdir -p "${HOME:?HOME is not set}/.xschem"
