#!/usr/bin/env bash
# Python packages for the tests, in a virtual environment inside build/.
set -euo pipefail
cd "$(dirname "$0")/.."
mkdir -p build
[ -x build/venv/bin/python ] || python3 -m venv build/venv
build/venv/bin/python -m pip install -q --disable-pip-version-check pytest matplotlib
