#!/bin/bash
# installs the Debian packages the build needs, and checks the tools that come with the machine
set -euo pipefail

packages=(cmake g++ make patch liblemon-dev libgtest-dev rsync python3 python3-venv)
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

# the project's virtual environment, for the CP-SAT check and pytest
if ! .venv/bin/python -c "import ortools, pytest, klayout.db, liberty" 2> /dev/null; then
    echo "deps: creating .venv"
    python3 -m venv .venv
    .venv/bin/python -m pip install -q --disable-pip-version-check -r requirements.txt
fi

for tool in magic ngspice netgen klayout signoff; do
    command -v "$tool" > /dev/null || { echo "deps: $tool is not on PATH; it comes with the machine, not from a package" >&2; exit 1; }
done
if [ -z "${PDK_ROOT:-}" ] || [ ! -d "$PDK_ROOT/sky130A" ]; then
    echo "deps: PDK_ROOT does not hold sky130A" >&2
    exit 1
fi
