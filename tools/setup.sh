#!/bin/sh
# ----------------------------------------------------------------------
# setup.sh  Packages that the dais build and tests use
# ----------------------------------------------------------------------
set -eu
cd "$(dirname "$0")/.."

# Debian packages
missing=""
for package in make rsync patch; do
    dpkg -s "$package" >/dev/null 2>&1 || missing="$missing $package"
done
if [ -n "$missing" ]; then
    apt-get update -q
    DEBIAN_FRONTEND=noninteractive apt-get install -y -q $missing
fi

# Python packages
python3 -m pip install -q --no-cache-dir --disable-pip-version-check -r requirements.txt

# Tools that come with the machine image
for tool in klayout ngspice magic netgen signoff iverilog vvp ruby openroad sta; do
    command -v "$tool" >/dev/null 2>&1 || { echo "setup: $tool is not on PATH" >&2; exit 1; }
done

# Kit
[ -n "${PDK_ROOT:-}" ] || { echo "setup: PDK_ROOT is not set" >&2; exit 1; }
[ -d "$PDK_ROOT/ihp-sg13g2/libs.tech" ] || { echo "setup: PDK_ROOT $PDK_ROOT holds no ihp-sg13g2 kit" >&2; exit 1; }
