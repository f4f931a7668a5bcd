#!/usr/bin/env bash
# ==============================================================================
# setup.sh                  installs the tools the project uses
# ==============================================================================

set -euo pipefail

# Debian packages for the tools that a stock machine may lack. ngspice,
# xschem, Icarus Verilog, Magic, netgen and signoff come with the machine
# image in /usr/local; Debian's packages stand in for all but signoff where
# absent.
packages=()
need() {
    local tool=$1 package=$2
    if ! command -v "$tool" >/dev/null 2>&1; then
        packages+=("$package")
    fi
}
need tclsh    tcl
need make     make
need python3  python3
need iverilog iverilog
need ngspice  ngspice
need xschem   xschem
need rsync    rsync
need magic    magic
need netgen   netgen-lvs

if ! echo 'package require math::fourier' | tclsh >/dev/null 2>&1; then
    packages+=(tcllib)
fi

if ((${#packages[@]})); then
    echo "setup: installing ${packages[*]}"
    export DEBIAN_FRONTEND=noninteractive
    apt-get update -qq
    apt-get install -y -qq --no-install-recommends "${packages[@]}"
fi

# signoff is the workplace's own sign-off tool and has no package
if ! command -v signoff >/dev/null 2>&1; then
    echo "setup: the signoff command is missing, and nothing here can install it" >&2
    exit 1
fi
if [[ -z "${PDK_ROOT:-}" || ! -d "$PDK_ROOT/sky130A" ]]; then
    echo "setup: PDK_ROOT does not hold sky130A" >&2
    exit 1
fi

# the stock flow and its tools have no Debian package that reads the RTL
for tool in yosys openroad sta; do
    if ! command -v "$tool" >/dev/null 2>&1; then
        echo "setup: $tool is missing, and nothing here can install it" >&2
        exit 1
    fi
done
if [[ -z "${FLOW_HOME:-}" || ! -f "$FLOW_HOME/Makefile" ]]; then
    echo "setup: FLOW_HOME does not hold OpenROAD-flow-scripts" >&2
    exit 1
fi

# xschem keeps its state in HOME, which CI leaves empty
mkdir -p "${HOME:-/tmp}/.xschem"
echo "setup: tools present"
