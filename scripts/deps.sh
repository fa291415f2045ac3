#!/bin/bash
# installs the Debian packages the build needs, and checks the tools that come with the machine
set -euo pipefail

packages=(cmake g++ make liblemon-dev libgtest-dev rsync python3)
missing=()
for package in "${packages[@]}"; do
    dpkg-query -W -f='${Status}' "$package" 2>/dev/null | grep -q "install ok installed" || missing+=("$package")
done
if [ ${#missing[@]} -gt 0 ]; then
    echo "deps: installing ${missing[*]}"
    export DEBIAN_FRONTEND=noninteractive
    apt-get update -qq
    apt-get install -y -qq "${missing[@]}"
fi

for tool in magic ngspice netgen klayout signoff; do
    command -v "$tool" > /dev/null || { echo "deps: $tool is not on PATH; it comes with the machine, not from a package" >&2; exit 1; }
done
if [ -z "${PDK_ROOT:-}" ] || [ ! -d "$PDK_ROOT/sky130A" ]; then
    echo "deps: PDK_ROOT does not hold sky130A" >&2
    exit 1
fi
