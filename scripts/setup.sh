#!/usr/bin/env bash
# installs what the benches and scripts use; the signoff command, openvaf and the IHP kit come with the machine
set -euo pipefail

if ! command -v ngspice >/dev/null 2>&1; then
    apt-get update
    apt-get install -y ngspice
fi
python3 -m pip install --quiet --disable-pip-version-check numpy pytest klayout matplotlib

missing=0
if ! command -v signoff >/dev/null 2>&1; then
    echo "setup: the signoff command is not installed" >&2
    missing=1
fi
if ! command -v openvaf >/dev/null 2>&1; then
    echo "setup: openvaf, which compiles the Verilog-A model, is not installed" >&2
    missing=1
fi
if [ ! -d "${PDK_ROOT:-/opt/pdk}/ihp-sg13g2/libs.tech/ngspice" ]; then
    echo "setup: the IHP SG13G2 kit is not under ${PDK_ROOT:-/opt/pdk}" >&2
    missing=1
fi
exit $missing
